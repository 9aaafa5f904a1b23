"""Edges that follow the opposite edge of the same input, against the Liberty tables.

The characteriser times each arc's first edge from an operating point, and a
cell whose inner nodes keep charge from earlier edges is faster or slower
after a recent edge than its tables say.  A history point times an edge
some nanoseconds to a microsecond after the opposite edge and compares it
with the table at the same input slew and load, by the bar that the
specification sets for Liberty against ngspice.
"""

import math

from . import liberty
from .logic import flip
from .tables import Table

# A Liberty delay or transition against ngspice: within this share of the
# table's value, or within ERROR_NS where that is more.
ERROR = 0.05
ERROR_NS = 0.002


class HistoryError(Exception):
    pass


def allowed(table):
    """How far a simulated figure may lie from a table value of `table` ns."""
    if not isinstance(table, (int, float)) or not math.isfinite(table) or table <= 0:
        raise HistoryError(f"a table value of {table!r} ns is not a time")
    return max(ERROR * table, ERROR_NS)


def error(measured, table):
    """The simulated figure's distance from the table, as a share of the table value."""
    allowed(table)
    if not isinstance(measured, (int, float)) or not math.isfinite(measured) or measured <= 0:
        raise HistoryError(f"a simulated value of {measured!r} ns is not a time")
    return (measured - table) / table


def within(measured, table):
    """True when the simulated figure meets the bar against the table."""
    error(measured, table)
    return abs(measured - table) <= allowed(table) + 1e-12


def worst(points):
    """The point whose figure lies furthest from its table, as a share; the first of equals.

    Each point is a dict with `measured` and `table` in ns.
    """
    if not points:
        raise HistoryError("no history point to judge")
    return max(points, key=lambda point: abs(error(point["measured"], point["table"])))


def table(library, cell, arc, key):
    """The table `key` (cell_rise, fall_transition, ...) of `arc` in a library read by liberty.read."""
    try:
        pin = library.one("cell", cell).one("pin", arc.output)
        found = [group for group in pin.find("timing")
                 if group.attributes.get("related_pin") == arc.pin
                 and group.attributes.get("timing_sense") == arc.sense]
        if len(found) != 1:
            raise HistoryError(f"{cell} pin {arc.output} holds {len(found)} timing groups of {arc.name()}, not one")
        group = found[0].one(key)
        template = library.one("lu_table_template", group.arguments[0]) if group.arguments else None
        return Table(*liberty.table(group, template))
    except liberty.LibertyError as problem:
        raise HistoryError(str(problem)) from None


def edge_keys(arc, edge):
    """The delay and transition tables of `arc` that an input edge ("up" or "down") gives."""
    rising = (arc.sense == "positive_unate") == (edge == "up")
    kind = "rise" if rising else "fall"
    return f"cell_{kind}", f"{kind}_transition"


def point(session, bench, library, arc, state, slew, load, wait, where):
    """Time `arc`'s edge out of `state`, `wait` ns after the opposite edge, beside its tables.

    `state` holds every input, `arc.pin` at its level before the timed edge;
    every output takes `load`.  Returns one dict for the delay and one for the
    transition, each with the simulated and the table figure, ns.
    """
    if flip(state, (arc.pin,) + tuple(arc.partners)) == state:
        raise HistoryError(f"{where}: the edge moves no input")
    edge = "down" if state[arc.pin] else "up"
    loads = {output: load for output in bench.cell.outputs()}
    timed = bench.history(session, arc.pin, arc.partners, state, slew, loads, wait, where, [arc])
    figures = timed["outputs"][arc.output]
    delay_key, transition_key = edge_keys(arc, edge)
    return [{"figure": key, "measured": figures[name],
             "table": table(library, bench.cell.name, arc, key).lookup(slew, load)}
            for key, name in ((delay_key, "delay"), (transition_key, "transition"))]
