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

import derive  # noqa: E402
import stability  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bare(alpha=1.1, beta=1.0):
    parameters = stability.design(stability.corner("tt"), alpha, beta, budget=False)
    parameters.update(rx=0.0, rs=0.0, gz=0.0)
    return parameters


# The matrices against the derivation

@pytest.mark.parametrize("frequency", [1e5, 1e6, 5e6, 1e8])
def test_impedance_matches_derive(frequency):
    p = stability.design(stability.corner("ss_hot_rcmax"))
    zin = derive.impedance_function()
    expected = complex(zin(2j * math.pi * frequency, p["alpha"], p["beta"], p["g"], p["c"], p["rx"],
                           p["rs"], p["gz"], p["cx"], p["cy"], p["cz"], 2 * math.pi * p["falpha"],
                           2 * math.pi * p["fbeta"]))
    assert stability.impedance(p, [], frequency) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("alpha, beta", [(1.1, 1.0), (1.02, 0.967), (-1.1, 1.0)])
def test_ideal_root(alpha, beta):
    p = bare(alpha, beta)
    roots = stability.natural_frequencies(p, [])
    loss = 2 * alpha + 2 * alpha * beta - beta - 3
    expected = -2 * p["g"] * (2 * alpha - 1) / (p["c"] * loss)
    assert len(roots) == 1
    assert roots[0].real == pytest.approx(expected, rel=1e-6)


# The plan's loop-gain argument, X open

@pytest.mark.parametrize("beta", [1.0, 0.967])
def test_loop_gain_numbers(beta):
    p = bare(1.1, beta)
    corner_frequency = p["g"] / (2 * math.pi * p["c"])
    low = stability.loop_gain(p, corner_frequency * 1e-4)
    high = stability.loop_gain(p, corner_frequency * 1e4)
    assert low == pytest.approx(2 * 1.1, rel=1e-4)
    assert high == pytest.approx(2 * 1.1 * (1 + beta) / (3 + beta), rel=1e-3)


def test_loop_gain_symbolic():
    gain = stability.loop_gain_symbolic()
    alpha, beta, s = derive.alpha, derive.beta, derive.s
    assert sp.simplify(sp.limit(gain, s, 0) - 2 * alpha) == 0
    assert sp.simplify(sp.limit(gain, s, sp.oo) - 2 * alpha * (1 + beta) / (3 + beta)) == 0


def test_loop_gain_crosses_one_with_a_lag():
    p = stability.with_lag(bare(), "copy", 100e6)
    roots = stability.natural_frequencies(p, [])
    top = stability.largest(roots)
    assert top.real > 0 and top.imag == 0


# Picking the largest root

def test_largest_both_orders():
    first, second = complex(-1, 5), complex(2, 0)
    assert stability.largest([first, second]) == second
    assert stability.largest([second, first]) == second


def test_largest_empty_fails():
    with pytest.raises(RuntimeError):
        stability.largest([])


def test_unknown_lag_place_fails():
    with pytest.raises(ValueError):
        stability.with_lag(bare(), "nowhere", 1e8)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        stability.corner("nokit_corner")


def test_command_line_rejects_unknown_table():
    result = subprocess.run([sys.executable, str(ROOT / "analysis" / "stability.py"), "nothing"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# Growth of a kicked behavioural deck against the computed root

TERMINATION_LINES = {
    "open": "",
    "10pF": "cl pin 0 10p",
    "ladder": "rl1 pin t1 16k\ncl1 t1 0 6.25p\nrl2 pin t2 16k\ncl2 t2 0 6.25p",
}

KICKS = [
    ("tt", "open", None, None),
    ("tt", "open", "copy", 20e6),
    ("ss_hot_rcmax", "ladder", None, None),
    ("tt", "10pF", None, None),
]


def deck_values(p):
    absent = 1e15
    return dict(alpha=p["alpha"], beta=p["beta"], g=p["g"], c=p["c"], rx=p["rx"], rs=p["rs"], gz=p["gz"],
                cx=p["cx"] or 1e-21, cy=p["cy"] or 1e-21, cz=p["cz"] or 1e-21,
                falpha=p["falpha"] or absent, fbeta=p["fbeta"] or absent)


@pytest.mark.parametrize("corner_name, termination, place, frequency", KICKS)
def test_kick_growth(tmp_path, corner_name, termination, place, frequency):
    entry = stability.corner(corner_name)
    if place:
        p = stability.with_lag(stability.design(entry, 1.3, budget=False), place, frequency)
    else:
        p = stability.design(entry)
    top = stability.largest(stability.natural_frequencies(p, stability.TERMINATIONS[termination]))
    assert top.real > 0 and top.imag == 0
    early, late = 15 / top.real, 25 / top.real
    deck = (CASES / "stability_kick.spice").read_text().format(
        termination=TERMINATION_LINES[termination], step=f"{1 / (200 * top.real):.4g}",
        stop=f"{1.05 * late:.4g}", early=f"{early:.6g}", late=f"{late:.6g}", **deck_values(p))
    (tmp_path / "kick.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "kick.spice"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(early|late)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(values) == {"early", "late"}, result.stdout
    rate = math.log(abs(float(values["late"]) / float(values["early"]))) / (late - early)
    print(f"{corner_name} {termination} {place}: kicked {rate:.4g} 1/s, root {top.real:.4g} 1/s")
    assert rate == pytest.approx(top.real, rel=0.10)


@pytest.mark.parametrize("arguments", [["budget"], ["sweep", "--lag", "copy"], ["summary"]])
def test_document_holds_the_printed_table(arguments):
    result = subprocess.run([sys.executable, str(ROOT / "analysis" / "stability.py"), *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() in (ROOT / "doc" / "stability.rst").read_text()
