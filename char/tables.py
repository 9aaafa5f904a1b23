"""Lookup tables of input slew by load: checks, interpolation and worst cases."""

import numpy


class TableError(Exception):
    pass


class Table:
    """values[i][j] at input slew slews[i] and load loads[j]."""

    def __init__(self, slews, loads, values):
        self.slews = numpy.asarray(slews, dtype=float)
        self.loads = numpy.asarray(loads, dtype=float)
        self.values = numpy.asarray(values, dtype=float)
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise TableError(f"a table of {self.values.shape} values on a {len(self.slews)} by {len(self.loads)} grid")
        for name, axis in (("slew", self.slews), ("load", self.loads)):
            if numpy.any(numpy.diff(axis) <= 0):
                raise TableError(f"the {name} index does not rise: {list(axis)}")

    def lookup(self, slew, load):
        """Bilinear value inside the grid; a point outside it is refused."""
        for name, value, axis in (("slew", slew, self.slews), ("load", load, self.loads)):
            if not axis[0] <= value <= axis[-1]:
                raise TableError(f"{name} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
        i = min(int(numpy.searchsorted(self.slews, slew, side="right")) - 1, len(self.slews) - 2)
        j = min(int(numpy.searchsorted(self.loads, load, side="right")) - 1, len(self.loads) - 2)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        corners = self.values[i:i + 2, j:j + 2]
        return float((1 - u) * ((1 - v) * corners[0, 0] + v * corners[0, 1])
                     + u * ((1 - v) * corners[1, 0] + v * corners[1, 1]))


def check_load(table, what):
    """A delay or slew table must grow with load; the first fall stops us."""
    for i, row in enumerate(table.values):
        for j in range(len(row) - 1):
            if row[j + 1] < row[j]:
                raise TableError(
                    f"{what}: falls with load at slew {table.slews[i]:g} ns from load {table.loads[j]:g} pF"
                    f" ({row[j]:g}) to {table.loads[j + 1]:g} pF ({row[j + 1]:g})")


def reversals(table):
    """Places where a value falls as input slew grows: (slew, next slew, load, value, next value)."""
    found = []
    for i in range(len(table.slews) - 1):
        for j, load in enumerate(table.loads):
            if table.values[i + 1, j] < table.values[i, j]:
                found.append((float(table.slews[i]), float(table.slews[i + 1]), float(load),
                              float(table.values[i, j]), float(table.values[i + 1, j])))
    return found


def worst(tables):
    """The greatest value at each point over several side states."""
    if not tables:
        raise TableError("no table to take the worst of")
    first = tables[0]
    for table in tables[1:]:
        if not (numpy.array_equal(table.slews, first.slews) and numpy.array_equal(table.loads, first.loads)):
            raise TableError("side-state tables are on different grids")
    return Table(first.slews, first.loads, numpy.max([table.values for table in tables], axis=0))


def geometric(low, high, points):
    """`points` values from low to high, evenly spaced on a log scale, four digits each."""
    values = numpy.geomspace(low, high, points)
    return [float(f"{value:.4g}") for value in values]
