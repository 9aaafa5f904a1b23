"""Tests of edges timed after the opposite edge, against the committed tables."""

import os
import tempfile
import unittest

from char import cells, config, history, liberty
from char.history import HistoryError
from char.measure import SETTLE_TRIES, Bench
from char.ngspice import Session, SimulationError

NETLISTS = "build/extracted"

# Edges of the extracted cells after the opposite edge of the same input:
# cell, corner, arc, every input's level before the timed edge, the input
# slew's and the load's index in the corner's grid (the load on every
# output) and the wait after the opposite edge (ns).  The first is the edge
# that DCVSLSUM_1's tables missed by 13 % while its B and C levels were nfets
# alone.
CASES = [
    ("DCVSLSUM_1", "tt", "C_to_S_positive_unate", "A=0 A_N=1 B=0 B_N=1 C=1 C_N=0", 3, 3, 10.0),
    ("DCVSLSUM_1", "tt", "C_to_S_positive_unate", "A=0 A_N=1 B=0 B_N=1 C=1 C_N=0", 3, 3, 1000.0),
    ("DCVSLSUM_1", "tt", "C_to_S_N_positive_unate", "A=1 A_N=0 B=0 B_N=1 C=1 C_N=0", 0, 0, 2.0),
    ("DCVSLSUM_1", "tt", "A_to_S_negative_unate", "A=1 A_N=0 B=1 B_N=0 C=0 C_N=1", 3, 3, 10.0),
    ("DCVSLSUM_1", "ss", "C_to_S_positive_unate", "A=0 A_N=1 B=0 B_N=1 C=1 C_N=0", 3, 3, 3.0),
    ("DCVSLSUM_1", "ss", "B_to_S_N_positive_unate", "A=0 A_N=1 B=1 B_N=0 C=1 C_N=0", 1, 0, 3.0),
    ("DCVSLSUM_1", "ss", "A_to_S_N_negative_unate", "A=1 A_N=0 B=0 B_N=1 C=0 C_N=1", 3, 0, 3.0),
    ("DCVSLSUM_1", "fs", "C_to_S_positive_unate", "A=0 A_N=1 B=0 B_N=1 C=1 C_N=0", 3, 3, 10.0),
]


def state_of(text):
    return {pin: int(level) for pin, level in (word.split("=") for word in text.split())}


def library_of(corner):
    with open(corner.liberty) as handle:
        return liberty.read(handle.read(), corner.liberty)


class Simulation:
    """One ngspice session in a folder of its own, for one cell at one corner."""

    def __init__(self, name, corner_name):
        netlist = os.path.join(NETLISTS, f"{name}.spice")
        if not os.path.isfile(netlist):
            raise AssertionError(f"no {netlist}: run make first")
        corners, options = config.load("signoff/atpex7t.toml")
        self.corner = corners[corner_name]
        self.cell = cells.load_table("cells/cells.tcl")[name]
        self.folder = tempfile.TemporaryDirectory()
        self.session = Session(self.folder.name, os.path.join(self.folder.name, "ngspice.log"))
        self.bench = Bench(self.cell, self.corner, options, netlist, self.folder.name)
        self.session.batch([f"source {os.path.basename(self.bench.deck)}"], [], "source")

    def arc(self, name):
        return next(arc for arc in self.bench.logic.arcs() if arc.name() == name)

    def close(self):
        self.session.close()
        self.folder.cleanup()


class BarTest(unittest.TestCase):
    def test_share_of_the_table(self):
        self.assertTrue(history.within(0.10499, 0.1))
        self.assertFalse(history.within(0.10501, 0.1))
        self.assertFalse(history.within(0.09499, 0.1))

    def test_two_picoseconds_where_more(self):
        self.assertTrue(history.within(0.02199, 0.02))
        self.assertFalse(history.within(0.02201, 0.02))
        self.assertFalse(history.within(0.01799, 0.02))

    def test_worst_in_both_orders(self):
        slow = {"measured": 0.112, "table": 0.1}
        fast = {"measured": 0.09, "table": 0.1}
        self.assertIs(history.worst([slow, fast]), slow)
        self.assertIs(history.worst([fast, slow]), slow)
        faster = {"measured": 0.08, "table": 0.1}
        self.assertIs(history.worst([slow, faster]), faster)
        self.assertIs(history.worst([faster, slow]), faster)

    def test_garbled_figures_refused(self):
        for measured, table in ((0.1, 0.0), (0.1, -0.1), (0.1, float("nan")), (0.1, "0.1"), (None, 0.1),
                                (0.0, 0.1), (float("inf"), 0.1)):
            with self.subTest(measured=measured, table=table), self.assertRaises(HistoryError):
                history.within(measured, table)
        with self.assertRaises(HistoryError):
            history.worst([])


