# -----------------------------------------------------------------------------
# rolv/report.py : number and table formats of the reports
# -----------------------------------------------------------------------------

import math

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
            (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))


class ReportError(ValueError):
    pass


def finite(value, what, error=ReportError):
    """A figure as a float; a missing, garbled or infinite one raises error."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{what} is not a number: {value!r}")
    return float(value)


def significant(value):
    """Three significant figures, without a prefix."""
    value = float(f"{finite(value, 'figure'):.2e}")
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value)) + 1e-9))
    return f"{value:.{places}f}"


def si(value, unit):
    """Three significant figures with an engineering prefix, atto at the least."""
    value = float(f"{finite(value, unit):.2e}")
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale:
            break
    return f"{significant(value / scale)} {prefix}{unit}"


def table(header, rows, align=None):
    """A Markdown table with padded columns; align is 'l' or 'r' per column."""
    align = align or ["l"] + ["r"] * (len(header) - 1)
    if len(align) != len(header):
        raise ReportError("alignment and header differ in length")
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header):
            raise ReportError(f"row {row} has {len(row)} cells, not {len(header)}")
    widths = [max(3, *(len(cell) for cell in column)) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(cell.rjust(width) if side == "r" else cell.ljust(width)
                                 for cell, width, side in zip(cells, widths, align)) + " |"

    rule = "| " + " | ".join("-" * (width - 1) + ":" if side == "r" else "-" * width
                             for width, side in zip(widths, align)) + " |"
    return "\n".join([line(header), rule] + [line(row) for row in rows])


def corner_label(corner):
    return f"{corner['process']}, {corner['temp']:g} C"
