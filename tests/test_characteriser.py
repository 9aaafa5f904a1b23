"""The characteriser's per-cell step and its energy accounting at tt."""

import os
import tempfile
import unittest

from char import cells, config, measure
from char.measure import Characteriser
from char.ngspice import Session


class Recording:
    """A session that keeps the commands of each batch and answers the settle checks."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.commands = []

    def batch(self, commands, expected, where):
        self.commands.append(commands)
        return {name: 0.0 for name in expected}


class PowerTest(unittest.TestCase):
    def setUp(self):
        corners, self.options = config.load("signoff/atpex7t.toml")
        self.corner = corners["tt"]
        self.table = cells.load_table("cells/cells.tcl")

    def bench(self, name, folder):
        return measure.Bench(self.table[name], self.corner, self.options, f"build/extracted/{name}.spice", folder)

    def test_held_high_inputs_pay(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench("PTNAND2_1", folder)
            self.assertEqual(bench.power({"B": 1}), "let supply = -(1.8*i(vs_VPB) + 1.8*i(vs_VPWR) + 1.8*i(vp_B))")
            self.assertEqual(bench.power({"B": 0}), "let supply = -(1.8*i(vs_VPB) + 1.8*i(vs_VPWR))")

    def test_transient_counts_the_held_input_only(self):
        # A moves from A = 0 and B = 1: B's source counts, A's does not.
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench("PTNAND2_1", folder)
        session = Recording(self.corner.vdd)
        bench.transient(session, ("A",), [("up", {"A": 0, "B": 1})], 0.1, {"Y": 0.004}, 1.0, "case")
        lets = [command for command in session.commands[0] if command.startswith("let supply")]
        self.assertEqual(lets, ["let supply = -(1.8*i(vs_VPB) + 1.8*i(vs_VPWR) + 1.8*i(vp_B))"])


class CellStepTest(unittest.TestCase):
    """Runs INV_1 and CONB through the per-cell step at tt on the extracted netlists."""

    def test_pins_of_inv_1_and_conb(self):
        corners, options = config.load("signoff/atpex7t.toml")
        table = cells.load_table("cells/cells.tcl")
        for name in ("INV_1", "CONB"):
            netlist = f"build/extracted/{name}.spice"
            self.assertTrue(os.path.isfile(netlist), f"no {netlist}: run make first")
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                characteriser = Characteriser(session, corners["tt"], options, folder, "build/extracted")
                inverter = characteriser.cell(table["INV_1"])
                tie = characteriser.cell(table["CONB"])
            finally:
                session.close()
        self.assertEqual(sorted(inverter["pins"]), ["A"])
        self.assertGreater(inverter["pins"]["A"]["rise_capacitance"], 0)
        self.assertEqual(tie["pins"], {})
        self.assertEqual(tie["arcs"], [])


if __name__ == "__main__":
    unittest.main()
