"""One-page PDF datasheets of the library's logic cells.

A page gives a cell's function, pins, size, layout picture, delay against load
at tt and ss, leakage, switching energy and its comparison with
sky130_fd_sc_hd. The figures come from the committed LEF and Liberty views,
the cell's built GDS and the CSV of the hd comparison study. Cells without
pins (TAP and FILL_1) get no page, since they have no logic to time or compare.

    python3 scripts/datasheet.py [--comparison CSV] [--out FOLDER] [CELL ...]

It runs from the top of the tree, as the characteriser does.
"""

import argparse
import csv
import logging
import math
import os
import re
import subprocess
import sys

import matplotlib
from matplotlib.figure import Figure
from matplotlib.image import imread
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, NullFormatter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import config, liberty  # noqa: E402
from char.cells import CellError, load_table  # noqa: E402
from char.config import ConfigError  # noqa: E402
from char.liberty import LibertyError  # noqa: E402
from char.tables import Table, TableError  # noqa: E402

GENERATOR = "scripts/datasheet.py"
CELL_TABLE = "cells/cells.tcl"
CORNERS = ("tt", "ss")

# The point at which the worst arc, the energy and the comparison are read.
SLEW_NS = 0.1
LOAD_FF = 4.0

COLUMNS = ["corner", "cell", "hd_cell", "figure", "slew_ns", "load_fF", "unit", "ours", "hd", "ratio", "miss"]
FIGURE = re.compile(r"area|capacitance_\w+|delay_rise|delay_fall|slew_rise|slew_fall|energy|leakage")

# Core fonts keep the page's text as plain strings, which the tests read.
matplotlib.rcParams["pdf.use14corefonts"] = True
matplotlib.rcParams["font.family"] = "sans-serif"
matplotlib.rcParams["font.sans-serif"] = ["Helvetica"]
matplotlib.rcParams["axes.unicode_minus"] = False

# The core fonts' metrics name their weight medium, and matplotlib's own lookups
# ask for normal and warn on every page, so its font warnings are turned off.
logging.getLogger("matplotlib.font_manager").setLevel(logging.ERROR)

# The units that the numbers on a page assume.
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}


class DatasheetError(Exception):
    pass


def significant(value):
    return f"{value:.4g}"


def attribute(group, name):
    if name not in group.attributes:
        raise DatasheetError(f"{group.kind} {' '.join(group.arguments)} has no {name}")
    return group.attributes[name]


# Comparison with sky130_fd_sc_hd

