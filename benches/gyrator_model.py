"""Lp of the gyrator over its model, from the figures its zin run printed."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from zin_model import FREQUENCY, MODEL, FigureError, figures, ratio_to_model, run  # noqa: E402

# The deck's figures in the model's order, their scale to SI units and the model's name for each
ARGUMENTS = (
    ("alpha_a", 1.0, "alpha_a"),
    ("beta_a", 1.0, "beta_a"),
    ("alpha_b", 1.0, "alpha_b"),
    ("beta_b", 1.0, "beta_b"),
    ("g_us", 1e-6, "G"),
    ("c_pf", 1e-12, "C"),
    ("cn_ff", 1e-15, "Cn"),
    ("gn_us", 1e-6, "Gn"),
    ("gl_us", 1e-6, "GL"),
    ("rs_ohm", 1.0, "Rs"),
)
NEEDED = tuple(name for name, _, _ in ARGUMENTS) + ("lp_uh",)

REFUSAL = re.compile(r"^(\w+) must ")


def model_lp_uh(found):
    """Lp of analysis/model.tcl's gyrator at 1 MHz, in uH."""
    values = [repr(found[name] * scale) for name, scale, _ in ARGUMENTS]
    try:
        result = subprocess.run(["tclsh", str(MODEL), "gyrator", *values, repr(FREQUENCY)],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"model.tcl did not run: {error}") from None
    if result.returncode != 0:
        message = result.stderr.strip().removeprefix("model.tcl: ")
        refused = REFUSAL.match(message)
        figure = {argument: name for name, _, argument in ARGUMENTS}.get(refused.group(1)) if refused else None
        if figure:
            raise FigureError(f"model.tcl refused {figure}: {message}")
        raise FigureError(f"model.tcl failed: {message}")
    return figures(result.stdout, ("model_lp_uh",))["model_lp_uh"]


def lp_over_model(found):
    return ratio_to_model(found, model_lp_uh(found))


def main(argv):
    return run(argv, "gyrator_model", NEEDED, lp_over_model)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
