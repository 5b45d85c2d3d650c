# -----------------------------------------------------------------------------
# rolv/study/figures.py : reading and printing the studies' figures
# -----------------------------------------------------------------------------

import json
import math
import pathlib

from rolv import report


class StudyError(RuntimeError):
    pass


def load_json(path, what, error=StudyError):
    """A JSON file; a missing or garbled one raises error, naming what it should hold."""
    try:
        return json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise error(f"no {what} {path}") from None
    except json.JSONDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def checked(value, what, positive=True):
    """A figure as a float. Missing, garbled, infinite or (if asked) not above zero raises."""
    value = report.finite(value, what, StudyError)
    if positive and value <= 0.0:
        raise StudyError(f"{what}: {value!r} is not above zero")
    return value


def lookup(tree, *path):
    """What nested tables hold at a path; a missing step raises."""
    for step in path:
        if not isinstance(tree, dict) or step not in tree:
            raise StudyError(f"no figure {'/'.join(map(str, path))}")
        tree = tree[step]
    return tree


def figure(tree, *path, positive=True):
    return checked(lookup(tree, *path), "/".join(map(str, path)), positive)


def si(value, unit="A"):
    """A figure above zero, three significant digits with an SI prefix."""
    return report.si(checked(value, "value to format"), unit)


def ratio(value):
    value = float(f"{checked(value, 'ratio'):.2e}")
    if 0.01 <= value < 1000:
        places = max(0, 2 - math.floor(math.log10(value) + 1e-9))
        return f"{value:.{places}f}"
    mantissa, exponent = f"{value:.2e}".split("e")
    return f"{mantissa}e{int(exponent)}"
