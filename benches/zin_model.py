"""Lp of the block over its non-ideal model, from the figures its zin run printed."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "analysis" / "model.tcl"

# The deck's figures that the model takes, and the one it is compared with
NEEDED = ("alpha", "beta", "g_us", "c_pf", "lp_uh")
FREQUENCY = 1e6

LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Stand-in for an unbounded ratio, as analysis/model.tcl uses for an open
# element, so that a model Lp of zero fails the row and does not void the run.
OPEN = 1e30


class FigureError(Exception):
    pass


def figures(text, names=NEEDED):
    """Each named figure printed exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise FigureError(f"{name} is printed twice")
        if not NUMBER.match(value):
            raise FigureError(f"{name} = {value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise FigureError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"the run printed no {', '.join(missing)}")
    return found


def model_lp_uh(alpha, beta, g_us, c_pf):
    """Lp of analysis/model.tcl at 1 MHz, in uH."""
    try:
        result = subprocess.run(
            ["tclsh", str(MODEL), repr(alpha), repr(beta), repr(g_us * 1e-6), repr(c_pf * 1e-12), repr(FREQUENCY)],
            capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"model.tcl did not run: {error}") from None
    if result.returncode != 0:
        raise FigureError(f"model.tcl failed: {result.stderr.strip()}")
    return figures(result.stdout, ("model_lp_uh",))["model_lp_uh"]


def ratio_to_model(found, model):
    """lp_uh over the model's Lp, the open stand-in where the model gives zero."""
    if model == 0:
        return OPEN, model
    return found["lp_uh"] / model, model


def lp_over_model(found):
    return ratio_to_model(found, model_lp_uh(found["alpha"], found["beta"], found["g_us"], found["c_pf"]))


def run(argv, program, names, compare):
    """Read the run folder's figures, compare them with the model, print the ratio."""
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{program}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        found = figures((folder / "run.log").read_text(), names)
        ratio, model = compare(found)
    except (OSError, FigureError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(f"model_lp_uh = {model:.6g}")
    print(f"lp_over_model = {ratio:.6g}")
    return 0


def main(argv):
    return run(argv, "zin_model", NEEDED, lp_over_model)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
