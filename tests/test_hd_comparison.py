"""Tests of the comparison with sky130_fd_sc_hd."""

import contextlib
import io
import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import hd_comparison  # noqa: E402
from char import cells, config, liberty  # noqa: E402
from char.logic import Logic  # noqa: E402
from char.ngspice import parse  # noqa: E402
from char.tables import Table  # noqa: E402

LIBERTY = "lib/atpex7t__tt_025C_1v80.lib"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OURS = tuple(pair.ours for pair in hd_comparison.PAIRS)

# The study's delay of INV_1 must lie this close to our committed Liberty.
OURS_TOLERANCE = 0.05

# hd inv_1 against the kit's Liberty: within this factor either way, which
# a factor of 2 fails.  The kit's Liberty is up to 39 % away from ngspice on
# `signoff extract` netlists, so a tighter bound would judge the kit.
KIT_FACTOR = 1.45


def read(path):
    with open(path) as handle:
        return handle.read()


def run_main(arguments):
    """Exit status and standard error of the study."""
    errors = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
        status = hd_comparison.main(arguments)
    return status, errors.getvalue()


def kit_cell(path, name):
    """One cell's group of the kit's Liberty, read without parsing the whole file."""
    text = read(path)
    start = text.index(f'cell ("{name}")')
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return liberty.read("library (kit) {\n" + text[start:end + 1] + "\n}", path).one("cell", name)


def delays(timing, slew, load, template=None):
    """cell_rise and cell_fall of a timing group at one point, ps."""
    return {edge: 1000 * Table(*liberty.table(timing.one(f"cell_{edge}"), template)).lookup(slew, load)
            for edge in ("rise", "fall")}


class InputTest(unittest.TestCase):
    def test_missing_hd_netlist(self):
        with tempfile.TemporaryDirectory() as netlists, tempfile.TemporaryDirectory() as out:
            for name in OURS:
                shutil.copy(os.path.join(hd_comparison.NETLISTS, f"{name}.spice"), netlists)
            status, errors = run_main(["--corner", "tt", "--netlists", netlists, "--out", out])
            self.assertEqual(status, 1)
            self.assertRegex(errors, r"^hd_comparison: sky130_fd_sc_hd__inv_1: no extracted netlist "
                                     r".*/sky130_fd_sc_hd__inv_1.spice")
            self.assertEqual(os.listdir(out), [])

    def test_hd_area_from_the_kit_lef(self):
        # 1.38 um by 2.72 um, the area in the kit's Liberty
        self.assertAlmostEqual(hd_comparison.hd_area("sky130_fd_sc_hd__inv_1"), 3.7536)

    def test_merge_without_a_corner(self):
        with tempfile.TemporaryDirectory() as out:
            hd_comparison.write_csv(os.path.join(out, "tt.csv"), [self.row("tt")])
            with self.assertRaisesRegex(hd_comparison.StudyError, r"no .*/ss.csv; run the corner ss first"):
                hd_comparison.merge(out)

    def test_columns(self):
        with tempfile.TemporaryDirectory() as out:
            path = os.path.join(out, "tt.csv")
            hd_comparison.write_csv(path, [self.row("tt")])
            self.assertEqual(read(path).splitlines()[0],
                             "corner,cell,hd_cell,figure,slew_ns,load_fF,unit,ours,hd,ratio,miss")
            self.assertEqual(hd_comparison.read_csv(path, "tt")[0]["miss"], "yes")

    @staticmethod
    def row(corner):
        return hd_comparison.row(corner, hd_comparison.PAIRS[0], "delay_rise", 0.1, 0.004, 83.3, 73.7)


class WorstTest(unittest.TestCase):
    # Each of the first two paths is the worse in some figures; the third is at another point.
    FIRST = {"slew": 0.1, "load": 0.004, "delay_rise": 0.2, "delay_fall": 0.1, "slew_rise": 0.3, "slew_fall": 0.4,
             "energy": 0.05}
    SECOND = {"slew": 0.1, "load": 0.004, "delay_rise": 0.1, "delay_fall": 0.3, "slew_rise": 0.5, "slew_fall": 0.2,
              "energy": 0.06}
    OTHER = {"slew": 0.5, "load": 0.004, "delay_rise": 9.0, "delay_fall": 9.0, "slew_rise": 9.0, "slew_fall": 9.0,
             "energy": 9.0}

    def test_unequal_figures_in_both_orders(self):
        expected = {"delay_rise": 0.2, "delay_fall": 0.3, "slew_rise": 0.5, "slew_fall": 0.4, "energy": 0.06}
        for records in ([self.FIRST, self.SECOND, self.OTHER], [self.OTHER, self.SECOND, self.FIRST]):
            found = hd_comparison.worst(records)
            for figure, value in expected.items():
                self.assertEqual(found[(figure, 0.1, 0.004)], value, figure)
                self.assertEqual(found[(figure, 0.5, 0.004)], 9.0, figure)

    def test_no_record(self):
        with self.assertRaisesRegex(hd_comparison.StudyError, "no path was measured"):
            hd_comparison.worst([])


