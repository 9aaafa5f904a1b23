"""TAP positions of a placed block against the template's staggered pattern.

OpenROAD's tapcell, given the template's pitch P, puts a TAP every 2P in
each inner row, from P in the even rows and from 2P in the odd rows, and one
every P from P in the first and last rows.  This check works those positions
out from the pitch and compares them with the block's DEF, row by row.

    python3 block/taps.py BLOCK.def
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;")
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\b(.*)$")
PLACEMENT = re.compile(r"\+\s+(?:FIXED|PLACED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)")


class TapError(Exception):
    pass


def template(names):
    """Values of the row template, read through Tcl."""
    script = f"source {{{ROOT}/tech/template.tcl}}; set T [template::table]; " + \
        "; ".join(f"puts [dict get $T {name}]" for name in names)
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise TapError(f"cannot read the template: {result.stderr.strip()}")
    return [int(value) for value in result.stdout.split()]


def expected(rows, sites, pitch, width):
    """Site offsets of the TAPs in each of `rows` rows of `sites` sites."""
    positions = []
    for row in range(rows):
        if row in (0, rows - 1):
            first, step = pitch, pitch
        else:
            first, step = (pitch if row % 2 == 0 else 2 * pitch), 2 * pitch
        positions.append(list(range(first, sites - width + 1, step)))
    return positions


def read(path, master="TAP"):
    """Rows (y, x, sites, step) from the bottom up, and the placed `master` cells as (x, y)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TapError(f"no DEF {path}") from None
    rows, taps, inside = [], [], False
    for line in lines:
        match = ROW.match(line)
        if match:
            rows.append((int(match.group(4)), int(match.group(3)), int(match.group(5)), int(match.group(6))))
            continue
        if line.startswith("COMPONENTS"):
            inside = True
        elif line.startswith("END COMPONENTS"):
            inside = False
        elif inside:
            component = COMPONENT.match(line)
            if component and component.group(2) == master:
                place = PLACEMENT.search(component.group(3))
                if not place:
                    raise TapError(f"{path}: {master} {component.group(1)} has no placement")
                taps.append((int(place.group(1)), int(place.group(2))))
    if not rows:
        raise TapError(f"{path} has no ROW")
    return sorted(rows), taps


def check(path, pitch, width):
    """Mismatches between the DEF's TAPs and the pattern, one line a row."""
    rows, taps = read(path)
    widths = {row[2] for row in rows}
    if len(widths) != 1:
        raise TapError(f"{path}: rows of {sorted(widths)} sites; the pattern needs rows of one width")
    by_row = {y: [] for y, _, _, _ in rows}
    for x, y in taps:
        if y not in by_row:
            raise TapError(f"{path}: a TAP at ({x}, {y}) lies on no row")
        by_row[y].append(x)
    problems = []
    for index, ((y, origin, sites, step), want) in enumerate(zip(rows, expected(len(rows), widths.pop(), pitch, width))):
        found = sorted((x - origin) / step for x in by_row[y])
        if found != want:
            problems.append(f"row {index} at y {y}: TAPs at sites {[round(value, 2) for value in found]}, expected {want}")
    return problems


def main(argv):
    if len(argv) != 2:
        print("usage: python3 block/taps.py BLOCK.def", file=sys.stderr)
        return 2
    try:
        pitch, width = template(["tap_pitch_sites", "tap_sites"])
        problems = check(argv[1], pitch, width)
    except TapError as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for line in problems:
        print(f"taps: {line}")
    print(f"taps: {'FAIL' if problems else 'pass'} {argv[1]} against a pitch of {pitch} sites")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
