"""Tests of the PTNAND2_1 restorer studies."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import restorer  # noqa: E402
from char import config  # noqa: E402
from char.ngspice import Session, SimulationError, parse  # noqa: E402

NETLIST = "build/extracted/PTNAND2_1.spice"


def text(path):
    with open(path) as handle:
        return handle.read()


class SweepTest(unittest.TestCase):
    def test_limit_one_step_past_the_end(self):
        widths = restorer.sweep()
        with self.assertRaisesRegex(restorer.StudyError, "still hold at 4.42 um, the end of the sweep"):
            restorer.largest_holding(widths, lambda width: width <= widths[-1] + restorer.SWEEP_STEP)

    def test_limit_at_the_end(self):
        widths = restorer.sweep()
        self.assertEqual(restorer.largest_holding(widths + [widths[-1] + 1], lambda width: width <= widths[-1]),
                         widths[-1])

    def test_fails_at_the_start(self):
        with self.assertRaisesRegex(restorer.StudyError, "fail already at 0.42 um"):
            restorer.largest_holding(restorer.sweep(), lambda width: False)

    def test_bisection_past_the_end(self):
        with self.assertRaisesRegex(restorer.StudyError, "not yet at the limit at 4.42 um"):
            restorer.bisect(lambda width: width - 7.0, 0.42, restorer.SWEEP_END)

    def test_bisection(self):
        self.assertAlmostEqual(restorer.bisect(lambda width: width - 1.5, 0.42, restorer.SWEEP_END), 1.5, places=6)


class WorstPathTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(restorer.worst_path({"pass": 0.30, "low": 0.12}), ("pass", 0.30))
        self.assertEqual(restorer.worst_path({"pass": 0.12, "low": 0.30}), ("low", 0.30))

    def test_no_path(self):
        with self.assertRaisesRegex(restorer.StudyError, "no pull path"):
            restorer.worst_path({})


class NetlistTest(unittest.TestCase):
    def test_without_the_restorer(self):
        with self.assertRaisesRegex(restorer.StudyError, "holds 0 pfets from VPWR to x gated by Y"):
            restorer.find_restorer(text("tests/cases/PTNAND2_1_no_restorer.spice"))

    def test_two_restorers(self):
        with self.assertRaisesRegex(restorer.StudyError, "holds 2 pfets"):
            restorer.find_restorer(text("tests/cases/PTNAND2_1_two_restorers.spice"))

    def test_garbled_restorer_line(self):
        with self.assertRaisesRegex(restorer.StudyError, "cannot read 'w0.42'"):
            restorer.scale_restorer(text("tests/cases/PTNAND2_1_garbled_restorer.spice"), "wrest")

    def test_missing_netlist(self):
        with self.assertRaisesRegex(restorer.StudyError, "no netlist tests/cases/no_such.spice"):
            restorer.read("tests/cases/no_such.spice")

    def test_scaled_and_removed(self):
        netlist = text("tests/cases/PTNAND2_1_two_restorers.spice").replace("X7 VPWR Y x", "X7 VPWR Y b")
        scaled = restorer.scale_restorer(netlist, "wrest")
        self.assertIn("X6 x Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wrest} l=0.15", scaled)
        self.assertNotIn("X6", restorer.remove_restorer(netlist))


class GarbledOutputTest(unittest.TestCase):
    def test_garbled_value(self):
        class Garbled:
            def batch(self, commands, expected, where):
                return parse(["value pass = 0.12", "value low = 0.1.2"], expected, where)

        bench = restorer.Bench.__new__(restorer.Bench)
        bench.corner = config.Corner("tt", "tt", 1.8, 25, "lib/x.lib")
        bench.session = Garbled()
        with self.assertRaisesRegex(SimulationError, "tt pull paths at 0.42 um: cannot read the value line"):
            bench.fractions(0.42)


class SquareLawTest(unittest.TestCase):
    def test_fit_recovers_k_and_vt(self):
        k, vt, w, l, vds = 100e-6, 0.45, 0.54, 0.15, 0.9
        gates = [1.2, 1.4, 1.6, 1.8]
        currents = [k * w / l * ((gate - vt) * vds - vds * vds / 2) for gate in gates]
        fitted_k, fitted_vt = restorer.fit_square_law(gates, currents, vds, w, l)
        self.assertAlmostEqual(fitted_k, k, delta=1e-9)
        self.assertAlmostEqual(fitted_vt, vt, places=6)

    def test_hand_limit_by_hand(self):
        # Equal k' and thresholds: the widths are equal.
        self.assertAlmostEqual(restorer.hand_limit(50e-6, 0.5, 50e-6, -0.5, 0.54, 1.8), 0.54)

    def test_fit_needs_two_points(self):
        with self.assertRaisesRegex(restorer.StudyError, "two points"):
            restorer.fit_square_law([1.8], [1e-4], 0.9, 0.54, 0.15)


class SimulationTest(unittest.TestCase):
    """Runs at tt on the extracted netlist."""

    @classmethod
    def setUpClass(cls):
        if not os.path.isfile(NETLIST):
            raise AssertionError(f"no {NETLIST}: run make first")
        corners, cls.options = config.load("signoff/atpex7t.toml")
        cls.tt = corners["tt"]

    def test_hand_limit_within_a_factor_of_1_4(self):
        with tempfile.TemporaryDirectory() as folder:
            (name, _, _, _, _, hand, simulated), = restorer.study_hand([self.tt], self.options, folder)
        self.assertLess(abs(math.log(hand / simulated)), math.log(1.4), f"hand {hand:.2f} um, simulated {simulated:.2f} um")

    def test_restored_state_agrees_with_an_operating_point(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "static.sp")
            with open(path, "w") as handle:
                handle.write(restorer.deck(self.tt, self.options, text(NETLIST), "static_current"))
            session = Session(folder, os.path.join(folder, "static.log"))
            try:
                session.batch(["source static.sp"], [], "source")
                operating = session.batch(["op", "let held = -i(vop)", "echo value held = $&held"],
                                          ["held"], "operating point")["held"]
                transient = session.batch(["tran 1n 1.01u", "meas tran i11 avg i(vs11) from=510n to=1010n",
                                           "let restored = -i11", "echo value restored = $&restored"],
                                          ["restored"], "transient")["restored"]
            finally:
                session.close()
        self.assertLess(abs(math.log(transient / operating)), math.log(2),
                        f"transient {transient * 1e12:.3f} pA, operating point {operating * 1e12:.3f} pA")


if __name__ == "__main__":
    unittest.main()
