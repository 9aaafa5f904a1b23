"""Comparison with sky130_fd_sc_hd: each of our cells beside the hd cell it stands for.

Both cells of a pair are measured with the characteriser's own bench
(char.measure.Bench) on the netlists that `signoff extract` writes, in one
ngspice session a corner, from the same input ramps into the same loads.
Each figure is set beside hd's as the ratio ours over hd, and a ratio over 1
of a judged figure is a miss.  A miss is a finding and is printed; only an
error exits 1.
"""

import argparse
import csv
import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import cells as cell_table  # noqa: E402
from char import config, liberty, measure  # noqa: E402
from char.logic import LogicError, flip, levels, when  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402
from char.tables import TableError  # noqa: E402

NETLISTS = os.path.join(ROOT, "build", "extracted")
LEFS = os.path.join(ROOT, "build", "lef")
OUT = os.path.join(ROOT, "build", "hd_comparison")

# The corners where the kit has hd Liberty too.
CORNERS = ("tt", "ss")

# Straight input ramps (full swing, ns) and loads (pF) of the four points.
SLEWS = (0.1, 0.5)
LOADS = (0.004, 0.016)

# The kit's LEF of every hd cell, under PDK_ROOT.
HD_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# hd cells: ports in their extracted netlists' order, and their functions.
HD_CELLS = {
    "sky130_fd_sc_hd__inv_1": ("A VGND VNB VPB VPWR Y", {"Y": "!A"}),
    "sky130_fd_sc_hd__nand2_1": ("A B VGND VNB VPB VPWR Y", {"Y": "!(A&B)"}),
    "sky130_fd_sc_hd__mux2_1": ("A0 A1 S VGND VNB VPB VPWR X", {"X": "(A0&!S) | (A1&S)"}),
    "sky130_fd_sc_hd__xor3_1": ("A B C VGND VNB VPB VPWR X", {"X": "A^B^C"}),
    "sky130_fd_sc_hd__inv_2": ("A VGND VNB VPB VPWR Y", {"Y": "!A"}),
    "sky130_fd_sc_hd__buf_2": ("A VGND VNB VPB VPWR X", {"X": "A"}),
    "sky130_fd_sc_hd__conb_1": ("VGND VNB VPB VPWR HI LO", {"HI": "1", "LO": "0"}),
    "sky130_fd_sc_hd__and3_1": ("A B C VGND VNB VPB VPWR X", {"X": "A&B&C"}),
}

# The CSV's columns, which the datasheet generator reads.
COLUMNS = ("corner", "cell", "hd_cell", "figure", "slew_ns", "load_fF", "unit", "ours", "hd", "ratio", "miss")

# Figures taken at each point, and the unit of every figure in the CSV.
TIMING = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
POINT_FIGURES = TIMING + ("energy",)
UNITS = {"area": "um2", "capacitance": "fF", "delay_rise": "ps", "delay_fall": "ps", "slew_rise": "ps",
         "slew_fall": "ps", "energy": "fJ", "leakage": "pW"}


class StudyError(Exception):
    pass


class Pair:
    """Our cell and the hd cell it stands for; `output` of ours is timed against `hd_output`.

    A pair of tie cells has no output to time (None), and only the areas are
    set side by side: conb_1 ties its outputs through poly resistors, so its
    leakage is no figure to set beside a cell of transistors.

    `pins` maps an input of ours to the hd input whose capacitance it is set
    beside, where the names differ, as a dual-rail input's second rail.
    """

    def __init__(self, ours, hd, output, hd_output, pins=None):
        self.ours = ours
        self.hd = hd
        self.output = output
        self.hd_output = hd_output
        self.pins = pins or {}

    def hd_pin(self, pin):
        return self.pins.get(pin, pin)


PAIRS = [
    Pair("INV_1", "sky130_fd_sc_hd__inv_1", "Y", "Y"),
    Pair("PTNAND2_1", "sky130_fd_sc_hd__nand2_1", "Y", "Y"),
    Pair("TGMUX2_1", "sky130_fd_sc_hd__mux2_1", "X", "X"),
    Pair("TGSUM3_1", "sky130_fd_sc_hd__xor3_1", "X", "X"),
    Pair("DCVSLSUM_1", "sky130_fd_sc_hd__xor3_1", "S", "X", {"A_N": "A", "B_N": "B", "C_N": "C"}),
    Pair("INV_2", "sky130_fd_sc_hd__inv_2", "Y", "Y"),
    Pair("BUF_2", "sky130_fd_sc_hd__buf_2", "X", "X"),
    Pair("CONB", "sky130_fd_sc_hd__conb_1", None, None),
    Pair("PTAND3_1", "sky130_fd_sc_hd__and3_1", "X", "X"),
]