class JudgeTest(unittest.TestCase):
    def test_just_over_and_at_one(self):
        self.assertEqual(hd_comparison.judge("delay_rise", 1 + 1e-9, 1.0)[1], "yes")
        self.assertEqual(hd_comparison.judge("leakage", 1.0, 1.0)[1], "no")

    def test_capacitance_is_not_judged(self):
        self.assertEqual(hd_comparison.judge("capacitance_A", 3.0, 1.0), (3.0, ""))

    def test_no_ratio_without_an_hd_figure(self):
        with self.assertRaisesRegex(hd_comparison.StudyError, "hd's energy is 0"):
            hd_comparison.judge("energy", 1.0, 0.0)


class PathTest(unittest.TestCase):
    def test_dual_rail_partners_measured_once(self):
        cell = cells.load_table("cells/cells.tcl")["DCVSLSUM_1"]
        found = hd_comparison.paths(cell.logic(), "S")
        self.assertEqual(len(found), 12)
        self.assertEqual({arc.pin for arc, _ in found}, {"A", "B", "C"})

    def test_hd_xor3(self):
        cell = hd_comparison.hd_cell("sky130_fd_sc_hd__xor3_1")
        self.assertEqual((cell.inputs(), cell.outputs(), cell.supplies()),
                         (["A", "B", "C"], ["X"], ["VGND", "VNB", "VPB", "VPWR"]))
        self.assertEqual(len(hd_comparison.paths(Logic(cell.inputs(), cell.functions), "X")), 12)


class GarbledTest(unittest.TestCase):
    """Starts ngspice at tt and stops at INV_1's first arc."""

    def test_garbled_measure_line(self):
        garbled = read("tests/cases/hd_garbled_measure.txt").splitlines()

        class Garbled(hd_comparison.Session):
            def batch(self, commands, expected, where):
                if any(command.startswith("meas tran d_up_Y ") for command in commands):
                    return parse(garbled, expected, where)
                return super().batch(commands, expected, where)

        with tempfile.TemporaryDirectory() as out, mock.patch.object(hd_comparison, "Session", Garbled):
            status, errors = run_main(["--corner", "tt", "--out", out])
            self.assertFalse(os.path.exists(os.path.join(out, "tt.csv")))
        self.assertEqual(status, 1)
        self.assertEqual(errors, "hd_comparison: INV_1 A_to_Y_negative_unate from A=0 slew 0.1 ns load 0.004 pF:"
                                 " cannot read the value line 'value d_up_Y = 4.73E-1l'\n")


class SimulationTest(unittest.TestCase):
    """One run of the INV_1 pair at tt, against our Liberty and the kit's."""

    @classmethod
    def setUpClass(cls):
        corners, options = config.load("signoff/atpex7t.toml")
        table = cells.load_table("cells/cells.tcl")
        with tempfile.TemporaryDirectory() as folder:
            rows = hd_comparison.run_corner(corners["tt"], options, table, pairs=hd_comparison.PAIRS[:1],
                                            folder=folder, report=lambda line: None)
        cls.delays = {}
        for row in rows:
            if row["figure"].startswith("delay_") and (row["slew_ns"], row["load_fF"]) == ("0.1", "4"):
                edge = row["figure"][len("delay_"):]
                cls.delays[edge] = {"ours": float(row["ours"]), "hd": float(row["hd"])}

    def test_inv_1_against_our_liberty(self):
        library = liberty.read(read(LIBERTY))
        timing = library.one("cell", "INV_1").one("pin", "Y").one("timing")
        table = delays(timing, 0.1, 0.004, library.one("lu_table_template", "delay_template"))
        for edge in ("rise", "fall"):
            study = self.delays[edge]["ours"]
            self.assertLess(abs(study - table[edge]), OURS_TOLERANCE * table[edge],
                            f"{edge}: study {study} ps, Liberty {table[edge]:.2f} ps")

    def test_hd_inv_1_against_the_kit_liberty(self):
        path = os.path.join(os.environ["PDK_ROOT"], KIT_LIBERTY)
        header = read(path)[:20000]
        # The kit's table slew is the 20 % to 80 % time itself, 0.06 ns for our 0.1 ns ramp.
        for name, value in (("slew_derate_from_library", 1), ("slew_lower_threshold_pct_rise", 20),
                            ("slew_upper_threshold_pct_rise", 80), ("input_threshold_pct_rise", 50)):
            self.assertEqual(float(re.search(rf"{name}\s*:\s*(\S+);", header).group(1)), value, name)
        slew = 0.1 * (config.SLEW_UPPER - config.SLEW_LOWER)
        timing = kit_cell(path, "sky130_fd_sc_hd__inv_1").one("pin", "Y").one("timing")
        kit = delays(timing, slew, 0.004)
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            study = self.delays[edge]["hd"]
            distance = abs(math.log(study / kit[edge]))
            self.assertLess(distance, math.log(KIT_FACTOR), f"{edge}: study {study} ps, kit {kit[edge]:.2f} ps")
            # The two edges lie closer than the factor, so a swap is caught by which is nearer.
            self.assertLess(distance, abs(math.log(study / kit[other])),
                            f"{edge}: study {study} ps is nearer the kit's {other} delay {kit[other]:.2f} ps")


if __name__ == "__main__":
    unittest.main()