def read_comparison(path):
    """Rows of the comparison CSV as dictionaries, every field checked."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"no comparison {path}: the hd_comparison study writes it") from None
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the first line is not the header {','.join(COLUMNS)}")

    rows = []
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for name in ("corner", "cell", "hd_cell", "figure", "unit"):
            if not row[name]:
                raise DatasheetError(f"{where}: {name} is empty")
        if not FIGURE.fullmatch(row["figure"]):
            raise DatasheetError(f"{where}: unknown figure '{row['figure']}'")
        for name in ("slew_ns", "load_fF", "ours", "hd", "ratio"):
            if name in ("slew_ns", "load_fF") and row[name] == "":
                row[name] = None
                continue
            try:
                row[name] = float(row[name])
            except ValueError:
                raise DatasheetError(f"{where}: {name} '{row[name]}' is not a number") from None
        if row["miss"] not in ("yes", "no", ""):
            raise DatasheetError(f"{where}: miss '{row['miss']}' is not yes, no or empty")
        rows.append(row)
    return rows


def at_point(row):
    return (row["slew_ns"] is not None and row["load_fF"] is not None
            and math.isclose(row["slew_ns"], SLEW_NS) and math.isclose(row["load_fF"], LOAD_FF))


def internal_energy(row, outputs, vdd, source):
    """A cycle energy row of the comparison with each load's C V^2 taken out of both cells, as the page counts.

    The comparison study's cycle takes in the C V^2 of every output's load,
    `outputs` of ours and the one timed output of the hd cell.
    """
    load = row["load_fF"] * vdd ** 2
    ours, hd = row["ours"] - outputs * load, row["hd"] - load
    if ours <= 0 or hd <= 0:
        raise DatasheetError(f"{source}: {row['cell']}'s cycle energy at {row['load_fF']:g} fF leaves"
                             f" {ours:.4g} fJ against hd's {hd:.4g} fJ without the loads' C V^2")
    ratio = ours / hd
    return dict(row, ours=ours, hd=hd, ratio=ratio, miss="yes" if ratio > 1 else "no")


def comparison(rows, cell, source, outputs=1, vdd=None):
    """The hd cell and the tt rows of area, worst delay, energy and leakage for one cell.

    The energy row is the internal energy, with `outputs` loads of our cell
    at `vdd` taken out (internal_energy).
    """
    own = [row for row in rows if row["cell"] == cell and row["corner"] == "tt"]
    if not own:
        raise DatasheetError(f"{source} has no tt row for {cell}")
    hd_cells = sorted({row["hd_cell"] for row in own})
    if len(hd_cells) != 1:
        raise DatasheetError(f"{source}: {cell} is compared with {', '.join(hd_cells)}, not one hd cell")

    def one(figure, point):
        found = [row for row in own if row["figure"] == figure and (not point or at_point(row))]
        where = f" at {SLEW_NS:g} ns and {LOAD_FF:g} fF" if point else ""
        if len(found) != 1:
            raise DatasheetError(f"{source} has {len(found)} tt rows of {figure} for {cell}{where}, not one")
        return found[0]

    if not any(row["figure"].startswith("delay_") for row in own):
        return hd_cells[0], [("Area", one("area", False))]
    rise, fall = one("delay_rise", True), one("delay_fall", True)
    delay = max(rise, fall, key=lambda row: row["ours"])
    return hd_cells[0], [("Area", one("area", False)),
                         (f"Worst delay ({delay['figure'].split('_')[1]})", delay),
                         ("Switching energy", internal_energy(one("energy", True), outputs, vdd, source)),
                         ("Leakage", one("leakage", False))]


# Layout

def lef_size(path):
    """Width and height of the one MACRO or SITE in a LEF file, um."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"no LEF {path}") from None
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if len(sizes) != 1:
        raise DatasheetError(f"{path} holds {len(sizes)} SIZE statements, not one")
    return float(sizes[0][0]), float(sizes[0][1])


def picture(gds, png, width, height):
    """Render a GDS to a PNG of about 1500 pixels across with KLayout."""
    if not os.path.isfile(gds):
        raise DatasheetError(f"no GDS {gds}: run make cells")
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise DatasheetError("FLOW_HOME is not set, so the sky130hd layer colours cannot be found")
    pixels = 480
    across = min(1500, round(pixels * width / height) + 60)
    if os.path.exists(png):
        os.remove(png)
    command = ["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}",
               "-rd", f"lyp={flow}/platforms/sky130hd/sky130hd.lyp",
               "-rd", f"width={across}", "-rd", f"height={pixels}", "-r", os.path.join(ROOT, "block/picture.py")]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("klayout is not on the PATH") from None
    if run.returncode != 0 or not os.path.isfile(png):
        raise DatasheetError(f"klayout did not draw {png}: {(run.stderr or run.stdout).strip()}")


# Liberty

def read_library(path):
    try:
        with open(path) as handle:
            library = liberty.read(handle.read(), path)
    except FileNotFoundError:
        raise DatasheetError(f"no Liberty {path}") from None
    for name, unit in UNITS.items():
        if library.attributes.get(name) != unit:
            raise DatasheetError(f"{path}: {name} is {library.attributes.get(name)}, not {unit}")
    if library.attributes.get("capacitive_load_unit") != [["1", "pf"]]:
        raise DatasheetError(f"{path}: the capacitive load unit is not 1 pF")
    return library


def templates(library):
    return {group.arguments[0]: group
            for group in library.find("lu_table_template") + library.find("power_lut_template")}


def lookup_table(group, library):
    template = templates(library).get(group.arguments[0] if group.arguments else None)
    slews, loads, values = liberty.table(group, template)
    return Table(slews, loads, values)


