"""Pass-input driver study: OpenSTA on our Liberty against ngspice on the extracted cells.

Every cell with pass inputs is timed on two kinds of path, at one input slew
and one output load: INV_1 driving each pass input, and INV_1 holding the
pass inputs while each other input switches.  A path starts at an ideal ramp
and ends at the cell's output, and each of its sensitising side states and
both edges count.  The figure is the worst relative error of OpenSTA's path
delay against ngspice's, and each input whose paths exceed the limit is
named, because such an input needs a buffer.

Sign-off runs this as the bench pass_driver, at each corner in SIGNOFF_CORNER
with its models in SIGNOFF_HEADER; `--corner NAME` runs it by hand.
`--hold CELL=PIN,PIN` times that cell alone, with INV_1 driving the named
inputs as if they were its pass inputs.  With `--schematic CDL` the held cell
is that schematic, characterised at the corner first, so that a cell can be
judged before it is drawn.
"""

import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import cells as cell_table  # noqa: E402
from char import config, liberty, measure, schematic  # noqa: E402
from char.logic import flip, levels  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402

NETLISTS = os.path.join(ROOT, "build", "extracted")

# Input ramp (table slew, ns) and output load (pF) of every path.
SLEW = 0.1
LOAD = 0.004

# Each edge's window, ns: long enough for the slowest cell at ss.
WINDOW = 10.0

# Print step and largest time step of the transient, ns.
STEP = SLEW / 10
MAX_STEP = WINDOW / 200

# Spec row of the locked limits file that bounds the figure.
ROW = "pass_driver"

class StudyError(Exception):
    pass


class Path:
    """One timed path: `pin` of `cell` switches from `state` and moves `output`."""

    def __init__(self, index, cell, kind, pin, output, state, partners):
        self.index = index
        self.cell = cell
        self.kind = kind
        self.pin = pin
        self.output = output
        self.state = state
        self.partners = partners

    def name(self):
        return f"{self.cell.name}_{self.pin}_{self.kind}{self.index}"

    def describe(self):
        return f"{self.cell.name} {self.kind} path from {self.pin} to {self.output} with {levels(self.state)}"


def paths(table):
    """Every path of every cell with pass inputs, in table order."""
    found = []
    for cell in table.values():
        if not cell.passes:
            continue
        for arc in cell.logic().arcs():
            kind = "pass" if arc.pin in cell.passes else "gate"
            for state in arc.states:
                found.append(Path(len(found), cell, kind, arc.pin, arc.output, state, arc.partners))
    if not found:
        raise StudyError("no cell of the table has a pass input")
    return found


def held(table, text):
    """A table of the one cell that `--hold CELL=PIN,PIN` names, with those pins as its pass inputs.

    The cell is a copy, so the table's own keeps its pass inputs.
    """
    name, equals, listed = text.partition("=")
    pins = listed.split(",")
    if not equals or not name or not all(pins):
        raise StudyError(f"--hold '{text}' is not CELL=PIN,PIN")
    if name not in table:
        raise StudyError(f"--hold names {name}, which is not a cell of the table")
    for pin in pins:
        if pin not in table[name].inputs():
            raise StudyError(f"--hold names {pin}, which is not an input of {name}")
    cell = copy.copy(table[name])
    cell.passes = pins
    return {name: cell}


def limit():
    """The row's maximum, as the locked limits file gives it, %."""
    return config.spec_limit(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROW, "max", ROOT)


def worst(errors):
    """The largest error and its key, whichever order the errors come in."""
    if not errors:
        raise StudyError("no path was timed")
    key = max(errors, key=lambda name: errors[name])
    return key, errors[key]


def over(errors, by_name, bound):
    """The pass inputs that a path over `bound` blames, as 'CELL PIN'.

    A pass path blames its own input, and a gate path the pass inputs that
    INV_1 held while it switched.
    """
    blamed = set()
    for (name, _), value in errors.items():
        if value > bound:
            path = by_name[name]
            pins = [path.pin] if path.kind == "pass" else path.cell.passes
            blamed.update(f"{path.cell.name} {pin}" for pin in pins)
    return sorted(blamed)


