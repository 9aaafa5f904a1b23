"""Restorer studies of PTNAND2_1 and PTAND3_1 on copies of the extracted netlists.

Each cell's restorer MREST is found by its terminals (a pfet from VPWR to the
pass node, gated by the node's inverted level), and its width is swept or
the device removed in a copy of the cell's netlist in build/extracted.  The
circuits are those of the sign-off benches in benches/, which hold both
cells, so that each study measures the spec rows' own figures.  One ngspice
session runs for each cell and corner, with `alterparam` and `reset` for
each width.

    python3 studies/restorer.py range     widths for which both restorer rows hold
    python3 studies/restorer.py hand      square-law width limit against simulation (PTNAND2_1)
    python3 studies/restorer.py static    static current with and without MREST
    python3 studies/restorer.py static --schematic CELL=CDL
                                          the same on a schematic of one cell
"""

import argparse
import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import config, schematic  # noqa: E402
from char.devices import DeviceError, find_restorer, remove_restorer, scale_restorer  # noqa: E402
from char.ngspice import NUMBER, Session, SimulationError, parse  # noqa: E402
from char.square_law import FitError, fit_devices  # noqa: E402

NETLISTS = os.path.join(ROOT, "build", "extracted")

# Restorer widths swept, um: the smallest pfet to the end of the sweep.
SWEEP_START = 0.42
SWEEP_STEP = 0.05
SWEEP_END = 4.42

# Spec rows of the restorer, as the locked limits file names them.
PULL_ROW = "restorer_pull"
FLIP_ROW = "restorer_flip"

# sf as the plan's corner table gives it (fast n, slow p as measured); the
# sign-off configuration holds only the three CI corners.
SF = config.Corner("sf", "sf", 1.8, 25, "lib/atpex7t__sf_025C_1v80.lib")

# Bisection steps for the simulated width limit.
BISECTION_STEPS = 30

# A figure as a bench prints it.
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class StudyError(Exception):
    pass


class Restored:
    """A cell with a restored pass node, as the benches hold it.

    `paths` maps each pull path to the bench instance in which it alone
    fights the restorer, `flip` names the flip transient's output and its
    edge, and `states` and `high` the static-current bench's figures of the
    cell's input states and of its node held high.
    """

    def __init__(self, cell, node, gate, paths, flip, edge, states, high):
        self.cell = cell
        self.node = node
        self.gate = gate
        self.paths = paths
        self.flip = flip
        self.edge = edge
        self.states = states
        self.high = high


RESTORED = {
    "PTNAND2_1": Restored("PTNAND2_1", "x", "Y", {"pass": "xpass", "low": "xlow"}, "y_flip", "rise",
                          [f"state{index:02b}_pa" for index in range(4)], "x_high"),
    "PTAND3_1": Restored("PTAND3_1", "abc", "abc_n", {"pass": "xand_pass", "b_low": "xand_b", "a_low": "xand_a"},
                         "x_flip", "fall", [f"state_and{index:03b}_pa" for index in range(8)], "abc_high"),
}


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise StudyError(f"no netlist {path} (run make)") from None


def bench_parts(name):
    """The circuit lines and the control commands of a sign-off bench, without its title."""
    text = read(os.path.join(ROOT, "benches", f"{name}.sp"))
    circuit, control, inside = [], [], False
    for line in text.splitlines()[1:]:
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
        elif stripped == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif stripped != ".end":
            circuit.append(line)
    return circuit, control


def printed(lines, names, where):
    """The figures `names` from a bench's lines `name = number`, each printed once."""
    figures = {}
    for line in lines:
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in figures:
            raise StudyError(f"{where}: the bench prints {name} twice")
        if not NUMBER.match(text):
            raise StudyError(f"{where}: cannot read the line '{line.strip()}'")
        figures[name] = float(text)
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{where}: the bench printed no {', '.join(missing)}")
    return figures


