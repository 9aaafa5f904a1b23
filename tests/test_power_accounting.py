"""Tests of the power accounting study: OpenSTA's report_power against ngspice."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import power_accounting  # noqa: E402

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Combinational        2.865685e-06 1.296000e-06 5.734683e-12 4.161690e-06 100.0%
------------------------------------------------------------------------
Total                2.865685e-06 1.296000e-06 5.734683e-12 4.161690e-06 100.0%
"""

# The committed Liberty's cells before each event was counted once and held inputs paid.
BEFORE = "tests/cases/power_before_tt.lib"


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = power_accounting.main(list(arguments))
    rows = {line.split()[0]: line.split() for line in output.getvalue().splitlines()[1:] if line.strip()}
    return status, rows, errors.getvalue()


class ReportTest(unittest.TestCase):
    def test_total_read(self):
        self.assertAlmostEqual(power_accounting.total_power(REPORT, "case"), 4.161690e-06)

    def test_garbled_total(self):
        with self.assertRaisesRegex(power_accounting.StudyError, "cannot read report_power's Total row"):
            power_accounting.total_power(REPORT.replace("4.161690e-06 100.0%", "4.16169e-06x 100.0%"), "case")

    def test_total_that_does_not_add_up(self):
        with self.assertRaisesRegex(power_accounting.StudyError, "does not add up"):
            power_accounting.total_power(REPORT.replace("4.161690e-06 100.0%", "4.261690e-06 100.0%"), "case")

    def test_missing_or_second_total(self):
        with self.assertRaisesRegex(power_accounting.StudyError, "printed 0 Total rows"):
            power_accounting.total_power(REPORT.replace("Total   ", "Totals  "), "case")
        with self.assertRaisesRegex(power_accounting.StudyError, "printed 2 Total rows"):
            power_accounting.total_power(REPORT + REPORT.splitlines()[-1], "case")

    def test_error_needs_positive_power(self):
        with self.assertRaisesRegex(power_accounting.StudyError, "not positive"):
            power_accounting.error_pct(1e-6, 0.0, "case")
        self.assertAlmostEqual(power_accounting.error_pct(1.15e-6, 1e-6, "case"), 15.0)
        self.assertAlmostEqual(power_accounting.error_pct(0.85e-6, 1e-6, "case"), 15.0)

    def test_missing_liberty(self):
        status, _, errors = run("--liberty", "tests/cases/no_such.lib")
        self.assertEqual(status, 2)
        self.assertIn("no Liberty tests/cases/no_such.lib", errors)

    def test_netlist_leaves_no_port_open(self):
        case = power_accounting.Case("open", {}, ["y"], [("INV_1", "drive", {"A": "a"})])
        with self.assertRaisesRegex(power_accounting.StudyError, "drive leaves Y of INV_1 open"):
            case.spice({"INV_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]})


    def test_missing_netlist(self):
        corners, options = power_accounting.config.load("signoff/atpex7t.toml")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(power_accounting.cell_table.CellError, "no extracted netlist"):
                power_accounting.spice(power_accounting.CASES[1], corners["tt"], options, folder, netlists=folder)


class AccountingTest(unittest.TestCase):
    """Runs OpenSTA and ngspice at tt on both netlists."""

    def test_committed_liberty_within_the_limit(self):
        status, rows, errors = run()
        self.assertEqual(status, 0, errors)
        for case in ("dcvsl_complements", "ptnand2_held"):
            self.assertLessEqual(float(rows[case][4]), power_accounting.LIMIT, case)

    def test_liberty_before_the_accounting_fails(self):
        # Each event counted twice in DCVSLSUM_1, and B's source missing from PTNAND2_1's arcs.
        status, rows, _ = run("--liberty", BEFORE)
        self.assertEqual(status, 1)
        self.assertGreater(float(rows["dcvsl_complements"][3]), 1 + power_accounting.LIMIT / 100)
        self.assertLess(float(rows["ptnand2_held"][3]), 1 - power_accounting.LIMIT / 100)


if __name__ == "__main__":
    unittest.main()
