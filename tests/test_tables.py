"""Tests of the table checks, interpolation, worst cases and grid sizing."""

import unittest

from char import config, liberty
from char.measure import Characteriser, round_down, size_grid
from char.tables import Table, TableError, check_load, reversals, worst


def read_table(path):
    with open(path) as handle:
        group = liberty.read(handle.read(), path)
    return Table(*liberty.table(group))


class KitTableTest(unittest.TestCase):
    def test_kit_inv_1_accepted_with_its_reversals_reported(self):
        table = read_table("tests/fixtures/sky130_fd_sc_hd__inv_1_tt_cell_fall.lib")
        check_load(table, "sky130_fd_sc_hd__inv_1 cell_fall")
        found = reversals(table)
        self.assertIn((0.650743, 1.5, 0.0005, 0.0467306, 0.0317479), found)
        self.assertEqual(len(found), 2)

    def test_table_that_shrinks_with_load_rejected(self):
        table = read_table("tests/cases/table_shrinks_with_load.lib")
        with self.assertRaisesRegex(TableError, "falls with load at slew 1 ns from load 0.016 pF"):
            check_load(table, "case")


class LookupTest(unittest.TestCase):
    table = Table([0.01, 0.1, 1.0], [0.001, 0.004, 0.016], [[1, 2, 4], [2, 3, 5], [4, 5, 8]])

    def test_end_points(self):
        self.assertEqual(self.table.lookup(0.01, 0.001), 1)
        self.assertEqual(self.table.lookup(1.0, 0.016), 8)
        self.assertAlmostEqual(self.table.lookup(0.055, 0.0025), 2.0)

    def test_load_one_step_beyond(self):
        with self.assertRaisesRegex(TableError, "load 0.064 lies outside"):
            self.table.lookup(0.1, 0.064)

    def test_slew_just_outside(self):
        for slew in (0.0099, 1.0001):
            with self.assertRaisesRegex(TableError, "slew"):
                self.table.lookup(slew, 0.004)

    def test_index_must_rise(self):
        with self.assertRaisesRegex(TableError, "load index does not rise"):
            Table([0.01, 0.1], [0.002, 0.001], [[1, 2], [3, 4]])


class WorstTest(unittest.TestCase):
    slow = Table([0.01, 0.1], [0.001, 0.002], [[5, 9], [6, 7]])
    fast = Table([0.01, 0.1], [0.001, 0.002], [[4, 10], [6, 3]])

    def test_both_orders(self):
        expected = [[5, 10], [6, 7]]
        self.assertEqual(worst([self.slow, self.fast]).values.tolist(), expected)
        self.assertEqual(worst([self.fast, self.slow]).values.tolist(), expected)

    def test_different_grids_refused(self):
        other = Table([0.01, 0.2], [0.001, 0.002], [[1, 2], [3, 4]])
        with self.assertRaisesRegex(TableError, "different grids"):
            worst([self.slow, other])


class FakeLogic:
    def __init__(self, states):
        self.state_list = states


class FakeArc:
    pin, output, sense, partners = "A", "Y", "negative_unate", ()

    def __init__(self, states):
        self.states = states

    def name(self):
        return "A_to_Y_negative_unate"


class FakeBench:
    """Two side states whose delays differ by `slower` ns, the first state slower when `first_slow`."""

    def __init__(self, first_slow):
        self.first_slow = first_slow

        class Cell:
            name = "FAKE"

            @staticmethod
            def outputs():
                return ["Y"]

        self.cell = Cell()

    def edges(self, session, pin, partners, state, slew, loads, wait, where, arcs):
        extra = 0.01 if (state["B"] == 0) == self.first_slow else 0.0
        base = slew + 10 * loads["Y"]
        figure = {"delay": base + extra, "transition": 2 * base + extra}
        return {"up": {"energy": 0.001, "outputs": {"Y": dict(figure, rising=False)}},
                "down": {"energy": 0.001, "outputs": {"Y": dict(figure, rising=True)}}}


