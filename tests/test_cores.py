import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import cores  # noqa: E402
from benchrun import ngspice  # noqa: E402
import derive  # noqa: E402
import stability  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = stability.corner("tt")


def deck_values(p):
    values = dict(p, first_pole=p["bandwidth"] / p["dc_gain"])
    (values["a1_plus"], values["a1_minus"]), (values["a2_plus"], values["a2_minus"]) = p["inputs"]
    return values


# Ideal cores

@pytest.mark.parametrize("core", ["gyrator", "gic"])
@pytest.mark.parametrize("frequency", [1e5, 5e6])
def test_ideal_impedance_is_c_over_g2(core, frequency):
    p = cores.design(core, TT, ideal_amplifiers=True, parasitics=False)
    expected = 2j * math.pi * frequency * p["c"] / p["g"] ** 2
    assert cores.impedance(core, p, frequency) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("frequency", [1e5, 5e6])
def test_ideal_conveyor_is_c_over_g2(frequency):
    p = cores.design("miccii_inverted", TT, ideal_amplifiers=True, parasitics=False)
    p["alpha"] = 1.0
    expected = 2j * math.pi * frequency * p["c"] / p["g"] ** 2
    assert cores.impedance("miccii_inverted", p, frequency) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("frequency", [1e5, 5e6])
def test_inverted_conveyor_is_equation_6(frequency):
    p = cores.design("miccii_inverted", TT, ideal_amplifiers=True, parasitics=False)
    zin = derive.impedance_function()
    expected = complex(zin(2j * math.pi * frequency, p["alpha"], p["beta"], p["g"], p["c"],
                           0, 0, 0, 0, 0, 0, 1e30, 1e30))
    assert cores.impedance("miccii_inverted", p, frequency) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("core", ["gyrator", "gic"])
def test_ideal_amplifiers_no_rhp_root_open(core):
    p = cores.design(core, TT, ideal_amplifiers=True, loss_ratio=0.0)
    roots = cores.natural_frequencies(core, p, [])
    assert len(roots) > 0
    assert max(root.real for root in roots) < 0


# Second calculations

def test_gic_against_ngspice(tmp_path):
    p = cores.design("gic", TT)
    deck = (CASES / "cores_gic_ac.spice").read_text().format(**deck_values(p))
    simulated = ngspice(deck, tmp_path)
    solution, model = cores.responses("gic", p, [1e6, 5e6])
    for k, label in enumerate(["1mhz", "5mhz"]):
        z = solution[k, model["pin"]]
        assert simulated[f"re_{label}"] == pytest.approx(z.real, rel=1e-3)
        assert simulated[f"im_{label}"] == pytest.approx(z.imag, rel=1e-3)
    for node in ("pin", "x", "n2", "n3", "n4", "n5"):
        assert simulated[f"{node}_5mhz"] == pytest.approx(abs(solution[1, model["nodes"][node]]), rel=1e-3)
    for name in ("a1", "a2"):
        current = sum(solution[1, column] * value for column, value in model["probes"][name])
        assert simulated[f"{name}_5mhz"] == pytest.approx(abs(current), rel=1e-3)


def test_gyrator_against_ngspice(tmp_path):
    p = cores.design("gyrator", TT)
    deck = (CASES / "cores_gyrator_ac.spice").read_text().format(**deck_values(p))
    simulated = ngspice(deck, tmp_path)
    solution, model = cores.responses("gyrator", p, [1e6, 5e6])
    for k, label in enumerate(["1mhz", "5mhz"]):
        z = solution[k, model["pin"]]
        assert simulated[f"re_{label}"] == pytest.approx(z.real, rel=1e-3)
        assert simulated[f"im_{label}"] == pytest.approx(z.imag, rel=1e-3)
    for node, name in (("pin", "pin"), ("x", "x"), ("n", "n"), ("e1", "gm1.e"), ("e2", "gm2.e")):
        assert simulated[f"{node}_5mhz"] == pytest.approx(abs(solution[1, model["nodes"][name]]), rel=1e-3)
    for name in ("gm1", "gm2"):
        current = sum(solution[1, column] * value for column, value in model["probes"][name])
        assert simulated[f"{name}_5mhz"] == pytest.approx(abs(current), rel=1e-3)


