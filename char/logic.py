"""Liberty boolean expressions, input states and timing arcs.

A cell's functions and its `legal` expression are parsed once.  Its legal
input states, the states in which each input moves an output, and the sense
of that move give the arcs that the characteriser measures.  An input whose
flip alone leaves the legal states (one rail of a dual-rail pair) takes its
partners with it, so a pair switches together.
"""

import itertools
import re


class LogicError(Exception):
    pass


# Operators from loosest to tightest binding, as Liberty orders them.
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'()&*|+^]))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text}' at column {position + 1}")
        name, constant, operator = match.groups()
        tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("op", operator))
        position = match.end()
    return tokens


class Expression:
    """A parsed expression: ('name', pin), ('const', 0|1), ('not', e), (op, a, b)."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise LogicError("empty expression")
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"cannot read '{text}': unexpected '{self._tokens[self._position][1]}'")

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        tree = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            tree = ("or", tree, self._and())
        return tree

    def _and(self):
        tree = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return tree
            tree = ("and", tree, self._xor())

    def _xor(self):
        tree = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            tree = ("xor", tree, self._unary())
        return tree

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            tree = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"cannot read '{self.text}': missing ')'")
        elif kind in ("name", "const"):
            tree = (kind, value)
        else:
            raise LogicError(f"cannot read '{self.text}': unexpected '{value}'")
        while self._peek() == ("op", "'"):
            self._take()
            tree = ("not", tree)
        return tree

    def names(self):
        found = set()

        def walk(tree):
            if tree[0] == "name":
                found.add(tree[1])
            elif tree[0] != "const":
                for branch in tree[1:]:
                    walk(branch)

        walk(self.tree)
        return found

    def value(self, state):
        def walk(tree):
            kind = tree[0]
            if kind == "name":
                if tree[1] not in state:
                    raise LogicError(f"'{self.text}' names {tree[1]}, which is not an input")
                return state[tree[1]]
            if kind == "const":
                return tree[1]
            if kind == "not":
                return 1 - walk(tree[1])
            left, right = walk(tree[1]), walk(tree[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

        return walk(self.tree)


def flip(state, pins):
    """`state` with each of `pins` inverted."""
    flipped = dict(state)
    for pin in pins:
        flipped[pin] = 1 - flipped[pin]
    return flipped


def when(state):
    """A state as a Liberty `when` string, inputs in the order given."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def levels(state):
    """A state as `A=0 B=1`, for text that ngspice echoes.

    ngspice's input line reads `!A` as a history event and drops the line, and
    splits `&` into a word of its own, so a `when` string cannot be echoed.
    """
    return " ".join(f"{pin}={level}" for pin, level in state.items())


class Arc:
    """Input `pin` moves `output` with `sense` from each of `states`.

    Each state is the input state with `pin` low; the state with `pin` high
    differs from it in `pin` and in `partners`, the inputs that switch with it.
    """

    def __init__(self, pin, output, sense, partners, states):
        self.pin = pin
        self.output = output
        self.sense = sense
        self.partners = partners
        self.states = states

    def high(self, state):
        return flip(state, (self.pin,) + self.partners)

    def name(self):
        """`A_to_Y_negative_unate`: ngspice's echo would read `>` as a redirection into a file."""
        return f"{self.pin}_to_{self.output}_{self.sense}"


class Logic:
    """The logic of one cell: its inputs, outputs, functions and legal states."""

    def __init__(self, inputs, functions, legal=None):
        self.inputs = list(inputs)
        self.functions = {output: Expression(text) for output, text in functions.items()}
        self.legal = Expression(legal) if legal else None
        for expression in list(self.functions.values()) + ([self.legal] if self.legal else []):
            unknown = expression.names() - set(self.inputs)
            if unknown:
                raise LogicError(f"'{expression.text}' names {' '.join(sorted(unknown))}, which are not inputs")

    def is_legal(self, state):
        return self.legal is None or self.legal.value(state) == 1

    def states(self):
        """Every legal input state, inputs in table order."""
        found = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            if self.is_legal(state):
                found.append(state)
        return found

    def outputs(self, state):
        if not self.is_legal(state):
            raise LogicError(f"state {when(state)} is not legal")
        return {output: expression.value(state) for output, expression in self.functions.items()}

    def partners(self, pin, state):
        """The fewest other inputs that must flip with `pin` to keep `state` legal."""
        others = [other for other in self.inputs if other != pin]
        for size in range(len(others) + 1):
            found = [group for group in itertools.combinations(others, size)
                     if self.is_legal(flip(state, (pin,) + group))]
            if len(found) == 1:
                return found[0]
            if len(found) > 1:
                raise LogicError(f"{pin} can switch from {when(state)} with any of "
                                 + ", ".join("+".join(group) or "nothing" for group in found))
        raise LogicError(f"{pin} cannot switch from {when(state)} to any legal state")

    def quiet(self, pin):
        """The states, with `pin` low, from which `pin` and its partners switch and no output moves."""
        found = []
        for state in self.states():
            if state[pin] != 0:
                continue
            partners = self.partners(pin, state)
            if self.outputs(state) == self.outputs(flip(state, (pin,) + partners)):
                found.append(state)
        return found

    def arcs(self):
        """One arc for each input, output and sense, with the states that give it."""
        arcs = []
        for pin in self.inputs:
            for output in self.functions:
                groups = {}
                for state in self.states():
                    if state[pin] != 0:
                        continue
                    partners = self.partners(pin, state)
                    low = self.outputs(state)[output]
                    high = self.outputs(flip(state, (pin,) + partners))[output]
                    if low == high:
                        continue
                    sense = "positive_unate" if high > low else "negative_unate"
                    groups.setdefault((sense, partners), []).append(state)
                for (sense, partners), states in sorted(groups.items()):
                    arcs.append(Arc(pin, output, sense, partners, states))
        return arcs
