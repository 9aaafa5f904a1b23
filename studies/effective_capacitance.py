"""Effective capacitance of PTNAND2_1's pass input B, by matching INV_1's delay.

An INV_1 driven by an ideal ramp drives B with A held high, and beside it
INV_1s from the same ramp drive a sweep of plain capacitors in the same
transient.  For each edge of B, the capacitor that gives INV_1 the same delay
is interpolated in the sweep and set beside the Liberty's charge-over-swing
figure, with the level of the inner node x as B crosses 50 %.  An edge whose
Liberty figure exceeds MISS_RATIO times the effective one is named as a miss;
a miss is a finding, and only an error exits 1.
"""

import argparse
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import cells as cell_table  # noqa: E402
from char import config, liberty  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402

NETLISTS = os.path.join(ROOT, "build", "extracted")

CORNERS = ("tt", "ss")
EDGES = ("fall", "rise")

# Input ramp (table slew, ns) as in the driver study, and Y's load, pF.
SLEW = 0.1
LOAD = 0.004

# Capacitors of the sweep, 0.25 fF to 8 fF.
SWEEP = [round(0.25 * step, 2) for step in range(1, 33)]

# Each edge's window, ns, and the transient's print step and largest step.
WINDOW = 10.0
STEP = SLEW / 10
MAX_STEP = WINDOW / 200

# B and Y must lie this close to their rails, as a share of VDD, before each edge.
SETTLED = 0.01

# A Liberty figure above this many times the effective one is a miss.
MISS_RATIO = 1.35


class StudyError(Exception):
    pass


def capacitance(delay, capacitors, delays):
    """The capacitor that gives `delay`, by linear interpolation in the sweep.

    The sweep's delays must rise with the capacitor, and a delay outside
    them is refused rather than extrapolated.
    """
    if len(capacitors) != len(delays) or len(capacitors) < 2:
        raise StudyError(f"a sweep of {len(capacitors)} capacitors and {len(delays)} delays")
    for index in range(len(delays) - 1):
        if delays[index + 1] <= delays[index]:
            raise StudyError(f"the sweep's delay does not rise from {capacitors[index]:g} fF"
                             f" ({delays[index]:.2f} ps) to {capacitors[index + 1]:g} fF ({delays[index + 1]:.2f} ps)")
    if not delays[0] <= delay <= delays[-1]:
        raise StudyError(f"a delay of {delay:.2f} ps lies outside the sweep's {delays[0]:.2f} ps"
                         f" ({capacitors[0]:g} fF) to {delays[-1]:.2f} ps ({capacitors[-1]:g} fF)")
    for index in range(len(delays) - 1):
        low, high = delays[index], delays[index + 1]
        if low <= delay <= high:
            share = (delay - low) / (high - low)
            return capacitors[index] + share * (capacitors[index + 1] - capacitors[index])


def liberty_figures(path):
    """B's fall and rise capacitance in a Liberty file, fF."""
    try:
        with open(path) as handle:
            library = liberty.read(handle.read(), path)
        pin = library.one("cell", "PTNAND2_1").one("pin", "B")
        return {edge: float(pin.attributes[f"{edge}_capacitance"]) * 1000 for edge in EDGES}
    except FileNotFoundError:
        raise StudyError(f"no Liberty {path}") from None
    except KeyError as error:
        raise StudyError(f"{path}: PTNAND2_1 pin B has no {error.args[0]}") from None
    except ValueError as error:
        raise StudyError(f"{path}: PTNAND2_1 pin B: {error}") from None
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None


def misses(rows):
    """The rows whose Liberty figure exceeds MISS_RATIO times the effective one."""
    return [row for row in rows if row["liberty"] > MISS_RATIO * row["effective"]]


def instance(name, cell, nets):
    """An instance line; supplies on their rails, other ports from `nets`."""
    ports = [nets.get(port, config.SUPPLIES.get(port)) for port in cell.ports]
    if None in ports:
        raise StudyError(f"{cell.name} has a port {cell.ports[ports.index(None)]} that the study does not drive")
    return f"{name} {' '.join(ports)} {cell.name}"


def deck(corner, options, table):
    """The deck of one corner: INV_1 into B, and INV_1 into each capacitor of the sweep."""
    inverter, nand = table["INV_1"], table["PTNAND2_1"]
    lines = [f"* effective capacitance of PTNAND2_1 B at {corner.name}"] + config.model_section(corner.process)
    for cell in (inverter, nand):
        path = os.path.join(NETLISTS, f"{cell.name}.spice")
        try:
            cell_table.read_netlist(cell, path)
        except cell_table.CellError as error:
            raise StudyError(str(error)) from None
        lines.append(f'.include "{os.path.abspath(path)}"')

    start, second = 0.5, 0.5 + SLEW + WINDOW
    vdd = corner.vdd
    lines += [f".options {options} {config.TRANSIENT_OPTIONS}", f".temp {corner.temp:g}",
              f"vdd vdd 0 {vdd:g}", f"va a 0 {vdd:g}",
              f"vin in 0 pwl(0 0 {start}n 0 {start + SLEW}n {vdd:g} {second}n {vdd:g} {second + SLEW}n 0)",
              instance("xdrive", inverter, {"A": "in", "Y": "b"}),
              instance("xcell", nand, {"A": "a", "B": "b", "Y": "y"}),
              f"cy y 0 {LOAD * 1e-12:g}"]
    for index, value in enumerate(SWEEP):
        lines += [instance(f"xref{index}", inverter, {"A": "in", "Y": f"ref{index}"}),
                  f"cref{index} ref{index} 0 {value * 1e-15:g}"]
    return lines + [".end", ""]