def test_supply_against_ngspice(tmp_path):
    p = cores.design("gic", TT)
    simulated = ngspice((CASES / "cores_gic_ac.spice").read_text().format(**deck_values(p)), tmp_path)
    q = cores.SUPPLY
    port = q["swing"] / max(simulated[f"{node}_5mhz"] for node in ("pin", "x", "n2", "n3", "n4", "n5"))
    tail = 2 * 2 * math.pi * 50e6 * 0.5e-12 / 15
    floor = 1 / (5e3 * 15)
    outputs = sum(max(floor, port * simulated[f"{name}_5mhz"]) for name in ("a1", "a2"))
    parts = cores.figures("gic", TT)["supply"]
    assert parts["port"] == pytest.approx(port, rel=1e-3)
    assert parts["outputs"] == pytest.approx(outputs, rel=1e-3)
    assert parts["total"] == pytest.approx(2 * tail + outputs + 10e-6, rel=1e-3)


def test_gic_kick_growth(tmp_path):
    p = cores.design("gic", TT, loss_ratio=0.0)
    top = stability.largest(cores.natural_frequencies("gic", p, []))
    assert top.real > 0 and top.imag != 0
    period = 2 * math.pi / abs(top.imag)
    early = 3e-6
    late = early + round(3e-6 / period) * period
    window = 4 * period
    values = dict(deck_values(p), step=f"{period / 100:.4g}", stop=f"{late + 1.1 * window:.6g}",
                  early=f"{early:.6g}", early_end=f"{early + window:.6g}",
                  late=f"{late:.6g}", late_end=f"{late + window:.6g}")
    simulated = ngspice((CASES / "cores_gic_kick.spice").read_text().format(**values), tmp_path)
    rate = math.log(simulated["late"] / simulated["early"]) / (late - early)
    assert rate == pytest.approx(top.real, rel=0.05)


def test_inverted_conveyor_against_derive():
    p = cores.design("miccii_inverted", stability.corner("ss_hot_rcmax"))
    zin = derive.impedance_function()
    for frequency in (1e6, 5e6):
        expected = complex(zin(2j * math.pi * frequency, p["alpha"], p["beta"], p["g"], p["c"], p["rx"],
                               p["rs"], p["gz"], p["cx"], p["cy"], p["cz"], 2 * math.pi * p["falpha"],
                               2 * math.pi * p["fbeta"]))
        assert cores.impedance("miccii_inverted", p, frequency) == pytest.approx(expected, rel=1e-9)


def test_inverted_conveyor_roots_match_stability():
    p = cores.design("miccii_inverted", TT)
    for branches in stability.TERMINATIONS.values():
        ours = sorted(cores.natural_frequencies("miccii_inverted", p, branches), key=lambda r: (r.real, r.imag))
        theirs = sorted(stability.natural_frequencies(p, branches), key=lambda r: (r.real, r.imag))
        assert len(ours) == len(theirs)
        for first, second in zip(ours, theirs):
            assert abs(first - second) <= 1e-6 * abs(second) + 1.0


# Deliberate loss, just past each edge

@pytest.mark.parametrize("core", ["gyrator", "gic"])
def test_loss_stability_edge(core):
    lower, _ = cores.loss_window(core)
    assert lower > 0
    assert cores.largest_growth(core, lower * (1 - 1e-3)) > 0
    assert cores.largest_growth(core, lower * (1 + 1e-3)) < 0


@pytest.mark.parametrize("core", ["gyrator", "gic"])
def test_loss_rows_edge(core):
    _, upper = cores.loss_window(core)
    assert cores.loss_rows_margin(core, upper * (1 - 1e-3)) > 0
    assert cores.loss_rows_margin(core, upper * (1 + 1e-3)) < 0


def test_choose_loss():
    assert cores.choose_loss(0.0, 0.1) == 0.0
    assert cores.choose_loss(0.1, 0.3) == pytest.approx(0.2)
    assert cores.choose_loss(0.1, 0.1 + 1e-9) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        cores.choose_loss(0.1, 0.1)
    with pytest.raises(ValueError):
        cores.choose_loss(0.3, 0.1)


def test_bisect_without_sign_change_fails():
    with pytest.raises(RuntimeError):
        cores.bisect(lambda x: x + 1, 0.0, 1.0)


# Rows at and just past each limit

