import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import sympy as sp

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import derive  # noqa: E402
from derive import C, G, alpha, beta, omega, s, y1, y2, y3  # noqa: E402
from benchrun import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def same(first, second):
    return sp.simplify(sp.together(first - second)) == 0


# The paper's equations, Sections II and III

def test_equation_3():
    assert same(derive.ideal_admittance(), y1 * y2 / (2 * y3) + y1 - y2 / 2)


def test_equation_6():
    paper = 2 * s * C * alpha * beta / (
        2 * G ** 2 * (2 * alpha - 1) + s * C * G * (2 * alpha + 2 * alpha * beta - beta - 3))
    assert same(derive.nonideal_impedance(), paper)


def test_equations_8_and_9():
    inductance, resistance, quality = derive.nonideal_elements()
    loss = 2 * alpha + 2 * alpha * beta - beta - 3
    assert same(inductance, C * alpha * beta / (G ** 2 * (2 * alpha - 1)))
    assert same(resistance, 2 * alpha * beta / (G * loss))
    assert same(quality, 2 * G * (2 * alpha - 1) / (omega * C * loss))


def test_ideal_inductor_is_c_over_g2():
    admittance = derive.input_admittance(G, 2 * G, s * C, 1, 1)
    assert same(admittance, G ** 2 / (s * C))


# Extended model

def test_extended_dc_impedance():
    dc = derive.extended_dc_impedance().subs(derive.Gz, 0)
    assert same(dc, -derive.Rx / (2 * alpha - 1))


def test_extended_inductance():
    expected = C * alpha * beta / (G * (G * (2 * alpha - 1) - derive.Gz))
    assert same(derive.extended_inductance(), expected)


def test_extended_without_parasitics_is_equation_6():
    bare = derive.extended_admittance(with_poles=False).subs(
        {derive.Rx: 0, derive.Gz: 0, derive.Cx: 0, derive.Cy: 0, derive.Cz: 0})
    assert same(1 / bare, derive.nonideal_impedance())


# Numbers, as a second calculation beside analysis/model.tcl

def figures(a, b, g, c, w):
    inductance, resistance, quality = derive.nonideal_elements()
    values = {alpha: a, beta: b, G: g, C: c, omega: w}
    return [float(x.subs(values)) for x in (inductance, resistance, quality)]


def test_published_values():
    lp, rp, ql = figures(1.02, 0.967, 1e-3, 100e-12, 1e7)
    assert f"{lp * 1e6:.1f}" == "94.8"
    assert f"{rp * 1e-3:.2f}" == "43.18"
    assert f"{ql:.1f}" == "45.5"


def test_design_point():
    lp, rp, ql = figures(1.1, 1, 50e-6, 2e-12, 2 * math.pi * 1e6)
    assert f"{lp * 1e3:.3f}" == "0.733"
    assert f"{rp * 1e-3:.1f}" == "110.0"
    assert f"{ql:.1f}" == "23.9"


