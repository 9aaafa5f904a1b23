"""Tests of the DCVSLSUM_1 load sweep."""

import contextlib
import io
import math
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import dcvsl_load  # noqa: E402

SCHEMATIC = "cells/DCVSLSUM_1/DCVSLSUM_1.cdl"
TWO_FINGERS = "tests/cases/DCVSLSUM_1_two_finger_load.spice"

# A value just past a bound, V.
NUDGE = 1e-6

# The hand limit may differ from the simulated one by this factor: a factor
# of 2 in either direction falls outside it.
HAND_FACTOR = 1.4


def text(path):
    with open(path) as handle:
        return handle.read()


def netlist(path):
    return dcvsl_load.parse(text(path), path)


def run_main(arguments):
    """Exit status, standard output and standard error of the study, in a folder of its own."""
    output, errors = io.StringIO(), io.StringIO()
    with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = dcvsl_load.main(arguments)
    return status, output.getvalue(), errors.getvalue()


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


class NetlistTest(unittest.TestCase):
    def test_two_fingers_scaled_together(self):
        cell = netlist(TWO_FINGERS)
        loads = dcvsl_load.find_loads(cell.devices)
        self.assertEqual([sorted(device.name for device in fingers) for fingers in loads],
                         [["X10", "X11"], ["X12", "X13"]])
        self.assertAlmostEqual(dcvsl_load.shipped_width(loads), 1.2)
        lines = dcvsl_load.scaled(cell, loads, "scale")
        self.assertEqual(sum("w={0.6 * scale}" in line for line in lines), 4)
        self.assertIn("X11 a_775_297# q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad={0.087 * scale}"
                      " pd={0.89 + 2 * 0.6 * (scale - 1)}", "\n".join(lines))
        self.assertIn("X15 S a_775_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2233", "\n".join(lines))

    def test_schematic_devices(self):
        cell = netlist(SCHEMATIC)
        loads = dcvsl_load.find_loads(cell.devices)
        self.assertEqual([[device.name for device in fingers] for fingers in loads], [["MPL"], ["MPLN"]])
        self.assertIn("XMA1 x1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1404 pd=1.6", "\n".join(cell.lines))

    def test_hand_path_is_the_schematic_s(self):
        # The hand calculation's path widths are typed once more in the study.
        widths = {device.name: device.values["w"] for device in netlist(SCHEMATIC).devices}
        path = (sum(widths[name] for name in ("MA1", "MA2", "MA3")), widths["MB1"], widths["MC1"])
        for typed, drawn in zip(dcvsl_load.TREE_PATH, path):
            self.assertAlmostEqual(typed, drawn)

    def test_no_cross_coupled_pair(self):
        with self.assertRaisesRegex(dcvsl_load.StudyError, "holds 0 cross-coupled pairs"):
            dcvsl_load.find_loads(netlist("tests/cases/DCVSLSUM_1_no_pair.spice").devices)

    def test_two_pairs(self):
        second = ("X18 VPWR S_N S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                  "X19 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends")
        cell = dcvsl_load.parse(text(TWO_FINGERS).replace(".ends", second), "case")
        with self.assertRaisesRegex(dcvsl_load.StudyError, "holds 2 cross-coupled pairs"):
            dcvsl_load.find_loads(cell.devices)

    def test_garbled_device_line(self):
        with self.assertRaisesRegex(dcvsl_load.StudyError, "cannot read the line 'X12 VPWR a_775_297# q_n"):
            netlist("tests/cases/DCVSLSUM_1_garbled_load.spice")

    def test_missing_file(self):
        status, _, errors = run_main(["--corner", "tt", "--schematic", "tests/cases/no_such.spice"])
        self.assertEqual(status, 1)
        self.assertEqual(errors, "dcvsl_load: no netlist tests/cases/no_such.spice\n")


class JudgeTest(unittest.TestCase):
    def test_each_output_at_each_rail(self):
        vdd = 1.8
        high, low = 0.9 * vdd, 0.1 * vdd
        # (state, S, S_N) just inside and just outside each bound.
        cases = [("S high", ((0, 0, 1), high + NUDGE, 0.0), ((0, 0, 1), high - NUDGE, 0.0)),
                 ("S low", ((0, 0, 0), low - NUDGE, vdd), ((0, 0, 0), low + NUDGE, vdd)),
                 ("S_N high", ((0, 0, 0), 0.0, high + NUDGE), ((0, 0, 0), 0.0, high - NUDGE)),
                 ("S_N low", ((0, 0, 1), vdd, low - NUDGE), ((0, 0, 1), vdd, low + NUDGE))]
        for name, inside, outside in cases:
            with self.subTest(name):
                self.assertEqual(dcvsl_load.failing([inside], vdd), [])
                self.assertEqual(dcvsl_load.failing([outside], vdd), [outside[0]])


class SweepTest(unittest.TestCase):
    def test_never_fails(self):
        with self.assertRaisesRegex(dcvsl_load.StudyError, "still switches at 10.40 times .* found no limit"):
            dcvsl_load.sweep(lambda step: True)

    def test_first_failure_in_both_orders(self):
        outcomes = [(0, True), (8, True), (16, False), (9, True), (10, True), (11, False)]
        self.assertEqual(dcvsl_load.first_failure(outcomes), 11)
        self.assertEqual(dcvsl_load.first_failure(outcomes[::-1]), 11)

    def test_sweep_brackets_the_first_failure(self):
        outcomes = dcvsl_load.sweep(lambda step: step < 13)
        self.assertEqual(dcvsl_load.first_failure(outcomes), 13)
        self.assertEqual([step for step, _ in outcomes], [0, 8, 16, 9, 10, 11, 12, 13])

    def test_fails_at_the_shipped_width(self):
        self.assertEqual(dcvsl_load.first_failure(dcvsl_load.sweep(lambda step: False)), 0)

    def test_failure_without_its_step_below(self):
        with self.assertRaisesRegex(dcvsl_load.StudyError, "step 8 fails, and step 7 before it was not simulated"):
            dcvsl_load.first_failure([(0, True), (8, False)])


class SimulationTest(unittest.TestCase):
    """Runs ngspice at tt on the schematic and on the two-finger case."""

    @classmethod
    def setUpClass(cls):
        cls.status, cls.output, cls.errors = run_main(["--corner", "tt", "--schematic", SCHEMATIC, "--hand"])

    def test_schematic_margin(self):
        self.assertEqual(self.status, 0, self.errors)
        found = figures(self.output)
        self.assertEqual(found["shipped_um"], 0.42)
        self.assertTrue(1 < found["margin"] < 5, f"margin {found['margin']}")

    def test_hand_limit(self):
        self.assertEqual(self.status, 0, self.errors)
        hand = float(re.search(r"^\* hand limit (\S+) um with the load linear", self.output, re.MULTILINE).group(1))
        simulated = figures(self.output)["limit_um"]
        self.assertLess(abs(math.log(hand / simulated)), math.log(HAND_FACTOR),
                        f"hand {hand} um, simulated {simulated} um")

    def test_wide_fingers_fail_at_the_shipped_width(self):
        status, output, errors = run_main(["--corner", "tt", "--schematic", TWO_FINGERS])
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures(output), {"limit_um": 1.2, "shipped_um": 1.2, "margin": 0.0})


if __name__ == "__main__":
    unittest.main()