class TableTest(unittest.TestCase):
    def test_table_of_an_arc(self):
        corners, _ = config.load("signoff/atpex7t.toml")
        library = library_of(corners["tt"])
        cell = cells.load_table("cells/cells.tcl")["INV_1"]
        arc = cell.logic().arcs()[0]
        table = history.table(library, "INV_1", arc, "cell_fall")
        self.assertGreater(table.lookup(0.1342, 0.004), 0)

    def test_missing_arc_refused(self):
        corners, _ = config.load("signoff/atpex7t.toml")
        library = library_of(corners["tt"])
        arc = cells.load_table("cells/cells.tcl")["INV_1"].logic().arcs()[0]
        with self.assertRaisesRegex(HistoryError, "holds 0 timing groups"):
            history.table(library, "CONB", type(arc)("A", "HI", arc.sense, (), arc.states), "cell_fall")
        with self.assertRaises(HistoryError):
            history.table(library, "nokit_cell", arc, "cell_fall")


class PointTest(unittest.TestCase):
    def test_unsettled_opposite_edge_refused(self):
        # 0.01 ns after a 1.5 ns edge into 64 fF the outputs are still moving.
        simulation = Simulation("INV_1", "tt")
        try:
            arc = simulation.arc("A_to_Y_negative_unate")
            library = library_of(simulation.corner)
            with self.assertRaisesRegex(SimulationError, "had not settled"):
                history.point(simulation.session, simulation.bench, library, arc, {"A": 1}, 1.5, 0.064, 0.01,
                              "unsettled")
        finally:
            simulation.close()

    def test_inverter_holds_its_tables(self):
        # INV_1 keeps no charge between edges, so its fall 10 ns after a rise meets its table.
        simulation = Simulation("INV_1", "tt")
        try:
            arc = simulation.arc("A_to_Y_negative_unate")
            figures = history.point(simulation.session, simulation.bench, library_of(simulation.corner), arc,
                                    {"A": 0}, 0.1342, 0.004, 10.0, "INV_1 A rises")
        finally:
            simulation.close()
        self.assertEqual([figure["figure"] for figure in figures], ["cell_fall", "fall_transition"])
        for figure in figures:
            self.assertTrue(history.within(figure["measured"], figure["table"]), figure)


def grid(library):
    template = library.one("lu_table_template", "delay_template")
    return [liberty.numbers(template.attributes[name][0][0]) for name in ("index_1", "index_2")]


class CaseTest(unittest.TestCase):
    def test_cases_hold_their_tables(self):
        for name, corner, arc_name, levels, slew_index, load_index, wait in CASES:
            simulation = Simulation(name, corner)
            try:
                library = library_of(simulation.corner)
                slews, loads = grid(library)
                arc = simulation.arc(arc_name)
                where = f"{name} {corner} {arc_name} {levels} wait {wait:g} ns"
                figures = history.point(simulation.session, simulation.bench, library, arc, state_of(levels),
                                        slews[slew_index], loads[load_index], wait, where)
            finally:
                simulation.close()
            for figure in figures:
                with self.subTest(case=where, figure=figure["figure"]):
                    self.assertTrue(history.within(figure["measured"], figure["table"]),
                                    f"{figure['measured'] * 1000:.1f} ps against {figure['table'] * 1000:.1f} ps")


class WaitTest(unittest.TestCase):
    """DCVSLSUM_1's inner nodes reach their full level within about 2 ns of an edge at ss."""

    STATE = {"A": 0, "A_N": 1, "B": 1, "B_N": 0, "C": 1, "C_N": 0}

    def fall(self, simulation, wait):
        arc = simulation.arc("B_to_S_N_positive_unate")
        loads = {"S": 0.00017, "S_N": 0.00017}
        figures = simulation.bench.history(simulation.session, "B", ("B_N",), self.STATE, 0.03762, loads, wait,
                                           f"wait {wait}", [arc], 1 if wait else SETTLE_TRIES)
        return figures["outputs"]["S_N"]["delay"]

    def test_edge_within_a_nanosecond_is_slower(self):
        # The reason for the characteriser's least wait.
        simulation = Simulation("DCVSLSUM_1", "ss")
        try:
            rest, soon = self.fall(simulation, None), self.fall(simulation, 1.0)
        finally:
            simulation.close()
        self.assertGreater(soon, 1.05 * rest)

    def test_characteriser_waits_long_enough(self):
        simulation = Simulation("DCVSLSUM_1", "ss")
        try:
            rest = self.fall(simulation, None)
            arc = simulation.arc("B_to_S_N_positive_unate")
            low = dict(self.STATE, B=0, B_N=1)
            figures = simulation.bench.edges(simulation.session, "B", ("B_N",), low, 0.03762,
                                             {"S": 0.00017, "S_N": 0.00017}, 0.1, "short wait", [arc])
        finally:
            simulation.close()
        self.assertTrue(history.within(figures["down"]["outputs"]["S_N"]["delay"], rest))


if __name__ == "__main__":
    unittest.main()
