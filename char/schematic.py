"""Hand-written CDL schematics as ngspice netlists, for studies that run a cell before it is drawn."""

import os
import re


class SchematicError(Exception):
    pass


# Length of a diffusion with one contact, um, as Magic extracts it at the
# template's contacted pitch (gate edge to contact centre, then the strip
# end): a schematic device gets this much area and perimeter on each side.
DIFFUSION = 0.26

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+W=(\S+)\s+L=(\S+)\s*$",
                    re.IGNORECASE)


def netlist(path, name):
    """The subcircuit `name` of a CDL schematic as an ngspice netlist, with diffusion area and perimeter."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SchematicError(f"no schematic {path}") from None
    lines, inside, devices = [f"* {name}, from the schematic {os.path.basename(path)}"], False, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == [name]
            if inside:
                lines.append(".subckt " + " ".join(words[1:]))
        elif words[0].lower() == ".ends":
            if inside:
                lines.append(f".ends {name}")
                if not devices:
                    raise SchematicError(f"{path}: {name} holds no device")
                return "\n".join(lines) + "\n"
        elif inside:
            device = DEVICE.match(line.strip())
            if not device:
                raise SchematicError(f"{path}: cannot read the line '{line.strip()}'")
            label, drain, gate, source, body, model, width, length = device.groups()
            width = float(width)
            area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
            lines.append(f"XM{label} {drain} {gate} {source} {body} {model} ad={area:.6g} pd={perimeter:.6g}"
                         f" as={area:.6g} ps={perimeter:.6g} w={width:g} l={float(length):g}")
            devices += 1
    raise SchematicError(f"{path} has no subcircuit {name}" if not inside else f"{path}: {name} has no .ends")
