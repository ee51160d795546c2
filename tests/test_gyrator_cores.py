"""The gyrator at tt on the schematic against analysis/cores.py run with its conveyors' measured figures."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import cores  # noqa: E402
import stability  # noqa: E402
from benchrun import built_netlist, figures, schematic_log  # noqa: E402

CONFIG = "signoff/inductor.toml"

ZIN = ["lp_uh", "ql", "alpha_a", "alpha_b", "beta_a", "beta_b", "g_us", "c_pf", "cn_ff", "gn_us", "gl_us", "rs_ohm"]
CONVEYOR = ["a_beta_bw_mhz", "b_beta_bw_mhz", "a_cy_ff", "b_gz_us"]
DECAY = ["decay_per_us", "early_mv", "late_mv", "hold_current_na"]

# Largest accepted departure of the schematic from the model, as a ratio
# either way. QL is the difference of the losses and the loop's lag, so it
# is the least exact of the three.
TOLERANCE = {"lp": 0.1, "ql": 0.4, "decay": 0.4}

LOAD = 1e-9


# Comparison

def agrees(schematic, model, tolerance):
    """Both positive, and within 1 + tolerance of each other either way."""
    if not (schematic > 0 and model > 0):
        return False
    ratio = schematic / model
    return 1 / (1 + tolerance) <= ratio <= 1 + tolerance


# Runs

@pytest.fixture(scope="module")
def netlist():
    return built_netlist("inductor")


@pytest.fixture(scope="module")
def runs(netlist):
    with ThreadPoolExecutor(max_workers=3) as pool:
        decay = pool.submit(schematic_log, CONFIG, "decay")
        zin = pool.submit(schematic_log, CONFIG, "zin")
        conveyor = pool.submit(schematic_log, CONFIG, "conveyor")
        return {
            "decay": figures(decay.result(), DECAY),
            "zin": figures(zin.result(), ZIN),
            "conveyor": figures(conveyor.result(), CONVEYOR),
        }


# Model

def lumped(first, second):
    """One bandwidth whose lag at low frequency equals the two conveyors' lags together."""
    return 2 / (1 / first + 1 / second)


def model_parameters(zin, conveyor):
    """cores.py's gyrator at tt with the measured figures in place of the budget's.

    Each figure goes where its bench measured it. alpha and beta are relative
    to the current in the conveyor's own resistor, so any current into the
    capacitance at E is already in them: the E nodes carry no capacitance
    and the amplifiers no input capacitance. N carries C and the measured
    Cn, and X the measured Cy of A. The copy of B is measured leading and
    that of A lagging at 1 MHz, which no pole can stand for, so the copies
    have none. Beta's amplifier has the gain that gives the measured beta
    into 20 kOhm, and the gain-bandwidth that puts the closed loop's 3 dB
    point at the two conveyors' lumped bandwidth.
    """
    p = cores.design("gyrator", stability.corner("tt"))
    g = zin["g_us"] * 1e-6
    beta = (zin["beta_a"] + zin["beta_b"]) / 2
    output = 1 / p["output_resistance"]
    divider = output / (output + g)
    p.update(
        g=g, c=(zin["c_pf"] + zin["cn_ff"] * 1e-3) * 1e-12, inner=0.0, input_capacitance=0.0,
        n_conductance=zin["gn_us"] * 1e-6, x_conductance=conveyor["b_gz_us"] * 1e-6, loss=zin["gl_us"] * 1e-6,
        rs=zin["rs_ohm"], cx=conveyor["a_cy_ff"] * 1e-15,
        dc_gain=beta / (1 - beta) / divider, second_pole=1e12, copy_bandwidth=None,
        bandwidth=lumped(conveyor["a_beta_bw_mhz"], conveyor["b_beta_bw_mhz"]) * 1e6 / divider,
        copy_gains=(zin["alpha_a"], zin["alpha_b"]))
    return p


def model_figures(p):
    """Lp in uH and QL at 1 MHz, X open, and the decay rate of the slowest mode with 1 nF at X, in 1/us."""
    found = cores.figures("gyrator", stability.corner("tt"), p)
    root = stability.largest(cores.natural_frequencies("gyrator", p, [(0.0, LOAD)]))
    return {"lp": found["lp"] * 1e6, "ql": found["ql"], "decay": -cores.growth(root), "frequency": abs(root.imag)}


@pytest.fixture(scope="module")
def model(runs):
    p = model_parameters(runs["zin"], runs["conveyor"])
    print("model parameters: " + ", ".join(f"{name} {value:.4g}" for name, value in p.items()
                                           if isinstance(value, float)))
    return model_figures(p)


# Schematic against the model

def test_release_is_quiet(runs):
    assert abs(runs["decay"]["hold_current_na"]) < 0.1


def test_ring_stays_linear(runs):
    assert 0.01 < runs["decay"]["early_mv"] < 5


def test_model_rings_at_the_load(model):
    # 1/(2 pi sqrt(L C)) with 0.8 mH and 1 nF is 178 kHz
    assert model["frequency"] / (2 * math.pi) == pytest.approx(178e3, rel=0.1)


@pytest.mark.parametrize("name", ["lp", "ql", "decay"])
def test_schematic_matches_model(runs, model, name):
    schematic = {"lp": runs["zin"]["lp_uh"], "ql": runs["zin"]["ql"], "decay": runs["decay"]["decay_per_us"]}[name]
    print(f"{name} at tt: schematic {schematic:.4g}, cores.py {model[name]:.4g}")
    assert agrees(schematic, model[name], TOLERANCE[name])


# The comparison itself

@pytest.mark.parametrize("name", ["lp", "ql", "decay"])
@pytest.mark.parametrize("factor", [2, 1 / 2])
def test_comparison_refuses_a_factor_of_two(name, factor):
    assert agrees(1.0, 1.0, TOLERANCE[name])
    assert not agrees(factor, 1.0, TOLERANCE[name])
    assert not agrees(1.0, factor, TOLERANCE[name])


@pytest.mark.parametrize("name", ["lp", "ql", "decay"])
def test_comparison_edges(name):
    edge = 1 + TOLERANCE[name]
    assert agrees(edge * 0.999, 1.0, TOLERANCE[name])
    assert not agrees(edge * 1.001, 1.0, TOLERANCE[name])
    assert agrees(1.0, edge * 0.999, TOLERANCE[name])
    assert not agrees(1.0, edge * 1.001, TOLERANCE[name])


def test_comparison_refuses_a_growing_mode():
    assert not agrees(-0.1, 0.1, TOLERANCE["decay"])
    assert not agrees(0.1, -0.1, TOLERANCE["decay"])


def test_copy_gains_set_the_loop():
    p = cores.design("gyrator", stability.corner("tt"))
    doubled = model_figures(dict(p, copy_gains=(2.0, 1.0)))
    plain = model_figures(p)
    assert doubled["lp"] == pytest.approx(plain["lp"] / 2, rel=0.05)


# Prints that do not parse

@pytest.mark.parametrize("text", [
    "",
    "early_mv = 0.25\nlate_mv = 0.011\nhold_current_na = 0.01\n",
    "decay_per_us = nan\nearly_mv = 0.25\nlate_mv = 0.011\nhold_current_na = 0.01\n",
    "decay_per_us = 1.03e-01x\nearly_mv = 0.25\nlate_mv = 0.011\nhold_current_na = 0.01\n",
])
def test_unparsable_decay_raises(text):
    with pytest.raises(ValueError):
        figures(text, DECAY)