def worst_arc(cell, library):
    """The timing group with the largest delay at the datasheet point, and that delay in ns."""
    worst = None
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.find("timing"):
            delay = max(lookup_table(timing.one(kind), library).lookup(SLEW_NS, LOAD_FF / 1000)
                        for kind in ("cell_rise", "cell_fall"))
            if worst is None or delay > worst[0]:
                worst = (delay, pin, timing)
    if worst is None:
        raise DatasheetError(f"{cell.arguments[0]} has no timing arc")
    return worst


def constant(cell):
    """Whether every output of a Liberty cell is a constant, as a tie cell's are."""
    return all(attribute(pin, "function").strip('"') in ("0", "1")
               for pin in cell.find("pin") if pin.attributes.get("direction") == "output")


def moving_outputs(cell):
    """The output pins of a Liberty cell whose function is no constant."""
    return [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"
            and attribute(pin, "function").strip('"') not in ("0", "1")]


def corner_figures(name, library):
    """The worst arc's curves, the leakage and the switching energy of one cell at one corner."""
    cell = library.one("cell", name)
    leakage = float(attribute(cell, "cell_leakage_power")) * 1000
    if constant(cell):
        return {"arc": None, "leakage": leakage, "energy": None}
    _, output, timing = worst_arc(cell, library)
    related = attribute(timing, "related_pin")
    rise = lookup_table(timing.one("cell_rise"), library)
    fall = lookup_table(timing.one("cell_fall"), library)
    row = min(range(len(rise.slews)), key=lambda index: abs(rise.slews[index] - SLEW_NS))

    # Switching energy is the internal energy of one rise and one fall of the
    # worst arc's input over every output that it moves, the loads' C V^2 left out.
    energy = 0.0
    for pin in moving_outputs(cell):
        groups = [group for group in pin.find("internal_power") if group.attributes.get("related_pin") == related]
        if len(groups) > 1:
            raise DatasheetError(f"{name}: {len(groups)} internal_power groups from {related} to"
                                 f" {pin.arguments[0]}, not one")
        energy += sum(lookup_table(group.one(kind), library).lookup(SLEW_NS, LOAD_FF / 1000)
                      for group in groups for kind in ("rise_power", "fall_power"))
    if energy == 0.0:
        raise DatasheetError(f"{name}: no internal_power group from {related}")

    sense = attribute(timing, "timing_sense").replace("_", " ")
    return {"arc": f"{related} to {output.arguments[0]}, {sense}",
            "slew": float(rise.slews[row]), "loads": rise.loads * 1000,
            "rise": rise.values[row] * 1000, "fall": fall.values[row] * 1000,
            "leakage": leakage, "energy": energy * 1000}


def capacitances(name, library):
    """Input pin capacitance in fF."""
    cell = library.one("cell", name)
    return {pin.arguments[0]: float(attribute(pin, "capacitance")) * 1000
            for pin in cell.find("pin") if pin.attributes.get("direction") == "input"}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True)
    except FileNotFoundError:
        return "no commit (git is not on the PATH)"
    if head.returncode != 0:
        return "no commit (not a git checkout)"
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{changed}"


# The page

def table(figure, left, top, widths, rows, size=9):
    """Rows of text from (left, top) in figure fractions, the first row bold with a rule under it."""
    step = size / 72 / figure.get_figheight() * 1.55
    for index, row in enumerate(rows):
        x = left
        for width, text in zip(widths, row):
            figure.text(x, top - index * step, text, fontsize=size, va="top",
                        fontweight="bold" if index == 0 else "normal")
            x += width
    rule = top - step * 0.85
    figure.add_artist(Line2D([left, left + sum(widths)], [rule, rule], transform=figure.transFigure,
                             color="black", linewidth=0.6))
    return top - len(rows) * step


