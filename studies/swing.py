"""Swing of the labelled internal nodes of every cell, on the extracted netlists.

Each cell of the cell table runs one transient a corner, in which ideal
sources apply every legal input vector in Gray order and hold it.  Every
labelled internal node and every output is sampled at the end of each
vector's window, and the highest low and lowest high level of each are taken
over the vectors.  An output past 10 % of VDD from its rail stops the study,
and an internal node past it is marked as a reduced swing.

    python3 studies/swing.py [--corner NAME]   the swing table at tt, ss and fs, or at one corner
    python3 studies/swing.py hand              x of PTNAND2_1 without its restorer against VDD less Vt at tt
"""

import argparse
import math
import os
import re
import sys
import tempfile
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import cells as cell_table  # noqa: E402
from char import config  # noqa: E402
from char.devices import DeviceError, remove_restorer  # noqa: E402
from char.logic import levels  # noqa: E402
from char.measure import time_steps  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402

NETLISTS = os.path.join(ROOT, "build", "extracted")

CORNERS = ("tt", "ss", "fs")

# Input ramp, ns, and the load on each output, pF.
SLEW = 0.1
LOAD = 0.004

# Each vector is held this long, ns: several times the library's slowest
# 50 % delay at 4 fF (doc/studies/swing.rst), so that every node has settled
# when it is sampled at the end of the window.
HOLD = 10.0

# Outputs must lie this close to their rail, and an internal node past it
# is a reduced swing, as a share of VDD.
RAIL_SHARE = 0.1

# Names of nets that no label gave.  Magic names an unlabelled node after a
# point on it, as a_120_n34#, and `signoff extract` writes such a node as
# net_1_23_n0_45 or well_n0_5_2_1 (its place in um, n for minus), and an
# untied substrate as untied_substrate.
MADE_UP = re.compile(r"^(\w+?_n?\d+_n?\d+#|(net|well)(_n?\d+){2,4}(_[a-z]\w*)?_*|untied_substrate_*)$",
                     re.IGNORECASE)

# Element letters and how many nodes follow the name; an X line's nodes run
# up to its subcircuit or model name.
NODE_COUNTS = {"C": 2, "R": 2, "L": 2, "D": 2, "V": 2, "I": 2, "M": 4}

# Hand calculation: the diode-connected pass nfet's sqrt(Id) is taken from
# this gate voltage up in these steps, V, at each of these source-body
# voltages, V.
FIT_GATE_START = 0.2
FIT_GATE_STEP = 0.01
FIT_BODY = (0.0, 0.3, 0.6, 0.9, 1.2)

# 2 phi of the hand calculation, 2 kT/q ln(NDEP/ni) at 25 C in V, with the
# doping NDEP = 1.7e17 cm-3 of every bin of nfet_01v8 in the tt section
# (continuous/models_fet.spice) and ni = 1e10 cm-3.  We take it from the model
# because a fit of 2 phi beside Vt0 and gamma runs to the end of any search
# range, its residuals changing by a few mV over it.
PHI2 = 2 * 8.617333e-5 * 298.15 * math.log(1.7e17 / 1e10)


class StudyError(Exception):
    pass


def subcircuit(text, name, path):
    """Ports and element lines of subcircuit `name`, continuation lines joined."""
    lines, ports, inside = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside:
            lines.append(line.strip())
    if ports is None:
        raise StudyError(f"{path} has no .subckt {name}")
    raise StudyError(f"{path}: .subckt {name} has no .ends")


def element_nodes(line, path):
    """The nodes of one element line."""
    words = line.split()
    letter = words[0][0].upper()
    if letter == "X":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise StudyError(f"{path}: cannot read the line '{line}'")
        return plain[:-1]
    if letter not in NODE_COUNTS or len(words) < NODE_COUNTS[letter] + 1:
        raise StudyError(f"{path}: cannot read the line '{line}'")
    return words[1:NODE_COUNTS[letter] + 1]


