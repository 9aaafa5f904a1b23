"""Power accounting: OpenSTA's report_power on our Liberty against ngspice on the extracted cells.

Two small netlists are built from one description each, as Verilog for
OpenSTA and as SPICE for ngspice: one DCVSLSUM_1 whose complements come from
INV_1s, and one PTNAND2_1 whose B an INV_1 holds high.  Input A toggles at a
fixed rate with 0.1 ns ramps, the other inputs are held, and every output
carries 4 fF.  OpenSTA's total power is set beside the mean power that
ngspice draws from VDD and from every input source over whole cycles.

    python3 studies/power_accounting.py [--liberty LIB] [--corner tt]
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import cells as cell_table  # noqa: E402
from char import config  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402

NETLISTS = os.path.join(ROOT, "build", "extracted")

# A toggles every HALF ns with ramps of SLEW ns; every output carries LOAD pF.
HALF = 5.0
SLEW = 0.1
LOAD = 0.004

# Whole cycles run before the energy is counted, and while it is.
WARM = 1
CYCLES = 4

# Largest error of OpenSTA against ngspice, %.
LIMIT = 15.0


class StudyError(Exception):
    pass


class Case:
    """A netlist: its toggling input, held inputs {port: bit}, outputs and instances (cell, name, {pin: net})."""

    def __init__(self, name, held, outputs, instances):
        self.name = name
        self.held = held
        self.outputs = outputs
        self.instances = instances

    def inputs(self):
        return ["a"] + sorted(self.held)

    def verilog(self):
        ports = self.inputs() + self.outputs
        nets = sorted({net for _, _, pins in self.instances for net in pins.values()} - set(ports))
        lines = [f"module {self.name} ({', '.join(ports)});", f"    input {', '.join(self.inputs())};",
                 f"    output {', '.join(self.outputs)};"]
        if nets:
            lines.append(f"    wire {', '.join(nets)};")
        for cell, name, pins in self.instances:
            lines.append(f"    {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
        return "\n".join(lines + ["endmodule", ""])

    def spice(self, ports):
        """Instance lines, with each cell's ports in `ports[cell]` order and its supplies on vdd and 0."""
        lines = []
        for cell, name, pins in self.instances:
            nets = [pins.get(port, {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}.get(port))
                    for port in ports[cell]]
            if None in nets:
                missing = [port for port, net in zip(ports[cell], nets) if net is None]
                raise StudyError(f"{self.name}: {name} leaves {', '.join(missing)} of {cell} open")
            lines.append(f"x{name} {' '.join(nets)} {cell}")
        return lines


CASES = [
    Case("dcvsl_complements", {"b": 1, "c": 0}, ["s", "s_n"], [
        ("INV_1", "a_invert", {"A": "a", "Y": "a_n"}),
        ("INV_1", "b_invert", {"A": "b", "Y": "b_n"}),
        ("INV_1", "c_invert", {"A": "c", "Y": "c_n"}),
        ("DCVSLSUM_1", "sum", {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "C": "c", "C_N": "c_n",
                               "S": "s", "S_N": "s_n"})]),
    Case("ptnand2_held", {"hold": 0}, ["y"], [
        ("INV_1", "b_drive", {"A": "hold", "Y": "b"}),
        ("PTNAND2_1", "nand", {"A": "a", "B": "b", "Y": "y"})]),
]


def opensta(case, liberty, folder):
    """OpenSTA's total power of the case, W."""
    if not os.path.isfile(liberty):
        raise StudyError(f"no Liberty {liberty}")
    verilog = os.path.join(folder, f"{case.name}.v")
    with open(verilog, "w") as handle:
        handle.write(case.verilog())
    lines = [f"read_liberty {{{os.path.abspath(liberty)}}}", f"read_verilog {{{verilog}}}",
             f"link_design {case.name}", f"set_load {LOAD} [all_outputs]",
             f"set_input_transition {SLEW} [all_inputs]",
             f"set_power_activity -input_ports a -density {1 / HALF:g} -duty 0.5"]
    lines += [f"set_power_activity -input_ports {port} -density 0 -duty {bit}" for port, bit in case.held.items()]
    lines.append("report_power -digits 6")
    script = os.path.join(folder, f"{case.name}.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", script], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise StudyError("sta (OpenSTA) is not on the PATH") from None
    log = os.path.join(folder, f"{case.name}.sta.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(Error|Warning)", run.stdout + run.stderr, re.MULTILINE):
        raise StudyError(f"OpenSTA failed or warned on {case.name}; see {log}")
    return total_power(run.stdout, case.name)


