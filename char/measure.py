"""Characterise the cells of one corner in one ngspice session.

Each cell's deck is sourced, its leakage states, pin capacitances and arcs
are measured with `alter`, `op`, `tran` and `meas`, and the circuit is
removed before the next cell.  The first cell with an arc sizes the grid of
input slew and load for the whole corner.  Figures are kept in ns, pF, pJ
and nW, the Liberty units.
"""

import math
import os
import time

from . import config
from .cells import read_netlist
from .logic import flip, levels, when
from .ngspice import SimulationError
from .tables import Table, TableError, check_load, geometric, reversals, worst

# Probe loads for sizing the grid, pF, and the first input slew tried, ns.
PROBE_LOADS = (0.01, 0.04)
PROBE_SLEW = 0.01

# An output is settled within this share of the supply of its rail.
SETTLED = 0.001

# Tries with a four times longer wait before a point is given up.
SETTLE_TRIES = 4

# Least wait after an edge before the next, ns.  DCVSLSUM_1's inner nodes
# reach their full level through the pfets of its transmission gates up to
# about 3 ns after an edge at ss, later than its outputs settle, and an edge
# that comes sooner differs from one after a long wait.
SETTLE_LEAST = 5.0

# The tables of an arc
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def round_down(value, digits=2):
    """`value` cut to `digits` significant digits, never rounded up."""
    if value <= 0:
        raise ValueError(f"cannot round {value:g} to significant digits")
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale + 1e-9) * scale


def size_grid(transition, tries=10):
    """Slew and load indexes from the first cell's output transitions.

    `transition(slew, load)` gives the slower table transition of the first
    cell's two output edges, ns.  The largest load is the one at which it
    reaches MAX_TRANSITION from an input at MAX_TRANSITION, the smallest is
    LOAD_RANGE times less, and the smallest slew is the first cell's faster
    edge at the smallest load.
    """
    top = config.MAX_TRANSITION
    low, high = PROBE_LOADS
    t_low, t_high = transition(top, low)[1], transition(top, high)[1]
    if t_high <= t_low:
        raise TableError(f"the first cell's transition does not grow from {low} to {high} pF")
    load = round_down(low + (top - t_low) * (high - low) / (t_high - t_low))
    for _ in range(tries):
        if transition(top, load)[1] <= top:
            break
        load = round_down(load - 10 ** (math.floor(math.log10(load)) - 1))
    else:
        raise TableError(f"no load under {load:g} pF keeps the first cell within {top} ns")
    smallest = round_down(load / config.LOAD_RANGE)
    slew = round_down(transition(PROBE_SLEW, smallest)[0])
    return geometric(slew, top, config.GRID_POINTS), geometric(smallest, load, config.GRID_POINTS)