def labelled_nodes(text, name, path):
    """The labelled internal nodes of subcircuit `name`, sorted.

    A net is labelled unless it is a port, ground or a name that no label
    gave.  `signoff extract` writes a piece of a port's label that is not
    joined to the port, such as a fill cell's wells, as the port's name with
    a trailing underscore, and that piece is the port's, not an inner node.
    """
    ports, lines = subcircuit(text, name, path)
    pieces = re.compile(rf"^({'|'.join(map(re.escape, ports))})_+$", re.IGNORECASE) if ports else None
    found = set()
    for line in lines:
        for node in element_nodes(line, path):
            if node in ports or node.lower() in ("0", "gnd") or MADE_UP.match(node):
                continue
            if pieces and pieces.match(node):
                continue
            found.add(node)
    return sorted(found)


def check_present(text, name, path, nodes):
    """Refuse a node to be sampled that no element line of the subcircuit names."""
    _, lines = subcircuit(text, name, path)
    named = {node for line in lines for node in element_nodes(line, path)}
    for node in nodes:
        if node not in named:
            raise StudyError(f"{name}: node {node} is not in {path}")


def gray_vectors(logic):
    """The legal input states in Gray order of the inputs, the first input the most significant."""
    count = len(logic.inputs)
    found = []
    for index in range(2 ** count):
        code = index ^ (index >> 1)
        state = {pin: (code >> (count - 1 - place)) & 1 for place, pin in enumerate(logic.inputs)}
        if logic.is_legal(state):
            found.append(state)
    return found


def worst_levels(samples, vdd):
    """The highest low and the lowest high of a node's samples, None where it never is low or high."""
    lows = [level for level in samples if level < vdd / 2]
    highs = [level for level in samples if level >= vdd / 2]
    return (max(lows) if lows else None), (min(highs) if highs else None)


def reduced(highest_low, lowest_high, vdd):
    """Whether a node's worst levels lie past RAIL_SHARE of VDD from their rails."""
    return ((highest_low is not None and highest_low > RAIL_SHARE * vdd)
            or (lowest_high is not None and lowest_high < (1 - RAIL_SHARE) * vdd))


def check_outputs(cell, corner, vectors, samples):
    """Stop at the first output that lies past RAIL_SHARE of VDD from the rail of its function."""
    logic = cell.logic()
    for index, state in enumerate(vectors):
        for pin, bit in logic.outputs(state).items():
            level, rail = samples[pin][index], corner.vdd * bit
            if abs(level - rail) > RAIL_SHARE * corner.vdd:
                raise StudyError(f"{cell.name} at {corner.name} with {levels(state)}: {pin} sits at {level:.3f} V,"
                                 f" more than {RAIL_SHARE * 100:g} % of VDD from {rail:g} V")


def deck(cell, corner, options, netlist, has_devices, vectors, hold=HOLD):
    """A deck that holds each vector for `hold` ns, with LOAD on each output."""
    vdd = corner.vdd
    lines = [f"* swing of {cell.name} at {corner.name}"]
    if has_devices:
        lines += config.model_section(corner.process)
    lines += [f'.include "{os.path.abspath(netlist)}"',
              f".options {options} {config.TRANSIENT_OPTIONS}",
              f".temp {corner.temp:g}",
              f"vdd vdd 0 {vdd:g}"]
    for pin in cell.inputs():
        points = [f"0 {vdd * vectors[0][pin]:g}"]
        for index in range(1, len(vectors)):
            start = index * hold
            points += [f"{start:g}n {vdd * vectors[index - 1][pin]:g}",
                       f"{start + SLEW:g}n {vdd * vectors[index][pin]:g}"]
        lines.append(f"vin_{pin} in_{pin} 0 pwl({' '.join(points)})")
    nets = {pin: f"in_{pin}" for pin in cell.inputs()} | {pin: f"out_{pin}" for pin in cell.outputs()}
    ports = [nets.get(port, config.SUPPLIES.get(port)) for port in cell.ports]
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines += [f"cload_{pin} out_{pin} 0 {LOAD * 1e-12:g}" for pin in cell.outputs()]
    return "\n".join(lines + [".end", ""])


