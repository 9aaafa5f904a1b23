"""Tests of the arcs of a dual-rail partner, copied from the pair's other rail."""

import unittest

from char.cells import load_table
from char.logic import flip
from char.measure import Characteriser


class PairBench:
    """A made-up dual-rail XOR whose edges depend only on what moves.

    A figure is set by the output, the direction in which that output moves,
    which pair switches and in which direction its true rail moves, and the
    other pair's true rail, so that an arc of A_N from one state and the arc
    of A from the mirrored state are the same two edges.
    """

    def __init__(self, cell):
        self.cell = cell
        self.logic = cell.logic()
        self.simulated = []
        self.calls = []

    def edges(self, session, pin, partners, state, slew, loads, wait, where, arcs):
        self.simulated += [arc.name() for arc in arcs]
        self.calls.append([arc.name() for arc in arcs])
        true_pin = pin.removesuffix("_N")
        other = "B" if true_pin == "A" else "A"
        high = flip(state, (pin,) + tuple(partners))
        result = {}
        for edge, before, after in (("up", state, high), ("down", high, state)):
            base = slew + (0.002 if after[true_pin] else 0.0) + (0.001 if before[other] else 0.0)
            result[edge] = {"energy": base / 100, "outputs": {}}
            for arc in arcs:
                rising = self.logic.outputs(after)[arc.output] == 1
                figure = (base + 10 * loads[arc.output] + (0.003 if arc.output == "X_N" else 0.0)
                          + (0.0004 if true_pin == "B" else 0.0) + (0.0002 if rising else 0.0))
                result[edge]["outputs"][arc.output] = {"delay": figure, "transition": 2 * figure, "rising": rising}
        return result


class PartnerArcTest(unittest.TestCase):
    def characterise(self, arcs):
        cell = load_table("tests/cases/cells_dual_rail.tcl")["XOR2DR"]
        bench = PairBench(cell)
        characteriser = Characteriser(None, None, "", None, None)
        characteriser.slews = [0.01, 0.1]
        characteriser.loads = [0.001, 0.002]
        result = {"arcs": [], "power": [], "max_capacitance": {}, "reversals": []}
        characteriser.arcs(bench, arcs(bench.logic), result)
        return bench, {(entry["pin"], entry["output"], entry["sense"]): entry for entry in result["arcs"]}, result

    def test_partner_arcs_are_not_simulated(self):
        bench, entries, _ = self.characterise(lambda logic: logic.arcs())
        self.assertEqual(len(entries), 16)
        self.assertEqual({name.split("_to_")[0] for name in bench.simulated}, {"A", "B"})

    def test_outputs_share_each_transient(self):
        # X and X_N move on the same edges, so every simulated point serves both.
        bench, entries, _ = self.characterise(lambda logic: logic.arcs())
        groups, slews, loads = 4, 2, 2
        self.assertEqual(len(bench.calls), groups * slews * loads)
        self.assertTrue(all(sorted(arc.split("_to_")[1].rsplit("_", 2)[0] for arc in call) == ["X", "X_N"]
                            for call in bench.calls))
        self.assertEqual(len(entries), 16)

    def test_copied_tables_equal_simulated_ones(self):
        # The partners' arcs alone, with no true rail measured first, are simulated.
        _, copied, copied_result = self.characterise(lambda logic: logic.arcs())
        bench, simulated, simulated_result = self.characterise(
            lambda logic: [arc for arc in logic.arcs() if arc.pin.endswith("_N")])
        self.assertEqual({name.split("_to_")[0] for name in bench.simulated}, {"A_N", "B_N"})
        for key, entry in simulated.items():
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                self.assertEqual(copied[key][table], entry[table], f"{key} {table}")
            self.assertEqual(copied[key]["states"], entry["states"])
        for pin in ("A_N", "B_N"):
            for output in ("X", "X_N"):
                want = [power for power in simulated_result["power"] if (power["pin"], power["output"]) == (pin, output)]
                got = [power for power in copied_result["power"] if (power["pin"], power["output"]) == (pin, output)]
                self.assertEqual(got, want)

    def test_group_with_one_partner_missing_is_simulated_once(self):
        # Only A's arcs to X come first, so A_N's groups lack X_N's partner.
        bench, _, result = self.characterise(
            lambda logic: [arc for arc in logic.arcs() if arc.pin == "A" and arc.output == "X"]
            + [arc for arc in logic.arcs() if arc.pin == "A_N"])
        names = [(entry["pin"], entry["output"], entry["sense"]) for entry in result["arcs"]]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(len(names), 6)
        self.assertIn("A_N_to_X_N_positive_unate", bench.simulated)

    def test_edge_energy_split_between_outputs(self):
        # X rises on the same edges on which X_N falls: their two shares add up to the edge's energy.
        _, _, whole = self.characterise(lambda logic: [arc for arc in logic.arcs()
                                                       if arc.pin == "A" and arc.output == "X"])
        _, _, shared = self.characterise(lambda logic: [arc for arc in logic.arcs() if arc.pin == "A"])

        def power(result, output, kind):
            (entry,) = [power for power in result["power"] if (power["pin"], power["output"]) == ("A", output)]
            return entry[f"{kind}_power"]

        for kind, other in (("rise", "fall"), ("fall", "rise")):
            for i in range(2):
                for j in range(2):
                    self.assertAlmostEqual(power(shared, "X", kind)[i][j], power(shared, "X_N", other)[i][j])
                    self.assertAlmostEqual(power(shared, "X", kind)[i][j] + power(shared, "X_N", other)[i][j],
                                           power(whole, "X", kind)[i][j])

    def test_single_rail_cell_simulates_every_arc(self):
        cell = load_table("tests/cases/cells_dual_rail.tcl")["MUX2"]
        logic = cell.logic()
        counted = []

        class Bench:
            def __init__(self):
                self.cell = cell

            def edges(self, session, pin, partners, state, slew, loads, wait, where, arcs):
                counted.extend(arc.name() for arc in arcs)
                figure = {"delay": slew, "transition": slew}
                return {"up": {"energy": 0.0, "outputs": {arc.output: dict(figure, rising=True) for arc in arcs}},
                        "down": {"energy": 0.0, "outputs": {arc.output: dict(figure, rising=False) for arc in arcs}}}

        characteriser = Characteriser(None, None, "", None, None)
        characteriser.slews = [0.01, 0.1]
        characteriser.loads = [0.001, 0.002]
        result = {"arcs": [], "power": [], "max_capacitance": {}, "reversals": []}
        characteriser.arcs(Bench(), logic.arcs(), result)
        self.assertEqual(sorted(set(counted)), sorted(arc.name() for arc in logic.arcs()))


if __name__ == "__main__":
    unittest.main()
