"""Growth of the specified block after its release, X open, against the model's root at tt."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import stability  # noqa: E402
from benchrun import KIT, built_netlist, figures, schematic_log  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/miccii_inductor.toml"

FACTOR = 2

CONVEYOR = ["mi_alpha", "mi_beta", "mi_rx_ohm", "mi_gz_us", "mi_cy_ff", "mi_alpha_bw_mhz", "mi_beta_bw_mhz"]
CAPACITANCE = ["cz_ff"]
GROWTH = ["z_growth_per_us", "x_growth_per_us", "hold_current_na"]


# Comparison

def agrees(transient, model, factor=FACTOR):
    """Both growing, and within a factor of each other either way."""
    return transient > 0 and model > 0 and 1 / factor <= transient / model <= factor


# Runs

def deck_output(case, netlist, folder):
    """Standard output of a deck under tests/cases, with the block's netlist and the kit's models."""
    folder.mkdir()
    (folder / "deck.spice").write_text((CASES / case).read_text().format(netlist=netlist))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"), timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def netlist():
    return built_netlist("miccii_inductor")


@pytest.fixture(scope="module")
def runs(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("miccii_growth")
    with ThreadPoolExecutor(max_workers=3) as pool:
        growth = pool.submit(deck_output, "miccii_growth.spice", netlist, folder / "growth")
        capacitance = pool.submit(deck_output, "miccii_growth_cz.spice", netlist, folder / "cz")
        conveyor = pool.submit(schematic_log, CONFIG, "conveyor")
        return {
            "growth": figures(growth.result(), GROWTH),
            "capacitance": figures(capacitance.result(), CAPACITANCE),
            "conveyor": figures(conveyor.result(), CONVEYOR),
        }


# Model

def model_parameters(conveyor, capacitance):
    """The tt design with the conveyor's measured figures in place of the budget's.

    The model has one pole each for alpha and beta, and the bench's 3 dB
    points stand in for them. For alpha this is weak: the bench takes alpha
    against the current in X's resistors, and it rises 3 dB because the copy
    also replicates the current the buffer puts into X's capacitance. The
    pole turns that lift into a roll-off, and the budget's cx, which no
    bench measures, counts that capacitance again. Beta falls as two poles
    and lags about twice as much at 10 MHz as its 3 dB point gives. Cz, read
    at 1 MHz as the bench reads cy, falls by a third towards 10 MHz.
    """
    parameters = stability.design(stability.corner("tt"))
    parameters.update(
        alpha=conveyor["mi_alpha"], beta=conveyor["mi_beta"], rx=conveyor["mi_rx_ohm"],
        gz=conveyor["mi_gz_us"] * 1e-6, cy=conveyor["mi_cy_ff"] * 1e-15, cz=capacitance["cz_ff"] * 1e-15,
        falpha=conveyor["mi_alpha_bw_mhz"] * 1e6, fbeta=conveyor["mi_beta_bw_mhz"] * 1e6)
    return parameters


def model_root(parameters):
    return stability.largest(stability.natural_frequencies(parameters, stability.TERMINATIONS["open"]))


@pytest.fixture(scope="module")
def model(runs):
    parameters = model_parameters(runs["conveyor"], runs["capacitance"])
    root = model_root(parameters)
    print("model parameters: " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()
                                           if value is not None))
    return root


# Transient against the model

def test_release_is_quiet(runs):
    assert abs(runs["growth"]["hold_current_na"]) < 0.1


def test_one_mode_grows(runs):
    growth = runs["growth"]
    assert growth["x_growth_per_us"] == pytest.approx(growth["z_growth_per_us"], rel=0.1)


def test_model_root_is_real(model):
    assert model.imag == 0


def test_growth_matches_model(runs, model):
    transient, predicted = runs["growth"]["z_growth_per_us"], stability.growth(model)
    print(f"growth at tt, X open: transient {transient:.1f} 1/us at Z, "
          f"{runs['growth']['x_growth_per_us']:.1f} 1/us at X, model {predicted:.1f} 1/us")
    assert transient > 0 and predicted > 0
    assert agrees(transient, predicted)
    assert agrees(runs["growth"]["x_growth_per_us"], predicted)


# The comparison itself

@pytest.mark.parametrize("wrong", [2.5, 1 / 2.5, -1])
def test_comparison_refuses_wrong_values(wrong):
    assert agrees(60.0, 80.0)
    assert not agrees(80.0 * wrong, 80.0)
    assert not agrees(60.0, 60.0 * wrong)


def test_comparison_refuses_two_decaying_values():
    assert not agrees(-60.0, -80.0)


# Prints that do not parse

@pytest.mark.parametrize("text", [
    "",
    "x_growth_per_us = 58.1\n",
    "z_growth_per_us = nan\n",
    "z_growth_per_us = 5.8e+01,3\n",
    "z_growth_per_us = 5.8e+01x\n",
    "z_growth_per_us = \n",
    "z_growth_per_us = 58.2\nz_growth_per_us = 58.3\n",
    "Error: no such vector z_growth_per_us\n",
])
def test_unparsable_print_raises(text):
    with pytest.raises(ValueError):
        figures(text, ["z_growth_per_us"])


def test_good_print_parses():
    assert figures("z_growth_per_us = 5.824966e+01\nmi_alpha            =  1.108295e+00\n",
                   ["z_growth_per_us", "mi_alpha"]) == {"z_growth_per_us": 58.24966, "mi_alpha": 1.108295}