def run_bench(session, name, names, where):
    """Run a bench's control commands in a session that holds its deck, and read the figures it prints."""
    lines = session.output(bench_parts(name)[1], where)
    parse(lines, [], where)
    return printed(lines, names, where)


def netlists(given=None):
    """Netlist texts of the extracted INV_1 and restored cells, with `given` cell texts in place of theirs."""
    given = given or {}
    unknown = sorted(set(given) - set(RESTORED))
    if unknown:
        raise StudyError(f"{', '.join(unknown)} is not a restored cell of the benches")
    return [read(os.path.join(NETLISTS, "INV_1.spice"))] + [
        given[cell] if cell in given else read(os.path.join(NETLISTS, f"{cell}.spice")) for cell in RESTORED]


def deck(corner, options, texts, bench, parameters=""):
    """A deck of the bench's circuit on the given netlist texts, which hold every cell it instantiates."""
    return "\n".join([f"* {bench} study at {corner.name}"] + config.model_section(corner.process) +
                     texts + [f".options {options}",
                              f".temp {corner.temp:g}",
                              f".param vdd={corner.vdd:g} {parameters}"]
                     + bench_parts(bench)[0] + [".end", ""])


def largest_holding(widths, holds):
    """The largest width of an ascending sweep before the first that fails."""
    last = None
    for width in widths:
        if not holds(width):
            if last is None:
                raise StudyError(f"the rows fail already at {width:g} um, the start of the sweep")
            return last
        last = width
    raise StudyError(f"the rows still hold at {last:g} um, the end of the sweep; the limit lies past it")


def worst_path(fractions):
    """The highest node level over VDD of the pull paths, and its path."""
    if not fractions:
        raise StudyError("no pull path was measured")
    path = max(fractions, key=lambda name: fractions[name])
    return path, fractions[path]


class Bench:
    """One corner's session on a study deck."""

    def __init__(self, corner, options, text, folder):
        self.corner = corner
        path = os.path.join(folder, f"study_{corner.name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        self.session = Session(folder, os.path.join(folder, f"study_{corner.name}.log"))
        self.session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} source")

    def fractions(self, restored, width):
        """The node over VDD on each pull path, with MREST at `width` um."""
        where = f"{self.corner.name} {restored.cell} pull paths at {width:g} um"
        commands = [f"alterparam wrest={width:g}", "reset", "op"]
        for path, instance in restored.paths.items():
            commands += [f"let {path} = v({instance}.{restored.node}) / v(vdd)", f"echo value {path} = $&{path}"]
        return self.session.batch(commands, list(restored.paths), where)

    def flip(self, restored, width):
        """ns from the driver's input edge to the output past 90 % of VDD rising or 10 % falling,
        infinite if the output never gets there."""
        where = f"{self.corner.name} {restored.cell} flip at {width:g} um"
        level, sign = ("0.9", "") if restored.edge == "rise" else ("0.1", "-")
        commands = [f"alterparam wrest={width:g}", "reset", "tran 2p 4n",
                    "let half = v(vdd)[0] / 2", f"let target = {level} * v(vdd)[0]",
                    f"meas tran final find v({restored.flip}) at=4n", f"let reached = {sign}(final - target)",
                    "echo value reached = $&reached"]
        if self.session.batch(commands, ["reached"], where)["reached"] < 0:
            return float("inf")
        commands = [f"meas tran flip trig v(in) val=$&half rise=1 targ v({restored.flip}) val=$&target"
                    f" {restored.edge}=1", "echo value flip = $&flip"]
        return self.session.batch(commands, ["flip"], where)["flip"] * 1e9

    def close(self):
        self.session.close()


def sweep():
    count = int(round((SWEEP_END - SWEEP_START) / SWEEP_STEP)) + 1
    return [round(SWEEP_START + step * SWEEP_STEP, 6) for step in range(count)]


def limits():
    """The maxima of the pull and flip rows."""
    configuration = os.path.join(ROOT, "signoff", "atpex7t.toml")
    return (config.spec_limit(configuration, PULL_ROW, "max", ROOT),
            config.spec_limit(configuration, FLIP_ROW, "max", ROOT))


