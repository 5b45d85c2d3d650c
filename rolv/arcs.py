# -----------------------------------------------------------------------------
# rolv/arcs.py : cell functions, side states and timing arcs
# -----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass


class ArcError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Functions
# -----------------------------------------------------------------------------

TOKENS = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def tokens(function, pins):
    """The words of a Liberty function: (pin, constant, operator), one of them set."""
    position, text = 0, function.strip()
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            raise ArcError(f"cannot read function {function!r}")
        name, constant, operator = match.groups()
        if name is not None and name not in pins:
            raise ArcError(f"function {function!r} uses unknown pin {name}")
        yield name, constant, operator
        position = match.end()


def evaluate(function, values):
    """A Liberty function (! & | ^ and parentheses) at 0/1 values of its pins."""
    python = []
    for name, constant, operator in tokens(function, values):
        if name is not None:
            python.append(str(int(values[name])))
        elif constant is not None:
            python.append(constant)
        else:
            python.append("~" if operator == "!" else operator)
    try:
        return eval(" ".join(python), {"__builtins__": {}}) & 1
    except SyntaxError:
        raise ArcError(f"cannot read function {function!r}") from None


def states(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    """A side state as a Liberty condition, pins in order."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def state_key(state):
    return tuple(sorted(state.items()))


# -----------------------------------------------------------------------------
# Arcs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    sense: str                # positive_unate or negative_unate
    side: tuple = ()          # (pin, value) pairs of the other inputs
    conditional: bool = False

    @property
    def when(self):
        return when(dict(self.side)) if self.conditional else None

    def inputs(self, related_value):
        values = dict(self.side)
        values[self.related] = related_value
        return values

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


def sensitised(cell):
    """Every sensitised arc of a cell; side states become when arcs where there are several."""
    found = []
    for pin in cell.outputs:
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            sensitised = []
            for side in states(others):
                low = evaluate(cell.function[pin], dict(side, **{related: 0}))
                high = evaluate(cell.function[pin], dict(side, **{related: 1}))
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    sensitised.append((tuple(side.items()), sense))
            conditional = len(sensitised) > 1
            found += [Arc(pin, related, sense, side, conditional) for side, sense in sensitised]
    return found