def plot(figure, box, figures):
    """Delay against load of the worst arc at tt and ss."""
    axes = figure.add_axes(box)
    for corner, colour in (("tt", "tab:blue"), ("ss", "tab:red")):
        curves = figures[corner]
        for edge, style in (("rise", "-"), ("fall", "--")):
            axes.plot(curves["loads"], curves[edge], style, color=colour, marker="o", markersize=3,
                      label=f"{corner} cell_{edge}, {curves['slew']:.4g} ns")

    # Plain tick labels, because the default log labels are mathtext in a font that is not a core font.
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Load (fF)")
    axes.set_ylabel("Delay (ps)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")


def page(name, cell, size, sites, figures, pins, hd_cell, compared, png, sources, run, target):
    figure = Figure(figsize=(8.27, 11.69))
    left, middle, right = 0.07, 0.56, 0.93

    # Name and function
    figure.text(left, 0.96, name, fontsize=20, fontweight="bold", va="top")
    figure.text(right, 0.96, f"atpex7t, SKY130, {size[1]:g} um row", fontsize=9, va="top", ha="right")
    figure.text(left, 0.925, "    ".join(f"{pin} = {text}" for pin, text in cell.functions.items()),
                fontsize=12, va="top")

    # Layout picture
    axes = figure.add_axes([left, 0.76, right - left, 0.14])
    axes.imshow(imread(png), interpolation="none")
    axes.set_axis_off()

    # Pins
    figure.text(left, 0.745, "Pins", fontsize=11, fontweight="bold", va="top")
    rows = [("Pin", "Direction", "Function", "Capacitance (fF)")]
    for pin, direction in cell.pins.items():
        if direction == "output":
            rows.append((pin, "output", cell.functions[pin], ""))
        else:
            rows.append((pin, "input", "pass input" if pin in cell.passes else "", significant(pins[pin])))
    pins_bottom = table(figure, left, 0.72, [0.06, 0.09, 0.13, 0.14], rows)
    notes = []
    if cell.passes:
        notes.append("A pass input enters on a diffusion.")
    if cell.legal:
        notes.append(f"Legal input states are {cell.legal}.")
    if notes:
        figure.text(left, pins_bottom, "\n".join(notes), fontsize=7.5, va="top")
        pins_bottom -= 0.015 * len(notes)

    # Size, leakage and energy
    tt, ss = figures["tt"], figures["ss"]
    figure.text(middle, 0.745, "Size and power", fontsize=11, fontweight="bold", va="top")
    rows = [("Figure", "tt", "ss"),
            ("Width (sites)", str(sites), ""),
            ("Area (um2)", f"{size[0] * size[1]:.6g}", ""),
            ("Leakage (pW)", significant(tt["leakage"]), significant(ss["leakage"])),
            ("Switching energy (fJ)", *(significant(corner["energy"]) if corner["energy"] is not None else "none"
                                        for corner in (tt, ss)))]
    power_bottom = table(figure, middle, 0.72, [0.21, 0.08, 0.08], rows)
    figure.text(middle, power_bottom, "Switching energy is the internal energy of one rise and\n"
                f"one fall of the worst arc's input at {SLEW_NS:g} ns and {LOAD_FF:g} fF, over every\n"
                "output that it moves, without the loads' C V2. Leakage is\n"
                "the mean over the legal input states.", fontsize=7.5, va="top")
    power_bottom -= 0.06

    # Delay against load
    top = min(pins_bottom, power_bottom) - 0.02
    figure.text(left, top, "Delay against load", fontsize=11, fontweight="bold", va="top")
    if tt["arc"] is None:
        figure.text(left, top - 0.022, "The outputs are constant, so the cell has no timing arc.", fontsize=9,
                    va="top")
    elif tt["arc"] == ss["arc"]:
        arc = f"The worst arc is {tt['arc']}"
    else:
        arc = f"The worst arc is {tt['arc']} at tt and {ss['arc']} at ss"
    if tt["arc"] is not None:
        figure.text(left, top - 0.022, f"{arc}, at the table slew nearest {SLEW_NS:g} ns.", fontsize=9, va="top")
        plot(figure, [left + 0.05, 0.30, right - left - 0.05, top - 0.06 - 0.30], figures)

    # Comparison with sky130_fd_sc_hd
    against = hd_cell if hd_cell.startswith("sky130_fd_sc_hd") else f"sky130_fd_sc_hd {hd_cell}"
    figure.text(left, 0.235, f"Against {against}", fontsize=11, fontweight="bold", va="top")
    figure.text(left, 0.213, f"Ratios of our figure over hd's at tt, {SLEW_NS:g} ns and {LOAD_FF:g} fF,"
                " with the misses that the comparison study marks.", fontsize=9, va="top")
    rows = [("Figure", "Ratio", "Miss")]
    rows += [(label, f"{row['ratio']:#.3g}", "miss" if row["miss"] == "yes" else "") for label, row in compared]
    table(figure, left, 0.19, [0.2, 0.1, 0.08], rows)

    # The run that made the page
    figure.text(left, 0.05, f"Made by {GENERATOR} at {run} from\n" + ", ".join(sources) + ".",
                fontsize=7, va="bottom")

    metadata = {"Title": f"{name} datasheet", "Creator": GENERATOR, "Subject": run, "CreationDate": None}
    figure.savefig(target, metadata=metadata)