@pytest.mark.parametrize("row, inside, outside", [
    ("ql", 5.0, 4.999),
    ("phase", 60.0, 59.999),
    ("passive", 90.0, 90.001),
    ("idd_on", 200.0, 200.001),
    ("lp_nominal", 0.75, 0.7499),
    ("lp_nominal", 1.25, 1.2501),
    ("rp", 1e-9, 0.0),
])
def test_row_limits(row, inside, outside):
    spec = cores.rows()[row]
    assert cores.holds(row, cores.margin(spec, inside))
    assert not cores.holds(row, cores.margin(spec, outside))


def test_stable_at_and_past_the_axis():
    assert cores.stable(-1e-9)
    assert not cores.stable(0.0)


def test_margin_of_nan_fails():
    with pytest.raises(ValueError):
        cores.margin(cores.rows()["ql"], float("nan"))


# Picking the least and the largest, both orders

def test_least_both_orders():
    first, second = (1.5, "tt", 6.5), (-0.5, "ss_hot_rcmax", 4.5)
    assert cores.least([first, second]) == second
    assert cores.least([second, first]) == second


def test_most_unstable_both_orders():
    first, second = (complex(-1, 5), "open"), (complex(-0.5, 0), "1nF")
    assert cores.most_unstable([first, second]) == second
    assert cores.most_unstable([second, first]) == second


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_supply_picks_the_largest_node_and_current(order):
    node = [2.0, 1.0]
    model = {"nodes": {"a": order[0], "b": order[1]}, "probes": {"amp": [(2, 1.0)]}, "copies": {"amp": 1.0}}
    solutions = np.array([[node[order[0]], node[order[1]], 1e-3], [0.5, 0.5, 2e-3]])
    parts = cores.supply(solutions, model)
    port = 0.3 / 2.0
    assert parts["port"] == pytest.approx(port)
    assert parts["outputs"] == pytest.approx(port * 2e-3)
    small = dict(model)
    parts = cores.supply(solutions * np.array([1, 1, 1e-3]), small)
    assert parts["outputs"] == pytest.approx(1 / (5e3 * 15))


def test_empty_picks_fail():
    with pytest.raises(RuntimeError):
        cores.least([])
    with pytest.raises(RuntimeError):
        cores.most_unstable([])


# The Antoniou converter's inputs

def test_chosen_inputs_are_the_least_unstable():
    assignments = cores.input_assignments()
    assert len(set(assignments)) == 24
    tops = {}
    for assignment in assignments:
        p = cores.design("gic", TT, loss_ratio=0.0)
        p["inputs"] = assignment
        tops[assignment] = cores.worst_root("gic", p)[0].real
    assert min(tops, key=tops.get) == cores.GIC_INPUTS


@pytest.mark.parametrize("inputs", [
    (("x", "x"), ("n3", "n5")),
    (("x", "n3"), ("n3", "x")),
    (("x", "n2"), ("n3", "n5")),
])
def test_wrong_inputs_fail(inputs):
    p = cores.design("gic", TT, loss_ratio=0.0)
    p["inputs"] = inputs
    with pytest.raises(ValueError):
        cores.impedance("gic", p, 1e6)


# Garbled input

def test_unknown_core_fails():
    with pytest.raises(ValueError, match="unknown core"):
        cores.design("nokit_core", TT)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        stability.corner("nokit_corner")


def test_unknown_unknown_fails():
    network = cores.Network()
    network.node("pin")
    with pytest.raises(KeyError):
        network.admittance("pin", "nowhere", 1.0)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "ql"\nmin = 5\n')
    with pytest.raises(ValueError, match="no row"):
        cores.rows(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]\nname = "ql"\n')
    with pytest.raises(ValueError):
        cores.rows(path)


@pytest.mark.parametrize("arguments", [["nothing"], ["roots", "--core", "nokit_core"]])
def test_command_line_rejects_unknown_choices(arguments):
    result = subprocess.run([sys.executable, str(ROOT / "analysis" / "cores.py")] + arguments,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


# The document's tables are the script's

@pytest.mark.parametrize("arguments", [["figures"], ["rows"], ["loss"], ["inputs"], ["supply"],
                                       ["roots", "--core", "miccii_inverted"]])
def test_document_tables_match(arguments, capsys):
    text = (ROOT / "doc" / "stability.rst").read_text()
    assert f"``python3 analysis/cores.py {' '.join(arguments)}``" in text
    assert cores.main(["cores.py"] + arguments) == 0
    printed = capsys.readouterr().out.strip()
    assert printed in text