def study_range(corners, options, folder, restored):
    """The widest MREST of one cell for which both rows hold, at each corner."""
    pull_limit, flip_limit = limits()
    text = scale_restorer(read(os.path.join(NETLISTS, f"{restored.cell}.spice")), "wrest",
                          restored.node, restored.gate)
    texts = netlists({restored.cell: text})
    rows = []
    for corner in corners:
        bench = Bench(corner, options, deck(corner, options, texts, "restorer", f"wrest={SWEEP_START}"), folder)
        try:
            figures = {}

            def holds(width):
                path, fraction = worst_path(bench.fractions(restored, width))
                flip = bench.flip(restored, width)
                figures[width] = (path, fraction, flip)
                return fraction <= pull_limit and flip <= flip_limit

            widest = largest_holding(sweep(), holds)
        finally:
            bench.close()
        path, fraction, flip = figures[widest]
        rows.append((restored.cell, corner.name, SWEEP_START, widest, path, fraction, flip))
    return rows


def hand_limit(kn, vtn, kp, vtp, wn, vdd):
    """Widest restorer that lets one nfet of width wn pull x to VDD/2, both in the linear region, um."""
    v = vdd / 2
    pull = kn * wn * ((vdd - vtn) * v - v * v / 2)
    push = kp * ((vdd - abs(vtp)) * v - v * v / 2)
    if push <= 0:
        raise StudyError("the restorer does not conduct at VDD/2 in the square law")
    return pull / push


def study_hand(corners, options, folder):
    """Square-law limit of PTNAND2_1's MREST against MLOW alone, beside the simulated limit."""
    pull_limit = limits()[0]
    restored = RESTORED["PTNAND2_1"]
    netlist = read(os.path.join(NETLISTS, f"{restored.cell}.spice"))
    _, restorer = find_restorer(netlist)
    low = [line.split() for line in netlist.splitlines()
           if len(line.split()) >= 6 and line.split()[2] == "a_n" and {line.split()[1], line.split()[3]} == {"x", "VGND"}]
    if len(low) != 1:
        raise StudyError(f"the netlist holds {len(low)} nfets from x to VGND gated by a_n, not one")
    values = dict(word.split("=", 1) for word in low[0][6:] if "=" in word)
    wn, length = float(values["w"]), float(values["l"])
    wp = float(dict(word.split("=", 1) for word in restorer[6:] if "=" in word)["w"])
    texts = netlists({restored.cell: scale_restorer(netlist, "wrest")})
    rows = []
    for corner in corners:
        kn, vtn, kp, vtp = fit_devices(corner, config.model_section(corner.process), options, folder, wn, wp, length)
        hand = hand_limit(kn, vtn, kp, vtp, wn, corner.vdd)

        bench = Bench(corner, options, deck(corner, options, texts, "restorer", f"wrest={SWEEP_START}"), folder)
        try:
            simulated = bisect(lambda width: bench.fractions(restored, width)["low"] - pull_limit,
                               SWEEP_START, SWEEP_END)
        finally:
            bench.close()
        rows.append((corner.name, kn * 1e6, vtn, kp * 1e6, vtp, hand, simulated))
    return rows