def drives(path):
    """How each input of the path's cell is driven, with its level while the path's input is low.

    Pass inputs are always driven by an INV_1: the path's own from the ramp,
    the others from a held level.  Other inputs take the ramp or a source.
    """
    if path.kind == "pass" and path.partners:
        raise StudyError(f"the {path.describe()} switches partners; dual-rail pass inputs are not timed")
    found = {}
    for pin, bit in path.state.items():
        if pin in path.cell.passes:
            found[pin] = ("inverter", None if pin == path.pin else 1 - bit)
        elif pin == path.pin or pin in path.partners:
            found[pin] = ("ramp", None)
        else:
            found[pin] = ("source", bit)
    return found


def verilog(all_paths):
    """A netlist of every path for OpenSTA, and its case analysis."""
    ports, body, cases = [], [], []
    for path in all_paths:
        name = path.name()
        ports += [f"in_{name}", f"out_{name}"]
        connections = []
        for pin, (driven, level) in drives(path).items():
            if driven == "ramp":
                connections.append(f".{pin}(in_{name})")
            elif driven == "source":
                ports.append(f"tie_{name}_{pin}")
                cases.append((f"tie_{name}_{pin}", level))
                connections.append(f".{pin}(tie_{name}_{pin})")
            else:
                source = f"in_{name}"
                if level is not None:
                    source = f"hold_{name}_{pin}"
                    ports.append(source)
                    cases.append((source, level))
                body.append(f"    wire net_{name}_{pin};")
                body.append(f"    INV_1 drive_{name}_{pin} (.A({source}), .Y(net_{name}_{pin}));")
                connections.append(f".{pin}(net_{name}_{pin})")
        connections.append(f".{path.output}(out_{name})")
        body.append(f"    {path.cell.name} cell_{name} ({', '.join(connections)});")
    inputs = [port for port in ports if not port.startswith("out_")]
    outputs = [port for port in ports if port.startswith("out_")]
    text = "\n".join([f"module paths ({', '.join(ports)});",
                      f"    input {', '.join(inputs)};",
                      f"    output {', '.join(outputs)};"] + body + ["endmodule", ""])
    return text, cases


def through(path):
    """The pin whose edge names the path's start, for OpenSTA."""
    if path.kind == "pass":
        return f"drive_{path.name()}_{path.pin}/A"
    return f"cell_{path.name()}/{path.pin}"


STA_ARRIVAL = re.compile(r"^arrival (\S+) (rise|fall) (\S+)$")


