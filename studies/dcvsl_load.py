"""DCVSLSUM_1 load sweep: how far the cross-coupled load pfets may widen before the gate stops switching.

The two loads are found by their structure in the cell's netlist and scaled
together in a copy of it, from the shipped width upward in steps of 5 %.  At
each width one transient walks the inputs through the eight states in Gray
order and back, and judges S and S_N 10 ns after each change.  The figure
`margin` is the first width that fails over the shipped one (spec row
`dcvsl_margin`).

As a sign-off command bench of DCVSLSUM_1 it runs once per corner on
SIGNOFF_NETLIST with SIGNOFF_HEADER's models.  `--corner NAME --schematic CDL`
runs it by hand, and `--hand` adds the square-law limit.
"""

import argparse
import os
import re
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import config, schematic  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402
from char.square_law import FitError, fit_devices  # noqa: E402


CELL = "DCVSLSUM_1"
SUPPLY = "VPWR"

# Ports and the deck's nets on them.
NETS = {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "C": "c", "C_N": "c_n",
        "S": "s", "S_N": "s_n", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}

# Load scale of each step, and the count of steps.  The last width is 10.4
# times the shipped one.
STEP_FACTOR = 1.05
STEPS = 48

# Steps of the coarse bracket, a factor of 1.48 in width.
COARSE = 8

# Input states (A, B, C) in Gray order, forward and back, so that S toggles
# at every change and each input changes with S rising and with S falling.
# The transient starts in the last state, so every judged window follows an
# edge.
GRAY = [(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0)]
STATES = GRAY + GRAY[-2::-1] + GRAY[-1:]

# Time to each input change, wait after it, and input ramp, ns.
START = 0.5
WINDOW = 10.0
RAMP = 0.1

# Print step and largest time step of the transient, ns.
PRINT_STEP = 0.01
MAX_STEP = 0.05

# Load on each output, pF, as of a few gate inputs.
LOAD = 0.004

# An output within this fraction of VDD of its rail has switched (Problem
# Set 2 Solutions, Problem 1).
CRITERION = 0.1

# Spec row of the locked limits file that bounds the figure.
ROW = "dcvsl_margin"

# Widths of the reference's case that does not switch, um (Problem Set 2
# Solutions, Problem 6 (c)), all devices 0.25 um long.
REFERENCE_LOAD = 2.0
REFERENCE_NFET = 0.5

# Nfet widths along one pull-down path and the gate length, um, from the
# schematic: A's three fingers together, then the nfet of each
# transmission-gate level.  The levels' pfets are left out, since a pfet
# passes a falling node poorly.
TREE_PATH = (1.62, 0.47, 0.47)
LENGTH = 0.15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(r"^([XM]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)((?:\s+\w+=\S+)+)\s*$",
                    re.IGNORECASE)
PARASITIC = re.compile(rf"^[CR]\S*\s+\S+\s+\S+\s+{NUMBER}\s*$", re.IGNORECASE)
VALUE = re.compile(rf"^(\w+)=({NUMBER})$")


class StudyError(Exception):
    pass


class Device:
    """One device line of the netlist: its place, terminals, model and numeric values."""

    def __init__(self, index, name, drain, gate, source, body, model, values):
        self.index = index
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.body = body
        self.model = model
        self.values = values

    def node(self):
        """The source or drain that is not on the supply."""
        return ({self.drain, self.source} - {SUPPLY}).pop()

    def line(self, parameter=None):
        """The device as an ngspice line; with `parameter`, its width and diffusion scaled by that expression.

        The diffusion is stretched along the width: its areas scale with the
        width, and its perimeters grow by twice the change in width, as for
        a finger with its own contact.
        """
        name = self.name if self.name[0] in "Xx" else f"X{self.name}"
        width = self.values["w"]
        parts = [name, self.drain, self.gate, self.source, self.body, self.model]
        for key, value in self.values.items():
            if parameter is None:
                parts.append(f"{key}={value:.10g}")
            elif key == "w":
                parts.append(f"w={{{width:.10g} * {parameter}}}")
            elif key in ("ad", "as"):
                parts.append(f"{key}={{{value:.10g} * {parameter}}}")
            elif key in ("pd", "ps"):
                parts.append(f"{key}={{{value:.10g} + 2 * {width:.10g} * ({parameter} - 1)}}")
            else:
                parts.append(f"{key}={value:.10g}")
        return " ".join(parts)


class Netlist:
    """The cell's subcircuit: its lines, ports and devices."""

    def __init__(self, lines, ports, devices):
        self.lines = lines
        self.ports = ports
        self.devices = devices


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise StudyError(f"no netlist {path}") from None


