"""Tests of the PTNAND2_1 and PTAND3_1 restorer studies."""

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

    def test_three_paths_in_every_place(self):
        for values in ((0.31, 0.12, 0.05), (0.05, 0.31, 0.12), (0.12, 0.05, 0.31)):
            fractions = dict(zip(("pass", "b_low", "a_low"), values))
            self.assertEqual(restorer.worst_path(fractions)[1], 0.31)

    def test_worst_state_in_both_orders(self):
        states = ["state_and010_pa", "state_and011_pa"]
        self.assertEqual(restorer.worst_state({"state_and010_pa": 6.1, "state_and011_pa": 46.5}, states),
                         ("011", 46.5))
        self.assertEqual(restorer.worst_state({"state_and010_pa": 46.5, "state_and011_pa": 6.1}, states),
                         ("010", 46.5))

    def test_no_state(self):
        with self.assertRaisesRegex(restorer.StudyError, "no input state"):
            restorer.worst_state({}, [])

    def test_no_path(self):
        with self.assertRaisesRegex(restorer.StudyError, "no pull path"):
            restorer.worst_path({})


class NetlistTest(unittest.TestCase):
    def test_missing_netlist(self):
        with self.assertRaisesRegex(restorer.StudyError, "no netlist tests/cases/no_such.spice"):
            restorer.read("tests/cases/no_such.spice")

    def test_unknown_cell_netlist(self):
        with self.assertRaisesRegex(restorer.StudyError, "TGMUX2_1 is not a restored cell"):
            restorer.netlists({"TGMUX2_1": ""})

    def test_schematic_option(self):
        with self.assertRaisesRegex(restorer.StudyError, "--schematic 'PTAND3_1' is not CELL=CDL"):
            restorer.given_schematic("PTAND3_1")
        with self.assertRaisesRegex(restorer.StudyError, "INV_1 is not a restored cell"):
            restorer.given_schematic("INV_1=cells/INV_1/INV_1.cdl")
        netlist = restorer.given_schematic("PTAND3_1=cells/PTAND3_1/PTAND3_1.cdl")["PTAND3_1"]
        self.assertIn("XMREST abc abc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt", netlist)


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


def bench_on(session):
    bench = restorer.Bench.__new__(restorer.Bench)
    bench.corner = config.Corner("tt", "tt", 1.8, 25, "lib/x.lib")
    bench.session = session
    return bench


class Printing:
    """A session that answers each batch with the given lines and keeps the commands."""

    def __init__(self, *answers):
        self.answers = list(answers)
        self.commands = []

    def batch(self, commands, expected, where):
        self.commands.append(commands)
        return parse(self.answers.pop(0), expected, where)


class GarbledOutputTest(unittest.TestCase):
    def test_garbled_value(self):
        session = Printing(["value pass = 0.12", "value low = 0.1.2"])
        with self.assertRaisesRegex(SimulationError, "tt PTNAND2_1 pull paths at 0.42 um: cannot read the value line"):
            bench_on(session).fractions(restorer.RESTORED["PTNAND2_1"], 0.42)

    def test_missing_path(self):
        session = Printing(["value pass = 0.12", "value b_low = 0.1"])
        with self.assertRaises(SimulationError):
            bench_on(session).fractions(restorer.RESTORED["PTAND3_1"], 0.42)


class FlipTest(unittest.TestCase):
    """The flip's target and edge follow the cell's output: Y rises past 90 %, X falls past 10 %."""

    def test_rise_short_of_its_target(self):
        session = Printing(["value reached = -0.01"])
        self.assertEqual(bench_on(session).flip(restorer.RESTORED["PTNAND2_1"], 0.42), float("inf"))
        self.assertIn("let target = 0.9 * v(vdd)[0]", session.commands[0])
        self.assertIn("let reached = (final - target)", session.commands[0])

    def test_fall_short_of_its_target(self):
        session = Printing(["value reached = -0.01"])
        self.assertEqual(bench_on(session).flip(restorer.RESTORED["PTAND3_1"], 0.42), float("inf"))
        self.assertIn("let target = 0.1 * v(vdd)[0]", session.commands[0])
        self.assertIn("let reached = -(final - target)", session.commands[0])

    def test_fall_timed(self):
        session = Printing(["value reached = 0.17"], ["value flip = 2.5e-10"])
        self.assertAlmostEqual(bench_on(session).flip(restorer.RESTORED["PTAND3_1"], 0.42), 0.25)
        self.assertIn("meas tran flip trig v(in) val=$&half rise=1 targ v(x_flip) val=$&target fall=1",
                      session.commands[1])


class HandLimitTest(unittest.TestCase):
    def test_hand_limit_by_hand(self):
        # Equal k' and thresholds: the widths are equal.
        self.assertAlmostEqual(restorer.hand_limit(50e-6, 0.5, 50e-6, -0.5, 0.54, 1.8), 0.54)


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
                handle.write(restorer.deck(corner, self.options, restorer.netlists(), "static_current"))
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
        figures = self.static_current(self.tt, ["restored_op_pa", "state11_pa", "and_restored_op_pa",
                                                "state_and111_pa"])
        for transient, operating in (("state11_pa", "restored_op_pa"), ("state_and111_pa", "and_restored_op_pa")):
            self.assertLess(abs(math.log(figures[transient] / figures[operating])), math.log(2),
                            f"{transient} {figures[transient]:.3f} pA, {operating} {figures[operating]:.3f} pA")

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
