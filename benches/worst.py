"""Largest mirror ratio error of a bench run, for the mirror_ratio row."""

import math
import os
import re
import sys

FIGURE = re.compile(r"^(hi_)?error_([a-z0-9]+)_pct = (.*)$")


def read_errors(text):
    errors = {"": {}, "hi_": {}}
    for line in text.splitlines():
        line = line.strip()
        if not re.match(r"^(hi_)?error_", line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"unparsed figure line: {line!r}")
        prefix, cell, value = match.group(1) or "", match.group(2), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{prefix}error_{cell}_pct is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{prefix}error_{cell}_pct is not finite: {value!r}")
        if cell in errors[prefix]:
            raise ValueError(f"{prefix}error_{cell}_pct printed twice")
        errors[prefix][cell] = number
    if not errors[""]:
        raise ValueError("no error_*_pct figure in the run")
    if set(errors[""]) != set(errors["hi_"]):
        raise ValueError("error_*_pct and hi_error_*_pct name different cells")
    return errors


def worst(values):
    """The value of largest magnitude, sign kept; the first one on a tie."""
    return max(values.values(), key=abs)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as handle:
        errors = read_errors(handle.read())
    print(f"ratio_error_pct = {worst(errors['']):.6g}")
    print(f"ratio_hi_error_pct = {worst(errors['hi_']):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, KeyError, ValueError) as error:
        print(f"worst.py: {error}", file=sys.stderr)
        sys.exit(1)