def values_of(words, line, where):
    """The numeric values of a device line, lower-case keys.

    A schematic device has no diffusion, so it gets the area and perimeter
    of one contacted end on each side, as the driver study gives them.
    """
    values = {}
    for word in words:
        value = VALUE.match(word)
        if not value:
            raise StudyError(f"{where}: cannot read '{word}' in the line '{line}'")
        values[value.group(1).lower()] = float(value.group(2))
    if "w" not in values or "l" not in values:
        raise StudyError(f"{where}: the line '{line}' has no w or no l")
    if not {"ad", "as", "pd", "ps"} & set(values):
        area, perimeter = values["w"] * schematic.DIFFUSION, 2 * (values["w"] + schematic.DIFFUSION)
        values.update({"ad": area, "pd": perimeter, "as": area, "ps": perimeter})
    return values


def parse(text, where):
    """The subcircuit CELL of an extracted netlist or a CDL schematic; a line that does not read stops the study."""
    lines, ports, devices, inside = [], None, [], False
    for line in text.splitlines():
        stripped = line.strip()
        words = stripped.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == [CELL]
            if inside:
                ports = words[2:]
                lines.append(stripped)
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            lines.append(stripped)
            if not devices:
                raise StudyError(f"{where}: {CELL} holds no device")
            if sorted(ports) != sorted(NETS):
                raise StudyError(f"{where}: {CELL}'s ports are {' '.join(ports)}, not {' '.join(sorted(NETS))}")
            return Netlist(lines, ports, devices)
        device = DEVICE.match(stripped)
        if device:
            name, drain, gate, source, body, model, rest = device.groups()
            devices.append(Device(len(lines), name, drain, gate, source, body, model,
                                  values_of(rest.split(), stripped, where)))
            lines.append(devices[-1].line())
        elif PARASITIC.match(stripped):
            lines.append(stripped)
        else:
            raise StudyError(f"{where}: cannot read the line '{stripped}'")
    raise StudyError(f"{where}: {CELL} has no .ends" if inside else f"{where} has no subcircuit {CELL}")


def find_loads(devices):
    """The fingers of each of the two cross-coupled loads, the load on the lower-named node first.

    A load is a pfet from the supply to a node, gated by the other load's
    node.  Fingers with the same node and gate count as one load.
    """
    loads = {}
    for device in devices:
        if "pfet" in device.model.lower() and SUPPLY in (device.drain, device.source) and device.drain != device.source:
            loads.setdefault((device.node(), device.gate), []).append(device)
    pairs = sorted((node, gate) for node, gate in loads if node < gate and (gate, node) in loads)
    if len(pairs) != 1:
        raise StudyError(f"the netlist holds {len(pairs)} cross-coupled pairs of pfets from {SUPPLY}, not one")
    ((node, gate),) = pairs
    return loads[(node, gate)], loads[(gate, node)]


def shipped_width(loads):
    """Width of the wider load, all its fingers together, um."""
    return max(sum(device.values["w"] for device in fingers) for fingers in loads)


def scaled(netlist, loads, parameter):
    """The netlist's lines with every finger of both loads scaled by the expression `parameter`.

    The wiring capacitance of the drawn cell is kept as it is.
    """
    lines = list(netlist.lines)
    for fingers in loads:
        for device in fingers:
            lines[device.index] = device.line(parameter)
    return lines


def scale(step):
    return STEP_FACTOR ** step


def window_end(index):
    """End of the window after the index-th input change, ns."""
    return START + (index + 1) * WINDOW


def expected(state):
    a, b, c = state
    return a ^ b ^ c


def sources(vdd):
    """PWL sources of the six inputs through the states, each pair complementary."""
    lines = []
    for position, pin in enumerate("ABC"):
        points = [(0.0, STATES[-1][position])]
        for index, state in enumerate(STATES):
            begin = START + index * WINDOW
            points += [(begin, points[-1][1]), (begin + RAMP, state[position])]
        for name, invert in ((pin, False), (f"{pin}_N", True)):
            text = " ".join(f"{moment:g}n {vdd * (bit ^ invert):g}" for moment, bit in points)
            lines.append(f"v{NETS[name]} {NETS[name]} 0 pwl({text})")
    return lines


