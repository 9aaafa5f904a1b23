"""Tests of the restorer edits on extracted netlists."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from char import devices  # noqa: E402


def text(path):
    with open(path) as handle:
        return handle.read()


class RestorerTest(unittest.TestCase):
    def test_without_the_restorer(self):
        with self.assertRaisesRegex(devices.DeviceError, "holds 0 pfets from VPWR to x gated by Y"):
            devices.find_restorer(text("tests/cases/PTNAND2_1_no_restorer.spice"))

    def test_two_restorers(self):
        with self.assertRaisesRegex(devices.DeviceError, "holds 2 pfets"):
            devices.find_restorer(text("tests/cases/PTNAND2_1_two_restorers.spice"))

    def test_garbled_restorer_line(self):
        with self.assertRaisesRegex(devices.DeviceError, "cannot read 'w0.42'"):
            devices.scale_restorer(text("tests/cases/PTNAND2_1_garbled_restorer.spice"), "wrest")

    def test_and3_restorer_by_node_and_gate(self):
        netlist = text("tests/cases/PTAND3_1_decoy_pfets.spice")
        index, words = devices.find_restorer(netlist, "abc", "abc_n")
        self.assertEqual(words[0], "X11")
        scaled = devices.scale_restorer(netlist, "wrest", "abc", "abc_n")
        self.assertIn("X11 VPWR abc_n abc VPB sky130_fd_pr__pfet_01v8_hvt w={wrest} ad={0.1218 * (wrest) / 0.42}",
                      scaled)
        self.assertIn("l=0.35", scaled.splitlines()[index])
        removed = devices.remove_restorer(netlist, "abc", "abc_n")
        self.assertNotIn("X11 ", removed)
        self.assertIn("X14 ", removed)

    def test_and3_netlist_has_no_nand2_restorer(self):
        with self.assertRaisesRegex(devices.DeviceError, "holds 0 pfets from VPWR to x gated by Y"):
            devices.find_restorer(text("tests/cases/PTAND3_1_decoy_pfets.spice"))

    def test_scaled_and_removed(self):
        netlist = text("tests/cases/PTNAND2_1_two_restorers.spice").replace("X7 VPWR Y x", "X7 VPWR Y b")
        scaled = devices.scale_restorer(netlist, "wrest")
        self.assertIn("X6 x Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wrest} l=0.15", scaled)
        self.assertNotIn("X6", devices.remove_restorer(netlist))


if __name__ == "__main__":
    unittest.main()
