"""PTNAND2_1 restorer studies on copies of the extracted netlist.

The restorer MREST is found by its terminals (a pfet from VPWR to x, gated
by Y), and its width is swept or the device removed in a copy of
build/extracted/PTNAND2_1.spice.  The circuits are those of the sign-off
benches in benches/, so that each study measures the spec rows' own figures.
One ngspice session runs for each corner, with `alterparam` and `reset` for
each width.

    python3 studies/restorer.py range     widths for which both restorer rows hold
    python3 studies/restorer.py hand      square-law width limit against simulation
    python3 studies/restorer.py static    static current with and without MREST
"""

import argparse
import os
import re
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import config  # noqa: E402
from char.ngspice import NUMBER, Session, SimulationError, parse  # noqa: E402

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


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise StudyError(f"no netlist {path} (run make)") from None


def find_restorer(text):
    """Index and words of the one pfet line from VPWR to x gated by Y."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or "pfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if gate == "Y" and {drain, source} == {"x", "VPWR"}:
            found.append((index, words))
    if len(found) != 1:
        raise StudyError(f"the netlist holds {len(found)} pfets from VPWR to x gated by Y, not one")
    return found[0]


def scale_restorer(text, width):
    """The netlist with MREST's width set to the expression `width`.

    Its drain and source areas scale with the width, and their perimeters
    grow by twice the change, as for a single finger.
    """
    index, words = find_restorer(text)
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise StudyError(f"cannot read '{word}' on the restorer's line")
        key, value = word.split("=", 1)
        values[key.lower()] = float(value)
    if "w" not in values:
        raise StudyError("the restorer's line has no w")
    drawn = values["w"]
    parts = words[:6] + [f"w={{{width}}}"]
    for key, value in values.items():
        if key in ("ad", "as"):
            parts.append(f"{key}={{{value} * ({width}) / {drawn}}}")
        elif key in ("pd", "ps"):
            parts.append(f"{key}={{{value} + 2 * (({width}) - {drawn})}}")
        elif key != "w":
            parts.append(f"{key}={value:g}")
    lines = text.splitlines()
    lines[index] = " ".join(parts)
    return "\n".join(lines) + "\n"


def remove_restorer(text):
    index, _ = find_restorer(text)
    lines = text.splitlines()
    del lines[index]
    return "\n".join(lines) + "\n"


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


def deck(corner, options, ptnand2, bench, parameters=""):
    """A deck of the bench's circuit on the given PTNAND2_1 netlist text and the extracted INV_1."""
    inverter = read(os.path.join(NETLISTS, "INV_1.spice"))
    return "\n".join([f"* {bench} study at {corner.name}"] + config.model_section(corner.process) +
                     [inverter, ptnand2,
                      f".options {options}",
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
    """The larger x over VDD of the two pull paths, and its path."""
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

    def fractions(self, width):
        """x over VDD on each pull path, with MREST at `width` um."""
        where = f"{self.corner.name} pull paths at {width:g} um"
        commands = [f"alterparam wrest={width:g}", "reset", "op",
                    "let pass = v(xpass.x) / v(vdd)", "let low = v(xlow.x) / v(vdd)",
                    "echo value pass = $&pass", "echo value low = $&low"]
        return self.session.batch(commands, ["pass", "low"], where)

    def flip(self, width):
        """ns from B's driver edge to Y past 90 % of VDD, infinite if Y stays below it."""
        where = f"{self.corner.name} flip at {width:g} um"
        commands = [f"alterparam wrest={width:g}", "reset", "tran 2p 4n",
                    "let half = v(vdd)[0] / 2", "let ninety = 0.9 * v(vdd)[0]",
                    "meas tran final find v(y_flip) at=4n", "let reached = final - ninety",
                    "echo value reached = $&reached"]
        if self.session.batch(commands, ["reached"], where)["reached"] < 0:
            return float("inf")
        commands = ["meas tran flip trig v(in) val=$&half rise=1 targ v(y_flip) val=$&ninety rise=1",
                    "echo value flip = $&flip"]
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


def study_range(corners, options, folder):
    """The widest MREST for which both rows hold, at each corner."""
    pull_limit, flip_limit = limits()
    text = scale_restorer(read(os.path.join(NETLISTS, "PTNAND2_1.spice")), "wrest")
    rows = []
    for corner in corners:
        bench = Bench(corner, options, deck(corner, options, text, "restorer", f"wrest={SWEEP_START}"), folder)
        try:
            figures = {}

            def holds(width):
                path, fraction = worst_path(bench.fractions(width))
                flip = bench.flip(width)
                figures[width] = (path, fraction, flip)
                return fraction <= pull_limit and flip <= flip_limit

            widest = largest_holding(sweep(), holds)
        finally:
            bench.close()
        path, fraction, flip = figures[widest]
        rows.append((corner.name, SWEEP_START, widest, path, fraction, flip))
    return rows


def line_fit(points, vds, width, length):
    """k' and Vt of a straight line through (gate voltage, current) points."""
    gates, currents = zip(*points)
    slope, intercept = numpy.polyfit(gates, currents, 1)
    k = slope / (width / length * vds)
    if k <= 0:
        raise StudyError(f"the fitted k' is {k:g}, not positive")
    vt = -(intercept / (k * width / length) + vds * vds / 2) / vds
    return k, vt


def fit_square_law(gate_voltages, currents, vds, width, length):
    """k' (A/V2) and Vt (V) of Id = k' W/L ((Vgs - Vt) Vds - Vds2/2), by least squares.

    Only linear-region points, with an overdrive Vgs - Vt of at least Vds, are
    fitted. The first fit takes every point, and each later fit drops the
    points that the previous Vt puts in saturation, until every point left is
    linear under its own fit.
    """
    if len(gate_voltages) < 2:
        raise StudyError("a fit needs two points at least")
    points = list(zip(gate_voltages, currents))
    while True:
        k, vt = line_fit(points, vds, width, length)
        linear = [(gate, current) for gate, current in points if gate - vt >= vds]
        if len(linear) == len(points):
            return k, vt
        if len(linear) < 2:
            raise StudyError(f"linear-region points at Vt = {vt:.3f} V: {len(linear)} of {len(gate_voltages)}, "
                             f"and a fit needs two at least")
        points = linear


def hand_limit(kn, vtn, kp, vtp, wn, vdd):
    """Widest restorer that lets one nfet of width wn pull x to VDD/2, both in the linear region, um."""
    v = vdd / 2
    pull = kn * wn * ((vdd - vtn) * v - v * v / 2)
    push = kp * ((vdd - abs(vtp)) * v - v * v / 2)
    if push <= 0:
        raise StudyError("the restorer does not conduct at VDD/2 in the square law")
    return pull / push


FIT_DECK = """* square-law fit at {corner}
{models}
.options {options}
.temp {temp:g}
vd d 0 {half:g}
vg g 0 0
xn d g 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l={length:g}
vsd s 0 {vdd:g}
vpd pd 0 {half:g}
vpg pg 0 {vdd:g}
xp pd pg s s sky130_fd_pr__pfet_01v8_hvt w={wp:g} l={length:g}
.end
"""


def fit_devices(corner, models, options, folder, wn, wp, length):
    """k'n, Vtn, k'p and Vtp (A/V2 and V) of an nfet and a pfet of the given sizes, fitted at VDS = VDD/2."""
    half = corner.vdd / 2
    path = os.path.join(folder, f"fit_{corner.name}.sp")
    with open(path, "w") as handle:
        handle.write(FIT_DECK.format(corner=corner.name, models="\n".join(models), options=options,
                                     temp=corner.temp, half=half, vdd=corner.vdd, wn=wn, wp=wp, length=length))
    session = Session(folder, os.path.join(folder, f"fit_{corner.name}.log"))
    try:
        session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} fit source")
        gates = list(numpy.linspace(0.7 * corner.vdd, corner.vdd, 7))
        n_currents, p_currents = [], []
        for gate in gates:
            values = session.batch([f"alter vg dc={gate:g}", f"alter vpg dc={corner.vdd - gate:g}", "op",
                                    "let idn = -i(vd)", "let idp = -i(vpd)",
                                    "echo value idn = $&idn", "echo value idp = $&idp"],
                                   ["idn", "idp"], f"{corner.name} fit at {gate:g} V")
            n_currents.append(values["idn"])
            p_currents.append(-values["idp"])
    finally:
        session.close()
    kn, vtn = fit_square_law(gates, n_currents, half, wn, length)
    kp, vtp = fit_square_law(gates, p_currents, half, wp, length)
    return kn, vtn, kp, vtp


def study_hand(corners, options, folder):
    """Square-law limit of MREST against MLOW alone, beside the simulated limit."""
    pull_limit = limits()[0]
    netlist = read(os.path.join(NETLISTS, "PTNAND2_1.spice"))
    _, restorer = find_restorer(netlist)
    low = [line.split() for line in netlist.splitlines()
           if len(line.split()) >= 6 and line.split()[2] == "a_n" and {line.split()[1], line.split()[3]} == {"x", "VGND"}]
    if len(low) != 1:
        raise StudyError(f"the netlist holds {len(low)} nfets from x to VGND gated by a_n, not one")
    values = dict(word.split("=", 1) for word in low[0][6:] if "=" in word)
    wn, length = float(values["w"]), float(values["l"])
    wp = float(dict(word.split("=", 1) for word in restorer[6:] if "=" in word)["w"])
    text = scale_restorer(netlist, "wrest")
    rows = []
    for corner in corners:
        kn, vtn, kp, vtp = fit_devices(corner, config.model_section(corner.process), options, folder, wn, wp, length)
        hand = hand_limit(kn, vtn, kp, vtp, wn, corner.vdd)

        bench = Bench(corner, options, deck(corner, options, text, "restorer", f"wrest={SWEEP_START}"), folder)
        try:
            simulated = bisect(lambda width: bench.fractions(width)["low"] - pull_limit,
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


def study_static(corners, options, folder):
    """Static-current figures of the bench with the restorer and without it, at each corner."""
    netlist = read(os.path.join(NETLISTS, "PTNAND2_1.spice"))
    rows = []
    for corner in corners:
        figures = {}
        for name, text in (("with", netlist), ("without", remove_restorer(netlist))):
            path = os.path.join(folder, f"static_{name}_{corner.name}.sp")
            with open(path, "w") as handle:
                handle.write(deck(corner, options, text, "static_current"))
            session = Session(folder, os.path.join(folder, f"static_{name}_{corner.name}.log"))
            try:
                session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} {name} source")
                figures[name] = run_bench(session, "static_current", ["worst_pa", "inverter_pa", "ratio", "x_high"],
                                          f"{corner.name} static current {name} the restorer")
            finally:
                session.close()
        rows.append((corner.name, figures["with"]["worst_pa"], figures["without"]["worst_pa"],
                     figures["with"]["inverter_pa"], figures["with"]["ratio"], figures["without"]["ratio"],
                     figures["with"]["x_high"], figures["without"]["x_high"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/restorer.py")
    parser.add_argument("study", choices=("range", "hand", "static"))
    arguments = parser.parse_args(argv)
    try:
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        ci = [corners[name] for name in ("tt", "ss", "fs")]
        with tempfile.TemporaryDirectory() as folder:
            if arguments.study == "range":
                print("corner  narrowest_um  widest_um  worst_path  x_fraction  flip_ns")
                for row in study_range(ci + [SF], options, folder):
                    print("%-6s  %12.2f  %9.2f  %-10s  %10.3f  %7.3f" % row)
            elif arguments.study == "hand":
                print("corner  kn_uA_per_V2  vtn_V  kp_uA_per_V2  vtp_V  hand_um  simulated_um  ratio")
                for row in study_hand(ci, options, folder):
                    print("%-6s  %12.1f  %5.3f  %12.1f  %5.3f  %7.2f  %12.2f  %5.2f" % (row + (row[5] / row[6],)))
            else:
                print("corner  with_pA  without_pA  inv_1_pA  ratio_with  ratio_without  x_with_V  x_without_V")
                for row in study_static(ci, options, folder):
                    print("%-6s  %7.2f  %10.1f  %8.3f  %10.2f  %13.0f  %8.3f  %11.3f" % row)
    except (StudyError, SimulationError, config.ConfigError) as error:
        print(f"restorer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
