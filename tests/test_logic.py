"""Tests of Liberty expressions, legal states and arcs."""

import unittest

from char.cells import CellError, load_table
from char.logic import Expression, Logic, LogicError, when


class ExpressionTest(unittest.TestCase):
    def test_precedence(self):
        expression = Expression("A | B & C ^ D")
        self.assertEqual(expression.value({"A": 0, "B": 1, "C": 1, "D": 1}), 0)
        self.assertEqual(expression.value({"A": 0, "B": 1, "C": 0, "D": 1}), 1)

    def test_forms_of_not_and_and(self):
        for text in ("!(A&B)", "(A B)'", "!(A*B)"):
            self.assertEqual([Expression(text).value({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)],
                             [1, 1, 1, 0], text)

    def test_garbled(self):
        for text in ("A &", "(A | B", "A $ B", ""):
            with self.assertRaises(LogicError, msg=text):
                Expression(text)

    def test_unknown_pin(self):
        with self.assertRaisesRegex(LogicError, "names C"):
            Logic(["A", "B"], {"Y": "A & C"})


class ArcTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.cells = load_table("tests/cases/cells_dual_rail.tcl")

    def arcs(self, name):
        return [(arc.pin, arc.output, arc.sense, arc.partners, [when(state) for state in arc.states])
                for arc in self.cells[name].logic().arcs()]

    def test_nand2(self):
        self.assertEqual(self.arcs("NAND2"), [
            ("A", "Y", "negative_unate", (), ["!A&B"]),
            ("B", "Y", "negative_unate", (), ["A&!B"])])

    def test_mux2_select_gives_both_senses(self):
        arcs = [arc for arc in self.arcs("MUX2") if arc[0] == "S"]
        self.assertEqual(arcs, [
            ("S", "X", "negative_unate", (), ["A0&!A1&!S"]),
            ("S", "X", "positive_unate", (), ["!A0&A1&!S"])])

    def test_mux2_data_input_has_two_side_states(self):
        arcs = [arc for arc in self.arcs("MUX2") if arc[0] == "A0"]
        self.assertEqual(arcs, [("A0", "X", "positive_unate", (), ["!A0&!A1&!S", "!A0&A1&!S"])])

    def test_dual_rail_pairs_switch_together(self):
        logic = self.cells["XOR2DR"].logic()
        self.assertEqual(len(logic.states()), 4)
        arc = next(arc for arc in logic.arcs() if arc.pin == "A" and arc.output == "X"
                   and arc.sense == "positive_unate")
        self.assertEqual(arc.partners, ("A_N",))
        self.assertEqual([when(state) for state in arc.states], ["!A&A_N&!B&B_N"])
        self.assertEqual(when(arc.high(arc.states[0])), "A&!A_N&!B&B_N")

    def test_illegal_state_refused(self):
        with self.assertRaisesRegex(LogicError, "not legal"):
            self.cells["XOR2DR"].logic().outputs({"A": 1, "A_N": 1, "B": 0, "B_N": 1})

    def test_ambiguous_partner_refused(self):
        logic = Logic(["A", "B", "C"], {"Y": "A"}, "A ^ B ^ C")
        with self.assertRaisesRegex(LogicError, "any of"):
            logic.partners("A", {"A": 0, "B": 1, "C": 0})

    def test_unknown_supply_refused(self):
        with self.assertRaisesRegex(CellError, "VDD is neither"):
            load_table("tests/cases/cells_unknown_supply.tcl")

    def test_pass_input_must_be_an_input(self):
        with self.assertRaisesRegex(CellError, "pass input Y is not an input pin"):
            load_table("tests/cases/cells_pass_output.tcl")

    def test_pass_inputs_read(self):
        self.assertEqual(load_table("cells/cells.tcl")["PTNAND2_1"].passes, ["B"])

    def test_missing_table(self):
        with self.assertRaisesRegex(CellError, "cannot read the cell table"):
            load_table("tests/cases/no_such_table.tcl")


if __name__ == "__main__":
    unittest.main()
