"""Input history: each edge of a cell after the opposite edge, against its tables and against the edge from rest.

The characteriser times an arc's first edge from the operating point of its
state.  This study times every edge of the cell's independent inputs at grid
points of the corner's Liberty, from that operating point and WAITS ns after
the opposite edge of the same input, and compares each figure with the
Liberty table by the arcs bar (char/history.py).  A dual-rail partner's
arcs are copies of its pair's and are not timed again.

    python3 studies/history.py --corner NAME [--cell NAME] [--points all|few] [--jobs N]
    python3 studies/history.py --corner NAME --schematic CDL   the schematic, against its edges from rest only

A wait grows four times at a time until the outputs have settled from the
opposite edge, and the wait that was run is recorded.  Waits from
JUDGED on are judged by the bar, and the shorter one is printed only.  Rows
go to build/history/CELL_CORNER.csv, each worker runs one ngspice session in
a folder of its own, and the study exits 1 when a judged figure misses the
bar.
"""

import argparse
import csv
import multiprocessing
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import cells as cell_table  # noqa: E402
from char import config, history, liberty, schematic  # noqa: E402
from char.cells import CellError  # noqa: E402
from char.config import ConfigError  # noqa: E402
from char.history import HistoryError  # noqa: E402
from char.liberty import LibertyError  # noqa: E402
from char.logic import flip, levels  # noqa: E402
from char.measure import SETTLE_TRIES, Bench  # noqa: E402
from char.ngspice import Session, SimulationError  # noqa: E402
from char.schematic import SchematicError  # noqa: E402

CONFIGURATION = "signoff/atpex7t.toml"
OUT = os.path.join("build", "history")

# Waits after the opposite edge, ns: a few nanoseconds to a microsecond.
# The tables are judged from JUDGED on; the shorter wait is printed only,
# since DCVSLSUM_1 at ss is still settling inside 2 ns after its slowest
# edges (char/measure.py, SETTLE_LEAST).
WAITS = (2.0, 3.0, 10.0, 100.0, 1000.0)
JUDGED = 3.0

# Grid points of --points few, as indexes: the four corners and the middle.
FEW = ((0, 0), (0, 6), (3, 3), (6, 0), (6, 6))

ERRORS = (CellError, ConfigError, HistoryError, LibertyError, SchematicError, SimulationError)


class StudyError(Exception):
    pass


def edges(logic):
    """Each timed edge once: (pin, partners, state before it, the pin's arcs it times).

    A partner's edge from a state is its pair's edge from the same state, so
    only the first of the pair's pins is timed.
    """
    found = {}
    for arc in logic.arcs():
        moving = frozenset((arc.pin,) + tuple(arc.partners))
        for low in arc.states:
            for state in (low, flip(low, moving)):
                key = (moving, tuple(sorted(state.items())))
                pin, partners, _, arcs = found.setdefault(key, (arc.pin, tuple(arc.partners), state, []))
                if pin == arc.pin:
                    arcs.append(arc)
    return list(found.values())


def grid_points(library, which):
    template = library.one("lu_table_template", "delay_template")
    slews = liberty.numbers(template.attributes["index_1"][0][0])
    loads = liberty.numbers(template.attributes["index_2"][0][0])
    if which == "all":
        return [(slew, load) for slew in slews for load in loads]
    return [(slews[i], loads[j]) for i, j in FEW]


def work(task):
    """One worker: a session in its own folder, running its share of the jobs."""
    index, cell_name, corner_name, netlist, liberty_path, jobs = task
    corners, options = config.load(CONFIGURATION)
    corner = corners[corner_name]
    cell = cell_table.load_table("cells/cells.tcl")[cell_name]
    library = None
    if liberty_path:
        with open(liberty_path) as handle:
            library = liberty.read(handle.read(), liberty_path)
    folder = os.path.join(OUT, f"{cell_name}_{corner_name}", f"worker{index}")
    os.makedirs(folder, exist_ok=True)
    session = Session(folder, os.path.join(folder, "ngspice.log"))
    rows = []
    try:
        bench = Bench(cell, corner, options, netlist, folder)
        session.batch([f"source {os.path.basename(bench.deck)}"], [], f"{cell_name} source")
        for pin, partners, state, arc_names, slew, load in jobs:
            arcs = [arc for arc in bench.logic.arcs() if arc.name() in arc_names and arc.pin == pin]
            loads = {output: load for output in cell.outputs()}
            edge = "down" if state[pin] else "up"
            for wait in (None,) + WAITS:
                where = f"{cell_name} {pin} {edge} from {levels(state)} slew {slew:g} load {load:g} wait {wait}"
                figures = bench.history(session, pin, partners, state, slew, loads, wait, where, arcs, SETTLE_TRIES)
                for arc in arcs:
                    output = figures["outputs"][arc.output]
                    for key, name in zip(history.edge_keys(arc, edge), ("delay", "transition")):
                        table = (history.table(library, cell_name, arc, key).lookup(slew, load)
                                 if library else None)
                        rows.append({"arc": arc.name(), "state": levels(state), "edge": edge, "slew": slew,
                                     "load": load, "wait": "rest" if wait is None else f"{wait:g}",
                                     "ran": "" if wait is None else f"{figures['wait']:g}",
                                     "figure": key, "measured": output[name], "table": table})
    finally:
        session.close()
    return rows


