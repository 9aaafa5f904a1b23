"""Tests of the effective-capacitance study of PTNAND2_1's B."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import effective_capacitance  # noqa: E402
from char import cells, config, liberty  # noqa: E402
from char.ngspice import SimulationError, parse  # noqa: E402
from char.tables import Table  # noqa: E402

LIBERTY = "lib/atpex7t__tt_025C_1v80.lib"


def read(path):
    with open(path) as handle:
        return handle.read()


class InterpolationTest(unittest.TestCase):
    # Delay 10 ps plus 2 ps per fF, so 15 ps is 2.5 fF.
    CAPACITORS = [1.0, 2.0, 3.0, 4.0]
    DELAYS = [12.0, 14.0, 16.0, 18.0]

    def test_known_answer(self):
        self.assertAlmostEqual(effective_capacitance.capacitance(15.0, self.CAPACITORS, self.DELAYS), 2.5)

    def test_uneven_steps(self):
        # 20 to 30 ps over 1 to 5 fF: 27.5 ps is three quarters of the way.
        self.assertAlmostEqual(effective_capacitance.capacitance(27.5, [0.5, 1.0, 5.0], [18.0, 20.0, 30.0]), 4.0)

    def test_ends_of_the_sweep(self):
        self.assertAlmostEqual(effective_capacitance.capacitance(12.0, self.CAPACITORS, self.DELAYS), 1.0)
        self.assertAlmostEqual(effective_capacitance.capacitance(18.0, self.CAPACITORS, self.DELAYS), 4.0)

    def test_just_below_the_sweep(self):
        with self.assertRaisesRegex(effective_capacitance.StudyError, "lies outside the sweep's 12.00 ps"):
            effective_capacitance.capacitance(12.0 - 1e-6, self.CAPACITORS, self.DELAYS)

    def test_just_above_the_sweep(self):
        with self.assertRaisesRegex(effective_capacitance.StudyError, "lies outside the sweep's .* 18.00 ps"):
            effective_capacitance.capacitance(18.0 + 1e-6, self.CAPACITORS, self.DELAYS)

    def test_sweep_that_does_not_rise(self):
        with self.assertRaisesRegex(effective_capacitance.StudyError, "does not rise from 2 fF"):
            effective_capacitance.capacitance(13.0, self.CAPACITORS, [12.0, 14.0, 14.0, 18.0])


class MissTest(unittest.TestCase):
    def row(self, corner, edge, effective, ratio):
        return {"corner": corner, "edge": edge, "delay": 30.0, "effective": effective,
                "liberty": effective * ratio, "ratio": ratio}

    def test_just_over_and_at_the_ratio(self):
        over = self.row("tt", "fall", 1.0, effective_capacitance.MISS_RATIO + 1e-6)
        at = self.row("tt", "rise", 1.0, effective_capacitance.MISS_RATIO)
        self.assertEqual(effective_capacitance.misses([over, at]), [over])

    def test_unequal_rows_in_both_orders(self):
        low = self.row("ss", "fall", 0.6, 10.0)
        high = self.row("ss", "rise", 3.0, 0.9)
        self.assertEqual(effective_capacitance.misses([low, high]), [low])
        self.assertEqual(effective_capacitance.misses([high, low]), [low])


class InputTest(unittest.TestCase):
    def test_liberty_figures_of_tt(self):
        figures = effective_capacitance.liberty_figures(LIBERTY)
        self.assertAlmostEqual(figures["fall"], 6.75788, places=4)
        self.assertAlmostEqual(figures["rise"], 2.79066, places=4)

    def test_missing_liberty(self):
        with self.assertRaisesRegex(effective_capacitance.StudyError, "no Liberty tests/cases/no_such.lib"):
            effective_capacitance.liberty_figures("tests/cases/no_such.lib")

    def test_missing_netlist(self):
        # tests/cases holds no INV_1.spice, so the study stops before ngspice starts.
        real = effective_capacitance.NETLISTS
        effective_capacitance.NETLISTS = os.path.abspath("tests/cases")
        errors = io.StringIO()
        try:
            with contextlib.redirect_stderr(errors):
                status = effective_capacitance.main([])
        finally:
            effective_capacitance.NETLISTS = real
        self.assertEqual(status, 1)
        self.assertRegex(errors.getvalue(),
                         r"^effective_capacitance: INV_1: no extracted netlist .*tests/cases/INV_1.spice")

    def test_garbled_ngspice_value(self):
        real = effective_capacitance.Session
        garbled = read("tests/cases/effective_garbled_value.txt").splitlines()

        class Garbled(real):
            def batch(self, commands, expected, where):
                if any(command.startswith("meas tran d_b ") for command in commands):
                    return parse(garbled, expected, where)
                return super().batch(commands, expected, where)

        corners, options = config.load("signoff/atpex7t.toml")
        table = cells.load_table("cells/cells.tcl")
        effective_capacitance.Session = Garbled
        try:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(SimulationError, "cannot read the value line 'value d_b = 2.78953E-1l'"):
                    effective_capacitance.simulate(corners["tt"], options, table, folder)
        finally:
            effective_capacitance.Session = real


class SimulationTest(unittest.TestCase):
    """One run at tt on the extracted netlists, shared by the tests below."""

    @classmethod
    def setUpClass(cls):
        for name in ("INV_1", "PTNAND2_1"):
            netlist = os.path.join(effective_capacitance.NETLISTS, f"{name}.spice")
            if not os.path.isfile(netlist):
                raise AssertionError(f"no {netlist}: run make first")
        corners, options = config.load("signoff/atpex7t.toml")
        table = cells.load_table("cells/cells.tcl")
        with tempfile.TemporaryDirectory() as folder:
            rows = effective_capacitance.study(corners["tt"], options, table, folder)
        cls.rows = {row["edge"]: row for row in rows}

    def test_against_inv_1_table(self):
        # INV_1's own tt table, bisected in load at the study's slew for the
        # measured delay, must agree within 25 %, which a factor of 2 misses.
        library = liberty.read(read(LIBERTY))
        template = library.one("lu_table_template", "delay_template")
        timing = library.one("cell", "INV_1").one("pin", "Y").one("timing")
        for edge in ("fall", "rise"):
            table = Table(*liberty.table(timing.one(f"cell_{edge}"), template))
            delay = self.rows[edge]["delay"] / 1000
            low, high = float(table.loads[0]), float(table.loads[-1])
            self.assertLess(table.lookup(effective_capacitance.SLEW, low), delay, edge)
            self.assertGreater(table.lookup(effective_capacitance.SLEW, high), delay, edge)
            for _ in range(60):
                middle = (low + high) / 2
                if table.lookup(effective_capacitance.SLEW, middle) < delay:
                    low = middle
                else:
                    high = middle
            from_table = (low + high) / 2 * 1000
            effective = self.rows[edge]["effective"]
            self.assertLess(abs(effective - from_table), 0.25 * from_table,
                            f"B {edge}: study {effective:.3f} fF, INV_1 table {from_table:.3f} fF")

    def test_each_edge_beside_its_liberty_figure(self):
        for edge, figure in (("fall", 6.75788), ("rise", 2.79066)):
            row = self.rows[edge]
            self.assertAlmostEqual(row["liberty"], figure, places=4, msg=edge)
            self.assertAlmostEqual(row["ratio"], row["liberty"] / row["effective"], msg=edge)

    @unittest.expectedFailure
    def test_liberty_fall_within_ratio(self):
        # Known miss: the fall figure includes x's discharge and the
        # restorer's fight, which come after B has passed 50 %.
        row = self.rows["fall"]
        self.assertLessEqual(row["liberty"], effective_capacitance.MISS_RATIO * row["effective"])


if __name__ == "__main__":
    unittest.main()