def test_design_point_matches_tcl_model():
    result = subprocess.run(
        ["tclsh", str(ROOT / "analysis" / "model.tcl"), "1.1", "1", "50e-6", "2e-12", "1e6"],
        capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    lp, rp, ql = figures(1.1, 1, 50e-6, 2e-12, 2 * math.pi * 1e6)
    assert float(printed["model_lp_uh"]) == pytest.approx(lp * 1e6, rel=1e-5)
    assert float(printed["model_rp_kohm"]) == pytest.approx(rp * 1e-3, rel=1e-5)
    assert float(printed["model_ql"]) == pytest.approx(ql, rel=1e-5)


# Kit values against the kit's own models in ngspice

@pytest.mark.parametrize("res, cap, temp", [("typ", "typ", 27), ("wcs", "wcs", 125), ("bcs", "bcs", -40)])
def test_kit_passives(tmp_path, res, cap, temp):
    corner = {"typ": "tt"}.get(res, res)
    length = derive.rppd_unit_length()
    side = derive.cmim_unit_side()
    deck = (CASES / "kit_passives.spice").read_text().format(
        res=res, cap=cap, temp=temp, width=derive.UNIT_WIDTH_UM, length=f"{length:.4f}", side=f"{side:.4f}")
    values = ngspice(deck, tmp_path, kit=True)
    expected_r = derive.rppd_resistance(derive.UNIT_WIDTH_UM, float(f"{length:.4f}"), corner, temp)
    expected_c = derive.cmim_capacitance(float(f"{side:.4f}"), 1, {"typ": "tt"}.get(cap, cap), temp)
    assert values["resistance"] == pytest.approx(expected_r, rel=1e-3)
    assert values["capacitance"] == pytest.approx(expected_c, rel=1e-3)


def test_unit_values_at_tt():
    assert derive.rppd_resistance(derive.UNIT_WIDTH_UM, derive.rppd_unit_length()) == pytest.approx(10e3)
    assert derive.cmim_capacitance(derive.cmim_unit_side(), derive.CAP_UNITS) == pytest.approx(2e-12)


# Extended impedance against a behavioural ngspice deck

def test_extended_impedance_against_ngspice(tmp_path):
    g, c, pin = derive.passives({"name": "tt", "process": "tt", "temp": 27})
    budget = derive.BUDGET
    values = dict(alpha=1.1, beta=0.97, g=g, c=c, rx=budget["rx"], rs=pin, gz=budget["gz"],
                  cx=budget["cx"], cy=budget["cy"], cz=budget["cz"],
                  falpha=budget["alpha_bandwidth"], fbeta=budget["beta_bandwidth"])
    deck = (CASES / "extended_model_ac.spice").read_text().format(**values)
    simulated = ngspice(deck, tmp_path)
    zin = derive.impedance_function()
    for label, frequency in (("1mhz", 1e6), ("5mhz", 5e6)):
        z = complex(zin(2j * math.pi * frequency, 1.1, 0.97, g, c, budget["rx"], pin, budget["gz"],
                        budget["cx"], budget["cy"], budget["cz"],
                        2 * math.pi * budget["alpha_bandwidth"], 2 * math.pi * budget["beta_bandwidth"]))
        assert simulated[f"re_{label}"] == pytest.approx(z.real, rel=1e-4)
        assert simulated[f"im_{label}"] == pytest.approx(z.imag, rel=1e-4)


# Budget table

def row(lp, rp, ql, low, high):
    return {"lp": lp, "lp_over_model": lp / 1e-3, "rp": rp, "ql": ql, "phase_min": low, "phase_max": high}


def test_aggregate_both_orders():
    first = row(0.7e-3, 80e3, 15.0, 75.0, 88.0)
    second = row(0.8e-3, 70e3, 16.0, 74.0, 89.0)
    for rows in ([first, second], [second, first]):
        result = derive.aggregate(rows)
        assert result["lp"] == (0.7e-3, 0.8e-3)
        assert result["rp"] == 70e3
        assert result["ql"] == 15.0
        assert result["phase_min"] == 74.0
        assert result["phase_max"] == 89.0


def test_aggregate_empty_fails():
    with pytest.raises(ValueError):
        derive.aggregate([])


def test_beta_bandwidth_at_ss_hot_only():
    assert derive.beta_bandwidth({"process": "ss", "temp": 125}) == 45e6
    assert derive.beta_bandwidth({"process": "ss", "temp": -40}) == 50e6
    assert derive.beta_bandwidth({"process": "ff", "temp": 125}) == 50e6


def run_derive(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "analysis" / "derive.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_limits_fails(tmp_path):
    result = run_derive("--budget", "--limits", str(tmp_path / "none.toml"))
    assert result.returncode == 1 and "derive.py" in result.stderr


def test_garbled_limits_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = tt\n")
    assert run_derive("--budget", "--limits", str(path)).returncode == 1


def test_limits_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    assert run_derive("--budget", "--limits", str(path)).returncode == 1


def test_unknown_corner_value_fails(tmp_path):
    path = tmp_path / "odd.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "tt"\ntemp = 27\nres = "nokit"\n')
    assert run_derive("--budget", "--limits", str(path)).returncode == 1


def test_document_holds_the_printed_table():
    result = run_derive("--budget")
    assert result.returncode == 0, result.stderr
    table = result.stdout.strip()
    document = (ROOT / "doc" / "analysis.rst").read_text()
    assert table in document