def hd_cell(name):
    """A cell-table entry for an hd cell.

    A port with a function is an output, a port that a function names is an
    input, and the rest are supplies.
    """
    ports, functions = HD_CELLS[name]
    cell = cell_table.Cell(name)
    cell.ports = ports.split()
    cell.functions = dict(functions)
    named = set()
    for text in functions.values():
        named |= set(re.findall(r"[A-Za-z_]\w*", text))
    for port in cell.ports:
        if port in functions:
            cell.pins[port] = "output"
        elif port in named:
            cell.pins[port] = "input"
    return cell


def hd_area(name, lef=None):
    """Width times height of an hd MACRO in the kit's LEF, um2."""
    if lef is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise StudyError("PDK_ROOT is not set")
        lef = os.path.join(root, HD_LEF)
    try:
        with open(lef) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise StudyError(f"no LEF {lef}") from None
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise StudyError(f"{lef} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise StudyError(f"{lef}: MACRO {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def our_area(name, folder=LEFS):
    try:
        return liberty.area(os.path.join(folder, f"{name}.lef"))
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None


def paths(logic, output):
    """Each arc of `output` with each of its side states, as (arc, state).

    A dual-rail partner's arc drives the same two edges as its true rail's,
    from the flipped state, so it is measured once.
    """
    seen, found = set(), []
    for arc in logic.arcs():
        if arc.output != output:
            continue
        moving = (arc.pin,) + tuple(arc.partners)
        for state in arc.states:
            key = (frozenset(moving), frozenset((when(state), when(flip(state, moving)))))
            if key not in seen:
                seen.add(key)
                found.append((arc, state))
    if not found:
        raise StudyError(f"no input moves {output}")
    return found


def record(figures, arc, state, slew, load, vdd):
    """One path's figures at one point from Bench.edges: times in ns and the cycle's energy in pJ.

    The bench leaves out the C VDD squared of the timed output's load on its
    rising edge, and the cycle's energy takes it back in once.
    """
    found = {"slew": slew, "load": load,
             "energy": figures["up"]["energy"] + figures["down"]["energy"] + load * vdd ** 2}
    for edge in ("up", "down"):
        output = figures[edge]["outputs"][arc.output]
        kind = "rise" if output["rising"] else "fall"
        found[f"delay_{kind}"] = output["delay"]
        found[f"slew_{kind}"] = output["transition"]
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise StudyError(f"{arc.name()} from {levels(state)} gives no {', '.join(missing)}")
    return found


def worst(records):
    """The greatest of each figure at each point over the paths, keyed by (figure, slew, load)."""
    if not records:
        raise StudyError("no path was measured")
    found = {}
    for entry in records:
        for name in POINT_FIGURES:
            key = (name, entry["slew"], entry["load"])
            found[key] = max(found.get(key, entry[name]), entry[name])
    return found


def capacitance(session, bench, pin, slew, load):
    """Charge over swing of `pin`, the greater of rise and fall over its legal states, pF."""
    rise, fall = [], []
    loads = {name: load for name in bench.cell.outputs()}
    for state in bench.logic.states():
        if state[pin] != 0:
            continue
        partners = bench.logic.partners(pin, state)
        where = measure.capacitance_point(bench.cell, pin, state)
        figures = bench.edges(session, pin, partners, state, slew, loads, measure.first_guess(slew, load), where)
        rise.append(figures["up"]["charge"] / bench.vdd)
        fall.append(-figures["down"]["charge"] / bench.vdd)
    return max(rise + fall)


def measure_cell(session, cell, output, corner, options, netlist, folder):
    """Capacitance of each input (pF), worst figures at each point and mean leakage (nW) of one cell."""
    started = time.monotonic()
    bench = measure.Bench(cell, corner, options, netlist, folder)
    session.batch([f"source {os.path.basename(bench.deck)}"], [], f"{cell.name} source")
    try:
        leakage = [figure["power"] for figure in bench.leakage(session)]
        pins = {pin: capacitance(session, bench, pin, SLEWS[0], LOADS[0]) for pin in cell.inputs()}
        records = []
        for slew in SLEWS if output else ():
            for load in LOADS:
                loads = {name: load for name in cell.outputs()}
                for arc, state in paths(bench.logic, output):
                    where = measure.arc_point(cell, arc, state, slew, load)
                    figures = bench.edges(session, arc.pin, arc.partners, state, slew, loads,
                                          measure.first_guess(slew, load), where, [arc])
                    records.append(record(figures, arc, state, slew, load, corner.vdd))
    finally:
        session.batch(["remcirc"], [], f"{cell.name} remove")
    figures = worst(records) if output else {}
    return {"capacitance": pins, "worst": figures, "leakage": sum(leakage) / len(leakage),
            "seconds": time.monotonic() - started}


def judge(figure, ours, hd):
    """Ratio ours over hd, and whether it is a miss ('yes', 'no', or '' for a capacitance)."""
    if hd <= 0:
        raise StudyError(f"hd's {figure} is {hd:g}, so no ratio can be taken")
    ratio = ours / hd
    if figure.startswith("capacitance_"):
        return ratio, ""
    return ratio, "yes" if ratio > 1 else "no"


def significant(value, digits=4):
    """`value` to `digits` significant digits, trailing zeros kept."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def row(corner, pair, figure, slew, load, ours, hd):
    """One CSV row; `ours` and `hd` already in the figure's unit."""
    ratio, miss = judge(figure, ours, hd)
    return {"corner": corner, "cell": pair.ours, "hd_cell": pair.hd, "figure": figure,
            "slew_ns": "" if slew is None else f"{slew:g}", "load_fF": "" if load is None else f"{load * 1000:g}",
            "unit": UNITS[figure.split("_")[0] if figure.startswith("capacitance_") else figure],
            "ours": significant(ours), "hd": significant(hd), "ratio": f"{ratio:.3f}", "miss": miss}


def pair_rows(corner, pair, ours, hd, areas):
    """Every row of one pair at one corner, from the two cells' measured figures.

    pF, ns, pJ and nW become fF, ps, fJ and pW.
    """
    rows = [row(corner, pair, "area", None, None, areas[pair.ours], areas[pair.hd])]
    if pair.output is None:
        return rows
    for pin, value in ours["capacitance"].items():
        hd_pin = pair.hd_pin(pin)
        if hd_pin not in hd["capacitance"]:
            raise StudyError(f"{pair.hd} has no input {hd_pin} to set beside {pair.ours} {pin}")
        rows.append(row(corner, pair, f"capacitance_{pin}", SLEWS[0], LOADS[0], value * 1000,
                        hd["capacitance"][hd_pin] * 1000))
    for figure in POINT_FIGURES:
        for slew in SLEWS:
            for load in LOADS:
                key = (figure, slew, load)
                rows.append(row(corner, pair, figure, slew, load, ours["worst"][key] * 1000,
                                hd["worst"][key] * 1000))
    rows.append(row(corner, pair, "leakage", None, None, ours["leakage"] * 1000, hd["leakage"] * 1000))
    return rows


def cells_of(table, pairs):
    """Each cell to measure once, with the output that it is timed at, ours first."""
    found = {}
    for pair in pairs:
        if pair.ours not in table:
            raise StudyError(f"{pair.ours} is not in the cell table")
        found.setdefault(pair.ours, (table[pair.ours], pair.output))
    for pair in pairs:
        previous = found.setdefault(pair.hd, (hd_cell(pair.hd), pair.hd_output))
        if previous[1] != pair.hd_output:
            raise StudyError(f"{pair.hd} is timed at {previous[1]} in one pair and {pair.hd_output} in another")
    return found


def check_inputs(measured, netlists):
    """Every netlist must be there and match its cell before ngspice starts; give their paths."""
    found = {}
    for name, (cell, _) in measured.items():
        path = os.path.join(netlists, f"{name}.spice")
        try:
            cell_table.read_netlist(cell, path)
        except cell_table.CellError as error:
            raise StudyError(str(error)) from None
        found[name] = path
    return found


def run_corner(corner, options, table, folder, pairs=PAIRS, netlists=NETLISTS, lefs=LEFS, report=print):
    """Every row of every pair at one corner, in one ngspice session."""
    measured = cells_of(table, pairs)
    inputs = check_inputs(measured, netlists)
    areas = {pair.ours: our_area(pair.ours, lefs) for pair in pairs}
    areas.update({pair.hd: hd_area(pair.hd) for pair in pairs})
    os.makedirs(folder, exist_ok=True)
    started = time.monotonic()
    session = Session(folder, os.path.join(folder, "ngspice.log"))
    figures = {}
    try:
        session.batch(["set rndseed=1"], [], f"{corner.name} seed")
        for name, (cell, output) in measured.items():
            figures[name] = measure_cell(session, cell, output, corner, options, inputs[name], folder)
            report(f"time: hd_comparison {corner.name} {name} {figures[name]['seconds']:.1f} s")
    finally:
        cpu = session.close()
    report(f"time: hd_comparison {corner.name} {time.monotonic() - started:.1f} s wall, {cpu:.1f} s CPU")
    rows = []
    for pair in pairs:
        rows += pair_rows(corner.name, pair, figures[pair.ours], figures[pair.hd], areas)
    return rows


def write_csv(path, rows):
    """Write the rows whole, or nothing."""
    partial = f"{path}.part"
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    os.replace(partial, path)


def read_csv(path, corner):
    """One corner's rows; a missing file, other columns, another corner or a garbled number stops us."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise StudyError(f"{path} has the columns {','.join(reader.fieldnames or ())}, not {','.join(COLUMNS)}")
            rows = list(reader)
    except FileNotFoundError:
        raise StudyError(f"no {path}; run the corner {corner} first") from None
    if not rows:
        raise StudyError(f"{path} holds no row")
    for number, entry in enumerate(rows, 2):
        if entry["corner"] != corner:
            raise StudyError(f"{path} line {number} is of the corner {entry['corner']}, not {corner}")
        for column in ("ours", "hd", "ratio"):
            try:
                float(entry[column])
            except (TypeError, ValueError):
                raise StudyError(f"{path} line {number}: cannot read {column} '{entry[column]}'") from None
        if entry["miss"] not in (("",) if entry["figure"].startswith("capacitance_") else ("yes", "no")):
            raise StudyError(f"{path} line {number}: cannot read miss '{entry['miss']}'")
    return rows


def point(entry):
    if not entry["slew_ns"]:
        return ""
    return f"{entry['slew_ns']} ns, {entry['load_fF']} fF"


def table_text(rows, corners):
    """A readable table: one line for each figure of each pair, the corners side by side."""
    keyed = {}
    for entry in rows:
        key = (entry["cell"], entry["hd_cell"], entry["figure"], entry["slew_ns"], entry["load_fF"])
        keyed.setdefault(key, {})[entry["corner"]] = entry
    head = f"{'cell':<11} {'hd cell':<24} {'figure':<15} {'point':<14} {'unit':<4}"
    for corner in corners:
        head += f" | {corner + ' ours':>9} {'hd':>9} {'ratio':>6} {'':4}"
    lines = [head, "-" * len(head)]
    for (cell, hd, figure, _, _), entries in keyed.items():
        first = next(iter(entries.values()))
        line = f"{cell:<11} {hd:<24} {figure:<15} {point(first):<14} {first['unit']:<4}"
        for corner in corners:
            entry = entries.get(corner)
            if entry is None:
                raise StudyError(f"{cell} {figure} {point(first)} has no row at {corner}")
            flag = "miss" if entry["miss"] == "yes" else ""
            line += f" | {entry['ours']:>9} {entry['hd']:>9} {entry['ratio']:>6} {flag:4}"
        lines.append(line.rstrip())
    return "\n".join(lines)


def miss_lines(rows):
    return [f"miss: {entry['corner']} {entry['cell']} {entry['figure']}"
            + (f" at {point(entry)}" if point(entry) else "")
            + f" is {entry['ours']} {entry['unit']} against {entry['hd']} {entry['unit']} of {entry['hd_cell']},"
              f" ratio {entry['ratio']}"
            for entry in rows if entry["miss"] == "yes"]


def merge(out, corners=CORNERS):
    """Join the corners' files into comparison.csv and print the table and every miss."""
    rows = []
    for corner in corners:
        rows += read_csv(os.path.join(out, f"{corner}.csv"), corner)
    text = table_text(rows, corners)
    write_csv(os.path.join(out, "comparison.csv"), rows)
    print(text)
    found = miss_lines(rows)
    print("\n".join(found) if found else "misses: none")
    judged = sum(1 for entry in rows if entry["miss"])
    print(f"wrote {os.path.join(out, 'comparison.csv')}: {len(rows)} rows, {len(found)} misses of {judged} judged")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/hd_comparison.py")
    parser.add_argument("--corner", choices=CORNERS, help="measure one corner into OUT/CORNER.csv")
    parser.add_argument("--merge", action="store_true", help="join the corners' files into OUT/comparison.csv")
    parser.add_argument("--netlists", default=NETLISTS, help="folder of the extracted netlists, ours and hd")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    try:
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        table = cell_table.load_table(os.path.join(ROOT, "cells", "cells.tcl"))
        names = [arguments.corner] if arguments.corner else [] if arguments.merge else list(CORNERS)
        for name in names:
            if name not in corners:
                raise StudyError(f"no corner {name}")
            rows = run_corner(corners[name], options, table, os.path.join(arguments.out, name),
                              netlists=arguments.netlists)
            write_csv(os.path.join(arguments.out, f"{name}.csv"), rows)
        if arguments.merge or not arguments.corner:
            merge(arguments.out)
    except (StudyError, SimulationError, TableError, LogicError, config.ConfigError, cell_table.CellError) as error:
        print(f"hd_comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
