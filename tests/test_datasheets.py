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
