"""Largest loads: tables that meet the limit at a grid load, and PTNAND2_1's Y at tt simulated again."""

import os
import tempfile
import unittest

from char import cells, config, liberty, measure
from char.measure import Characteriser
from char.ngspice import Session
from char.tables import Table


class GridLoadTest(unittest.TestCase):
    slews = [0.01, config.MAX_TRANSITION]
    loads = [0.01, 0.02, 0.04]

    def limit(self, slowest_row):
        characteriser = Characteriser(None, None, "", None, None)
        characteriser.slews, characteriser.loads = self.slews, self.loads
        table = Table(self.slews, self.loads, [[0.1, 0.2, 0.4], slowest_row])
        return characteriser.max_capacitance(table, table)

    def test_limit_reached_at_the_smallest_load(self):
        top = config.MAX_TRANSITION
        self.assertEqual(self.limit([top, top + 0.5, top + 1.0]), 0.01)

    def test_limit_reached_at_a_middle_load(self):
        top = config.MAX_TRANSITION
        self.assertEqual(self.limit([top - 0.5, top, top + 0.5]), 0.02)

    def test_just_past_the_limit_at_a_middle_load(self):
        top = config.MAX_TRANSITION
        limit = self.limit([top - 0.5, top + 0.001, top + 0.5])
        self.assertLess(limit, 0.02)
        self.assertAlmostEqual(limit, 0.01 + 0.01 * 0.5 / 0.501, places=12)


class MaxCapacitanceTest(unittest.TestCase):
    def test_transition_at_the_largest_load(self):
        netlist = "build/extracted/PTNAND2_1.spice"
        self.assertTrue(os.path.isfile(netlist), f"no {netlist}: run make first")
        with open("lib/atpex7t__tt_025C_1v80.lib") as handle:
            library = liberty.read(handle.read())
        load = float(library.one("cell", "PTNAND2_1").one("pin", "Y").attributes["max_capacitance"])
        corners, options = config.load("signoff/atpex7t.toml")
        cell = cells.load_table("cells/cells.tcl")["PTNAND2_1"]
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                bench = measure.Bench(cell, corners["tt"], options, netlist, folder)
                session.batch([f"source {os.path.basename(bench.deck)}"], [], "source")
                slowest = 0.0
                for arc in bench.logic.arcs():
                    figures = bench.edges(session, arc.pin, arc.partners, arc.states[0], config.MAX_TRANSITION,
                                          {"Y": load}, measure.first_guess(config.MAX_TRANSITION, load),
                                          "largest load", [arc])
                    slowest = max([slowest] + [edge["outputs"]["Y"]["transition"] for edge in figures.values()])
            finally:
                session.close()
        self.assertLess(load, 0.064, "the largest load should lie inside the grid for this check")
        self.assertAlmostEqual(slowest, config.MAX_TRANSITION, delta=0.05 * config.MAX_TRANSITION,
                               msg=f"{slowest:.3f} ns at {load * 1000:.1f} fF")


if __name__ == "__main__":
    unittest.main()
