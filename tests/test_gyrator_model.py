"""The gyrator model against analysis/cores.py, and its post script on run.log files written here."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "analysis" / "model.tcl"
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import fails_naming, printed_ratio, run_post, write_run_log  # noqa: E402

SCRIPT = ROOT / "benches" / "gyrator_model.py"
sys.path.insert(0, str(ROOT / "analysis"))

import cores  # noqa: E402
import stability  # noqa: E402

ORDER = ("alpha_a", "beta_a", "alpha_b", "beta_b", "g", "c", "cn", "gn", "gl", "rs", "frequency")


def model(arguments):
    """Lp in H, Rp in Ohm and QL from tclsh model.tcl gyrator."""
    values = [repr(float(arguments[name])) for name in ORDER]
    result = subprocess.run(["tclsh", str(MODEL), "gyrator", *values], capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert sorted(found) == ["model_lp_uh", "model_ql", "model_rp_kohm"], result.stdout
    return {"lp": float(found["model_lp_uh"]) * 1e-6, "rp": float(found["model_rp_kohm"]) * 1e3,
            "ql": float(found["model_ql"])}


def misses(figures, reference, tolerance=1e-3):
    """Names of the figures more than the tolerance away from the reference."""
    return [name for name in ("lp", "rp", "ql") if abs(figures[name] / reference[name] - 1) > tolerance]


# Against analysis/cores.py
# Matched from cores.design("gyrator") at tt: G, C, Rs, Gn, GL = chosen loss
# + gz, Cn = cz, unit copies with cores.py's signs. The model has no amplifier
# gain or poles, copy pole, cz at the E nodes or cx, so cores.py runs with
# ideal amplifiers, inner = 0 and cx = 0, and its cz goes into C at N instead.

@pytest.fixture(scope="module")
def point():
    tt = stability.corner("tt")
    p = cores.design("gyrator", tt, ideal_amplifiers=True, loss_ratio=cores.chosen_loss("gyrator"))
    capacitance, node = p["c"], p["inner"]
    p.update(c=capacitance + node, inner=0.0, cx=0.0)
    arguments = {
        "alpha_a": 1.0, "beta_a": 1.0, "alpha_b": -1.0, "beta_b": 1.0,
        "g": p["g"], "c": capacitance, "cn": node, "gn": p["n_conductance"],
        "gl": p["loss"] + p["x_conductance"], "rs": p["rs"], "frequency": cores.FREQUENCY,
    }
    return arguments, cores.figures("gyrator", tt, p)


def test_agrees_with_cores(point):
    arguments, reference = point
    figures = model(arguments)
    assert misses(figures, reference) == [], (figures, {name: reference[name] for name in figures})


@pytest.mark.parametrize("name", ["g", "c", "cn", "gn", "gl", "rs"])
def test_doubled_parameter_misses(point, name):
    arguments, reference = point
    assert misses(model(dict(arguments, **{name: 2 * arguments[name]})), reference)


# The post script

NEEDED = ("alpha_a", "beta_a", "alpha_b", "beta_b", "g_us", "c_pf", "cn_ff", "gn_us", "gl_us", "rs_ohm", "lp_uh")

# Unit loop, G = 50 uS, C = 2 pF and no loss give Lp = C/G^2 = 800 uH
HAND = {"alpha_a": -1.0, "beta_a": 1.0, "alpha_b": 1.0, "beta_b": 1.0, "g_us": 50.0, "c_pf": 2.0,
        "cn_ff": 0.0, "gn_us": 0.0, "gl_us": 0.0, "rs_ohm": 0.0, "lp_uh": 800.0}

# Near the design, with every loss
LOSSY = dict(HAND, alpha_a=-0.98, beta_a=0.99, alpha_b=1.02, beta_b=0.99, cn_ff=100.0, gn_us=0.1,
             gl_us=10.0, rs_ohm=100.0)

# ngspice writes print results as "name = value" and meas results padded;
# the lines around them are ones the script has to pass over.
TEMPLATE = """
Circuit: * gyrator zin at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
alpha_a = {alpha_a}
beta_a = {beta_a}
alpha_b = {alpha_b}
beta_b = {beta_b}
No. of Data Rows : 108
g_us = {g_us}
c_pf = {c_pf}
lp_h                =  8.000000e-04
phase_min_deg       =  8.161828e+01 at=  5.000000e+06
cn_ff               =  {cn_ff}
gn_us               =  {gn_us}
gl_us               =  {gl_us}
rs_ohm              =  {rs_ohm}
lp_uh = {lp_uh}
lp_over_nominal = 1.0000000000e+00
"""


def lp_uh_by_formula(values):
    """Im(Zin)/omega at 1 MHz with Zin = Rs + 1/(GL + k/(s (C + Cn) + Gn)), in uH."""
    s = 2j * math.pi * 1e6
    k = abs(values["alpha_a"] * values["beta_a"] * values["alpha_b"] * values["beta_b"]) * (values["g_us"] * 1e-6) ** 2
    branch = (s * (values["c_pf"] * 1e-12 + values["cn_ff"] * 1e-15) + values["gn_us"] * 1e-6) / k
    zin = values["rs_ohm"] + 1 / (values["gl_us"] * 1e-6 + 1 / branch)
    return zin.imag / s.imag * 1e6


def write_log(folder, values=None, lines=None, base=HAND):
    return write_run_log(folder, TEMPLATE, base, values, lines)


def run(folder, environment=None, python=sys.executable, argument=True):
    return run_post(SCRIPT, folder, environment, python, argument)


def printed(result):
    return printed_ratio(result)


# Hand checks

def test_hand_check(tmp_path):
    figures = printed(run(write_log(tmp_path)))
    assert figures["model_lp_uh"] == pytest.approx(800.0, rel=1e-6)
    assert figures["lp_over_model"] == pytest.approx(1.0, rel=1e-6)


def test_hand_check_cn(tmp_path):
    figures = printed(run(write_log(tmp_path, {"cn_ff": 500.0})))
    assert figures["model_lp_uh"] == pytest.approx(1000.0, rel=1e-6)


def test_lossy_matches_formula(tmp_path):
    expected = lp_uh_by_formula(LOSSY)
    figures = printed(run(write_log(tmp_path, base=LOSSY)))
    assert figures["model_lp_uh"] == pytest.approx(expected, rel=1e-5)
    assert figures["lp_over_model"] == pytest.approx(800.0 / expected, rel=1e-5)


def test_folder_from_signoff_dir(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(write_log(tmp_path)))
    figures = printed(run(tmp_path, environment, argument=False))
    assert figures["lp_over_model"] == pytest.approx(1.0, rel=1e-6)


# Either side of the lp_model limits

@pytest.mark.parametrize("ratio, inside", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
def test_limits(tmp_path, ratio, inside):
    lp_uh = ratio * lp_uh_by_formula(LOSSY)
    figures = printed(run(write_log(tmp_path, {"lp_uh": lp_uh}, base=LOSSY)))
    assert figures["lp_over_model"] == pytest.approx(ratio, abs=1e-5)
    assert (0.9 <= figures["lp_over_model"] <= 1.1) == inside


# An open loop fails the row and keeps the run

def test_open_loop_open_pin(tmp_path):
    figures = printed(run(write_log(tmp_path, {"alpha_b": 0.0})))
    assert figures["model_lp_uh"] >= 1e35
    assert 0 < figures["lp_over_model"] < 1e-30


def test_open_loop_with_loss(tmp_path):
    figures = printed(run(write_log(tmp_path, {"beta_a": 0.0, "gl_us": 10.0})))
    assert figures["model_lp_uh"] == 0
    assert figures["lp_over_model"] >= 1e29


# Figures missing, garbled or repeated

@pytest.mark.parametrize("name", NEEDED)
def test_missing_figure(tmp_path, name):
    lines = [line for line in TEMPLATE.format(**HAND).splitlines() if not line.startswith(name + " ")]
    fails_naming(run(write_log(tmp_path, lines=lines)), name)


@pytest.mark.parametrize("name, value", [("alpha_a", "-1.0x"), ("beta_b", "1_0"), ("g_us", "nan"),
                                         ("rs_ohm", "inf"), ("cn_ff", ""), ("lp_uh", "800 uH")])
def test_garbled_figure(tmp_path, name, value):
    fails_naming(run(write_log(tmp_path, {name: value})), name)


@pytest.mark.parametrize("name", ["alpha_b", "gl_us", "lp_uh"])
def test_repeated_figure(tmp_path, name):
    lines = TEMPLATE.format(**HAND).splitlines() + [f"{name} = {HAND[name]!r}"]
    fails_naming(run(write_log(tmp_path, lines=lines)), name)


def test_missing_run_log(tmp_path):
    fails_naming(run(tmp_path), "run.log")


# Model failures

@pytest.mark.parametrize("name, value", [("rs_ohm", -100.0), ("c_pf", 0.0), ("gl_us", -1.0)])
def test_model_refusal_names_figure(tmp_path, name, value):
    fails_naming(run(write_log(tmp_path, {name: value})), name)


def test_model_overflow(tmp_path):
    fails_naming(run(write_log(tmp_path, {"alpha_a": 1e200, "beta_a": 1e200})), "range of a double")


def test_missing_tclsh(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "python3").symlink_to(Path(sys.executable).resolve())
    assert shutil.which("tclsh", path=str(bin_folder)) is None
    folder = tmp_path / "run"
    folder.mkdir()
    environment = {"PATH": str(bin_folder), "HOME": os.environ.get("HOME", "/")}
    fails_naming(run(write_log(folder), environment, python=bin_folder / "python3"), "tclsh")


def test_no_folder_named(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(tmp_path, environment=environment, argument=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr and "Traceback" not in result.stderr

