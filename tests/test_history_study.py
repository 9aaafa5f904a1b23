"""Tests of the input history study's edges, worst figures and verdict."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import history as study  # noqa: E402

from char.cells import load_table  # noqa: E402


def row(measured, table=0.1, wait="10", state="A=0", figure="cell_fall", arc="A_to_Y_negative_unate"):
    return {"arc": arc, "state": state, "edge": "up", "slew": 0.1342, "load": 0.004, "wait": wait, "ran": wait,
            "figure": figure, "measured": measured, "table": table}


def pair(measured, table=0.1, state="A=0"):
    """A delay and a transition at every wait, with the same edges from rest on their tables."""
    rows = [row(table, table, "rest", state), row(table, table, "rest", state, "fall_transition")]
    for wait in study.WAITS:
        rows += [row(measured, table, f"{wait:g}", state), row(table, table, f"{wait:g}", state, "fall_transition")]
    return rows


class EdgeTest(unittest.TestCase):
    def test_each_edge_once(self):
        found = study.edges(load_table("cells/cells.tcl")["DCVSLSUM_1"].logic())
        # Three pairs, four states of the other pairs, two edges each.
        self.assertEqual(len(found), 24)
        self.assertEqual({pin for pin, _, _, _ in found}, {"A", "B", "C"})
        for pin, partners, state, arcs in found:
            self.assertEqual(partners, (f"{pin}_N",))
            self.assertEqual(state[pin], 1 - state[f"{pin}_N"])
            self.assertEqual({arc.pin for arc in arcs}, {pin})

    def test_inverter_edges(self):
        found = study.edges(load_table("cells/cells.tcl")["INV_1"].logic())
        self.assertEqual(sorted(state["A"] for _, _, state, _ in found), [0, 1])


class JudgeTest(unittest.TestCase):
    def test_slowest_side_state_in_both_orders(self):
        fast, slow = row(0.09, state="A=0 B=0"), row(0.11, state="A=0 B=1")
        self.assertEqual(study.slowest([fast, slow]), [slow])
        self.assertEqual(study.slowest([slow, fast]), [slow])

    def test_just_past_the_bar_is_a_miss(self):
        judged = [wait for wait in study.WAITS if wait >= study.JUDGED]
        _, misses = study.judge(pair(0.10501))
        self.assertEqual([item["measured"] for item in misses], [0.10501] * len(judged))
        _, misses = study.judge(pair(0.09499))
        self.assertEqual(len(misses), len(judged))

    def test_short_wait_printed_not_judged(self):
        rows = pair(0.1)
        short = f"{min(study.WAITS):g}"
        for item in rows:
            if item["wait"] == short and item["figure"] == "cell_fall":
                item["measured"] = 0.2
        lines, misses = study.judge(rows)
        self.assertEqual(misses, [])
        self.assertTrue(any(f"wait {short} (not judged): worst +100.0 %" in line for line in lines), lines)

    def test_just_inside_the_bar_passes(self):
        lines, misses = study.judge(pair(0.10499))
        self.assertEqual(misses, [])
        self.assertTrue(any("+5.0 %" in line for line in lines), lines)

    def test_faster_side_state_is_not_judged_alone(self):
        # The table holds the slowest side state; a faster one sits below it.
        rows = pair(0.1, 0.1, "B=0") + pair(0.08, 0.1, "B=1")
        _, misses = study.judge(rows)
        self.assertEqual(misses, [])

    def test_edge_without_rest_refused(self):
        rows = [item for item in pair(0.1) if not (item["wait"] == "rest" and item["figure"] == "cell_fall")]
        with self.assertRaisesRegex(study.StudyError, "no edge from rest"):
            study.judge(rows)

    def test_missing_wait_refused(self):
        rows = [item for item in pair(0.1) if item["wait"] != "100"]
        with self.assertRaisesRegex(study.HistoryError, "no history point"):
            study.judge(rows)

    def test_no_transition_refused(self):
        rows = [item for item in pair(0.1) if item["figure"] == "cell_fall"]
        with self.assertRaisesRegex(study.StudyError, "no transition"):
            study.judge(rows)


class CommandTest(unittest.TestCase):
    def test_unknown_corner_fails(self):
        self.assertEqual(study.main(["--corner", "nokit"]), 1)

    def test_unknown_cell_fails(self):
        self.assertEqual(study.main(["--corner", "tt", "--cell", "nokit_cell"]), 1)

    def test_missing_schematic_fails(self):
        self.assertEqual(study.main(["--corner", "tt", "--schematic", "tests/cases/nokit.cdl"]), 1)


if __name__ == "__main__":
    unittest.main()