class SideStateTest(unittest.TestCase):
    def run_arcs(self, first_slow):
        characteriser = Characteriser(None, None, "", None, None)
        characteriser.slews = [0.01, 0.1]
        characteriser.loads = [0.001, 0.002]
        result = {"arcs": [], "power": [], "max_capacitance": {}, "reversals": []}
        characteriser.arcs(FakeBench(first_slow), [FakeArc([{"B": 0}, {"B": 1}])], result)
        return result["arcs"][0]["cell_rise"]

    def test_slowest_state_taken_in_both_orders(self):
        expected = [[0.01 + 0.01 + 0.01, 0.01 + 0.02 + 0.01], [0.1 + 0.01 + 0.01, 0.1 + 0.02 + 0.01]]
        for first_slow in (True, False):
            for row, want in zip(self.run_arcs(first_slow), expected):
                for value, target in zip(row, want):
                    self.assertAlmostEqual(value, target)


class GridTest(unittest.TestCase):
    def test_round_down(self):
        self.assertAlmostEqual(round_down(0.06499), 0.064)
        self.assertAlmostEqual(round_down(0.064), 0.064)
        with self.assertRaises(ValueError):
            round_down(0)

    def test_linear_cell(self):
        # Transition is 0.05 ns plus 20 ns/pF: 1.5 ns at 0.0725 pF, cut to 0.072.
        slews, loads = size_grid(lambda slew, load: (0.01 + 10 * load, 0.05 + 20 * load))
        self.assertEqual(loads[-1], 0.072)
        self.assertEqual(loads[0], 0.00028)
        self.assertEqual(slews[0], 0.012)
        self.assertEqual(slews[-1], config.MAX_TRANSITION)
        self.assertEqual(len(slews), config.GRID_POINTS)

    def test_load_just_past_the_limit_steps_down(self):
        # The fit says 0.072 pF, but there the slower edge is 1 ps over the limit.
        def transition(slew, load):
            if abs(load - 0.072) < 1e-12:
                return 0.01, config.MAX_TRANSITION + 0.001
            return 0.01 + 10 * load, 0.05 + 20 * load

        self.assertEqual(size_grid(transition)[1][-1], 0.071)

    def test_no_load_fits(self):
        def transition(slew, load):
            return 0.01, (0.05 + 20 * load) if load in (0.01, 0.04) else 2.0

        with self.assertRaisesRegex(TableError, "no load under"):
            size_grid(transition)

    def test_transition_that_does_not_grow(self):
        with self.assertRaisesRegex(TableError, "does not grow"):
            size_grid(lambda slew, load: (0.01, 0.5))


class MaxCapacitanceTest(unittest.TestCase):
    def characteriser(self):
        characteriser = Characteriser(None, None, "", None, None)
        characteriser.slews = [0.01, 1.5]
        characteriser.loads = [0.01, 0.02, 0.04]
        return characteriser

    def test_at_the_limit_keeps_the_last_load(self):
        characteriser = self.characteriser()
        table = Table(characteriser.slews, characteriser.loads, [[0.1, 0.2, 0.4], [0.5, 1.0, 1.5]])
        self.assertEqual(characteriser.max_capacitance(table, table), 0.04)

    def test_just_past_the_limit_interpolates(self):
        characteriser = self.characteriser()
        table = Table(characteriser.slews, characteriser.loads, [[0.1, 0.2, 0.4], [0.5, 1.0, 1.502]])
        self.assertAlmostEqual(characteriser.max_capacitance(table, table), 0.02 + 0.02 * 0.5 / 0.502)

    def test_slower_edge_decides_in_both_orders(self):
        characteriser = self.characteriser()
        slow = Table(characteriser.slews, characteriser.loads, [[0.1, 0.2, 0.4], [0.5, 1.0, 2.0]])
        fast = Table(characteriser.slews, characteriser.loads, [[0.1, 0.2, 0.4], [0.5, 0.6, 0.7]])
        self.assertAlmostEqual(characteriser.max_capacitance(slow, fast), 0.03)
        self.assertAlmostEqual(characteriser.max_capacitance(fast, slow), 0.03)


if __name__ == "__main__":
    unittest.main()