def opensta(all_paths, liberty, folder):
    """OpenSTA's delay of each path and edge of its input ramp, ns."""
    if not os.path.isfile(liberty):
        raise StudyError(f"no Liberty {liberty}")
    text, cases = verilog(all_paths)
    with open(os.path.join(folder, "paths.v"), "w") as handle:
        handle.write(text)
    lines = [f"read_liberty {{{os.path.abspath(liberty)}}}", f"read_verilog {{{os.path.join(folder, 'paths.v')}}}",
             "link_design paths", "create_clock -name virtual -period 1000",
             "set_input_delay 0 -clock virtual [all_inputs]", "set_output_delay 0 -clock virtual [all_outputs]",
             f"set_input_transition {SLEW} [all_inputs]", f"set_load {LOAD} [all_outputs]"]
    lines += [f"set_case_analysis {bit} [get_ports {port}]" for port, bit in cases]
    for path in all_paths:
        for edge in ("rise", "fall"):
            lines.append(
                f"foreach p [find_timing_paths -from [get_ports in_{path.name()}] -{edge}_through"
                f" [get_pins {through(path)}] -to [get_ports out_{path.name()}] -path_delay max] {{"
                f" puts \"arrival {path.name()} {edge} [expr {{1000 - [get_property $p slack]}}]\" }}")
    script = os.path.join(folder, "paths.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", script], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise StudyError("sta (OpenSTA) is not on the PATH") from None
    with open(os.path.join(folder, "sta.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        raise StudyError(f"OpenSTA failed; see {os.path.join(folder, 'sta.log')}")
    return parse_sta(run.stdout, all_paths)


def parse_sta(text, all_paths):
    arrivals = {}
    for line in text.splitlines():
        if line.startswith("arrival "):
            match = STA_ARRIVAL.match(line.strip())
            if not match:
                raise StudyError(f"cannot read OpenSTA's line '{line.strip()}'")
            arrivals[(match.group(1), match.group(2))] = float(match.group(3))
    for path in all_paths:
        for edge in ("rise", "fall"):
            if (path.name(), edge) not in arrivals:
                raise StudyError(f"OpenSTA cannot time the {path.describe()} ({edge} at {path.pin})")
    return arrivals


def spice(all_paths, corner, header, options, folder, netlists=NETLISTS):
    """ngspice's delay of each path and edge of its input ramp, ns."""
    vdd = corner.vdd
    start, second = 0.5, 0.5 + SLEW + WINDOW
    stop = second + SLEW + WINDOW
    lines = [f"* pass-input driver paths at {corner.name}"] + header
    given = netlists_given()
    for name in sorted({"INV_1"} | {path.cell.name for path in all_paths}):
        netlist = given.get(name, os.path.join(netlists, f"{name}.spice"))
        if not os.path.isfile(netlist):
            raise StudyError(f"no extracted netlist {netlist} (run make)")
        lines.append(f'.include "{netlist}"')
    lines += [f".options {options} {config.TRANSIENT_OPTIONS}", f".temp {corner.temp:g}",
              f"vdd vdd 0 {vdd:g}"]
    ramp = (f"pwl(0 0 {start}n 0 {start + SLEW}n {vdd:g} {second}n {vdd:g} {second + SLEW}n 0)")
    for path in all_paths:
        name = path.name()
        lines.append(f"vin_{name} in_{name} 0 {ramp}")
        nets = {}
        for pin, (driven, level) in drives(path).items():
            if driven == "ramp":
                nets[pin] = f"in_{name}"
            elif driven == "source":
                lines.append(f"vtie_{name}_{pin} tie_{name}_{pin} 0 {vdd * level:g}")
                nets[pin] = f"tie_{name}_{pin}"
            else:
                source = f"in_{name}"
                if level is not None:
                    source = f"hold_{name}_{pin}"
                    lines.append(f"vhold_{name}_{pin} {source} 0 {vdd * level:g}")
                lines.append(f"xdrive_{name}_{pin} {source} 0 0 vdd vdd net_{name}_{pin} INV_1")
                nets[pin] = f"net_{name}_{pin}"
        ports = [nets.get(port, {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}.get(port, f"open_{name}_{port}"))
                 for port in path.cell.ports]
        ports[path.cell.ports.index(path.output)] = f"out_{name}"
        lines.append(f"xcell_{name} {' '.join(ports)} {path.cell.name}")
        lines.append(f"cload_{name} out_{name} 0 {LOAD * 1e-12:g}")
    lines.append(".end")
    deck = os.path.join(folder, "paths.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    session = Session(folder, os.path.join(folder, "ngspice.log"))
    try:
        session.batch(["source paths.sp"], [], f"{corner.name} paths source")
        session.batch([f"tran {STEP:g}n {stop:g}n 0 {MAX_STEP:g}n"], [], f"{corner.name} paths transient")
        delays = {}
        for path in all_paths:
            name = path.name()
            high = path.cell.logic().outputs(flip(path.state, (path.pin,) + tuple(path.partners)))[path.output]
            low = path.cell.logic().outputs(path.state)[path.output]
            if high == low:
                raise StudyError(f"the {path.describe()} does not move its output")
            # A pass path's inverter turns the ramp's rise into the pin's fall.
            rises = (high > low) != (path.kind == "pass")
            names, commands = [], [f"echo point {path.describe()}"]
            for edge, begin in (("rise", 0.0), ("fall", second)):
                output = "rise" if rises == (edge == "rise") else "fall"
                commands.append(f"meas tran d_{edge} trig v(in_{name}) val={vdd / 2:g} {edge}=1 td={begin:g}n"
                                f" targ v(out_{name}) val={vdd / 2:g} {output}=1 td={begin:g}n")
                names.append(f"d_{edge}")
            commands += [f"echo value {item} = ${'&'}{item}" for item in names]
            values = session.batch(commands, names, f"{corner.name} {path.describe()}")
            for edge in ("rise", "fall"):
                delays[(name, edge)] = values[f"d_{edge}"] * 1e9
    finally:
        session.close()
    return delays


def netlists_given():
    """Cells of the netlist that sign-off hands over in SIGNOFF_NETLIST, and its path.

    Sign-off extracts the bench's own cell into that file; the other cells
    come from build/extracted, which `signoff extract` wrote.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return {}
    try:
        with open(path) as handle:
            names = re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    except FileNotFoundError:
        raise StudyError(f"no netlist {path} from sign-off") from None
    if not names:
        raise StudyError(f"{path} from sign-off holds no subcircuit")
    return {name: path for name in names}


def errors(sta, simulated):
    """Relative error of each path and edge, %."""
    found = {}
    for key, delay in simulated.items():
        if delay <= 0:
            raise StudyError(f"ngspice's delay of {key[0]} ({key[1]}) is {delay:g} ns, not positive")
        if key not in sta:
            raise StudyError(f"OpenSTA has no delay of {key[0]} ({key[1]})")
        found[key] = 100.0 * abs(sta[key] - delay) / delay
    return found


def characterise_schematic(table, schematic_path, corner, options, folder):
    """Netlists and a Liberty file for INV_1 and the held cell's schematic; give the two paths."""
    names = [cell for cell in table if cell != "INV_1"]
    if len(names) != 1:
        raise StudyError("--schematic needs a held cell other than INV_1, whose extracted netlist drives it")
    (name,) = names
    netlists = os.path.join(folder, "extracted")
    os.makedirs(netlists, exist_ok=True)
    with open(os.path.join(netlists, f"{name}.spice"), "w") as handle:
        handle.write(schematic.netlist(schematic_path, name))
    inverter = os.path.join(NETLISTS, "INV_1.spice")
    if not os.path.isfile(inverter):
        raise StudyError(f"no extracted netlist {inverter} (run make)")
    shutil.copy(inverter, netlists)
    session = Session(folder, os.path.join(folder, "characterise.log"))
    try:
        results = measure.run(session, table, corner, options, folder, netlists, report=lambda line: None)
    finally:
        session.close()
    path = os.path.join(folder, "schematic.lib")
    with open(path, "w") as handle:
        handle.write(liberty.write(results, table, {cell: 0.0 for cell in table}, corner,
                                   f"studies/pass_driver.py --schematic {schematic_path}, for this study only"))
    return netlists, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/pass_driver.py")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--hold", metavar="CELL=PIN,PIN", help="time CELL alone, with INV_1 driving these inputs")
    parser.add_argument("--schematic", metavar="CDL", help="with --hold, time the held cell's schematic")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.corner:
            raise StudyError("no corner: give --corner or run under sign-off")
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        if arguments.corner not in corners:
            raise StudyError(f"no corner {arguments.corner}")
        corner = corners[arguments.corner]
        header = config.header(corner)
        table = cell_table.load_table(os.path.join(ROOT, "cells", "cells.tcl"))
        full = table
        if arguments.hold is not None:
            table = held(table, arguments.hold)
        all_paths = paths(table)
        bound = limit()
        folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="pass_driver_")
        netlists, library = NETLISTS, os.path.join(ROOT, corner.liberty)
        if arguments.schematic is not None:
            if arguments.hold is None:
                raise StudyError("--schematic needs --hold, which names the cell and its held inputs")
            probe = {"INV_1": full["INV_1"], **table}
            netlists, library = characterise_schematic(probe, arguments.schematic, corner, options, folder)
        sta = opensta(all_paths, library, folder)
        simulated = spice(all_paths, corner, header, options, folder, netlists)
        found = errors(sta, simulated)
        by_name = {path.name(): path for path in all_paths}
        for path in all_paths:
            for edge in ("rise", "fall"):
                key = (path.name(), edge)
                print(f"* {path.describe()}, input {edge}: OpenSTA {sta[key] * 1000:.1f} ps,"
                      f" ngspice {simulated[key] * 1000:.1f} ps")
                print(f"{path.name()}_{edge}_pct = {found[key]:.3f}")
        (name, edge), value = worst(found)
        print(f"* worst: the {by_name[name].describe()}, input {edge}")
        print(f"* pass inputs over {bound:g} %: {', '.join(over(found, by_name, bound)) or 'none'}")
        print(f"error_pct = {value:.3f}")
    except (StudyError, SimulationError, config.ConfigError, cell_table.CellError, schematic.SchematicError) as error:
        print(f"pass_driver: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
