"""A second simulation of a Liberty largest load: PTNAND2_1's Y at tt."""

import os
import tempfile
import unittest

from char import cells, config, liberty, measure
from char.ngspice import Session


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
                                          "largest load", arc)
                    slowest = max([slowest] + [edge["transition"] for edge in figures.values()])
            finally:
                session.close()
        self.assertLess(load, 0.064, "the largest load should lie inside the grid for this check")
        self.assertAlmostEqual(slowest, config.MAX_TRANSITION, delta=0.05 * config.MAX_TRANSITION,
                               msg=f"{slowest:.3f} ns at {load * 1000:.1f} fF")


if __name__ == "__main__":
    unittest.main()
