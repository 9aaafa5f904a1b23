"""Command line: characterise a corner, write its Liberty, write the Verilog.

    python3 -m char characterise CORNER   build/char/CORNER/results.json and reversals.txt
    python3 -m char liberty CORNER        build/lib/<the corner's Liberty name>
    python3 -m char verilog CORNER        build/verilog/CELL.v from that corner's Liberty
"""

import argparse
import json
import os
import sys
import time

from . import cells, config, liberty, measure, verilog
from .cells import CellError
from .config import ConfigError
from .liberty import LibertyError
from .logic import LogicError
from .ngspice import Session, SimulationError
from .tables import TableError

ERRORS = (CellError, ConfigError, LibertyError, LogicError, SimulationError, TableError)


def characterise(arguments, corners, options, table):
    corner = corners[arguments.corner]
    folder = os.path.join(arguments.build, "char", corner.name)
    os.makedirs(folder, exist_ok=True)
    started = time.monotonic()
    session = Session(folder, os.path.join(folder, "ngspice.log"))
    try:
        results = measure.run(session, table, corner, options, folder,
                              os.path.join(arguments.build, "extracted"))
    finally:
        cpu = session.close()
    wall = time.monotonic() - started
    results["seconds"] = round(wall, 1)
    results["cpu_seconds"] = round(cpu, 1)
    with open(os.path.join(folder, "results.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    grid = results["grid"]
    print(f"grid: {corner.name} slews {' '.join(f'{value:g}' for value in grid['slews'])} ns,"
          f" loads {' '.join(f'{value:g}' for value in grid['loads'])} pF")
    print(f"time: characterise {corner.name} {wall:.1f} s wall, {cpu:.1f} s CPU")


def write_liberty(arguments, corners, table):
    corner = corners[arguments.corner]
    source = os.path.join(arguments.build, "char", corner.name, "results.json")
    try:
        with open(source) as handle:
            results = json.load(handle)
    except FileNotFoundError:
        raise LibertyError(f"no results {source}") from None
    areas = {name: liberty.area(os.path.join(arguments.build, "lef", f"{name}.lef")) for name in table}
    text = liberty.write(results, table, areas, corner,
                         f"python3 -m char liberty {corner.name} from the cell table and {source}")
    target = os.path.join(arguments.build, "lib", os.path.basename(corner.liberty))
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)
    print(f"wrote {target}")


def write_verilog(arguments, corners, table):
    corner = corners[arguments.corner]
    source = os.path.join(arguments.build, "lib", os.path.basename(corner.liberty))
    try:
        with open(source) as handle:
            library = liberty.read(handle.read(), source)
    except FileNotFoundError:
        raise LibertyError(f"no Liberty {source}") from None
    folder = os.path.join(arguments.build, "verilog")
    os.makedirs(folder, exist_ok=True)
    for cell in table.values():
        text = verilog.write(cell, library,
                             f"python3 -m char verilog {corner.name} from the cell table and {corner.liberty}")
        with open(os.path.join(folder, f"{cell.name}.v"), "w") as handle:
            handle.write(text)
    print(f"wrote {len(table)} models into {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char")
    parser.add_argument("step", choices=("characterise", "liberty", "verilog"))
    parser.add_argument("corner")
    parser.add_argument("--config", default="signoff/atpex7t.toml")
    parser.add_argument("--table", default="cells/cells.tcl")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        corners, options = config.load(arguments.config)
        if arguments.corner not in corners:
            raise ConfigError(f"no corner {arguments.corner} in {arguments.config}")
        table = cells.load_table(arguments.table)
        if arguments.step == "characterise":
            characterise(arguments, corners, options, table)
        elif arguments.step == "liberty":
            write_liberty(arguments, corners, table)
        else:
            write_verilog(arguments, corners, table)
    except ERRORS as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
