"""Tests of the Liberty and Verilog writers on made-up results."""

import os
import re
import subprocess
import tempfile
import unittest

from char import config, liberty, verilog
from char.cells import load_table
from char.liberty import LibertyError
from char.logic import Expression, flip, when

SLEWS = [0.01, 0.03, 0.1, 0.3, 1.0, 1.2, 1.5]
LOADS = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]


def grid(offset):
    return [[offset + i * 0.1 + j * 0.01 for j in range(len(LOADS))] for i in range(len(SLEWS))]


def results(cells, delays=None):
    """Results with a table value of `delays[(pin, sense)]` plus the grid position."""
    figures = {}
    for cell in cells.values():
        logic = cell.logic()
        arcs = []
        for arc in logic.arcs():
            offset = (delays or {}).get((arc.pin, arc.sense), 0.05)
            arcs.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, "partners": list(arc.partners),
                         "states": [], "cell_rise": grid(offset), "cell_fall": grid(offset + 0.01),
                         "rise_transition": grid(0.02), "fall_transition": grid(0.02)})
        power = [{"pin": pin, "output": output, "rise_power": grid(0.005), "fall_power": grid(-0.001)}
                 for pin, output in sorted({(arc["pin"], arc["output"]) for arc in arcs})]
        quiet = [{"pin": pin, "when": when({other: level for other, level in state.items() if other != pin}),
                  "rise_power": [0.001] * len(SLEWS), "fall_power": [0.004] * len(SLEWS)}
                 for pin in cell.inputs() for state in logic.quiet(pin)]
        figures[cell.name] = {
            "leakage": [{"state": state, "power": 0.001} for state in logic.states()],
            "pins": {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.0021} for pin in cell.inputs()},
            "arcs": arcs, "power": power, "input_power": quiet,
            "max_capacitance": {pin: 0.064 for pin in cell.outputs()}}
    return {"grid": {"slews": SLEWS, "loads": LOADS}, "cells": figures}


class LibertyTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.cells = load_table("tests/cases/cells_dual_rail.tcl")
        cls.corner = config.Corner("tt", "tt", 1.8, 25, "lib/atpex7t__tt_025C_1v80.lib")
        cls.areas = {name: 1.0 for name in cls.cells}

    def test_constant_output_has_no_load_limit(self):
        figures = results(self.cells)
        del figures["cells"]["TIE"]["max_capacitance"]["HI"]
        library = liberty.read(liberty.write(figures, self.cells, self.areas, self.corner, "a test"))
        pin = library.one("cell", "TIE").one("pin", "HI")
        self.assertEqual(pin.attributes["function"][0][0].strip('"'), "1")
        self.assertNotIn("max_capacitance", pin.attributes)
        self.assertEqual(pin.find("timing"), [])

    def test_switching_output_without_load_limit_fails(self):
        figures = results(self.cells)
        del figures["cells"]["MUX2"]["max_capacitance"]["X"]
        with self.assertRaisesRegex(LibertyError, "MUX2: output X has no max_capacitance"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def test_round_trip(self):
        text = liberty.write(results(self.cells), self.cells, self.areas, self.corner, "a test")
        library = liberty.read(text)
        self.assertEqual(library.arguments, ["atpex7t__tt_025C_1v80"])
        mux = library.one("cell", "MUX2").one("pin", "X")
        senses = sorted(timing.attributes["timing_sense"] for timing in mux.find("timing")
                        if timing.attributes["related_pin"] == "S")
        self.assertEqual(senses, ["negative_unate", "positive_unate"])
        templates = {group.arguments[0]: group for group in library.find("lu_table_template")}
        slews, loads, values = liberty.table(mux.find("timing")[0].one("cell_rise"), templates["delay_template"])
        self.assertEqual((slews, loads), (SLEWS, LOADS))
        self.assertAlmostEqual(values[3][4], 0.05 + 0.3 + 0.04)
        dual = library.one("cell", "XOR2DR")
        self.assertEqual(len(dual.find("leakage_power")), 4)

    def test_leakage_in_an_illegal_state_fails(self):
        figures = results(self.cells)
        figures["cells"]["XOR2DR"]["leakage"].append({"state": {"A": 1, "A_N": 1, "B": 0, "B_N": 1}, "power": 20.8})
        with self.assertRaisesRegex(LibertyError, "A&A_N&!B&B_N, which the legal expression rules out"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def test_missing_leakage_state_fails(self):
        figures = results(self.cells)
        figures["cells"]["NAND2"]["leakage"].pop()
        with self.assertRaisesRegex(LibertyError, "NAND2: no leakage for A&B"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def test_missing_cell_fails(self):
        figures = results(self.cells)
        del figures["cells"]["MUX2"]
        with self.assertRaisesRegex(LibertyError, "MUX2 has no results"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def conditions(self, figures, cell, pin):
        library = liberty.read(liberty.write(figures, self.cells, self.areas, self.corner, "a test"))
        return sorted(group.attributes.get("when", "") for group in
                      library.one("cell", cell).one("pin", pin).find("internal_power"))

    def test_input_power_one_group_for_each_quiet_state(self):
        figures = results(self.cells)
        self.assertEqual(self.conditions(figures, "MUX2", "S"), ["!A0&!A1", "A0&A1"])
        self.assertEqual(self.conditions(figures, "NAND2", "A"), ["!B"])
        self.assertEqual(self.conditions(figures, "XOR2DR", "A"), [])

    def test_input_power_where_the_input_moves_an_output_fails(self):
        for condition in ("B", ""):
            figures = results(self.cells)
            figures["cells"]["NAND2"]["input_power"].append(
                {"pin": "A", "when": condition, "rise_power": [0.001] * len(SLEWS), "fall_power": [0.001] * len(SLEWS)})
            with self.assertRaisesRegex(LibertyError, "NAND2: A's input power when '.*' holds in !A&B, where A moves"):
                liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def test_missing_input_power_fails(self):
        figures = results(self.cells)
        figures["cells"]["NAND2"]["input_power"] = [entry for entry in figures["cells"]["NAND2"]["input_power"]
                                                    if entry["pin"] != "B"]
        with self.assertRaisesRegex(LibertyError, "NAND2: no input power for B from !A&!B"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")
        del figures["cells"]["NAND2"]["input_power"]
        with self.assertRaisesRegex(LibertyError, "NAND2 has no input power at tt"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def test_garbled_input_power_fails(self):
        figures = results(self.cells)
        figures["cells"]["MUX2"]["input_power"][0]["when"] = "A0&"
        with self.assertRaisesRegex(LibertyError, "cannot read the input power condition"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")
        figures = results(self.cells)
        figures["cells"]["MUX2"]["input_power"][0]["rise_power"].pop()
        with self.assertRaisesRegex(LibertyError, "has 6 values, not 7"):
            liberty.write(figures, self.cells, self.areas, self.corner, "a test")

    def test_garbled_liberty(self):
        for text in ('library ("x") { cell ("y") { area : 1; }', 'library ("x") { cell ("y") { area : 1; } } $'):
            with self.assertRaises(LibertyError, msg=text):
                liberty.read(text)

    def test_last_statement_without_semicolon(self):
        # A statement that closes the text or a group needs no ';', be it a simple or a complex attribute.
        for text in ('library ("x") { cell ("y") { area : 1; } }\ndate : "today"',
                     'library ("x") { cell ("y") { area : 1; } }\nrevision (2)',
                     'library ("x") { cell ("y") { area : 1; } area : 2 }'):
            library = liberty.read(text)
            self.assertEqual(library.one("cell", "y").attributes["area"], "1", text)
        self.assertEqual(library.attributes["area"], "2")

    def test_area_from_lef(self):
        self.assertAlmostEqual(liberty.area("lef/INV_1.lef"), 3.2844)
        with self.assertRaisesRegex(LibertyError, "no LEF"):
            liberty.area("tests/cases/no_such.lef")


class VerilogTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.cells = load_table("tests/cases/cells_dual_rail.tcl")
        cls.corner = config.Corner("tt", "tt", 1.8, 25, "lib/atpex7t__tt_025C_1v80.lib")

    def library(self, delays):
        areas = {name: 1.0 for name in self.cells}
        return liberty.read(liberty.write(results(self.cells, delays), self.cells, areas, self.corner, "a test"))

    def test_path_delay_is_the_middle_point_of_the_slower_sense(self):
        # S's two senses differ; the slower one is taken whichever it is.
        middle = 0.3 + 0.03
        for slower in ("positive_unate", "negative_unate"):
            faster = "negative_unate" if slower == "positive_unate" else "positive_unate"
            library = self.library({("S", slower): 0.2, ("S", faster): 0.1})
            rise, fall = verilog.delays(self.cells["MUX2"], library)[("S", "X")]
            self.assertAlmostEqual(rise, 0.2 + middle)
            self.assertAlmostEqual(fall, 0.21 + middle)

    def test_miswired_pair_gives_x(self):
        text = verilog.write(self.cells["XOR2DR"], self.library({}), "a test")
        bench = """
`timescale 1ns / 1ps
module bench;
    reg a, a_n, b, b_n;
    wire x, x_n;
    XOR2DR dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(x), .X_N(x_n));
    initial begin
        a = 1; a_n = 0; b = 0; b_n = 1;
        #5 $display("legal %b %b", x, x_n);
        a_n = 1;
        #5 $display("miswired %b %b", x, x_n);
    end
endmodule
"""
        with tempfile.TemporaryDirectory() as folder:
            for name, content in (("cell.v", text), ("bench.v", bench)):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(content)
            compiled = subprocess.run(["iverilog", "-o", os.path.join(folder, "sim"), os.path.join(folder, "cell.v"),
                                       os.path.join(folder, "bench.v")], capture_output=True, text=True)
            self.assertEqual(compiled.returncode, 0, compiled.stderr)
            run = subprocess.run(["vvp", os.path.join(folder, "sim")], capture_output=True, text=True)
        self.assertIn("legal 1 0", run.stdout)
        self.assertIn("miswired x x", run.stdout)

    def test_power_pins_behind_a_define(self):
        text = verilog.write(self.cells["NAND2"], self.library({}), "a test")
        self.assertIn("`ifdef USE_POWER_PINS\nmodule NAND2 (A, B, VGND, VNB, VPB, VPWR, Y);", text)
        self.assertIn("`else\nmodule NAND2 (A, B, Y);", text)


class CommittedViewsTest(unittest.TestCase):
    def test_dcvslsum_model_follows_pairs(self):
        # Every legal vector gives the sum on S and its complement on S_N, and
        # a block that ties A_N to A sees X on both outputs.
        bench = """
`timescale 1ns / 1ps
module bench;
    reg a, a_n, b, b_n, c, c_n;
    wire s, s_n;
    integer v;
    DCVSLSUM_1 dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n), .S(s), .S_N(s_n));
    initial begin
        for (v = 0; v < 8; v = v + 1) begin
            {a, b, c} = v;
            a_n = !a; b_n = !b; c_n = !c;
            #5 $display("legal %0d %b %b", v, s, s_n);
        end
        a = 1; a_n = 1;
        #5 $display("miswired %b %b", s, s_n);
    end
endmodule
"""
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "bench.v"), "w") as handle:
                handle.write(bench)
            compiled = subprocess.run(["iverilog", "-o", os.path.join(folder, "sim"), "verilog/DCVSLSUM_1.v",
                                       os.path.join(folder, "bench.v")], capture_output=True, text=True)
            self.assertEqual(compiled.returncode, 0, compiled.stderr)
            run = subprocess.run(["vvp", os.path.join(folder, "sim")], capture_output=True, text=True)
        for vector in range(8):
            total = bin(vector).count("1") % 2
            self.assertIn(f"legal {vector} {total} {1 - total}", run.stdout)
        self.assertIn("miswired x x", run.stdout)

    def test_input_power_applies_only_where_no_output_moves(self):
        # OpenSTA adds an input's groups whose condition holds to the output's
        # groups, so a toggle that moves an output must match none of them.
        cells = load_table("cells/cells.tcl")
        with open("lib/atpex7t__tt_025C_1v80.lib") as handle:
            library = liberty.read(handle.read())
        for cell in cells.values():
            logic = cell.logic()
            for pin in cell.inputs():
                groups = library.one("cell", cell.name).one("pin", pin).find("internal_power")
                conditions = [Expression(group.attributes["when"]) for group in groups]
                for state in logic.states():
                    if state[pin] != 0:
                        continue
                    partners = logic.partners(pin, state)
                    moves = logic.outputs(state) != logic.outputs(flip(state, (pin,) + partners))
                    holding = [condition.text for condition in conditions if condition.value(state)]
                    self.assertEqual(len(holding), 0 if moves else 1, f"{cell.name} {pin} from {when(state)}")


    def test_specify_delays_are_the_tt_tables_middle(self):
        cells = load_table("cells/cells.tcl")
        with open("lib/atpex7t__tt_025C_1v80.lib") as handle:
            library = liberty.read(handle.read())
        for cell in cells.values():
            with open(f"verilog/{cell.name}.v") as handle:
                text = handle.read()
            found = {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in
                     re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}
            expected = verilog.delays(cell, library)
            self.assertEqual(sorted(found), sorted(expected), cell.name)
            for path, (rise, fall) in expected.items():
                self.assertAlmostEqual(found[path][0], rise, places=4, msg=f"{cell.name} {path}")
                self.assertAlmostEqual(found[path][1], fall, places=4, msg=f"{cell.name} {path}")


if __name__ == "__main__":
    unittest.main()
