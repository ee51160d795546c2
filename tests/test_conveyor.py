"""Conveyor alpha, beta and copy output conductance at tt against hand calculations."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import KIT, figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "xschem"

FORMS = ["conveyor_miccii", "conveyor_minus", "conveyor_plus"]
COPY = {"conveyor_miccii": "copy_miccii", "conveyor_minus": "copy_minus", "conveyor_plus": "copy_plus"}
BUFFER = {"conveyor_miccii": "buffer", "conveyor_minus": "follower", "conveyor_plus": "follower"}
REPLICA = {"conveyor_miccii": ("buffer", "M25"), "conveyor_minus": ("copy_minus", "M1"),
           "conveyor_plus": ("copy_plus", "M1")}
LOOP = {
    "buffer": "xbuffer vref vref fb x_loop a vref vref nb gref ncas ncas1 pcas1 pcas qp qn en enb vdd 0 buffer",
    "follower": "xbuffer vref fb x_loop a nb gref ncas pcas1 pcas qp qn en enb vdd 0 follower",
}

# Alpha and beta as the conveyor benches take them (benches/conveyor.spice
# for the gyrator's forms, benches/miccii/conveyor.spice for MICCII-), where
# i(vz) is the current out of Z and i(vr) the current out of X, and the
# share of X's current that alpha is counted against.
ALPHA = {
    "conveyor_miccii": ("-i(vz_alpha) / (2 * i(vr_alpha))", 2),
    "conveyor_minus": ("-i(vz_alpha) / i(vr_alpha)", 1),
    "conveyor_plus": ("i(vz_alpha) / i(vr_alpha)", 1),
}
BETA = {
    "conveyor_miccii": "-v(x_alpha) / v(y_alpha)",
    "conveyor_minus": "v(x_alpha) / v(y_alpha)",
    "conveyor_plus": "v(x_alpha) / v(y_alpha)",
}

# Output stacks at Z as (model, bottom, cascode)
STACKS = {
    "conveyor_miccii": [("nmos", "M6", "M5"), ("pmos", "M7", "M8")],
    "conveyor_minus": [("nmos", "M6", "M5"), ("pmos", "M7", "M8")],
    "conveyor_plus": [("pmos", "M1", "M2"), ("nmos", "M3", "M4")],
}
PARAMETERS = ["gm", "gmb", "gds"]

# Copies whose replica feeds an NMOS mirror (diode M4, output M6)
MIRRORED = ["conveyor_miccii", "conveyor_minus"]

ALPHA_TOLERANCE = 0.03
BETA_FACTOR = 1.3
COPY_FACTOR = 1.5


# Comparisons

def close(measured, expected, tolerance):
    """Within a relative tolerance, which refuses the wrong sign."""
    return abs(measured / expected - 1) <= tolerance


def within_factor(measured, expected, factor):
    """Of the same sign and within a factor either way."""
    ratio = measured / expected
    return ratio > 0 and 1 / factor <= ratio <= factor


def copy_lets(form):
    lines = []
    for model, *devices in STACKS[form]:
        for device in devices:
            for parameter in PARAMETERS:
                vector = f"@n.xcopy.x3.x{device.lower()}.nsg13_lv_{model}[{parameter}]"
                lines.append(f"let {device.lower()}_{parameter} = {vector}")
    names = [line.split()[1] for line in lines]
    return "\n".join(lines + ["print " + " ".join(names)]), names


def deck(form):
    copy, _ = copy_lets(form)
    return (CASES / "conveyor_hand.spice").read_text().format(
        netlist=NETLISTS / f"{form}.spice", form=form, alpha=ALPHA[form][0], beta=BETA[form],
        loop=LOOP[BUFFER[form]], copy=copy)


# benchrun.ngspice reads a print such as 1.1,2e-5 as 1.1, so the run is
# here and every figure is parsed whole.
def simulate(form, folder):
    folder.mkdir()
    (folder / "deck.spice").write_text(deck(form))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"), timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ["alpha", "beta", "gz", "loop_gain", "loop_phase_deg"] + copy_lets(form)[1]
    return figures(result.stdout, names)


@pytest.fixture(scope="module")
def netlists():
    if not all((NETLISTS / f"{form}.spice").is_file() for form in FORMS):
        result = subprocess.run(["make", "netlists"], cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    for form in FORMS:
        assert (NETLISTS / f"{form}.spice").is_file(), f"make netlists left no {form}.spice"
    return NETLISTS


@pytest.fixture(scope="module")
def runs(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("conveyor")
    with ThreadPoolExecutor(max_workers=len(FORMS)) as pool:
        started = {form: pool.submit(simulate, form, folder / form) for form in FORMS}
        return {form: run.result() for form, run in started.items()}


# Hand values

def fingers(form, cell, device):
    """Finger count, finger width and length of one device in the form's netlist."""
    inside = None
    for line in (NETLISTS / f"{form}.spice").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = fields[1]
        elif inside == cell and fields[:1] == [f"X{device}"]:
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            count = int(parameters["ng"])
            return count, float(parameters["w"].rstrip("u")) / count, parameters["l"]
    raise ValueError(f"{form} holds no {cell} {device}")


