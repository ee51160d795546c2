"""benches/zin_model.py on run.log files written here."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import fails_naming, printed_ratio, run_post, write_run_log  # noqa: E402

SCRIPT = ROOT / "benches" / "zin_model.py"

NEEDED = ("alpha", "beta", "g_us", "c_pf", "lp_uh")

# alpha = 1.1, beta = 1, G = 50 uS, C = 2 pF give Lp = 733.3 uH by equation 8
HAND = {"alpha": 1.1, "beta": 1.0, "g_us": 50.0, "c_pf": 2.0, "lp_uh": 733.3}

# ngspice writes print results as "name = value" and meas results padded;
# the lines around them are ones the script has to pass over.
TEMPLATE = """
Circuit: * run at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
z_op = 6.0000000000e-01
g_us = {g_us}
No. of Data Rows : 108
lp_h                =  7.333000e-04
phase_min_deg       =  8.161828e+01 at=  5.000000e+06
lp_uh = {lp_uh}
lp_over_nominal = 9.1662500000e-01
alpha               =  {alpha}
beta                =  {beta}
gz_us               =  5.489483e-01
c_pf                =  {c_pf}
"""


def lp_uh_by_formula(alpha, beta, g_us, c_pf):
    """Lp = C alpha beta / (G^2 (2 alpha - 1)), equation 8 of the paper, in uH."""
    g = g_us * 1e-6
    c = c_pf * 1e-12
    return c * alpha * beta / (g * g * (2 * alpha - 1)) * 1e6


def write_log(folder, values=None, lines=None):
    return write_run_log(folder, TEMPLATE, HAND, values, lines)


def run(folder, environment=None, python=sys.executable, argument=True):
    return run_post(SCRIPT, folder, environment, python, argument)


def printed(result):
    return printed_ratio(result)


# Hand check

def test_hand_check(tmp_path):
    figures = printed(run(write_log(tmp_path)))
    assert abs(figures["model_lp_uh"] - 733.3) < 0.05
    assert abs(figures["lp_over_model"] - 1.0) < 1e-4


def test_folder_from_signoff_dir(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(write_log(tmp_path)))
    figures = printed(run(tmp_path, environment, argument=False))
    assert abs(figures["lp_over_model"] - 1.0) < 1e-4


# Either side of the lp_model limits

@pytest.mark.parametrize("ratio, inside", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
def test_limits(tmp_path, ratio, inside):
    model = lp_uh_by_formula(HAND["alpha"], HAND["beta"], HAND["g_us"], HAND["c_pf"])
    figures = printed(run(write_log(tmp_path, {"lp_uh": ratio * model})))
    assert abs(figures["lp_over_model"] - ratio) < 1e-4
    assert (0.9 <= figures["lp_over_model"] <= 1.1) == inside


# Alpha at and around 0.5

def test_alpha_half_fails_the_row(tmp_path):
    figures = printed(run(write_log(tmp_path, {"alpha": 0.5})))
    assert math.isfinite(figures["model_lp_uh"])
    assert math.isfinite(figures["lp_over_model"])
    assert abs(figures["lp_over_model"]) < 1e-6


@pytest.mark.parametrize("alpha", [0.4999, 0.5001])
def test_alpha_beside_half(tmp_path, alpha):
    figures = printed(run(write_log(tmp_path, {"alpha": alpha})))
    expected = HAND["lp_uh"] / lp_uh_by_formula(alpha, HAND["beta"], HAND["g_us"], HAND["c_pf"])
    assert math.isfinite(figures["lp_over_model"])
    assert math.copysign(1, figures["lp_over_model"]) == math.copysign(1, expected)
    assert figures["lp_over_model"] == pytest.approx(expected, rel=1e-4)


# No worst is picked from several values, so unequal values in either order need no case.

# Figures missing, garbled or repeated

@pytest.mark.parametrize("name", NEEDED)
def test_missing_figure(tmp_path, name):
    lines = [line for line in TEMPLATE.format(**HAND).splitlines() if not line.startswith(name + " ")]
    fails_naming(run(write_log(tmp_path, lines=lines)), name)


@pytest.mark.parametrize("name, value", [("alpha", "1.1x"), ("alpha", "nan"), ("beta", "inf"), ("g_us", "")])
def test_garbled_figure(tmp_path, name, value):
    fails_naming(run(write_log(tmp_path, {name: value})), name)


@pytest.mark.parametrize("name", NEEDED)
def test_repeated_figure(tmp_path, name):
    lines = TEMPLATE.format(**HAND).splitlines() + [f"{name} = {HAND[name]!r}"]
    fails_naming(run(write_log(tmp_path, lines=lines)), name)


def test_missing_run_log(tmp_path):
    fails_naming(run(tmp_path), "run.log")


# Model unavailable

def test_missing_tclsh(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "python3").symlink_to(Path(sys.executable).resolve())
    assert shutil.which("tclsh", path=str(bin_folder)) is None
    folder = tmp_path / "run"
    folder.mkdir()
    environment = {"PATH": str(bin_folder), "HOME": os.environ.get("HOME", "/")}
    fails_naming(run(write_log(folder), environment, python=bin_folder / "python3"), "tclsh")


# Cases the first version of the script got wrong

def test_alpha_zero_fails_the_row(tmp_path):
    write_log(tmp_path, {"alpha": 0.0})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["lp_over_model"] >= 1e29


@pytest.mark.parametrize("value", ["1_1", "1.1 2", "0x1"])
def test_digit_groups_and_extra_words_refused(tmp_path, value):
    write_log(tmp_path, {"alpha": value})
    fails_naming(run(tmp_path), "alpha")


def test_no_folder_named(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(tmp_path, environment=environment, argument=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr and "Traceback" not in result.stderr
