"""Tests of the PTNAND2_1 restorer studies."""

import contextlib
import io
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
DOCUMENT = "doc/studies/restorer.rst"

# Printed k' over the document's may differ from 1 by this much, which
# catches a factor of 10 in its unit.
K_TOLERANCE = 0.3


def text(path):
    with open(path) as handle:
        return handle.read()


def document_table(heading):
    """Cell texts of each row of the first list-table under a heading of the document."""
    lines = text(DOCUMENT).splitlines()
    if heading not in lines:
        raise AssertionError(f"{DOCUMENT} has no heading '{heading}'")
    rows = []
    for line in lines[lines.index(heading) + 1:]:
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:])
        elif stripped and rows:
            break
    if len(rows) < 2:
        raise AssertionError(f"{DOCUMENT} has no table under '{heading}'")
    return rows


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


class PrintedFiguresTest(unittest.TestCase):
    def setUp(self):
        self.lines = text("tests/cases/static_current_printed.txt").splitlines()

    def test_figures_read(self):
        self.assertEqual(restorer.printed(self.lines, ["restored_op_pa", "x_high"], "case"),
                         {"restored_op_pa": 3.79127, "x_high": 1.8})

    def test_measure_line_is_not_a_figure(self):
        with self.assertRaisesRegex(restorer.StudyError, "case: the bench printed no s01"):
            restorer.printed(self.lines, ["s01"], "case")

    def test_garbled_figure(self):
        with self.assertRaisesRegex(restorer.StudyError, "case: cannot read the line 'ratio = 5.9.7189'"):
            restorer.printed(self.lines, ["ratio"], "case")

    def test_figure_printed_twice(self):
        with self.assertRaisesRegex(restorer.StudyError, "case: the bench prints worst_pa twice"):
            restorer.printed(self.lines, ["worst_pa"], "case")

    def test_missing_figure(self):
        with self.assertRaisesRegex(restorer.StudyError, "case: the bench printed no inverter_pa"):
            restorer.printed(self.lines, ["inverter_pa"], "case")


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


# A device of the square law, and gate voltages with one point saturated.
K, VT, WIDTH, LENGTH, VDS = 100e-6, 0.45, 0.54, 0.15, 0.9
GATES = [1.2, 1.4, 1.6, 1.8]


def square_law(gates):
    """Drain currents at VDS, linear where the overdrive reaches VDS and saturated below it."""
    currents = []
    for gate in gates:
        overdrive = gate - VT
        if overdrive >= VDS:
            currents.append(K * WIDTH / LENGTH * (overdrive * VDS - VDS * VDS / 2))
        else:
            currents.append(K * WIDTH / LENGTH * overdrive * overdrive / 2)
    return currents


class SquareLawTest(unittest.TestCase):
    def test_fit_recovers_k_and_vt(self):
        gates = GATES[1:]
        fitted_k, fitted_vt = restorer.fit_square_law(gates, square_law(gates), VDS, WIDTH, LENGTH)
        self.assertAlmostEqual(fitted_k, K, delta=1e-9)
        self.assertAlmostEqual(fitted_vt, VT, places=6)

    def test_hand_limit_by_hand(self):
        # Equal k' and thresholds: the widths are equal.
        self.assertAlmostEqual(restorer.hand_limit(50e-6, 0.5, 50e-6, -0.5, 0.54, 1.8), 0.54)

    def test_saturated_point_dropped(self):
        # At 1.2 V the overdrive is 0.75 V, below Vds, so that point is saturated.
        fitted_k, fitted_vt = restorer.fit_square_law(GATES, square_law(GATES), VDS, WIDTH, LENGTH)
        self.assertAlmostEqual(fitted_k, K, delta=1e-9)
        self.assertAlmostEqual(fitted_vt, VT, places=6)

    def test_too_few_linear_points(self):
        gates = [1.0, 1.1, 1.2, 1.4]
        with self.assertRaisesRegex(restorer.StudyError, "linear-region points at Vt = 0.362 V: 1 of 4"):
            restorer.fit_square_law(gates, square_law(gates), VDS, WIDTH, LENGTH)

    def test_fit_needs_two_points(self):
        with self.assertRaisesRegex(restorer.StudyError, "two points"):
            restorer.fit_square_law([1.8], [1e-4], 0.9, 0.54, 0.15)


class SimulationTest(unittest.TestCase):
    """Runs at tt on the extracted netlist."""

    @classmethod
    def setUpClass(cls):
        if not os.path.isfile(NETLIST):
            raise AssertionError(f"no {NETLIST}: run make first")
        cls.corners, cls.options = config.load("signoff/atpex7t.toml")
        cls.tt = cls.corners["tt"]

    def test_hand_limit_within_a_factor_of_1_4(self):
        with tempfile.TemporaryDirectory() as folder:
            (name, _, _, _, _, hand, simulated), = restorer.study_hand([self.tt], self.options, folder)
        self.assertLess(abs(math.log(hand / simulated)), math.log(1.4), f"hand {hand:.2f} um, simulated {simulated:.2f} um")

    def static_current(self, corner, names, commands=(), expected=()):
        """Figures that the static-current bench prints at a corner, then those of commands run after it."""
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "static.sp"), "w") as handle:
                handle.write(restorer.deck(corner, self.options, text(NETLIST), "static_current"))
            session = Session(folder, os.path.join(folder, "static.log"))
            try:
                session.batch(["source static.sp"], [], "source")
                figures = restorer.run_bench(session, "static_current", names, f"{corner.name} static current")
                figures.update(session.batch(list(commands), list(expected), f"{corner.name} after the bench"))
            finally:
                session.close()
        return figures

    def test_printed_k_against_the_document(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = restorer.main(["hand"])
        self.assertEqual(status, 0, "the hand study failed")
        lines = output.getvalue().splitlines()
        header = lines[0].split()
        printed = {line.split()[0]: dict(zip(header, line.split())) for line in lines[1:]}
        quoted = document_table("Restorer by hand")
        self.assertEqual(sorted(printed), sorted(row[0] for row in quoted[1:]))
        for row in quoted[1:]:
            for printed_name, quoted_name in (("kn_uA_per_V2", "k'n (uA/V2)"), ("kp_uA_per_V2", "k'p (uA/V2)")):
                value = float(printed[row[0]][printed_name])
                expected = float(row[quoted[0].index(quoted_name)])
                self.assertLess(abs(value / expected - 1), K_TOLERANCE,
                                f"{row[0]} {quoted_name} printed {value}, {DOCUMENT} quotes {expected}")

    def test_restored_state_agrees_with_an_operating_point(self):
        figures = self.static_current(self.tt, ["restored_op_pa", "state11_pa"])
        transient, operating = figures["state11_pa"], figures["restored_op_pa"]
        self.assertLess(abs(math.log(transient / operating)), math.log(2),
                        f"transient {transient:.3f} pA, operating point {operating:.3f} pA")

    def test_state_01_counts_the_b_source(self):
        # B's source adds about a third at ss; a tenth is well above the printed figure's rounding.
        figures = self.static_current(self.corners["ss"], ["state01_pa"],
                                      ["meas tran supply avg i(vs01) from=510n to=1010n",
                                       "let supply_pa = -supply * 1e12", "echo value supply_pa = $&supply_pa"],
                                      ["supply_pa"])
        self.assertGreater(figures["state01_pa"], 1.1 * figures["supply_pa"],
                           f"A = 0, B = 1 at ss: {figures['state01_pa']:.3f} pA counted, "
                           f"{figures['supply_pa']:.3f} pA from the supply alone")


if __name__ == "__main__":
    unittest.main()