def simulate(session, cell, corner, options, netlist, nodes, folder, hold=HOLD):
    """Each node's and each output's level at the end of each vector's window, V, and the vectors.

    Samples are named by number, so that no net name reaches ngspice's
    vector names.
    """
    has_devices = cell_table.read_netlist(cell, netlist)
    with open(netlist) as handle:
        text = handle.read()
    sampled = list(nodes) + cell.outputs()
    check_present(text, cell.name, netlist, sampled)
    vectors = gray_vectors(cell.logic())
    if not vectors:
        raise StudyError(f"{cell.name} has no legal input vector")
    path = os.path.join(folder, f"swing_{cell.name}_{corner.name}.sp")
    with open(path, "w") as handle:
        handle.write(deck(cell, corner, options, netlist, has_devices, vectors, hold))

    step, largest = time_steps(SLEW, hold)
    where = f"{cell.name} at {corner.name}"
    session.batch([f"source {os.path.basename(path)}"], [], f"{where} source")
    try:
        session.batch([f"tran {step:g}n {len(vectors) * hold:g}n 0 {largest:g}n"], [], f"{where} transient")
        samples = {}
        for number, net in enumerate(sampled):
            vector = f"v(out_{net})" if net in cell.outputs() else f"v(xdut.{net})"
            names = [f"s{number}_{index}" for index in range(len(vectors))]
            commands = [f"meas tran {name} find {vector} at={(index + 1) * hold:g}n"
                        for index, name in enumerate(names)]
            commands += [f"echo value {name} = ${'&'}{name}" for name in names]
            values = session.batch(commands, names, f"{where} {net}")
            samples[net] = [values[name] for name in names]
    finally:
        session.batch(["remcirc"], [], f"{where} remove")
    return samples, vectors


def cell_nodes(cell):
    """The extracted netlist of a cell and its labelled internal nodes."""
    netlist = os.path.join(NETLISTS, f"{cell.name}.spice")
    cell_table.read_netlist(cell, netlist)
    with open(netlist) as handle:
        return netlist, labelled_nodes(handle.read(), cell.name, netlist)


def study_corner(corner, options, table, folder, hold=HOLD):
    """One row for each labelled node and output of each cell at one corner, and the wall seconds."""
    started = time.monotonic()
    rows = []
    session = Session(folder, os.path.join(folder, f"swing_{corner.name}.log"))
    try:
        for cell in table.values():
            netlist, nodes = cell_nodes(cell)
            if not nodes and not cell.outputs():
                continue
            samples, vectors = simulate(session, cell, corner, options, netlist, nodes, folder, hold)
            check_outputs(cell, corner, vectors, samples)
            for net in nodes + cell.outputs():
                highest_low, lowest_high = worst_levels(samples[net], corner.vdd)
                rows.append({"cell": cell.name, "node": net, "kind": "output" if net in cell.outputs() else "inner",
                             "corner": corner.name, "vdd": corner.vdd, "highest_low": highest_low,
                             "lowest_high": lowest_high, "reduced": reduced(highest_low, lowest_high, corner.vdd)})
    finally:
        session.close()
    return rows, time.monotonic() - started


def table_lines(rows, order):
    """The printed table: cells in table order, inner nodes before outputs, then corners."""
    header = ["cell", "node", "kind", "corner", "highest_low_V", "highest_low_pct", "lowest_high_V", "lowest_high_pct",
              "mark"]

    def key(row):
        return order.index(row["cell"]), row["kind"] != "inner", row["node"], CORNERS.index(row["corner"])

    body = []
    for row in sorted(rows, key=key):
        words = [row["cell"], row["node"], row["kind"], row["corner"]]
        for level, never in ((row["highest_low"], "never low"), (row["lowest_high"], "never high")):
            words += [never, "-"] if level is None else [f"{level:.4f}", f"{100 * level / row['vdd']:.2f}"]
        words.append("reduced" if row["reduced"] else "full")
        body.append(words)
    widths = [max(len(words[column]) for words in [header] + body) for column in range(len(header))]
    return ["  ".join(word.ljust(width) if column < 4 else word.rjust(width)
                      for column, (word, width) in enumerate(zip(words, widths))).rstrip()
            for words in [header] + body]