class Bench:
    """One cell's deck and the ngspice commands that measure it."""

    def __init__(self, cell, corner, options, netlist, folder):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.logic = cell.logic()
        self.deck = os.path.join(folder, f"{cell.name}.sp")
        has_devices = read_netlist(cell, netlist)
        lines = [f"* {cell.name} at {corner.name}, written by the characteriser"]
        if has_devices:
            lines += config.model_section(corner.process)
        lines += [f'.include "{os.path.abspath(netlist)}"',
                  f".options {options} {config.TRANSIENT_OPTIONS}",
                  f".temp {corner.temp:g}"]
        for port in cell.supplies():
            level = self.vdd if config.SUPPLIES[port] == "vdd" else 0
            lines.append(f"vs_{port} {port} 0 {level:g}")
        for pin in cell.inputs():
            lines.append(f"vp_{pin} {pin} 0 pwl(0 0 1 0)")
        for pin in cell.outputs():
            lines.append(f"cl_{pin} {pin} 0 1e-15")
        lines += [f"xdut {' '.join(cell.ports)} {cell.name}", ".end", ""]
        with open(self.deck, "w") as handle:
            handle.write("\n".join(lines))

    def level(self, bit):
        return self.vdd if bit else 0.0

    def hold(self, state):
        return [f"alter @vp_{pin}[pwl] = [ 0 {self.level(bit):g} 1 {self.level(bit):g} ]"
                for pin, bit in state.items()]

    def power(self, held=None):
        """A `let` of the power that the supplies and the inputs `held` high give, W.

        A source that holds an input high pays for what a pass input draws,
        which no other cell's figure carries, so it counts as a supply does.
        """
        terms = [f"{self.vdd:g}*i(vs_{port})" for port in self.cell.supplies()
                 if config.SUPPLIES[port] == "vdd"]
        terms += [f"{self.vdd:g}*i(vp_{pin})" for pin, bit in sorted((held or {}).items()) if bit]
        return f"let supply = -({' + '.join(terms) or '0'})"

    def leakage(self, session):
        """Power from every source at an operating point, for each legal state, nW."""
        figures = []
        for state in self.logic.states():
            where = f"{self.cell.name} leakage {when(state) or 'with no input'}"
            sources = [f"{self.vdd if config.SUPPLIES[port] == 'vdd' else 0:g}*i(vs_{port})"
                       for port in self.cell.supplies()]
            sources += [f"{self.level(bit):g}*i(vp_{pin})" for pin, bit in state.items()]
            commands = ["destroy all"] + self.hold(state) + ["op", f"let total = -({' + '.join(sources) or '0'})",
                                           "echo value leak = $&total"]
            outputs = self.logic.outputs(state)
            for pin in outputs:
                commands += [f"let level = v({pin})", f"echo value out_{pin} = $&level"]
            values = session.batch(commands, ["leak"] + [f"out_{pin}" for pin in outputs], where)
            for pin, bit in outputs.items():
                if abs(values[f"out_{pin}"] - self.level(bit)) > 0.1 * self.vdd:
                    raise SimulationError(f"{where}: {pin} sits at {values[f'out_{pin}']:g} V, not {bit}")
            figures.append({"state": state, "power": values["leak"] * 1e9})
        return figures

    def ramps(self, pin, levels, slew, times):
        """`pin` from the first of `levels`, ramping to each next one at each of `times`, ns."""
        points = [(0, levels[0])]
        for time, level in zip(times, levels[1:]):
            points += [(time, points[-1][1]), (time + slew, level)]
        values = " ".join(f"{time * 1e-9:.9g} {self.level(level):g}" for time, level in points)
        return f"alter @vp_{pin}[pwl] = [ {values} ]"

    def edges(self, session, pin, partners, state, slew, loads, settle, where, arcs=()):
        """Drive `pin` up from `state`, and down from the state after it, and measure both edges.

        Both edges run in one transient, the second after the outputs have
        settled from the first and at least SETTLE_LEAST after it.  Returns
        for each edge (up, down) the input's charge and the energy of the
        supplies and the held inputs less leakage, and under "outputs" the
        delay and transition of the output of each of `arcs`, all of which
        `pin` drives.
        """
        moving = (pin,) + tuple(partners)
        run = [("up", state), ("down", flip(state, moving))]
        windows = self.transient(session, moving, run, slew, loads, max(settle, SETTLE_LEAST), where)
        commands, names = [f"echo point {where}"], []
        for edge, (begin, end) in windows.items():
            commands += [
                f"meas tran q_{edge} integ i(vp_{pin}) from={begin:.9g}n to={end:.9g}n",
                f"meas tran i_{edge} find i(vp_{pin}) at={end:.9g}n",
                f"meas tran e_{edge} integ supply from={begin:.9g}n to={end:.9g}n",
                f"meas tran p_{edge} find supply at={end:.9g}n"]
            names += [f"q_{edge}", f"i_{edge}", f"e_{edge}", f"p_{edge}"]
            for arc in arcs:
                commands += self.timing(arc, edge, begin)
                names += [f"d_{edge}_{arc.output}", f"s_{edge}_{arc.output}"]
        commands += [f"echo value {name} = ${'&'}{name}" for name in names]
        values = session.batch(commands, names, where)
        return {edge: self.figures(values, arcs, loads, edge, end - begin) for edge, (begin, end) in windows.items()}

    def history(self, session, pin, partners, state, slew, loads, wait, where, arcs, tries=1):
        """Time the edge of `pin` out of `state`, `wait` ns after the opposite edge that led into it.

        The transient starts at the operating point of the state before the
        opposite edge, and the outputs must have settled from that edge by the
        time the timed edge starts; with more than one try the wait grows four
        times at each until they have.  With no wait the edge starts from the
        operating point of `state`, as the characteriser's first edge does.
        Returns the wait and, for the output of each of `arcs`, the delay and
        transition, ns.
        """
        moving = (pin,) + tuple(partners)
        timed = "down" if state[pin] else "up"
        opposite = "up" if timed == "down" else "down"
        if wait is None:
            run = [(timed, state)]
            wait = first_guess(slew, max(loads.values()))
        else:
            run = [(opposite, flip(state, moving)), (timed, state)]
        windows = self.transient(session, moving, run, slew, loads, wait, where, tries)
        begin, end = windows[timed]
        commands, names = [f"echo point {where}"], []
        for arc in arcs:
            commands += self.timing(arc, timed, begin)
            names += [f"d_{timed}_{arc.output}", f"s_{timed}_{arc.output}"]
        commands += [f"echo value {name} = ${'&'}{name}" for name in names]
        values = session.batch(commands, names, where)
        outputs = {arc.output: {"delay": values[f"d_{timed}_{arc.output}"] * 1e9,
                                "transition": values[f"s_{timed}_{arc.output}"] * 1e9 / config.SLEW_DERATE}
                   for arc in arcs}
        return {"wait": end - begin - slew if len(run) > 1 else None, "outputs": outputs}

    def transient(self, session, moving, run, slew, loads, settle, where, tries=SETTLE_TRIES):
        """Run the edges of `run`, each (edge, state before it), with waits growing until the outputs settle.

        Gives each edge's window from its start to its end, ns.  With one try
        the wait stays as given, and outputs that have not settled stop us.
        """
        first = 0.02 + 0.1 * slew
        for _ in range(tries):
            step, limit = time_steps(slew, settle)
            starts = [first + index * (slew + settle) for index in range(len(run))]
            stop = starts[-1] + slew + settle
            before = run[0][1]
            # Each transient's vectors stay in the session until destroyed,
            # and thousands of them slow every later transient down.
            commands = [f"echo point {where}", "destroy all"] + self.hold(before)
            for pin in moving:
                levels = [before[pin]] + [1 - state[pin] for _, state in run]
                commands.append(self.ramps(pin, levels, slew, starts))
            for output, load in loads.items():
                commands.append(f"alter cl_{output} = {load * 1e-12:.6g}")
            held = {pin: bit for pin, bit in before.items() if pin not in moving}
            commands += [f"tran {step:.4g}n {stop + step:.9g}n 0 {limit:.4g}n", self.power(held)]
            checks = []
            for (edge, state), start in zip(run, starts):
                end = start + slew + settle
                levels = self.logic.outputs(flip(state, moving))
                for output in loads:
                    name = f"v_{edge}_{output}"
                    commands.append(f"meas tran {name} find v({output}) at={end:.9g}n")
                    checks.append((name, self.level(levels[output])))
            commands += [f"echo value {name} = ${'&'}{name}" for name, _ in checks]
            values = session.batch(commands, [name for name, _ in checks], where)
            if all(abs(values[name] - level) <= SETTLED * self.vdd for name, level in checks):
                return {edge: (start, start + slew + settle) for (edge, _), start in zip(run, starts)}
            settle *= 4
        raise SimulationError(f"{where}: the outputs had not settled after {settle / 4:g} ns")

    def timing(self, arc, edge, begin):
        half, lower, upper = (self.vdd * config.DELAY_THRESHOLD, self.vdd * config.SLEW_LOWER,
                              self.vdd * config.SLEW_UPPER)
        input_edge = "rise" if edge == "up" else "fall"
        rising = (arc.sense == "positive_unate") == (edge == "up")
        direction = "rise" if rising else "fall"
        first, last = (lower, upper) if rising else (upper, lower)
        return [
            f"meas tran d_{edge}_{arc.output} trig v({arc.pin}) val={half:g} {input_edge}=1 td={begin:.9g}n"
            f" targ v({arc.output}) val={half:g} {direction}=1 td={begin:.9g}n",
            f"meas tran s_{edge}_{arc.output} trig v({arc.output}) val={first:g} {direction}=1 td={begin:.9g}n"
            f" targ v({arc.output}) val={last:g} {direction}=1 td={begin:.9g}n"]

    def figures(self, values, arcs, loads, edge, window):
        """Charge in pC, energy in pJ, times in ns, of one edge's transient of `window` ns.

        The energy leaves out the C VDD squared of each of the arcs' outputs
        that rises on this edge, since the supply charges that load.
        """
        seconds = window * 1e-9
        charge = -(values[f"q_{edge}"] - values[f"i_{edge}"] * seconds)
        energy = values[f"e_{edge}"] - values[f"p_{edge}"] * seconds
        result = {"charge": charge * 1e12, "energy": energy * 1e12, "outputs": {}}
        for arc in arcs:
            rising = (arc.sense == "positive_unate") == (edge == "up")
            if rising:
                result["energy"] -= loads[arc.output] * 1e-12 * self.vdd ** 2 * 1e12
            result["outputs"][arc.output] = {
                "rising": rising,
                "delay": values[f"d_{edge}_{arc.output}"] * 1e9,
                "transition": values[f"s_{edge}_{arc.output}"] * 1e9 / config.SLEW_DERATE}
        return result


