"""Tests of the reversal notes in the CI log and the list beside results.json."""

import os
import tempfile
import unittest
from unittest import mock

from char import config, measure
from char.tables import TableError

CORNER = config.Corner("tt", "tt", 1.8, 25, "lib/atpex7t__tt_025C_1v80.lib")


class Cell:
    def __init__(self, name):
        self.name = name


def record(table, low, high, load, before, after):
    return {"arc": "A_to_Y_negative_unate", "table": table, "slews": [low, high], "load": load,
            "values": [before, after]}


# Three reversals of INV_1; the fall_transition one falls most, by 20 %.
SEVERAL = [record("cell_fall", 0.012, 0.02683, 0.00025, 0.010, 0.0099),
           record("fall_transition", 0.3, 0.6708, 0.00063, 0.050, 0.040),
           record("cell_rise", 0.012, 0.02683, 0.00025, 0.020, 0.019)]

LARGEST = ("note: tt INV_1 has 3 slew reversals, the largest where A_to_Y_negative_unate fall_transition"
           " falls 20 % from 0.05 to 0.04 ns between slews 0.3 and 0.6708 ns at load 0.00063 pF")


class RunTest(unittest.TestCase):
    def run_cells(self, figures):
        """measure.run over cells whose results are `figures`; the lines reported and reversals.txt."""
        lines = []
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(measure.Characteriser, "cell", lambda self, cell: figures[cell.name]):
                measure.run(None, {name: Cell(name) for name in figures}, CORNER, "", folder, None,
                            lines.append)
            with open(os.path.join(folder, "reversals.txt")) as handle:
                listed = handle.read().splitlines()
        return lines, listed

    def test_several_give_one_line_naming_the_largest_in_both_orders(self):
        for records in (SEVERAL, SEVERAL[::-1]):
            lines, listed = self.run_cells({"INV_1": {"seconds": 2.4, "reversals": records}})
            self.assertEqual(lines, ["time: characterise tt INV_1 2.4 s", LARGEST])
            self.assertEqual(len(listed), 3)
            self.assertIn("tt INV_1 A_to_Y_negative_unate cell_rise falls 5 % from 0.02 to 0.019 ns"
                          " between slews 0.012 and 0.02683 ns at load 0.00025 pF", listed)

    def test_none_give_no_line(self):
        lines, listed = self.run_cells({"INV_1": {"seconds": 2.4, "reversals": SEVERAL},
                                        "TAP": {"seconds": 0.1, "reversals": []}})
        self.assertEqual(lines, ["time: characterise tt INV_1 2.4 s", LARGEST, "time: characterise tt TAP 0.1 s"])
        self.assertFalse([line for line in listed if " TAP " in line])

    def test_garbled_record_fails(self):
        garbled = [("INV_1 A_to_Y_negative_unate cell_fall falls from slew 0.012 to 0.02683 ns at load 0.00025 pF",
                    "cannot read the reversal record"),
                   (dict(SEVERAL[1], values=[0.05, "0.04x"]), "cannot read the reversal record"),
                   (dict(SEVERAL[1], values=[0.04, 0.05]), "does not fall")]
        for bad, message in garbled:
            with self.assertRaisesRegex(TableError, f"^INV_1: .*{message}"):
                self.run_cells({"INV_1": {"seconds": 2.4, "reversals": [SEVERAL[0], bad]}})

    def test_fall_to_a_negative_delay(self):
        # A delay may pass below zero at a slow input, and that is still a fall.
        lines, _ = self.run_cells({"INV_1": {"seconds": 2.4,
                                             "reversals": [record("cell_fall", 0.6708, 1.5, 0.00025, 0.010, -0.002)]}})
        self.assertIn("falls 120 % from 0.01 to -0.002 ns", lines[1])

    def test_missing_records_fail(self):
        with self.assertRaisesRegex(TableError, "INV_1: the results hold no reversal records"):
            self.run_cells({"INV_1": {"seconds": 2.4}})
        without_load = {key: value for key, value in SEVERAL[0].items() if key != "load"}
        with self.assertRaisesRegex(TableError, "INV_1: cannot read the reversal record"):
            self.run_cells({"INV_1": {"seconds": 2.4, "reversals": [without_load]}})


if __name__ == "__main__":
    unittest.main()