def threshold(gates, currents):
    """Vt of a saturated nfet: the tangent to sqrt(Id) at its steepest point, where it meets zero."""
    roots = numpy.sqrt(numpy.maximum(numpy.asarray(currents), 0.0))
    slopes = numpy.diff(roots) / numpy.diff(gates)
    steepest = int(numpy.argmax(slopes))
    if slopes[steepest] <= 0:
        raise StudyError("sqrt(Id) does not rise with the gate")
    middle = (gates[steepest] + gates[steepest + 1]) / 2
    level = (roots[steepest] + roots[steepest + 1]) / 2
    return middle - level / slopes[steepest]


def body_fit(bodies, thresholds, phi2=PHI2):
    """Vt0 and gamma of Vt = Vt0 + gamma (sqrt(2 phi + Vsb) - sqrt(2 phi)), a straight-line fit."""
    if len(bodies) < 2:
        raise StudyError("a body-effect fit needs two points at least")
    terms = numpy.sqrt(phi2 + numpy.asarray(bodies)) - math.sqrt(phi2)
    gamma, vt0 = numpy.polyfit(terms, numpy.asarray(thresholds), 1)
    if gamma <= 0:
        raise StudyError(f"the fitted gamma is {gamma:g}, not positive")
    return float(vt0), float(gamma)


def hand_level(vdd, vt0, gamma, phi2=PHI2):
    """x = VDD - Vt(Vsb = x), by fixed-point iteration."""
    level = vdd - vt0
    for _ in range(100):
        following = vdd - (vt0 + gamma * (math.sqrt(phi2 + level) - math.sqrt(phi2)))
        if abs(following - level) < 1e-9:
            return following
        level = following
    raise StudyError("x = VDD - Vt(x) does not converge")


FIT_DECK = """* body-effect fit at {corner}
{models}
.options {options}
.temp {temp:g}
vg g 0 0
vb b 0 0
xn g g 0 b sky130_fd_pr__nfet_01v8 w={width:g} l={length:g}
.end
"""


def pass_device(text, path):
    """Width and length of PTNAND2_1's pass nfet: gate A, between B and x."""
    _, lines = subcircuit(text, "PTNAND2_1", path)
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "Xx" or "nfet" not in line:
            continue
        drain, gate, source = element_nodes(line, path)[:3]
        if gate == "A" and {drain, source} == {"B", "x"}:
            found.append(words)
    if len(found) != 1:
        raise StudyError(f"{path} holds {len(found)} nfets between B and x gated by A, not one")
    values = dict(word.split("=", 1) for word in found[0] if "=" in word)
    return float(values["w"]), float(values["l"])