def bisect(function, low, high, steps=BISECTION_STEPS):
    """Where `function` crosses zero upwards between low and high."""
    if function(low) > 0:
        raise StudyError(f"already past the limit at {low:g} um")
    if function(high) <= 0:
        raise StudyError(f"not yet at the limit at {high:g} um, the end of the sweep")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def study_static(corners, options, folder, restored, netlist=None):
    """Static-current figures of one cell in the bench, with its restorer and without it, at each corner.

    The cell's extracted netlist is used unless `netlist` gives another text.
    The ratios are the cell's own worst state over INV_1's mean leakage; the
    bench's figure `ratio` takes the worse of the two cells.
    """
    if netlist is None:
        netlist = read(os.path.join(NETLISTS, f"{restored.cell}.spice"))
    names = restored.states + ["inverter_pa", restored.high]
    rows = []
    for corner in corners:
        figures = {}
        for name, text in (("with", netlist), ("without", remove_restorer(netlist, restored.node, restored.gate))):
            path = os.path.join(folder, f"static_{restored.cell}_{name}_{corner.name}.sp")
            with open(path, "w") as handle:
                handle.write(deck(corner, options, netlists({restored.cell: text}), "static_current"))
            session = Session(folder, os.path.join(folder, f"static_{restored.cell}_{name}_{corner.name}.log"))
            try:
                session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} {name} source")
                figures[name] = run_bench(session, "static_current", names,
                                          f"{corner.name} {restored.cell} static current {name} the restorer")
            finally:
                session.close()
        inverter = figures["with"]["inverter_pa"]
        if inverter <= 0:
            raise StudyError(f"{corner.name}: INV_1's mean leakage is {inverter:g} pA, not positive")
        state_with, current_with = worst_state(figures["with"], restored.states)
        state_without, current_without = worst_state(figures["without"], restored.states)
        rows.append((restored.cell, corner.name, state_with, current_with, state_without, current_without, inverter,
                     current_with / inverter, current_without / inverter,
                     figures["with"][restored.high], figures["without"][restored.high]))
    return rows


def worst_state(figures, states):
    """The input state of the highest current among the bench's state figures, as its inputs' levels, and that current."""
    if not states:
        raise StudyError("no input state was measured")
    name = max(states, key=lambda state: figures[state])
    return re.search(r"(\d+)_pa$", name).group(1), figures[name]


def given_schematic(text):
    """{cell: netlist text} of `--schematic CELL=CDL`, or empty without it."""
    if text is None:
        return {}
    cell, separator, path = text.partition("=")
    if not separator or not path:
        raise StudyError(f"--schematic '{text}' is not CELL=CDL")
    if cell not in RESTORED:
        raise StudyError(f"{cell} is not a restored cell of the benches")
    return {cell: schematic.netlist(path, cell)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/restorer.py")
    parser.add_argument("study", choices=("range", "hand", "static"))
    parser.add_argument("--schematic", metavar="CELL=CDL",
                        help="with static, run that cell's schematic in place of its extracted netlist")
    arguments = parser.parse_args(argv)
    try:
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        ci = [corners[name] for name in ("tt", "ss", "fs")]
        with tempfile.TemporaryDirectory() as folder:
            if arguments.study == "range":
                print("cell       corner  narrowest_um  widest_um  worst_path  x_fraction  flip_ns")
                for restored in RESTORED.values():
                    for row in study_range(ci + [SF], options, folder, restored):
                        print("%-9s  %-6s  %12.2f  %9.2f  %-10s  %10.3f  %7.3f" % row)
            elif arguments.study == "hand":
                print("corner  kn_uA_per_V2  vtn_V  kp_uA_per_V2  vtp_V  hand_um  simulated_um  ratio")
                for row in study_hand(ci, options, folder):
                    print("%-6s  %12.1f  %5.3f  %12.1f  %5.3f  %7.2f  %12.2f  %5.2f" % (row + (row[5] / row[6],)))
            else:
                given = given_schematic(arguments.schematic)
                print("cell       corner  state_with  with_pA  state_without  without_pA  inv_1_pA  ratio_with  ratio_without"
                      "  x_with_V  x_without_V")
                for restored in RESTORED.values():
                    if given and restored.cell not in given:
                        continue
                    for row in study_static(ci, options, folder, restored, given.get(restored.cell)):
                        print("%-9s  %-6s  %10s  %7.2f  %13s  %10.1f  %8.3f  %10.2f  %13.0f  %8.3f  %11.3f" % row)
    except (StudyError, SimulationError, config.ConfigError, DeviceError, FitError, schematic.SchematicError) as error:
        print(f"restorer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
