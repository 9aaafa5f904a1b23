"""Tests of the block flow's input checks and of the placed block's TAPs."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "block"))

import taps  # noqa: E402

LEFS = ["lef/atpex7t_site.lef", "lef/INV_1.lef", "lef/TAP.lef", "lef/FILL_1.lef"]
LIBERTY = "lib/atpex7t__tt_025C_1v80.lib"
BLOCK = "build/block/allcells/allcells.def"

# TAP site offsets of allcells worked out by hand: 96 sites and 8 rows at the
# template's pitch of 32 sites, every pitch in the first and last rows, every
# two pitches from one pitch in the even rows and from two in the odd rows.
ALLCELLS = [[32, 64], [64], [32], [64], [32], [64], [32], [32, 64]]


def flow(config, lefs):
    # OpenROAD sends a script's stderr to its standard output, so both are read.
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, BLOCK_CONFIG=config, BLOCK_OUT=folder, BLOCK_LEFS=" ".join(lefs),
                           BLOCK_LIBERTY=LIBERTY)
        return subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], env=environment,
                              capture_output=True, text=True)


class FlowInputTest(unittest.TestCase):
    def test_missing_lef(self):
        run = flow("block/allcells/config.tcl", LEFS[:2] + ["tests/cases/no_such.lef"] + LEFS[2:])
        self.assertEqual(run.returncode, 1)
        self.assertIn("flow: no LEF tests/cases/no_such.lef", run.stdout + run.stderr)

    def test_cell_without_lef(self):
        run = flow("tests/cases/block_unknown_cell.tcl", LEFS)
        self.assertEqual(run.returncode, 1)
        self.assertIn("flow: the netlist names cell NAND9_1, which no LEF defines", run.stdout + run.stderr)


class TapTest(unittest.TestCase):
    def test_pitch_from_the_template(self):
        self.assertEqual(taps.template(["tap_pitch_sites", "tap_sites"]), [32, 1])

    def test_pattern_matches_the_hand_positions(self):
        self.assertEqual(taps.expected(8, 96, 32, 1), ALLCELLS)

    def test_placed_block(self):
        self.assertTrue(os.path.isfile(BLOCK), f"no {BLOCK}: run make first")
        self.assertEqual(taps.check(BLOCK, 32, 1), [])

    def test_pitch_one_site_too_long(self):
        problems = taps.check("tests/cases/taps_pitch_33.def", 32, 1)
        self.assertEqual(len(problems), 4)
        self.assertIn("row 1 at y 7140: TAPs at sites [66.0], expected [64]", problems)

    def test_unstaggered(self):
        self.assertEqual(taps.check("tests/cases/taps_unstaggered.def", 32, 1), [
            "row 1 at y 7140: TAPs at sites [32.0, 64.0], expected [64]",
            "row 2 at y 9520: TAPs at sites [32.0, 64.0], expected [32]"])

    def test_unplaced_tap(self):
        with self.assertRaisesRegex(taps.TapError, "TAP_3_1 has no placement"):
            taps.check("tests/cases/taps_unplaced.def", 32, 1)

    def test_missing_def(self):
        with self.assertRaisesRegex(taps.TapError, "no DEF"):
            taps.check("tests/cases/no_such.def", 32, 1)

    def test_def_without_rows(self):
        with self.assertRaisesRegex(taps.TapError, "has no ROW"):
            taps.check("tests/cases/INV_1_cut_short.spice", 32, 1)


if __name__ == "__main__":
    unittest.main()