def deck(netlist_lines, ports, header, options, corner):
    """The sweep's deck: models, the scaled cell, supply, inputs and output loads."""
    instance = " ".join(NETS[port] for port in ports)
    lines = [f"* {CELL} load sweep at {corner.name}"] + header + netlist_lines
    lines += [f".options {options} {config.TRANSIENT_OPTIONS}", f".temp {corner.temp:g}", ".param scale=1",
              f"vdd vdd 0 {corner.vdd:g}"] + sources(corner.vdd)
    lines += [f"xcell {instance} {CELL}", f"cs s 0 {LOAD * 1e-12:g}", f"csn s_n 0 {LOAD * 1e-12:g}", ".end", ""]
    return "\n".join(lines)


def holds(voltage, bit, vdd):
    """Whether an output is within CRITERION of VDD of the rail that `bit` names."""
    if bit:
        return voltage >= (1 - CRITERION) * vdd
    return voltage <= CRITERION * vdd


def failing(windows, vdd):
    """The states of the windows that do not end with S and S_N at their rails; windows are (state, S, S_N)."""
    return [state for state, s, s_n in windows
            if not (holds(s, expected(state), vdd) and holds(s_n, 1 - expected(state), vdd))]


def first_failure(outcomes):
    """The first failing step of (step, switched) outcomes, in whatever order they were simulated.

    The step before it must have been simulated and switched, so that the
    failure is bracketed by 5 %.
    """
    failed = [step for step, switches in outcomes if not switches]
    if not failed:
        raise StudyError("no simulated width failed")
    first = min(failed)
    passed = {step for step, switches in outcomes if switches}
    if first > 0 and first - 1 not in passed:
        raise StudyError(f"step {first} fails, and step {first - 1} before it was not simulated")
    return first


def sweep(switches, steps=STEPS, coarse=COARSE):
    """Outcomes of `switches(step)` up to the first failing step.

    A coarse bracket every `coarse` steps comes first, and then every step
    inside it, which assumes that a gate failing at one width fails at every
    wider one.
    """
    outcomes = []
    for step in sorted(set(range(0, steps + 1, coarse)) | {steps}):
        outcomes.append((step, switches(step)))
        if not outcomes[-1][1]:
            break
    else:
        raise StudyError(f"the gate still switches at {scale(steps):.2f} times the shipped load width, "
                         f"the end of the sweep, so the sweep found no limit")
    failed = outcomes[-1][0]
    for step in range(max(failed - coarse + 1, 0), failed):
        outcomes.append((step, switches(step)))
        if not outcomes[-1][1]:
            break
    return outcomes


class Bench:
    """One corner's session on the sweep's deck."""

    def __init__(self, text, corner, folder):
        self.corner = corner
        with open(os.path.join(folder, "dcvsl_load.sp"), "w") as handle:
            handle.write(text)
        self.session = Session(folder, os.path.join(folder, "dcvsl_load.log"))
        self.session.batch(["source dcvsl_load.sp"], [], f"{corner.name} source")

    def windows(self, factor):
        """(state, S, S_N) at the end of each window, with the loads scaled by `factor`."""
        where = f"{self.corner.name} loads scaled by {factor:.4f}"
        stop = window_end(len(STATES) - 1)
        commands = [f"alterparam scale={factor:.6g}", "reset",
                    f"tran {PRINT_STEP:g}n {stop:g}n 0 {MAX_STEP:g}n"]
        names = []
        for index in range(len(STATES)):
            for output in ("s", "s_n"):
                name = f"{output}{index}"
                commands.append(f"meas tran {name} find v({output}) at={window_end(index):g}n")
                names.append(name)
        commands += [f"echo value {name} = ${'&'}{name}" for name in names]
        values = self.session.batch(commands, names, where)
        return [(state, values[f"s{index}"], values[f"s_n{index}"]) for index, state in enumerate(STATES)]

    def close(self):
        self.session.close()


def header(corner):
    """Model lines: sign-off's header, or the corner's section by hand."""
    try:
        return config.header(corner)
    except config.ConfigError as error:
        raise StudyError(str(error)) from None


