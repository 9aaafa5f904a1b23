"""A second simulation of INV_1 and PTNAND2_1 at tt with time steps ten times finer."""

import os
import tempfile
import unittest

from char import cells, config, measure
from char.ngspice import Session

# Points of the tt grid for each cell, slew ns and load pF: INV_1 at the grid's
# corners and middle, and PTNAND2_1 where its output rises in 60 ps from a
# 1.5 ns input as the restorer lets go, and at the heaviest load.
POINTS = {"INV_1": [(0.012, 0.00025), (0.012, 0.064), (1.5, 0.00025), (1.5, 0.064), (0.1342, 0.004)],
          "PTNAND2_1": [(1.5, 0.00025), (0.012, 0.064)]}


PRODUCTION = measure.time_steps


def finer(slew, settle):
    step, limit = PRODUCTION(slew, settle)
    return step / 10, limit / 10


class TimeStepTest(unittest.TestCase):
    def test_delays_agree_with_finer_steps(self):
        corners, options = config.load("signoff/atpex7t.toml")
        table = cells.load_table("cells/cells.tcl")
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                for name, points in POINTS.items():
                    netlist = f"build/extracted/{name}.spice"
                    self.assertTrue(os.path.isfile(netlist), f"no {netlist}: run make first")
                    bench = measure.Bench(table[name], corners["tt"], options, netlist, folder)
                    session.batch([f"source {os.path.basename(bench.deck)}"], [], f"{name} source")
                    arc = bench.logic.arcs()[0]
                    for slew, load in points:
                        self.compare(session, bench, arc, slew, load)
                    session.batch(["remcirc"], [], f"{name} remove")
            finally:
                measure.time_steps = PRODUCTION
                session.close()

    def compare(self, session, bench, arc, slew, load):
        figures = {}
        for name, rule in (("production", PRODUCTION), ("finer", finer)):
            measure.time_steps = rule
            figures[name] = bench.edges(session, arc.pin, arc.partners, arc.states[0], slew, {arc.output: load},
                                        measure.first_guess(slew, load), f"{slew} {load}", [arc])
        measure.time_steps = PRODUCTION
        for edge in ("up", "down"):
            for kind in ("delay", "transition"):
                coarse, fine = (figures[name][edge]["outputs"][arc.output][kind] for name in ("production", "finer"))
                self.assertLess(abs(coarse - fine), max(0.01 * fine, 0.0005),
                                f"{bench.cell.name} {kind} of the {edge} edge at slew {slew} ns, load {load} pF")


if __name__ == "__main__":
    unittest.main()