def datasheet(name, table_cells, comparison_rows, arguments):
    """Write build/datasheets/NAME.pdf, after its PNG."""
    if name not in table_cells:
        raise DatasheetError(f"{name} is not in the cell table")
    cell = table_cells[name]
    if not cell.pins:
        raise DatasheetError(f"{name} has no pins, so it gets no datasheet")
    corners, _ = config.load(arguments.config)
    if "tt" not in corners:
        raise DatasheetError(f"{arguments.config} names no tt corner")
    moving = [pin for pin, direction in cell.pins.items()
              if direction == "output" and cell.functions[pin] not in ("0", "1")]
    hd_cell, compared = comparison(comparison_rows, name, arguments.comparison, len(moving), corners["tt"].vdd)

    libraries = {}
    for corner in CORNERS:
        if corner not in corners:
            raise DatasheetError(f"{arguments.config} names no {corner} corner")
        libraries[corner] = corners[corner].liberty
    loaded = {corner: read_library(path) for corner, path in libraries.items()}
    figures = {corner: corner_figures(name, library) for corner, library in loaded.items()}
    pins = capacitances(name, loaded["tt"])

    lef = os.path.join(arguments.lef, f"{name}.lef")
    width, height = lef_size(lef)
    site_width, site_height = lef_size(os.path.join(arguments.lef, "atpex7t_site.lef"))
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6 or not math.isclose(height, site_height):
        raise DatasheetError(f"{lef}: {width:g} by {height:g} um is not a whole number of"
                             f" {site_width:g} by {site_height:g} um sites")

    os.makedirs(arguments.out, exist_ok=True)
    gds = os.path.join(arguments.gds, f"{name}.gds")
    png = os.path.join(arguments.out, f"{name}.png")
    picture(gds, png, width, height)
    target = os.path.join(arguments.out, f"{name}.pdf")
    sources = [CELL_TABLE] + list(libraries.values()) + [lef, gds, arguments.comparison]
    page(name, cell, (width, height), round(sites), figures, pins, hd_cell, compared, png, sources, commit(), target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one-page PDF datasheets of the logic cells.")
    parser.add_argument("cells", nargs="*", help="cells to write, every cell with pins when none is named")
    parser.add_argument("--comparison", default="build/hd_comparison/comparison.csv")
    parser.add_argument("--out", default="build/datasheets")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--lef", default="lef", help="folder of the cell and site LEFs")
    parser.add_argument("--config", default="signoff/atpex7t.toml",
                        help="sign-off configuration naming the Liberty files")
    arguments = parser.parse_args(argv)

    try:
        table_cells = load_table(CELL_TABLE)
        rows = read_comparison(arguments.comparison)
        names = arguments.cells or [name for name, cell in table_cells.items() if cell.pins]
        for name in names:
            print(f"datasheet: wrote {datasheet(name, table_cells, rows, arguments)}")
    except (DatasheetError, CellError, ConfigError, LibertyError, TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
