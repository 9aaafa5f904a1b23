"""Tests of the swing study of labelled internal nodes."""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import swing  # noqa: E402
from char import cells, config  # noqa: E402
from char.logic import Logic  # noqa: E402
from char.ngspice import SimulationError, parse  # noqa: E402

CASE = "tests/cases/swing_nodes.spice"
VDD = 1.8

# The hand drop VDD - Vt(x) and the simulated VDD - x may differ by this
# factor, so that a factor of 2 in Vt fails.
HAND_FACTOR = 1.4


def read(path):
    with open(path) as handle:
        return handle.read()


class NodeFinderTest(unittest.TestCase):
    def test_labelled_and_made_up_names(self):
        # Ports, ground, net_1_23_n0_45, well_n0_5_2_1, a_120_n34#,
        # untied_substrate and the well pieces vnb_ and vpb_ are left out.
        self.assertEqual(swing.labelled_nodes(read(CASE), "SWING_CASE", CASE), ["a_n", "net_carry", "x"])

    def test_shipped_cells(self):
        # The nodes that the generators label with draw::net_label, and
        # DCVSLSUM_1's x1 and y1, which signoff extract names after the
        # schematic although no label reaches them.
        expected = {"INV_1": [], "PTNAND2_1": ["a_n", "x"], "TGMUX2_1": ["a0_n", "a1_n", "m", "s_n"],
                    "TGSUM3_1": ["a_n", "b_buf", "b_n", "c_buf", "c_n", "m1", "m2", "p", "p_n"],
                    "DCVSLSUM_1": ["q", "q_n", "x0", "x1", "y0", "y1"]}
        table = cells.load_table("cells/cells.tcl")
        for name, nodes in expected.items():
            self.assertEqual(swing.cell_nodes(table[name])[1], nodes, name)

    def test_other_subcircuit(self):
        with self.assertRaisesRegex(swing.StudyError, "has no .subckt PTNAND2_1"):
            swing.labelled_nodes(read(CASE), "PTNAND2_1", CASE)

    def test_unreadable_line(self):
        text = read(CASE).replace("Cw0 A x 4.514e-17", "Cw0 A")
        with self.assertRaisesRegex(swing.StudyError, "cannot read the line 'Cw0 A'"):
            swing.labelled_nodes(text, "SWING_CASE", CASE)


