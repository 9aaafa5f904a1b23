"""Tests of the datasheet generator, which builds the pages into a temporary folder.

The pages are made from the committed Liberty and LEF views, the built GDS
(`make cells`) and the made-up comparison CSV in tests/cases.
"""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
import zlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import datasheet  # noqa: E402
from char import liberty  # noqa: E402
from char.cells import load_table  # noqa: E402

# Every cell of the table with pins gets a page.
CELLS = [name for name, cell in load_table("cells/cells.tcl").items() if cell.pins]
MADE_UP = "tests/cases/comparison_made_up.csv"
TT_LIBERTY = "lib/atpex7t__tt_025C_1v80.lib"


def generate(comparison, folder, cells=()):
    """The generator's exit code and its error output."""
    errors = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
        code = datasheet.main(["--comparison", comparison, "--out", folder, *cells])
    return code, errors.getvalue()


def read(path):
    with open(path, "rb") as handle:
        return handle.read()


def content(pdf):
    """Every stream of a PDF, decompressed."""
    return b"".join(zlib.decompress(stream) for stream in re.findall(rb"stream\r?\n(.*?)\r?\nendstream", pdf, re.S))


class PageTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.code, cls.errors = generate(MADE_UP, cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        self.assertEqual(self.code, 0, self.errors)

    def test_one_page_each(self):
        self.assertEqual(sorted(name for name in os.listdir(self.folder.name) if name.endswith(".pdf")),
                         sorted(f"{cell}.pdf" for cell in CELLS))
        for cell in CELLS:
            pdf = read(os.path.join(self.folder.name, f"{cell}.pdf"))
            self.assertEqual(len(re.findall(rb"/Type\s*/Page\b", pdf)), 1, cell)
            self.assertIn(b"/Creator (scripts/datasheet.py)", pdf)

    def test_capacitance_as_in_liberty(self):
        with open(TT_LIBERTY) as handle:
            pin = liberty.read(handle.read(), TT_LIBERTY).one("cell", "INV_1").one("pin", "A")
        printed = f"{float(pin.attributes['capacitance']) * 1000:.4g}"
        text = content(read(os.path.join(self.folder.name, "INV_1.pdf")))
        self.assertIn(f"({printed}) Tj".encode(), text)


    def test_energy_as_in_liberty(self):
        # The printed figure is the rise plus fall power of every moving output from the worst arc's input, in fJ.
        with open(TT_LIBERTY) as handle:
            library = liberty.read(handle.read(), TT_LIBERTY)
        for name, outputs in (("INV_1", ["Y"]), ("DCVSLSUM_1", ["S", "S_N"])):
            cell = library.one("cell", name)
            _, _, timing = datasheet.worst_arc(cell, library)
            related = timing.attributes["related_pin"]
            energy = 0.0
            for output in outputs:
                (group,) = [group for group in cell.one("pin", output).find("internal_power")
                            if group.attributes["related_pin"] == related]
                energy += sum(datasheet.lookup_table(group.one(kind), library).lookup(0.1, 0.004)
                              for kind in ("rise_power", "fall_power"))
            text = content(read(os.path.join(self.folder.name, f"{name}.pdf")))
            self.assertIn(f"({energy * 1000:.4g}) Tj".encode(), text, name)

    def test_energy_ratio_without_the_loads(self):
        # Made-up internal energies: INV_1 5.5 against 4.8 fJ, DCVSLSUM_1 11.0 against 4.8 fJ with two loads.
        for name, ratio in (("INV_1", "1.15"), ("DCVSLSUM_1", "2.29")):
            text = content(read(os.path.join(self.folder.name, f"{name}.pdf")))
            self.assertIn(f"({ratio}) Tj".encode(), text, name)


class EnergyTest(unittest.TestCase):
    ROW = {"cell": "DCVSLSUM_1", "load_fF": 4.0, "ours": 36.92, "hd": 17.76, "ratio": 2.079, "miss": "yes"}

    def test_loads_taken_out(self):
        row = datasheet.internal_energy(self.ROW, 2, 1.8, "case")
        self.assertAlmostEqual(row["ours"], 11.0)
        self.assertAlmostEqual(row["hd"], 4.8)
        self.assertAlmostEqual(row["ratio"], 11.0 / 4.8)
        self.assertEqual(row["miss"], "yes")

    def test_nothing_left(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "leaves -1.96 fJ"):
            datasheet.internal_energy(self.ROW, 3, 1.8, "case")


class ComparisonTest(unittest.TestCase):
    def test_missing_csv(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = generate("tests/cases/no_such.csv", folder, ["INV_1"])
            self.assertEqual((code, os.listdir(folder)), (1, []))
        self.assertIn("no comparison tests/cases/no_such.csv", errors)

    def test_garbled_csv(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = generate("tests/cases/comparison_garbled.csv", folder, ["INV_1"])
            self.assertEqual((code, os.listdir(folder)), (1, []))
        self.assertIn("line 5: ratio 'n/a' is not a number", errors)

    def test_cell_without_row(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = generate("tests/cases/comparison_inv_only.csv", folder, ["PTNAND2_1"])
            self.assertEqual((code, os.listdir(folder)), (1, []))
        self.assertIn("has no tt row for PTNAND2_1", errors)

    def test_cell_without_pins(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = generate(MADE_UP, folder, ["TAP"])
        self.assertEqual(code, 1)
        self.assertIn("TAP has no pins, so it gets no datasheet", errors)


if __name__ == "__main__":
    unittest.main()
