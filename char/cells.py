"""The cell table, read through Tcl, and the extracted netlists of its cells."""

import os
import re
import subprocess

from . import config
from .logic import Logic


class CellError(Exception):
    pass


class Cell:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.pins = {}
        self.functions = {}
        self.legal = None
        self.passes = []

    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "input"]

    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "output"]

    def supplies(self):
        return [port for port in self.ports if port not in self.pins]

    def logic(self):
        return Logic(self.inputs(), self.functions, self.legal)


def parse_table(text, source="the cell table"):
    """Cells from the lines that char/cell_table.tcl prints."""
    cells = {}
    cell = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "cell" and len(words) == 2:
            cell = cells[words[1]] = Cell(words[1])
        elif cell is None:
            raise CellError(f"{source} line {number}: '{line}' comes before any cell")
        elif key == "ports" and len(words) >= 2:
            cell.ports = words[1:]
        elif key == "pin" and len(words) == 3 and words[2] in ("input", "output"):
            cell.pins[words[1]] = words[2]
        elif key == "function" and len(words) >= 3:
            cell.functions[words[1]] = line.split(None, 2)[2]
        elif key == "pass" and len(words) >= 2:
            cell.passes = words[1:]
        elif key == "legal" and len(words) >= 2:
            cell.legal = line.split(None, 1)[1]
        else:
            raise CellError(f"{source} line {number}: cannot read '{line}'")

    for cell in cells.values():
        for pin in cell.pins:
            if pin not in cell.ports:
                raise CellError(f"{cell.name}: pin {pin} is not a port")
        for pin in cell.passes:
            if cell.pins.get(pin) != "input":
                raise CellError(f"{cell.name}: pass input {pin} is not an input pin")
        for port in cell.supplies():
            if port not in config.SUPPLIES:
                raise CellError(f"{cell.name}: port {port} is neither a pin nor a known supply")
        if sorted(cell.functions) != sorted(cell.outputs()):
            raise CellError(f"{cell.name}: functions are given for {' '.join(cell.functions) or 'no output'},"
                            f" outputs are {' '.join(cell.outputs()) or 'none'}")
        cell.logic()
    return cells


def load_table(path):
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cell_table.tcl")
    try:
        result = subprocess.run(["tclsh", script, path], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise CellError("tclsh is not on the PATH") from None
    if result.returncode != 0:
        raise CellError(result.stderr.strip() or f"tclsh failed on {path}")
    return parse_table(result.stdout, path)


def read_netlist(cell, path):
    """Check an extracted netlist against the table and say whether it holds devices."""
    if not os.path.isfile(path):
        raise CellError(f"{cell.name}: no extracted netlist {path} (run signoff extract)")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+(\S+)(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match or match.group(1) != cell.name:
        raise CellError(f"{cell.name}: {path} has no .subckt {cell.name}")
    ports = match.group(2).split()
    if ports != cell.ports:
        raise CellError(f"{cell.name}: {path} has ports {' '.join(ports)}, the table {' '.join(cell.ports)}")
    if not re.search(rf"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise CellError(f"{cell.name}: {path} has no .ends")
    return bool(re.search(r"^[XM]\S*\s.*\bsky130_fd_pr__\S+", text, re.MULTILINE | re.IGNORECASE))