def simulate(corner, options, table, folder):
    """For each edge of B: INV_1's delay into B and into each capacitor of the sweep, ps,
    and x's level as B crosses 50 %, V."""
    text = deck(corner, options, table)
    path = os.path.join(folder, f"effective_{corner.name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text))

    vdd, half = corner.vdd, corner.vdd / 2
    start, second = 0.5, 0.5 + SLEW + WINDOW
    stop = second + SLEW + WINDOW
    session = Session(folder, os.path.join(folder, f"effective_{corner.name}.log"))
    try:
        session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} source")
        session.batch([f"tran {STEP:g}n {stop:g}n 0 {MAX_STEP:g}n"], [], f"{corner.name} transient")

        # Rails before each edge and at the end
        commands, names = [], []
        for net in ("b", "y"):
            for moment, at in (("first", start), ("second", second), ("end", stop)):
                commands.append(f"meas tran {net}_{moment} find v({net}) at={at:g}n")
                names.append(f"{net}_{moment}")
        commands += [f"echo value {name} = ${'&'}{name}" for name in names]
        levels = session.batch(commands, names, f"{corner.name} rails")
        expected = {"b": (vdd, 0.0, vdd), "y": (0.0, vdd, 0.0)}
        for net, rails in expected.items():
            for moment, rail in zip(("first", "second", "end"), rails):
                if abs(levels[f"{net}_{moment}"] - rail) > SETTLED * vdd:
                    raise StudyError(f"{corner.name}: {net.upper()} sits at {levels[f'{net}_{moment}']:.3f} V"
                                     f" at the {moment} check, not {rail:g} V")

        # Delays from the input's 50 % to each output's 50 %, and x as B crosses 50 %
        delays = {}
        targets = ["b"] + [f"ref{index}" for index in range(len(SWEEP))]
        for edge, input_edge, begin in (("fall", "rise", start), ("rise", "fall", second)):
            commands = [f"meas tran x_at_b find v(xcell.x) when v(b)={half:g} {edge}=1 td={begin:g}n"]
            names = ["x_at_b"]
            for target in targets:
                commands.append(f"meas tran d_{target} trig v(in) val={half:g} {input_edge}=1 td={begin:g}n"
                                f" targ v({target}) val={half:g} {edge}=1 td={begin:g}n")
                names.append(f"d_{target}")
            commands += [f"echo value {name} = ${'&'}{name}" for name in names]
            values = session.batch(commands, names, f"{corner.name} B {edge}")
            delays[edge] = {"b": values["d_b"] * 1e12, "x": values["x_at_b"],
                            "sweep": [values[f"d_ref{index}"] * 1e12 for index in range(len(SWEEP))]}
    finally:
        session.close()
    return delays


def study(corner, options, table, folder):
    """One row for each edge of B at one corner."""
    figures = liberty_figures(os.path.join(ROOT, corner.liberty))
    delays = simulate(corner, options, table, folder)
    rows = []
    for edge in EDGES:
        effective = capacitance(delays[edge]["b"], SWEEP, delays[edge]["sweep"])
        rows.append({"corner": corner.name, "edge": edge, "delay": delays[edge]["b"], "x": delays[edge]["x"],
                     "effective": effective, "liberty": figures[edge], "ratio": figures[edge] / effective})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/effective_capacitance.py")
    parser.parse_args(argv)
    try:
        corners, options = config.load(os.path.join(ROOT, "signoff", "atpex7t.toml"), ROOT)
        table = cell_table.load_table(os.path.join(ROOT, "cells", "cells.tcl"))
        rows = []
        with tempfile.TemporaryDirectory() as folder:
            for name in CORNERS:
                if name not in corners:
                    raise StudyError(f"no corner {name}")
                rows += study(corners[name], options, table, folder)
    except (StudyError, SimulationError, config.ConfigError, cell_table.CellError) as error:
        print(f"effective_capacitance: {error}", file=sys.stderr)
        return 1

    print("corner  edge  inv_1_delay_ps  x_at_b_half_V  effective_fF  liberty_fF  ratio")
    for row in rows:
        print(f"{row['corner']:<6}  {row['edge']:<4}  {row['delay']:14.1f}  {row['x']:13.2f}  {row['effective']:12.2f}"
              f"  {row['liberty']:10.2f}  {row['ratio']:5.2f}")
    found = misses(rows)
    for row in found:
        print(f"miss: PTNAND2_1 B {row['edge']} at {row['corner']}, Liberty {row['liberty']:.2f} fF is"
              f" {row['ratio']:.2f} times the effective {row['effective']:.2f} fF")
    if not found:
        print(f"misses: none over {MISS_RATIO:g} times")
    return 0


if __name__ == "__main__":
    sys.exit(main())