def total_power(text, where):
    """The total of report_power's Total row, W."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise StudyError(f"{where}: report_power printed {len(rows)} Total rows, not one")
    words = rows[0]
    if len(words) != 6:
        raise StudyError(f"{where}: cannot read report_power's Total row '{' '.join(words)}'")
    try:
        internal, switching, leakage, total = (float(word) for word in words[1:5])
    except ValueError:
        raise StudyError(f"{where}: cannot read report_power's Total row '{' '.join(words)}'") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise StudyError(f"{where}: report_power's Total row does not add up: '{' '.join(words)}'")
    return total


def spice(case, corner, options, folder, netlists=NETLISTS):
    """ngspice's mean power over whole cycles from VDD and every input source, W."""
    table = cell_table.load_table(os.path.join(ROOT, "cells", "cells.tcl"))
    cells = sorted({cell for cell, _, _ in case.instances})
    paths = {cell: os.path.join(netlists, f"{cell}.spice") for cell in cells}
    for cell in cells:
        cell_table.read_netlist(table[cell], paths[cell])
    ports = {cell: table[cell].ports for cell in cells}
    period = 2 * HALF
    begin, end = WARM * period, (WARM + CYCLES) * period
    points = [(0, 0)]
    for index in range(WARM + CYCLES):
        start = index * period + 1.0
        points += [(start, 0), (start + SLEW, corner.vdd), (start + HALF, corner.vdd), (start + HALF + SLEW, 0)]
    ramp = " ".join(f"{time * 1e-9:.6g} {level:g}" for time, level in points)
    lines = [f"* {case.name} at {corner.name}, for studies/power_accounting.py"] + config.model_section(corner.process)
    lines += [f'.include "{os.path.abspath(paths[cell])}"' for cell in cells]
    lines += [f".options {options} {config.TRANSIENT_OPTIONS}", f".temp {corner.temp:g}",
              f"vdd vdd 0 {corner.vdd:g}", f"va a 0 pwl({ramp})"]
    lines += [f"v{port} {port} 0 {corner.vdd * bit:g}" for port, bit in case.held.items()]
    lines += [f"c{output} {output} 0 {LOAD * 1e-12:g}" for output in case.outputs]
    lines += case.spice(ports) + [".end", ""]
    deck = os.path.join(folder, f"{case.name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    terms = ["v(vdd)*i(vdd)", "v(a)*i(va)"] + [f"v({port})*i(v{port})" for port in case.held]
    session = Session(folder, os.path.join(folder, f"{case.name}.log"))
    try:
        session.batch([f"source {os.path.basename(deck)}"], [], f"{case.name} source")
        values = session.batch([f"tran {SLEW / 10:g}n {end + SLEW:g}n 0 {SLEW:g}n",
                                f"let drawn = -({' + '.join(terms)})",
                                f"meas tran energy integ drawn from={begin:g}n to={end:g}n",
                                "echo value energy = $&energy"], ["energy"], f"{case.name} transient")
    finally:
        session.close()
    return values["energy"] / ((end - begin) * 1e-9)


def error_pct(sta, simulated, where):
    if simulated <= 0:
        raise StudyError(f"{where}: ngspice's power is {simulated:g} W, not positive")
    return 100.0 * abs(sta - simulated) / simulated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/power_accounting.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--liberty", help="the Liberty to read, by default the corner's committed one")
    arguments = parser.parse_args(argv)
    try:
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        if arguments.corner not in corners:
            raise StudyError(f"no corner {arguments.corner}")
        corner = corners[arguments.corner]
        liberty = arguments.liberty or os.path.join(ROOT, corner.liberty)
        print("case               opensta_uW  ngspice_uW  ratio  error_pct")
        worst = 0.0
        with tempfile.TemporaryDirectory() as folder:
            for case in CASES:
                sta = opensta(case, liberty, folder)
                simulated = spice(case, corner, options, folder)
                error = error_pct(sta, simulated, case.name)
                worst = max(worst, error)
                print(f"{case.name:<17}  {sta * 1e6:10.4f}  {simulated * 1e6:10.4f}  {sta / simulated:5.3f}  {error:9.2f}")
        print(f"worst_error_pct = {worst:.2f}")
        if worst > LIMIT:
            print(f"power_accounting: OpenSTA is {worst:.2f} % from ngspice, past {LIMIT:g} %", file=sys.stderr)
            return 1
    except (StudyError, SimulationError, config.ConfigError, cell_table.CellError) as error:
        print(f"power_accounting: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
