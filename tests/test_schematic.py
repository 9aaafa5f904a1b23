"""Tests of the schematics read as ngspice netlists."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from char import schematic  # noqa: E402


class SchematicTest(unittest.TestCase):
    def test_devices_with_diffusion(self):
        text = schematic.netlist("cells/INV_1/INV_1.cdl", "INV_1")
        devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
        self.assertEqual(len(devices), 2)
        nfet = next(words for words in devices if "sky130_fd_pr__nfet_01v8" in words)
        self.assertEqual(nfet[1:5], ["Y", "A", "VGND", "VNB"])
        self.assertIn("ad=0.1404", nfet)
        self.assertIn("ps=1.6", nfet)
        self.assertIn(".subckt INV_1 A VGND VNB VPB VPWR Y", text)

    def test_garbled_device_line(self):
        with self.assertRaisesRegex(schematic.SchematicError, "cannot read the line 'MN Y A VGND VNB"):
            schematic.netlist("tests/cases/schematic_garbled.cdl", "INV_1")

    def test_missing_schematic_or_subcircuit(self):
        with self.assertRaisesRegex(schematic.SchematicError, "no schematic tests/cases/no_such.cdl"):
            schematic.netlist("tests/cases/no_such.cdl", "INV_1")
        with self.assertRaisesRegex(schematic.SchematicError, "has no subcircuit INV_1"):
            schematic.netlist("tests/cases/no_subckt.cdl", "INV_1")


if __name__ == "__main__":
    unittest.main()
