"""Worst figure over the cells of a bench run, for rows that take one value per run."""

import math
import os
import re
import sys

# OUTPUT=PATTERN pairs of the mirror bench, the default
MIRROR = ["ratio_error_pct=error_*_pct", "ratio_hi_error_pct=hi_error_*_pct"]


def parse_specs(arguments):
    specs = []
    for argument in arguments:
        output, _, pattern = argument.partition("=")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", output) or pattern.count("*") != 1:
            raise ValueError(f"bad figure spec {argument!r}, want OUTPUT=PREFIX*SUFFIX")
        prefix, suffix = pattern.split("*")
        if not prefix or not re.fullmatch(r"[a-z0-9_]*", prefix + suffix):
            raise ValueError(f"bad figure pattern {pattern!r}")
        specs.append((output, prefix, suffix))
    if not specs:
        raise ValueError("no figure spec")
    return specs


def read_figures(text, specs, expected=None):
    figures = {output: {} for output, _, _ in specs}
    for line in text.splitlines():
        line = line.strip()
        candidates = [spec for spec in specs if line.startswith(spec[1])]
        if not candidates:
            continue
        for output, prefix, suffix in candidates:
            match = re.fullmatch(re.escape(prefix) + r"([a-z0-9]+)" + re.escape(suffix) + r" = (.*)", line)
            if match:
                break
        else:
            raise ValueError(f"unparsed figure line: {line!r}")
        cell, value = match.group(1), match.group(2)
        name = f"{prefix}{cell}{suffix}"
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value!r}")
        if cell in figures[output]:
            raise ValueError(f"{name} printed twice")
        figures[output][cell] = number
    cells = None
    for output, prefix, suffix in specs:
        if not figures[output]:
            raise ValueError(f"no {prefix}*{suffix} figure in the run")
        if cells is not None and set(figures[output]) != cells:
            raise ValueError("the figures name different cells")
        cells = set(figures[output])
    if expected is not None and cells != set(expected):
        missing = sorted(set(expected) - cells)
        extra = sorted(cells - set(expected))
        raise ValueError(f"cells missing {missing}, cells not named {extra}")
    return figures


def worst(values):
    """The value of largest magnitude, sign kept; the first one on a tie."""
    return max(values.values(), key=abs)


def main(argv):
    arguments = argv[1:]
    expected = None
    if "--cells" in arguments:
        index = arguments.index("--cells")
        if index + 1 >= len(arguments) or not re.fullmatch(r"[a-z0-9]+(,[a-z0-9]+)*", arguments[index + 1]):
            raise ValueError("--cells needs a comma-separated list of cell names")
        expected = arguments[index + 1].split(",")
        del arguments[index:index + 2]
    paths = [argument for argument in arguments if "=" not in argument]
    specs = parse_specs([argument for argument in arguments if "=" in argument] or MIRROR)
    if len(paths) > 1:
        raise ValueError("more than one log named")
    path = paths[0] if paths else os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as handle:
        figures = read_figures(handle.read(), specs, expected)
    for output, _, _ in specs:
        print(f"{output} = {worst(figures[output]):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, KeyError, ValueError) as error:
        print(f"worst.py: {error}", file=sys.stderr)
        sys.exit(1)
