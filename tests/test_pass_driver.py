"""Tests of the pass-input driver study."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import pass_driver  # noqa: E402
from char import cells, config, liberty  # noqa: E402
from char.logic import Logic  # noqa: E402
from char.ngspice import SimulationError  # noqa: E402
from char.tables import Table  # noqa: E402

LIBERTY = "lib/atpex7t__tt_025C_1v80.lib"


def ptnand2_paths():
    table = cells.load_table("cells/cells.tcl")
    return [path for path in pass_driver.paths(table) if path.cell.name == "PTNAND2_1"]


class SelectionTest(unittest.TestCase):
    def by_name(self):
        class Stub:
            def __init__(self, cell, passes, kind, pin):
                self.cell = type("Cell", (), {"name": cell, "passes": passes})
                self.kind = kind
                self.pin = pin
        return {"one": Stub("PTNAND2_1", ["B"], "pass", "B"), "two": Stub("TGMUX2_1", ["A0", "A1"], "gate", "S")}

    def test_error_just_past_the_limit(self):
        bound = pass_driver.limit()
        self.assertEqual(bound, 10)
        errors = {("one", "rise"): bound + 0.001, ("two", "fall"): bound}
        self.assertEqual(pass_driver.over(errors, self.by_name(), bound), ["PTNAND2_1 B"])

    def test_gate_path_blames_the_held_pass_inputs(self):
        errors = {("one", "rise"): 1.0, ("two", "fall"): 13.0}
        self.assertEqual(pass_driver.over(errors, self.by_name(), 10), ["TGMUX2_1 A0", "TGMUX2_1 A1"])

    def test_worst_in_both_orders(self):
        first = {("one", "rise"): 3.0, ("two", "fall"): 7.5}
        second = {("two", "fall"): 7.5, ("one", "rise"): 3.0}
        self.assertEqual(pass_driver.worst(first), (("two", "fall"), 7.5))
        self.assertEqual(pass_driver.worst(second), (("two", "fall"), 7.5))

    def test_no_path(self):
        with self.assertRaisesRegex(pass_driver.StudyError, "no path was timed"):
            pass_driver.worst({})

    def test_paths_of_ptnand2(self):
        kinds = sorted((path.kind, path.pin) for path in ptnand2_paths())
        self.assertEqual(kinds, [("gate", "A"), ("pass", "B")])

    def test_table_without_pass_inputs(self):
        table = cells.load_table("cells/cells.tcl")
        for cell in table.values():
            cell.passes = []
        with self.assertRaisesRegex(pass_driver.StudyError, "no cell of the table has a pass input"):
            pass_driver.paths(table)


class HoldTest(unittest.TestCase):
    def test_held_pins_of_tgmux2(self):
        table = cells.load_table("cells/cells.tcl")
        held = pass_driver.held(table, "TGMUX2_1=A0,A1")
        kinds = sorted((path.kind, path.pin) for path in pass_driver.paths(held))
        self.assertEqual(kinds, [("gate", "S"), ("gate", "S"), ("pass", "A0"), ("pass", "A0"),
                                 ("pass", "A1"), ("pass", "A1")])
        self.assertEqual(table["TGMUX2_1"].passes, [])

    def test_unknown_cell(self):
        with self.assertRaisesRegex(pass_driver.StudyError, "--hold names NOCELL, which is not a cell of the table"):
            pass_driver.held(cells.load_table("cells/cells.tcl"), "NOCELL=A0")

    def test_pin_that_is_not_an_input(self):
        with self.assertRaisesRegex(pass_driver.StudyError, "--hold names X, which is not an input of TGMUX2_1"):
            pass_driver.held(cells.load_table("cells/cells.tcl"), "TGMUX2_1=A0,X")

    def test_garbled_hold(self):
        table = cells.load_table("cells/cells.tcl")
        for text in ("TGMUX2_1", "TGMUX2_1=", "=A0", "TGMUX2_1=A0,,A1", ""):
            with self.subTest(text=text):
                with self.assertRaisesRegex(pass_driver.StudyError, "is not CELL=PIN,PIN"):
                    pass_driver.held(table, text)

    def test_main_stops_on_a_garbled_hold(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = pass_driver.main(["--corner", "tt", "--hold", "TGMUX2_1"])
        self.assertEqual(status, 1)
        self.assertEqual(errors.getvalue(), "pass_driver: --hold 'TGMUX2_1' is not CELL=PIN,PIN\n")


class SchematicTest(unittest.TestCase):
    def test_schematic_of_the_driver_itself(self):
        table = cells.load_table("cells/cells.tcl")
        probe = pass_driver.held(table, "INV_1=A")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(pass_driver.StudyError, "a held cell other than INV_1"):
                pass_driver.characterise_schematic(probe, "cells/INV_1/INV_1.cdl", None, "", folder)

    def test_schematic_needs_a_hold(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = pass_driver.main(["--corner", "tt", "--schematic", "cells/INV_1/INV_1.cdl"])
        self.assertEqual(status, 1)
        self.assertIn("--schematic needs --hold", errors.getvalue())


class OpenStaTest(unittest.TestCase):
    def test_missing_liberty(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(pass_driver.StudyError, "no Liberty lib/no_such.lib"):
                pass_driver.opensta(ptnand2_paths(), "lib/no_such.lib", folder)

    def test_path_that_opensta_cannot_time(self):
        # B cannot move Y while A is low, so OpenSTA finds no path.
        path = next(path for path in ptnand2_paths() if path.kind == "pass")
        path.state = dict(path.state, A=0)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(pass_driver.StudyError, "OpenSTA cannot time the PTNAND2_1 pass path"):
                pass_driver.opensta([path], LIBERTY, folder)

    def test_garbled_arrival_line(self):
        with self.assertRaisesRegex(pass_driver.StudyError, "cannot read OpenSTA's line"):
            pass_driver.parse_sta("arrival PTNAND2_1_B_pass1 rise 0.18x 2", ptnand2_paths())

    def test_one_path_against_the_tables_by_hand(self):
        # INV_1's A rises, so B falls and Y rises: INV_1's cell_fall into B's
        # fall capacitance, then PTNAND2_1's cell_rise from B at INV_1's fall transition.
        path = next(path for path in ptnand2_paths() if path.kind == "pass")
        with open(LIBERTY) as handle:
            library = liberty.read(handle.read())
        template = library.one("lu_table_template", "delay_template")

        def table(cell, pin, related, kind):
            timing = next(group for group in library.one("cell", cell).one("pin", pin).find("timing")
                          if group.attributes["related_pin"] == related)
            return Table(*liberty.table(timing.one(kind), template))

        load_b = float(library.one("cell", "PTNAND2_1").one("pin", "B").attributes["fall_capacitance"])
        inverter = table("INV_1", "Y", "A", "cell_fall").lookup(pass_driver.SLEW, load_b)
        slew_b = table("INV_1", "Y", "A", "fall_transition").lookup(pass_driver.SLEW, load_b)
        nand = table("PTNAND2_1", "Y", "B", "cell_rise").lookup(slew_b, pass_driver.LOAD)
        with tempfile.TemporaryDirectory() as folder:
            arrivals = pass_driver.opensta([path], LIBERTY, folder)
        self.assertAlmostEqual(arrivals[(path.name(), "rise")], inverter + nand, delta=0.005 * (inverter + nand))


class SpiceTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        corners, cls.options = config.load("signoff/atpex7t.toml")
        cls.tt = corners["tt"]
        cls.header = config.model_section("tt")
        for name in ("INV_1", "PTNAND2_1"):
            netlist = os.path.join(pass_driver.NETLISTS, f"{name}.spice")
            if not os.path.isfile(netlist):
                raise AssertionError(f"no {netlist}: run make first")

    def run_paths(self):
        with tempfile.TemporaryDirectory() as folder:
            return pass_driver.spice(ptnand2_paths(), self.tt, self.header, self.options, folder)

    def test_half_the_time_step(self):
        coarse = self.run_paths()
        step, limit = pass_driver.STEP, pass_driver.MAX_STEP
        try:
            pass_driver.STEP, pass_driver.MAX_STEP = step / 2, limit / 2
            fine = self.run_paths()
        finally:
            pass_driver.STEP, pass_driver.MAX_STEP = step, limit
        for key, delay in coarse.items():
            self.assertLess(abs(delay - fine[key]), max(0.01 * fine[key], 0.0005), key)

    def test_garbled_ngspice_output(self):
        real = pass_driver.Session

        class Garbled(real):
            def batch(self, commands, expected, where):
                if any(command.startswith("meas") for command in commands):
                    from char.ngspice import parse
                    return parse(["value d_rise = 1.2e-10", "value d_fall = 3.4e-1O"], expected, where)
                return super().batch(commands, expected, where)

        pass_driver.Session = Garbled
        try:
            with self.assertRaisesRegex(SimulationError, "cannot read the value line 'value d_fall = 3.4e-1O'"):
                self.run_paths()
        finally:
            pass_driver.Session = real


if __name__ == "__main__":
    unittest.main()
