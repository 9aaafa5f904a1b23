"""A second simulation of INV_1 at tt with time steps ten times finer."""

import os
import tempfile
import unittest

from char import cells, config, measure
from char.ngspice import Session

# Grid corners and the middle of the tt grid: slew ns, load pF.
POINTS = [(0.012, 0.00025), (0.012, 0.064), (1.5, 0.00025), (1.5, 0.064), (0.1342, 0.004)]


PRODUCTION = measure.time_steps


def finer(slew, settle):
    step, limit = PRODUCTION(slew, settle)
    return step / 10, limit / 10


class TimeStepTest(unittest.TestCase):
    def test_inv_1_delays_agree_with_finer_steps(self):
        netlist = "build/extracted/INV_1.spice"
        self.assertTrue(os.path.isfile(netlist), f"no {netlist}: run make first")
        corners, options = config.load("signoff/atpex7t.toml")
        cell = cells.load_table("cells/cells.tcl")["INV_1"]
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                bench = measure.Bench(cell, corners["tt"], options, netlist, folder)
                session.batch([f"source {os.path.basename(bench.deck)}"], [], "INV_1 source")
                arc = bench.logic.arcs()[0]
                for slew, load in POINTS:
                    figures = {}
                    for name, rule in (("production", PRODUCTION), ("finer", finer)):
                        measure.time_steps = rule
                        figures[name] = bench.edges(session, "A", (), arc.states[0], slew, {"Y": load},
                                                       measure.first_guess(slew, load), f"{slew} {load}", arc)
                    for edge in ("up", "down"):
                        for kind in ("delay", "transition"):
                            coarse, fine = figures["production"][edge][kind], figures["finer"][edge][kind]
                            self.assertLess(abs(coarse - fine), max(0.01 * fine, 0.0005),
                                            f"{kind} of the {edge} edge at slew {slew} ns, load {load} pF")
            finally:
                measure.time_steps = PRODUCTION
                session.close()


if __name__ == "__main__":
    unittest.main()