class VectorTest(unittest.TestCase):
    def test_gray_order(self):
        vectors = swing.gray_vectors(Logic(["A", "B", "C"], {"Y": "A&B&C"}))
        self.assertEqual(len(vectors), 8)
        for first, second in zip(vectors, vectors[1:]):
            self.assertEqual(sum(first[pin] != second[pin] for pin in first), 1)

    def test_illegal_states_left_out(self):
        vectors = swing.gray_vectors(Logic(["A", "A_N"], {"Y": "A"}, "A^A_N"))
        self.assertEqual(vectors, [{"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}])


class WorstLevelTest(unittest.TestCase):
    def test_unequal_levels_in_both_orders(self):
        samples = [0.05, 0.12, 1.70, 1.65]
        self.assertEqual(swing.worst_levels(samples, VDD), (0.12, 1.65))
        self.assertEqual(swing.worst_levels(list(reversed(samples)), VDD), (0.12, 1.65))

    def test_never_low_and_never_high(self):
        self.assertEqual(swing.worst_levels([1.7, 1.75], VDD), (None, 1.7))
        self.assertEqual(swing.worst_levels([0.01, 0.2], VDD), (0.2, None))


class MarkTest(unittest.TestCase):
    def test_low_just_past_and_just_inside(self):
        self.assertTrue(swing.reduced(0.1 * VDD + 1e-6, VDD, VDD))
        self.assertFalse(swing.reduced(0.1 * VDD - 1e-6, VDD, VDD))

    def test_high_just_past_and_just_inside(self):
        self.assertTrue(swing.reduced(0.0, 0.9 * VDD - 1e-6, VDD))
        self.assertFalse(swing.reduced(0.0, 0.9 * VDD + 1e-6, VDD))

    def test_one_side_only(self):
        self.assertTrue(swing.reduced(None, 0.9 * VDD - 1e-6, VDD))
        self.assertFalse(swing.reduced(0.1 * VDD - 1e-6, None, VDD))


class OutputTest(unittest.TestCase):
    def setUp(self):
        self.cell = cells.load_table("cells/cells.tcl")["PTNAND2_1"]
        self.corner = config.Corner("tt", "tt", VDD, 25, "lib/x.lib")
        self.vectors = swing.gray_vectors(self.cell.logic())
        self.low = self.vectors.index({"A": 1, "B": 1})

    def samples(self, low, high):
        return {"Y": [low if index == self.low else high for index in range(len(self.vectors))]}

    def test_low_just_past(self):
        with self.assertRaisesRegex(swing.StudyError,
                                    r"PTNAND2_1 at tt with A=1 B=1: Y sits at 0\.180 V, more than 10 % of VDD from 0 V"):
            swing.check_outputs(self.cell, self.corner, self.vectors, self.samples(0.1 * VDD + 1e-6, VDD))

    def test_high_just_past(self):
        with self.assertRaisesRegex(swing.StudyError, r"with A=0 B=0: Y sits at 1\.620 V, more than 10 % of VDD from 1\.8 V"):
            swing.check_outputs(self.cell, self.corner, self.vectors, self.samples(0.0, 0.9 * VDD - 1e-6))

    def test_just_inside(self):
        swing.check_outputs(self.cell, self.corner, self.vectors, self.samples(0.1 * VDD - 1e-6, 0.9 * VDD + 1e-6))


class ErrorTest(unittest.TestCase):
    def test_missing_node(self):
        with self.assertRaisesRegex(swing.StudyError, f"SWING_CASE: node nosuch is not in {CASE}"):
            swing.check_present(read(CASE), "SWING_CASE", CASE, ["x", "nosuch"])

    def test_output_on_no_element(self):
        path = "tests/cases/swing_output_missing.spice"
        cell = cells.load_table("cells/cells.tcl")["INV_1"]
        corner = config.Corner("tt", "tt", VDD, 25, "lib/x.lib")
        # The check comes before ngspice starts, so no session is given.
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(swing.StudyError, f"INV_1: node Y is not in {path}"):
                swing.simulate(None, cell, corner, "", path, [], folder)

    def test_missing_netlist(self):
        # tests/cases holds no INV_1.spice, so the study stops before ngspice starts.
        real = swing.NETLISTS
        swing.NETLISTS = os.path.abspath("tests/cases")
        errors = io.StringIO()
        try:
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = swing.main(["--corner", "tt"])
        finally:
            swing.NETLISTS = real
        self.assertEqual(status, 1)
        self.assertRegex(errors.getvalue(), r"^swing: INV_1: no extracted netlist .*tests/cases/INV_1.spice")

    def test_garbled_ngspice_value(self):
        real = swing.Session
        garbled = read("tests/cases/swing_garbled_value.txt").splitlines()

        class Garbled(real):
            def batch(self, commands, expected, where):
                if any(command.startswith("meas tran s1_") for command in commands):
                    return parse(garbled, expected, where)
                return super().batch(commands, expected, where)

        corners, options = config.load("signoff/atpex7t.toml")
        table = cells.load_table("cells/cells.tcl")
        swing.Session = Garbled
        try:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(SimulationError, "PTNAND2_1 at tt x: cannot read the value line"
                                                             " 'value s1_2 = 1.8.00000'"):
                    swing.study_corner(corners["tt"], options, {"PTNAND2_1": table["PTNAND2_1"]}, folder)
        finally:
            swing.Session = real


class SimulationTest(unittest.TestCase):
    """Runs at tt on the extracted PTNAND2_1."""

    @classmethod
    def setUpClass(cls):
        netlist = os.path.join(swing.NETLISTS, "PTNAND2_1.spice")
        if not os.path.isfile(netlist):
            raise AssertionError(f"no {netlist}: run make first")
        cls.corners, cls.options = config.load("signoff/atpex7t.toml")
        cls.table = cells.load_table("cells/cells.tcl")

    def test_ptnand2_at_tt(self):
        with tempfile.TemporaryDirectory() as folder:
            rows, _ = swing.study_corner(self.corners["tt"], self.options,
                                         {"PTNAND2_1": self.table["PTNAND2_1"]}, folder)
        self.assertEqual([(row["node"], row["kind"]) for row in rows],
                         [("a_n", "inner"), ("x", "inner"), ("Y", "output")])
        for row in rows:
            self.assertLess(row["highest_low"], 0.01 * VDD, row["node"])
            self.assertGreater(row["lowest_high"], 0.99 * VDD, row["node"])
            self.assertFalse(row["reduced"], row["node"])

    def test_hand_calculation_without_the_restorer(self):
        # x of PTNAND2_1 without MREST, with A and B high, after the study's
        # 10 ns hold, against x = VDD - Vt(Vsb = x).  Vt0 and gamma are fitted
        # to the thresholds of the diode-connected pass nfet at Vsb of 0 to
        # 1.2 V, each the tangent to sqrt(Id) at its steepest, and 2 phi is
        # 2 kT/q ln(NDEP/ni) from the model's doping.
        with tempfile.TemporaryDirectory() as folder:
            figures = swing.study_hand(self.corners["tt"], self.options, self.table, folder)
        hand = VDD - figures["hand"]
        simulated = VDD - figures["simulated"]
        self.assertLess(abs(math.log(hand / simulated)), math.log(HAND_FACTOR),
                        f"VDD - x by hand {hand:.3f} V, simulated {simulated:.3f} V")


if __name__ == "__main__":
    unittest.main()