def slowest(rows):
    """For each arc, table, point and wait, the row of the slowest side state, as the tables take it."""
    found = {}
    for row in rows:
        key = (row["arc"], row["figure"], row["slew"], row["load"], row["wait"])
        if key not in found or row["measured"] > found[key]["measured"]:
            found[key] = row
    return list(found.values())


def key(row):
    """An edge and figure at one grid point, whatever the wait."""
    return row["arc"], row["state"], row["slew"], row["load"], row["figure"]


def judge(rows):
    """Report lines and misses.

    Each edge after the opposite edge is compared with the same edge from
    rest, and the slowest side state of each arc, table, point and wait with
    the table.
    """
    rest = {key(row): row["measured"] for row in rows if row["wait"] == "rest"}
    lines, misses = [], []
    for kind, name in (("cell_", "delay"), ("_transition", "transition")):
        chosen = [row for row in rows if kind in row["figure"]]
        if not chosen:
            raise StudyError(f"no {name} was timed")
        against_rest = []
        for row in chosen:
            if row["wait"] != "rest":
                if key(row) not in rest:
                    raise StudyError(f"{row['arc']} {row['figure']} from {row['state']} has no edge from rest")
                against_rest.append(dict(row, table=rest[key(row)]))
        lines.append(f"{name} after the opposite edge against the same edge from rest: worst"
                     f" {describe(history.worst(against_rest))}")
        if chosen[0]["table"] is not None:
            for wait in (None,) + WAITS:
                label = "rest" if wait is None else f"{wait:g}"
                found = [row for row in slowest(chosen) if row["wait"] == label]
                judged = wait is None or wait >= JUDGED
                lines.append(f"{name} of the slowest side state against the tables, wait {label}"
                             f"{'' if judged else ' (not judged)'}: worst {describe(history.worst(found))}")
                if judged:
                    misses += [row for row in found if not history.within(row["measured"], row["table"])]
    return lines, misses


def describe(row):
    share = history.error(row["measured"], row["table"])
    return (f"{100 * share:+.1f} % ({row['arc']} {row['figure']} from {row['state']}, slew {row['slew']:g} ns,"
            f" load {row['load'] * 1000:g} fF, wait {row['ran'] or row['wait']}, {1000 * row['measured']:.1f} against"
            f" {1000 * row['table']:.1f} ps)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/history.py")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", default="DCVSLSUM_1")
    parser.add_argument("--points", choices=("all", "few"), default="all")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--schematic", metavar="CDL", help="time the schematic, against its edges from rest only")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    os.chdir(ROOT)
    try:
        corners, _ = config.load(CONFIGURATION)
        if arguments.corner not in corners:
            raise StudyError(f"no corner {arguments.corner} in {CONFIGURATION}")
        corner = corners[arguments.corner]
        cell = cell_table.load_table("cells/cells.tcl").get(arguments.cell)
        if cell is None or not cell.outputs():
            raise StudyError(f"{arguments.cell} is not a cell with outputs in the cell table")
        with open(corner.liberty) as handle:
            library = liberty.read(handle.read(), corner.liberty)
        folder = os.path.join(OUT, f"{cell.name}_{corner.name}")
        os.makedirs(folder, exist_ok=True)
        if arguments.schematic:
            netlist = os.path.join(folder, f"{cell.name}_schematic.spice")
            with open(netlist, "w") as handle:
                handle.write(schematic.netlist(arguments.schematic, cell.name))
            liberty_path = None
        else:
            netlist = os.path.join("build", "extracted", f"{cell.name}.spice")
            liberty_path = corner.liberty
        if not os.path.isfile(netlist):
            raise StudyError(f"no netlist {netlist}: run make first")
        jobs = [(pin, partners, state, [arc.name() for arc in arcs], slew, load)
                for pin, partners, state, arcs in edges(cell.logic())
                for slew, load in grid_points(library, arguments.points)]
        count = max(1, min(arguments.jobs, len(jobs)))
        tasks = [(index, cell.name, corner.name, netlist, liberty_path, jobs[index::count]) for index in range(count)]
        if count == 1:
            parts = [work(tasks[0])]
        else:
            with multiprocessing.Pool(count) as pool:
                parts = pool.map(work, tasks)
        rows = [row for part in parts for row in part]
        lines, misses = judge(rows)
    except (OSError, StudyError, *ERRORS) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1

    target = os.path.join(OUT, f"{cell.name}_{corner.name}.csv")
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"history: {corner.name} {cell.name}, {len(jobs)} edges and points, {len(rows)} figures in {target}")
    for line in lines:
        print(f"history: {corner.name} {cell.name} {line}")
    for row in misses:
        print(f"miss: {corner.name} {cell.name} {describe(row)}")
    print(f"time: history {corner.name} {cell.name} {time.monotonic() - started:.0f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