def netlist_text(schematic):
    """The cell's netlist and its path: a schematic by hand, or the one that sign-off hands over."""
    if schematic is not None:
        return read(schematic), schematic
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise StudyError("no netlist: give --schematic or run under sign-off")
    return read(path), path


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def run(text, where, corner, options, folder, report=print):
    """Shipped width, first failing width and margin of a netlist at a corner."""
    netlist = parse(text, where)
    loads = find_loads(netlist.devices)
    shipped = shipped_width(loads)
    for fingers in loads:
        width = sum(device.values["w"] for device in fingers)
        report(f"* load on {fingers[0].node()}: {plural(len(fingers), 'finger')}, {width:g} um")
    with open(os.path.join(folder, f"{CELL}_scaled.spice"), "w") as handle:
        handle.write("\n".join(scaled(netlist, loads, "scale")) + "\n")
    text = deck([f'.include "{CELL}_scaled.spice"'], netlist.ports, header(corner), options, corner)
    started = time.monotonic()
    bench = Bench(text, corner, folder)
    try:
        def switches(step):
            states = failing(bench.windows(scale(step)), corner.vdd)
            named = ", ".join("".join(map(str, state)) for state in states)
            report(f"* {shipped * scale(step):.4f} um: " + (f"fails after the change to A B C = {named}"
                                                            if states else "switches"))
            return not states

        outcomes = sweep(switches)
    finally:
        bench.close()
    seconds = time.monotonic() - started
    first = first_failure(outcomes)
    report(f"* {CELL} at {corner.name}: {plural(len(outcomes), 'width')} simulated in {seconds:.1f} s")
    limit = shipped * scale(first)
    return shipped, limit, (0.0 if first == 0 else limit / shipped)


def path_width():
    """Width of one nfet as strong as the pull-down path's nfets in series, um."""
    return 1 / sum(1 / width for width in TREE_PATH)


def fit(corner, options, folder, load_width):
    """k'n, Vtn, k'p and |Vtp| (A/V2 and V) of a tree nfet and a load pfet, from the restorer study's fit."""
    try:
        kn, vtn, kp, vtp = fit_devices(corner, header(corner), options, folder, min(TREE_PATH), load_width,
                                       LENGTH)
    except FitError as error:
        raise StudyError(str(error)) from None
    return kn, vtn, kp, abs(vtp)


def hand_limit(kn, vtn, kp, vtp, vdd):
    """Widest load that the tree still pulls down to where the other side's load turns on, um.

    The falling node must reach VDD - |Vtp|, where the other side's load
    starts to conduct and the latch turns.  The tree is one nfet as strong
    as the path's nfets in series, in its linear region with its gate at
    VDD.  The load's
    gate sits on the other node, still low, so it has VDD - |Vtp| of
    overdrive and only |Vtp| across it, and the square law puts it in its
    linear region too.  The limit is given for that, and for the load in
    saturation as the rougher estimate.
    """
    node = vdd - vtp
    if node <= 0:
        raise StudyError(f"|Vtp| {vtp:.3f} V is not below VDD {vdd:g} V")
    pull = kn * path_width() / LENGTH * ((vdd - vtn) * node - node * node / 2)
    linear = kp / LENGTH * ((vdd - vtp) * vtp - vtp * vtp / 2)
    saturated = kp / LENGTH * (vdd - vtp) ** 2 / 2
    return pull / linear, pull / saturated, node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/dcvsl_load.py")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--schematic", metavar="CDL", help="sweep this schematic of the cell")
    parser.add_argument("--hand", action="store_true", help="also print the square-law limit")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.corner:
            raise StudyError("no corner: give --corner or run under sign-off")
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        if arguments.corner not in corners:
            raise StudyError(f"no corner {arguments.corner}")
        corner = corners[arguments.corner]
        bound = config.spec_limit(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROW, "min", ROOT)
        folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="dcvsl_load_")
        text, where = netlist_text(arguments.schematic)
        shipped, limit, margin = run(text, where, corner, options, folder)
        if margin == 0:
            print(f"* the gate fails already at the shipped width {shipped:g} um")
        if arguments.hand:
            kn, vtn, kp, vtp = fit(corner, options, folder, shipped)
            linear, saturated, node = hand_limit(kn, vtn, kp, vtp, corner.vdd)
            print(f"* square law: k'n {kn * 1e6:.1f} uA/V2, Vtn {vtn:.3f} V, k'p {kp * 1e6:.1f} uA/V2,"
                  f" |Vtp| {vtp:.3f} V, node {node:.3f} V")
            print(f"* hand limit {linear:.3f} um with the load linear, {saturated:.3f} um with it saturated,"
                  f" against {limit:.4f} um simulated")
            uniform = len(TREE_PATH) * path_width()
            print(f"* limit over the nfet width of an equally strong path of {len(TREE_PATH)} equal nfets"
                  f" ({uniform:.3f} um) {limit / uniform:.2f},"
                  f" the reference's case {REFERENCE_LOAD / REFERENCE_NFET:.2f}")
        print(f"* spec row {ROW}: margin at least {bound:g}")
        print(f"limit_um = {limit:.4f}")
        print(f"shipped_um = {shipped:.4f}")
        print(f"margin = {margin:.4f}")
    except (StudyError, SimulationError, config.ConfigError) as error:
        print(f"dcvsl_load: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