def time_steps(slew, settle):
    """Print step and largest time step of a transient with a wait of `settle`, ns.

    Within these, the tight truncation error of TRANSIENT_OPTIONS sets the
    step, so that it follows an output edge much faster than its input.
    """
    return slew / 10, max(slew / 10, settle / 100)


def arc_point(cell, arc, state, slew, load):
    """The text that names one grid point of an arc, in messages and in the session's echo."""
    return f"{cell.name} {arc.name()} from {levels(state)} slew {slew:g} ns load {load:g} pF"


def capacitance_point(cell, pin, state):
    """The text that names one capacitance point of an input."""
    return f"{cell.name} capacitance {pin} from {levels(state)}"


def input_power_point(cell, pin, state, slew):
    """The text that names one input power point."""
    return f"{cell.name} input power {pin} from {levels(state)} slew {slew:g} ns"


def first_guess(slew, load):
    """A wait long enough for most edges before any point of a table is known, ns."""
    return 0.2 + 2 * slew + 40 * load


class Characteriser:
    """Measure cells of one corner in one session."""

    def __init__(self, session, corner, options, folder, netlists):
        self.session = session
        self.corner = corner
        self.options = options
        self.folder = folder
        self.netlists = netlists
        self.slews = None
        self.loads = None

    def cell(self, cell):
        started = time.monotonic()
        bench = Bench(cell, self.corner, self.options, os.path.join(self.netlists, f"{cell.name}.spice"),
                      self.folder)
        self.session.batch([f"source {os.path.basename(bench.deck)}"], [], f"{cell.name} source")
        try:
            result = {"leakage": bench.leakage(self.session), "pins": {}, "arcs": [], "power": [],
                      "max_capacitance": {}, "reversals": []}
            arcs = bench.logic.arcs()
            if arcs and self.slews is None:
                self.size(bench, arcs[0])
            if cell.inputs():
                result["pins"] = self.capacitance(bench)
            self.arcs(bench, arcs, result)
            result["input_power"] = self.input_power(bench)
        finally:
            self.session.batch(["remcirc"], [], f"{cell.name} remove")
        result["seconds"] = round(time.monotonic() - started, 1)
        return result

    def loads_with(self, bench, outputs, load):
        """Every output at the smallest load but `outputs`, which take `load`."""
        return {name: (load if name in outputs else self.loads[0] if self.loads else load)
                for name in bench.cell.outputs()}

    def size(self, bench, arc):
        state = arc.states[0]

        def transition(slew, load):
            where = f"{bench.cell.name} {arc.name()} grid sizing slew {slew:g} load {load:g}"
            figures = bench.edges(self.session, arc.pin, arc.partners, state, slew,
                                  self.loads_with(bench, [arc.output], load), first_guess(slew, load), where, [arc])
            edges = [figures[edge]["outputs"][arc.output]["transition"] for edge in ("up", "down")]
            return min(edges), max(edges)

        self.slews, self.loads = size_grid(transition)

    def capacitance(self, bench):
        """Rise and fall capacitance of each input, the greatest over its states, pF."""
        if self.slews is None:
            raise TableError(f"{bench.cell.name} comes before any cell with an arc has sized the grid")
        slew = self.slews[len(self.slews) // 2]
        load = self.loads[len(self.loads) // 2]
        pins = {}
        for pin in bench.cell.inputs():
            rise, fall = [], []
            for state in bench.logic.states():
                if state[pin] != 0:
                    continue
                partners = bench.logic.partners(pin, state)
                where = capacitance_point(bench.cell, pin, state)
                outputs = {name: load for name in bench.cell.outputs()}
                figures = bench.edges(self.session, pin, partners, state, slew, outputs,
                                      first_guess(slew, load), where)
                rise.append(figures["up"]["charge"] / bench.vdd)
                fall.append(-figures["down"]["charge"] / bench.vdd)
            pins[pin] = {"rise_capacitance": max(rise), "fall_capacitance": max(fall)}
        return pins

    def input_power(self, bench):
        """Energy of each input toggling from each state that moves no output, along the slew axis, pJ.

        The outputs keep the smallest load, since no output moves.
        """
        figures = []
        if not bench.cell.inputs():
            return figures
        if self.slews is None:
            raise TableError(f"{bench.cell.name} comes before any cell with an arc has sized the grid")
        loads = {name: self.loads[0] for name in bench.cell.outputs()}
        for pin in bench.cell.inputs():
            for state in bench.logic.quiet(pin):
                partners = bench.logic.partners(pin, state)
                side = {other: level for other, level in state.items() if other != pin and other not in partners}
                entry = {"pin": pin, "when": when(side), "rise_power": [], "fall_power": []}
                for slew in self.slews:
                    where = input_power_point(bench.cell, pin, state, slew)
                    edges = bench.edges(self.session, pin, partners, state, slew, loads,
                                        first_guess(slew, self.loads[0]), where)
                    entry["rise_power"].append(edges["up"]["energy"])
                    entry["fall_power"].append(edges["down"]["energy"])
                figures.append(entry)
        return figures

    def arcs(self, bench, arcs, result):
        """Delay, transition and energy tables of every arc.

        Arcs of one input from the same side states are the same edges seen at
        different outputs, so they share each transient, with every one of
        their outputs at the grid load, and each takes an equal share of an
        edge's energy, which OpenSTA would otherwise count once for each
        output.  A dual-rail partner's arcs are the same edges again from the
        other rail, so their tables are copied.
        """
        energy = {}
        measured = {}
        groups = {}
        for arc in arcs:
            groups.setdefault((arc.pin, tuple(arc.partners), tuple(when(state) for state in arc.states)), []).append(arc)
        for group in groups.values():
            sources = [self.partner(arc, measured) for arc in group]
            if all(sources):
                for arc, source in zip(group, sources):
                    self.copy_partner(arc, source, measured, energy, result)
                continue
            first = group[0]
            outputs = [arc.output for arc in group]
            values = {arc.output: [] for arc in group}
            for state in first.states:
                grids = {arc.output: {key: [[0.0] * len(self.loads) for _ in self.slews] for key in TABLES}
                         for arc in group}
                row_start = None
                for i, slew in enumerate(self.slews):
                    settle = None
                    for j, load in enumerate(self.loads):
                        where = arc_point(bench.cell, first, state, slew, load)
                        if settle is not None:
                            wait = settle * load / self.loads[j - 1]
                        else:
                            wait = max(first_guess(slew, load), row_start or 0.0)
                        figures = bench.edges(self.session, first.pin, first.partners, state, slew,
                                              self.loads_with(bench, outputs, load), wait, where, group)
                        settle = max(output["delay"] + 4 * output["transition"]
                                     for edge in figures.values() for output in edge["outputs"].values())
                        if j == 0:
                            row_start = settle
                        for edge in figures.values():
                            for arc in group:
                                output = edge["outputs"][arc.output]
                                kind = "rise" if output["rising"] else "fall"
                                grids[arc.output][f"cell_{kind}"][i][j] = output["delay"]
                                grids[arc.output][f"{kind}_transition"][i][j] = output["transition"]
                                energy.setdefault((arc.pin, arc.output, kind), {}).setdefault(
                                    (i, j), []).append(edge["energy"] / len(group))
                for arc in group:
                    values[arc.output].append(grids[arc.output])
            for arc in group:
                entry = self.entry(bench, arc, values[arc.output], result)
                measured[self.events(arc)] = (arc, entry)

        for (pin, output) in sorted({(pin, output) for pin, output, _ in energy}):
            power = {"pin": pin, "output": output}
            for kind in ("rise", "fall"):
                points = energy[(pin, output, kind)]
                power[f"{kind}_power"] = [[sum(points[(i, j)]) / len(points[(i, j)]) for j in range(len(self.loads))]
                                          for i in range(len(self.slews))]
            result["power"].append(power)

    @staticmethod
    def events(arc):
        """What an arc's transients are: its output, the inputs that move and the states they move from."""
        moving = frozenset((arc.pin,) + tuple(arc.partners))
        return arc.output, moving, frozenset(when(state) for state in arc.states)

    def partner(self, arc, measured):
        """The measured arc of the pair's other rail whose edges are this arc's, or None."""
        if not arc.partners:
            return None
        moving = (arc.pin,) + tuple(arc.partners)
        return measured.get((arc.output, frozenset(moving),
                             frozenset(when(flip(state, moving)) for state in arc.states)))

    def copy_partner(self, arc, source, measured, energy, result):
        """Give `arc` the tables, energies and reversals of `source`, the partner's arc with its edges."""
        source_arc, source_entry = source
        entry = dict(source_entry, pin=arc.pin, sense=arc.sense, partners=list(arc.partners),
                     states=[when(state) for state in arc.states], mirror=source_arc.name())
        for (pin, output, kind), points in list(energy.items()):
            if (pin, output) == (source_arc.pin, source_arc.output):
                energy[(arc.pin, arc.output, kind)] = points
        result["reversals"] += [dict(record, arc=arc.name()) for record in result["reversals"]
                                if record["arc"] == source_arc.name()]
        result["arcs"].append(entry)
        measured[self.events(arc)] = (arc, entry)

    def entry(self, bench, arc, grids, result):
        """An arc's tables, each the slowest of its side states, with their checks."""
        entry = {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "partners": list(arc.partners),
                 "states": [when(state) for state in arc.states]}
        for key in TABLES:
            table = worst([Table(self.slews, self.loads, grid[key]) for grid in grids])
            what = f"{bench.cell.name} {arc.name()} {key}"
            check_load(table, what)
            for low, high, load, before, after in reversals(table):
                result["reversals"].append({"arc": arc.name(), "table": key, "slews": [low, high],
                                            "load": load, "values": [before, after]})
            entry[key] = table.values.tolist()
        result["arcs"].append(entry)
        output_rise = Table(self.slews, self.loads, entry["rise_transition"])
        limit = self.max_capacitance(output_rise, Table(self.slews, self.loads, entry["fall_transition"]))
        result["max_capacitance"][arc.output] = min(limit, result["max_capacitance"].get(arc.output, limit))
        return entry

    def max_capacitance(self, rise, fall):
        """The load at which the slower output edge reaches MAX_TRANSITION from the slowest input, pF."""
        slowest = self.slews[-1]
        previous = self.loads[0]
        for load in self.loads:
            if max(rise.lookup(slowest, load), fall.lookup(slowest, load)) > config.MAX_TRANSITION:
                low, high = previous, load
                t_low = max(rise.lookup(slowest, low), fall.lookup(slowest, low))
                t_high = max(rise.lookup(slowest, high), fall.lookup(slowest, high))
                if high == low or t_low > config.MAX_TRANSITION:
                    raise TableError(f"the output exceeds {config.MAX_TRANSITION} ns at the smallest load")
                return low + (config.MAX_TRANSITION - t_low) * (high - low) / (t_high - t_low)
            previous = load
        return self.loads[-1]


def reversal(cell, record):
    """A reversal record as text, and its fall in percent of the value at the faster slew."""
    try:
        arc, key, load = record["arc"], record["table"], float(record["load"])
        low, high = (float(value) for value in record["slews"])
        before, after = (float(value) for value in record["values"])
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{cell}: cannot read the reversal record {record!r}") from None
    if not after < before or before <= 0:
        raise TableError(f"{cell}: the reversal record {record!r} does not fall")
    fall = 100 * (before - after) / before
    return (f"{arc} {key} falls {fall:.3g} % from {before:.4g} to {after:.4g} ns between slews {low:g}"
            f" and {high:g} ns at load {load:g} pF"), fall


def cell_reversals(cell, figures):
    """A cell's reversals as (text, fall in percent); missing or garbled records stop us."""
    if "reversals" not in figures:
        raise TableError(f"{cell}: the results hold no reversal records")
    return [reversal(cell, record) for record in figures["reversals"]]


def reversal_summary(cell, found):
    """One line giving the count of a cell's reversals and the largest of them."""
    text, _ = max(found, key=lambda item: (item[1], item[0]))
    count = len(found)
    return f"{cell} has {count} slew reversal{'s' if count > 1 else ''}, the largest where {text}"


def run(session, cells, corner, options, folder, netlists, report=print):
    """Characterise `cells` in order; give the corner's results.

    The log takes one note for each cell with reversals, and reversals.txt in
    `folder` lists them all.
    """
    characteriser = Characteriser(session, corner, options, folder, netlists)
    results = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
               "cells": {}}
    listed = []
    for cell in cells.values():
        results["cells"][cell.name] = characteriser.cell(cell)
        figures = results["cells"][cell.name]
        report(f"time: characterise {corner.name} {cell.name} {figures['seconds']:.1f} s")
        found = cell_reversals(cell.name, figures)
        if found:
            report(f"note: {corner.name} {reversal_summary(cell.name, found)}")
        listed += [f"{corner.name} {cell.name} {text}" for text, _ in found]

    results["grid"] = {"slews": characteriser.slews, "loads": characteriser.loads}

    # The full list, beside results.json
    with open(os.path.join(folder, "reversals.txt"), "w") as handle:
        handle.write("".join(f"{line}\n" for line in listed))
    return results
