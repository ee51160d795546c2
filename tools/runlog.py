"""Figures printed in a run log as name = number, and the tables made of them."""

import math
import re

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


class FigureError(ValueError):
    pass


def figures(text, names):
    """Each named figure from exactly one line name = number, finite."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{name}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.M)
        if len(lines) != 1:
            raise FigureError(f"{name} printed {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FigureError(f"{name} = {lines[0]!r} is not a number")
        value = float(lines[0])
        if not math.isfinite(value):
            raise FigureError(f"{name} = {lines[0]}")
        values[name] = value
    return values


def rst_table(header, rows):
    """A reStructuredText simple table with each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])