def drawn_alpha(form):
    """Replica fingers over the output device's, times the Z mirror's finger ratio where
    the copy has one, over the share of X's current."""
    replica, replica_width, replica_length = fingers(form, *REPLICA[form])
    output, output_width, output_length = fingers(form, BUFFER[form], "M15")
    assert math.isclose(replica_width, output_width) and replica_length == output_length
    ratio = replica / output
    if form in MIRRORED:
        diode, diode_width, diode_length = fingers(form, COPY[form], "M4")
        mirror, mirror_width, mirror_length = fingers(form, COPY[form], "M6")
        assert math.isclose(diode_width, mirror_width) and diode_length == mirror_length
        ratio *= mirror / diode
    return ratio / ALPHA[form][1]


def cascode_conductance(values):
    return values["bottom_gds"] * values["cascode_gds"] / (
        values["cascode_gm"] + values["cascode_gmb"] + values["cascode_gds"])


def copy_conductance(form, figures):
    """Sum over the output stacks of gds_bottom gds_cascode / (gm + gmb + gds of the cascode)."""
    total = 0.0
    for model, bottom, cascode in STACKS[form]:
        values = {f"bottom_{parameter}": figures[f"{bottom.lower()}_{parameter}"] for parameter in PARAMETERS}
        values.update({f"cascode_{parameter}": figures[f"{cascode.lower()}_{parameter}"] for parameter in PARAMETERS})
        total += cascode_conductance(values)
    return total


# (a) alpha against the drawn copy ratio

@pytest.mark.parametrize("form, expected", [("conveyor_miccii", 1.1), ("conveyor_minus", 1.0),
                                            ("conveyor_plus", 1.0)])
def test_drawn_ratio(netlists, form, expected):
    assert drawn_alpha(form) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("form", FORMS)
def test_alpha_matches_drawn_ratio(runs, form):
    measured, expected = runs[form]["alpha"], drawn_alpha(form)
    print(f"{form}: alpha {measured:.4f}, drawn {expected:.4f}")
    assert close(measured, expected, ALPHA_TOLERANCE)


@pytest.mark.parametrize("form", FORMS)
def test_alpha_comparison_refuses_wrong_values(runs, form):
    measured, expected = runs[form]["alpha"], drawn_alpha(form)
    for wrong in (2 * measured, measured / 2, -measured):
        assert not close(wrong, expected, ALPHA_TOLERANCE)


# (b) beta against the loop gain

@pytest.mark.parametrize("form", FORMS)
def test_loop_is_negative_feedback(runs, form):
    assert runs[form]["loop_gain"] > 0
    assert abs(runs[form]["loop_phase_deg"]) < 5


@pytest.mark.parametrize("form", FORMS)
def test_beta_error_matches_loop_gain(runs, form):
    measured, expected = 1 - runs[form]["beta"], 1 / (1 + runs[form]["loop_gain"])
    print(f"{form}: 1 - beta {measured:.4g}, 1/(1 + T0) {expected:.4g}, T0 {runs[form]['loop_gain']:.1f}")
    assert within_factor(measured, expected, BETA_FACTOR)


@pytest.mark.parametrize("form", FORMS)
def test_beta_comparison_refuses_wrong_values(runs, form):
    measured, expected = 1 - runs[form]["beta"], 1 / (1 + runs[form]["loop_gain"])
    for wrong in (2 * measured, measured / 2, -measured):
        assert not within_factor(wrong, expected, BETA_FACTOR)


# (c) copy output conductance against the cascode formula

@pytest.mark.parametrize("form", FORMS)
def test_copy_conductance_matches_cascodes(runs, form):
    measured, expected = runs[form]["gz"], copy_conductance(form, runs[form])
    print(f"{form}: gz {measured * 1e9:.1f} nS, cascodes {expected * 1e9:.1f} nS")
    assert within_factor(measured, expected, COPY_FACTOR)


@pytest.mark.parametrize("form", FORMS)
def test_copy_comparison_refuses_wrong_values(runs, form):
    measured, expected = runs[form]["gz"], copy_conductance(form, runs[form])
    for wrong in (2 * measured, measured / 2, -measured):
        assert not within_factor(wrong, expected, COPY_FACTOR)


# Prints that do not parse

@pytest.mark.parametrize("text", [
    "",
    "beta = 1.0\n",
    "alpha = nan\n",
    "alpha = -inf\n",
    "alpha = 1.1,2e-5\n",
    "alpha = 1.1e+00x\n",
    "alpha = \n",
    "alpha = 1.1\nalpha = 1.2\n",
    "Error: no such vector alpha\n",
])
def test_unparsable_figure_raises(text):
    with pytest.raises(ValueError):
        figures(text, ["alpha"])


def test_good_figure_parses():
    assert figures("alpha               =  1.107219e+00\n", ["alpha"]) == {"alpha": 1.107219}

