"""Tests of the ngspice session, its output parser and the netlist checks."""

import os
import re
import tempfile
import unittest

from char import config, measure
from char.cells import CellError, load_table, read_netlist
from char.ngspice import Session, SimulationError, parse


def lines(path):
    with open(path) as handle:
        return handle.read().splitlines()


class ParseTest(unittest.TestCase):
    def test_good_lines(self):
        values = parse(["ngspice 3 -> echo value d_up = $&d_up", "value d_up = 3.16988E-11",
                        "d_up = 3.2e-11 targ= 1e-10", "value e_up = -7.98003E-16"], ["d_up", "e_up"], "point")
        self.assertEqual(values, {"d_up": 3.16988e-11, "e_up": -7.98003e-16})

    def test_garbled_value_names_the_point(self):
        with self.assertRaisesRegex(SimulationError, r"^tt INV_1 A_to_Y_negative_unate from A=0"
                                                     r" slew 0.06 ns load 0.004 pF:"
                                                     r" cannot read the value line 'value d_up = 3.8336E-1l'$"):
            parse(lines("tests/cases/ngspice_garbled_value.txt"), ["d_up"], "tt")

    def test_failed_measure_names_the_point(self):
        with self.assertRaisesRegex(SimulationError, r"^tt INV_1 A_to_Y_negative_unate from A=0"
                                                     r" slew 1.5 ns load 0.064 pF:"
                                                     r" ngspice says 'Error: measure"):
            parse(lines("tests/cases/ngspice_failed_measure.txt"), ["d_up"], "tt")

    def test_dropped_line_stops_the_batch(self):
        with self.assertRaisesRegex(SimulationError, r"^point: ngspice says 'readline: !A: event not found'$"):
            parse(["readline: !A: event not found", "value d_up = 1e-11"], ["d_up"], "point")

    def test_missing_value(self):
        with self.assertRaisesRegex(SimulationError, "no value for s_up"):
            parse(["value d_up = 1e-11"], ["d_up", "s_up"], "point")


class SessionTest(unittest.TestCase):
    def test_measure_out_of_interval_stops_the_batch(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "divider.sp"), "w") as handle:
                handle.write("* divider\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nr2 b 0 1k\n.end\n")
            session = Session(folder, os.path.join(folder, "log"))
            try:
                session.batch(["source divider.sp"], [], "divider source")
                values = session.batch(["tran 10p 2n", "meas tran vb find v(b) at=1.5n", "echo value vb = $&vb"],
                                       ["vb"], "divider")
                self.assertAlmostEqual(values["vb"], 0.5, places=4)
                with self.assertRaisesRegex(SimulationError, "divider late: ngspice says 'Error: measure"):
                    session.batch(["meas tran late find v(b) at=5n", "echo value late = $&late"],
                                  ["late"], "divider late")
            finally:
                session.close()

    def test_arc_points_reach_the_parser(self):
        table = load_table("cells/cells.tcl")
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                for cell in table.values():
                    for arc in cell.logic().arcs():
                        point = measure.arc_point(cell, arc, arc.states[0], 0.06, 0.004)
                        with self.assertRaisesRegex(SimulationError, f"^tt {re.escape(point)}: cannot read the value"
                                                                     f" line 'value d_up = 3.16988E-1l'$"):
                            session.batch([f"echo point {point}", "echo value d_up = 3.16988E-1l"], ["d_up"], "tt")
            finally:
                session.close()
            self.assertEqual(os.listdir(folder), ["ngspice.log"])

    def test_every_echoed_point_reaches_the_session(self):
        # Each kind of point the characteriser echoes, with a state that has a low input.
        cell = load_table("cells/cells.tcl")["PTNAND2_1"]
        state = {"A": 0, "B": 0}
        points = [measure.arc_point(cell, cell.logic().arcs()[0], state, 0.06, 0.004),
                  measure.capacitance_point(cell, "A", state), measure.input_power_point(cell, "A", state, 0.06)]
        with tempfile.TemporaryDirectory() as folder:
            session = Session(folder, os.path.join(folder, "ngspice.log"))
            try:
                for point in points:
                    session.batch([f"echo point {point}"], [], "tt")
            finally:
                session.close()


class NetlistTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.inv = load_table("cells/cells.tcl")["INV_1"]

    def test_missing(self):
        with self.assertRaisesRegex(CellError, "INV_1: no extracted netlist tests/cases/INV_1_missing.spice"):
            read_netlist(self.inv, "tests/cases/INV_1_missing.spice")

    def test_ports_swapped(self):
        with self.assertRaisesRegex(CellError, "has ports VGND A VNB"):
            read_netlist(self.inv, "tests/cases/INV_1_ports_swapped.spice")

    def test_cut_short(self):
        with self.assertRaisesRegex(CellError, "has no .ends"):
            read_netlist(self.inv, "tests/cases/INV_1_cut_short.spice")

    def test_no_subcircuit(self):
        with self.assertRaisesRegex(CellError, "has no .subckt INV_1"):
            read_netlist(self.inv, "tests/cases/no_subckt.cdl")


class ConfigTest(unittest.TestCase):
    def test_project_configuration(self):
        corners, options = config.load("signoff/atpex7t.toml")
        self.assertEqual(options, "gmin=1e-15 method=gear")
        self.assertEqual(sorted(corners), ["fs", "ss", "tt"])
        self.assertEqual((corners["ss"].vdd, corners["ss"].temp), (1.6, 100))
        self.assertEqual(corners["fs"].library_name(), "atpex7t__fs_025C_1v80")

    def test_no_simulator_options(self):
        with self.assertRaisesRegex(config.ConfigError, "set no \\[spice\\] options"):
            config.load("tests/cases/config_includes_no_spice.toml")

    def test_missing_file(self):
        with self.assertRaisesRegex(config.ConfigError, "no file"):
            config.load("tests/cases/no_such_config.toml")

    def test_spec_limit(self):
        self.assertEqual(config.spec_limit("signoff/atpex7t.toml", "static_current", "max"), 10)
        with self.assertRaisesRegex(config.ConfigError, "no spec row static_current with a min"):
            config.spec_limit("signoff/atpex7t.toml", "static_current", "min")

    def test_model_section(self):
        lines = config.model_section("tt")
        includes = [line for line in lines if line.startswith(".include")]
        self.assertTrue(includes)
        for line in includes:
            self.assertTrue(os.path.isfile(line.split(None, 1)[1].strip('"')), line)
        self.assertIn(".param corner_factor=1", lines)

    def test_model_section_missing(self):
        with self.assertRaisesRegex(config.ConfigError, "has no section xx"):
            config.model_section("xx")

    def test_model_section_without_end(self):
        with self.assertRaisesRegex(config.ConfigError, "section tt has no end"):
            config.model_section("tt", "tests/cases/models_unended.spice")


if __name__ == "__main__":
    unittest.main()