def study_hand(corner, options, table, folder, hold=HOLD):
    """Vt0 and gamma of the pass nfet at tt, the hand x and the simulated x without the restorer, with A and B high."""
    cell = table["PTNAND2_1"]
    netlist, _ = cell_nodes(cell)
    with open(netlist) as handle:
        text = handle.read()
    width, length = pass_device(text, netlist)

    # Vt of the diode-connected pass nfet at each source-body voltage
    path = os.path.join(folder, f"fit_{corner.name}.sp")
    with open(path, "w") as handle:
        handle.write(FIT_DECK.format(corner=corner.name, models="\n".join(config.model_section(corner.process)),
                                     options=options, temp=corner.temp, width=width, length=length))
    count = int(round((corner.vdd - FIT_GATE_START) / FIT_GATE_STEP)) + 1
    gates = [FIT_GATE_START + index * FIT_GATE_STEP for index in range(count)]
    thresholds = []
    session = Session(folder, os.path.join(folder, f"fit_{corner.name}.log"))
    try:
        session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} fit source")
        for body in FIT_BODY:
            where = f"{corner.name} fit at Vsb {body:g} V"
            commands = [f"alter vb dc={-body:g}", f"dc vg {gates[0]:g} {gates[-1]:g} {FIT_GATE_STEP:g}"]
            commands += [f"let id{index} = -i(vg)[{index}]" for index in range(count)]
            commands += [f"echo value id{index} = $&id{index}" for index in range(count)]
            values = session.batch(commands, [f"id{index}" for index in range(count)], where)
            thresholds.append(threshold(gates, [values[f"id{index}"] for index in range(count)]))
    finally:
        session.close()
    vt0, gamma = body_fit(FIT_BODY, thresholds)

    # x with A and B high, in the study's own transient on a copy without MREST
    try:
        copy = remove_restorer(text)
    except DeviceError as error:
        raise StudyError(str(error)) from None
    bare = os.path.join(folder, "PTNAND2_1.spice")
    with open(bare, "w") as handle:
        handle.write(copy)
    session = Session(folder, os.path.join(folder, f"hand_{corner.name}.log"))
    try:
        samples, vectors = simulate(session, cell, corner, options, bare, ["x"], folder, hold)
    finally:
        session.close()
    simulated = samples["x"][vectors.index({"A": 1, "B": 1})]
    hand = hand_level(corner.vdd, vt0, gamma)
    return {"vdd": corner.vdd, "vt0": vt0, "gamma": gamma, "hand": hand, "simulated": simulated}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/swing.py")
    parser.add_argument("study", nargs="?", choices=("table", "hand"), default="table")
    parser.add_argument("--corner", choices=CORNERS, help="the table at one corner instead of tt, ss and fs")
    parser.add_argument("--hold", type=float, default=HOLD, help=f"ns each vector is held, {HOLD:g} unless given")
    arguments = parser.parse_args(argv)
    if arguments.study == "hand" and arguments.corner:
        parser.error("the hand calculation runs at tt alone")
    names = ["tt"] if arguments.study == "hand" else [arguments.corner] if arguments.corner else list(CORNERS)
    try:
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        for name in names:
            if name not in corners:
                raise StudyError(f"no corner {name}")
        table = cell_table.load_table(os.path.join(ROOT, "cells", "cells.tcl"))
        rows, seconds = [], {}
        with tempfile.TemporaryDirectory() as folder:
            if arguments.study == "hand":
                hand = study_hand(corners["tt"], options, table, folder, hold=arguments.hold)
            else:
                for name in names:
                    found, seconds[name] = study_corner(corners[name], options, table, folder, hold=arguments.hold)
                    rows += found
    except (StudyError, SimulationError, config.ConfigError, cell_table.CellError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    if arguments.study == "hand":
        hand_drop, simulated_drop = hand["vdd"] - hand["hand"], hand["vdd"] - hand["simulated"]
        print("corner  vt0_V  gamma_sqrtV  phi2_V  hand_x_V  simulated_x_V  hand_drop_V  simulated_drop_V  ratio")
        print(f"tt      {hand['vt0']:5.3f}  {hand['gamma']:11.3f}  {PHI2:6.3f}  {hand['hand']:8.3f}"
              f"  {hand['simulated']:13.3f}  {hand_drop:11.3f}  {simulated_drop:16.3f}  {hand_drop / simulated_drop:5.2f}")
        return 0
    for line in table_lines(rows, list(table)):
        print(line)
    quiet = [name for name in table if not any(row["cell"] == name for row in rows)]
    if quiet:
        print(f"* no labelled node and no output: {' '.join(quiet)}")
    for name in names:
        print(f"time: swing {name} {seconds[name]:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
