"""Tests of cells with floating inner nodes, whose edges are timed from rest."""

import os
import tempfile
import unittest

from char import cells, config, measure
from char.cells import CellError, read_netlist
from char.ngspice import Session

NETLIST = "build/extracted/DCVSLSUM_1.spice"


class TableTest(unittest.TestCase):
    def test_floating_nodes_read(self):
        cell = cells.load_table("cells/cells.tcl")["DCVSLSUM_1"]
        self.assertEqual(cell.floating, ["x0", "x1", "y0", "y1"])
        self.assertEqual(cells.load_table("cells/cells.tcl")["TGSUM3_1"].floating, [])

    def test_node_missing_from_netlist_refused(self):
        self.assertTrue(os.path.isfile(NETLIST), f"no {NETLIST}: run make first")
        cell = cells.load_table("cells/cells.tcl")["DCVSLSUM_1"]
        cell.floating = ["x0", "nokit_node"]
        with self.assertRaisesRegex(CellError, "floating node nokit_node is not in"):
            read_netlist(cell, NETLIST)


class RestTest(unittest.TestCase):
    def fall_delays(self, floating):
        """S's fall from B at ss after two different waits, ns."""
        self.assertTrue(os.path.isfile(NETLIST), f"no {NETLIST}: run make first")
        corners, options = config.load("signoff/atpex7t.toml")
        cell = cells.load_table("cells/cells.tcl")["DCVSLSUM_1"]
        cell.floating = floating
        delays = []
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                bench = measure.Bench(cell, corners["ss"], options, NETLIST, folder)
                session.batch([f"source {os.path.basename(bench.deck)}"], [], "source")
                arc = next(arc for arc in bench.logic.arcs() if arc.name() == "B_to_S_positive_unate")
                state = next(state for state in arc.states if state["A"] == 1)
                for wait in (2.0, 20.0):
                    figures = bench.edges(session, arc.pin, arc.partners, state, 0.019,
                                          {"S": 0.00017, "S_N": 0.00017}, wait, f"wait {wait}", [arc])
                    delays.append(figures["down"]["outputs"]["S"]["delay"])
            finally:
                session.close()
        return delays

    def test_edge_from_rest_does_not_follow_the_wait(self):
        short, long = self.fall_delays(["x0", "x1", "y0", "y1"])
        self.assertAlmostEqual(short, long, delta=0.001 * long)

    def test_second_edge_of_one_transient_follows_the_wait(self):
        # The reason for the rule: without it the delay moves with the wait.
        short, long = self.fall_delays([])
        self.assertGreater(short - long, 0.01 * long)


if __name__ == "__main__":
    unittest.main()
