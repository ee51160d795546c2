"""The conveyor benches' output range measurement on followers whose answer is known."""

import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import figures, schematic_log  # noqa: E402


class Deck(NamedTuple):
    name: str
    path: Path
    config: str
    forms: list


# Each deck with the configuration that runs it as the bench conveyor
GYRATOR = Deck("gyrator", ROOT / "benches" / "conveyor.spice", "signoff/inductor.toml", ["a", "b"])
MICCII = Deck("miccii", ROOT / "benches" / "miccii" / "conveyor.spice", "signoff/miccii_inductor.toml",
              ["mi"])
DECKS = [GYRATOR, MICCII]

VREF = 0.6
TOP = 1.2
TOLERANCE = 10e-3
FORMS = [form for deck in DECKS for form in deck.forms]
INVERTING = ["mi"]

# The PWL breakpoints below sit on a 10 mV grid, which the decks' sweep
# steps through exactly, so the decks' interpolation is exact and 20 uV
# covers only the printed digits.
EXACT = 20e-6

# A line that makes signoff void the run
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:", re.M)


def names(form):
    return [f"{form}_x_low_v", f"{form}_x_high_v", f"{form}_x_at_y0_v", f"{form}_x_at_y1v2_v"]


def measurement(deck):
    """The deck's range lines, from its dc sweep to the end of its control section."""
    lines = deck.path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("dc vy_range ")]
    assert len(starts) == 1, f"{deck.path.relative_to(ROOT)} has no single dc vy_range line"
    return lines[starts[0]:lines.index(".endc")]


def shared_lines(deck):
    """The range lines without the lets and the loop that name the deck's forms."""
    own = re.compile(rf"let ({'|'.join(deck.forms)})_range_(x|error) = ")
    return [line for line in measurement(deck)
            if not own.match(line) and not line.startswith("foreach form ")]


# The two decks

def test_decks_differ_only_in_their_forms():
    for deck in DECKS:
        assert f"foreach form {' '.join(deck.forms)}" in measurement(deck), deck.name
    assert shared_lines(GYRATOR) == shared_lines(MICCII)


# Synthetic followers

def follower(form, error, offset):
    """X as Y, or 2 VREF - Y for the inverting form, plus an offset and a PWL error in Y."""
    base = f"{2 * VREF:g} - v(y_range)" if form in INVERTING else "v(y_range)"
    points = ", ".join(f"{y:g}, {value:g}" for y, value in error)
    return f"b{form} x_{form}range 0 v = {base} + ({offset:g}) + pwl(v(y_range), {points})"


def ideal(form, y, error, offset):
    ys, values = zip(*error)
    base = 2 * VREF - y if form in INVERTING else y
    return base + offset + np.interp(y, ys, values)


def run(tmp_path, deck, sources, sweep=None, data=False):
    """ngspice's output for the deck's range lines on the given X sources, with another sweep line if given.
    With data, the sweep's Y and each form's X go to range.txt in tmp_path / deck.name."""
    block = measurement(deck)
    if sweep is not None:
        block[0] = sweep
    lines = ["output range on known followers", f"vref vref 0 {VREF:g}", f"vy_range y_range 0 {VREF:g}"]
    lines += sources + [".control"] + block
    if data:
        columns = " ".join(f"v(x_{form}range)" for form in deck.forms)
        lines += ["set wr_singlescale", f"wrdata range.txt v(y_range) {columns}"]
    lines += [".endc", ".end"]
    folder = tmp_path / deck.name
    folder.mkdir(exist_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def measured(output, forms=FORMS):
    assert not ERROR.search(output), output[-2000:]
    return figures(output, [name for form in forms for name in names(form)])


# Hand calculation

def range_ends(error):
    """Y at each end of the contiguous range around VREF where |error| stays within the tolerance,
    solved on the PWL's own segments."""
    ys, values = zip(*error)
    ends = []
    for stop in (0.0, TOP):
        between = sorted({y for y in ys if min(VREF, stop) <= y <= max(VREF, stop)} | {VREF, stop},
                         key=lambda y: abs(y - VREF))
        end = stop
        for near, far in zip(between, between[1:]):
            inside, outside = (abs(np.interp(y, ys, values)) for y in (near, far))
            if outside > TOLERANCE:
                end = near + (far - near) * (TOLERANCE - inside) / (outside - inside)
                break
        ends.append(end)
    return ends


def expected(form, error, offset):
    """Lowest and highest X in the range, and X at each end of the sweep. X is linear between the
    PWL's breakpoints, so its extremes are at the range's ends or at a breakpoint inside it."""
    bottom, top = range_ends(error)
    ys = [bottom, top] + [y for y, _ in error if bottom < y < top]
    xs = [ideal(form, y, error, offset) for y in ys]
    return dict(zip(names(form), [min(xs), max(xs), ideal(form, 0.0, error, offset),
                                  ideal(form, TOP, error, offset)]))


def profile(low, low_error, high, high_error):
    """Zero error from low to high, ramping over 50 mV outside them to a plateau."""
    return [(0.0, low_error), (low - 0.05, low_error), (low, 0.0), (high, 0.0), (high + 0.05, high_error),
            (TOP, high_error)]


def check(tmp_path, cases):
    """cases[form] = (error, offset): every figure against the hand calculation, each form
    through its own deck's lines."""
    values = {}
    for deck in DECKS:
        sources = [follower(form, *cases[form]) for form in deck.forms]
        values.update(measured(run(tmp_path, deck, sources), deck.forms))
    for form in FORMS:
        for name, value in expected(form, *cases[form]).items():
            print(f"{name}: measured {values[name]:.6f}, hand {value:.6f}")
            assert values[name] == pytest.approx(value, abs=EXACT), name
    return values


# Either side of the tolerance

def test_error_just_inside_the_tolerance_keeps_the_whole_sweep(tmp_path):
    inside = profile(0.35, 9.9e-3, 0.9, -9.9e-3)
    cases = {"a": (inside, 2e-3), "b": (inside, -3e-3), "mi": (inside, 1e-3)}
    values = check(tmp_path, cases)
    assert values["a_x_low_v"] == values["a_x_at_y0_v"]
    assert values["a_x_high_v"] == values["a_x_at_y1v2_v"]
    assert values["mi_x_low_v"] == values["mi_x_at_y1v2_v"]
    assert values["mi_x_high_v"] == values["mi_x_at_y0_v"]


def test_error_just_past_the_tolerance_ends_the_range(tmp_path):
    outside = profile(0.35, 10.1e-3, 0.9, -10.1e-3)
    cases = {"a": (outside, 2e-3), "b": (outside, -3e-3), "mi": (outside, 1e-3)}
    values = check(tmp_path, cases)
    # Y = 0.35 - 0.05 * 10 / 10.1 at the bottom, X = Y + 2 mV + 10 mV there
    assert values["a_x_low_v"] == pytest.approx(0.35 - 0.05 * 10 / 10.1 + 0.012, abs=EXACT)
    assert values["a_x_high_v"] == pytest.approx(0.9 + 0.05 * 10 / 10.1 + 0.002 - 0.010, abs=EXACT)
    assert values["mi_x_low_v"] == pytest.approx(1.2 - (0.9 + 0.05 * 10 / 10.1) + 0.001 - 0.010, abs=EXACT)


# Ends at unequal distances from VREF, in both orders

def test_range_ends_in_either_order(tmp_path):
    near_low = profile(0.5, 0.05, 1.1, -0.05)
    near_high = profile(0.1, -0.05, 0.7, 0.05)
    cases = {"a": (near_low, 1e-3), "b": (near_high, 1e-3), "mi": (near_high, -2e-3)}
    values = check(tmp_path, cases)
    # The ramp of 50 mV over 50 mV crosses 10 mV 10 mV outside each corner.
    assert values["a_x_low_v"] == pytest.approx(0.49 + 0.001 + 0.010, abs=EXACT)
    assert values["a_x_high_v"] == pytest.approx(1.11 + 0.001 - 0.010, abs=EXACT)
    assert values["b_x_low_v"] == pytest.approx(0.09 + 0.001 - 0.010, abs=EXACT)
    assert values["b_x_high_v"] == pytest.approx(0.71 + 0.001 + 0.010, abs=EXACT)
    # The inverting form's lowest X is at the top of the sweep.
    assert values["mi_x_low_v"] == pytest.approx(1.2 - 0.71 - 0.002 + 0.010, abs=EXACT)
    assert values["mi_x_high_v"] == pytest.approx(1.2 - 0.09 - 0.002 - 0.010, abs=EXACT)


# Extremes of X inside the range rather than at its ends

def test_extreme_inside_the_range(tmp_path):
    # X turns back by 9.8 mV 10 mV inside the range's bottom end for a, inside its top end for b
    dip = [(0.0, 0.02), (0.29, 0.02), (0.3, 0.0099), (0.31, -0.0099), (0.32, 0.0), (TOP, 0.0)]
    peak = [(0.0, 0.0), (0.88, 0.0), (0.89, 0.0099), (0.9, -0.0099), (0.91, -0.02), (TOP, -0.02)]
    # and by 9.8 mV for the inverting form, whose highest X is at the bottom of the sweep
    inverted_dip = [(0.0, -0.02), (0.29, -0.02), (0.3, -0.0099), (0.31, 0.0099), (0.32, 0.0), (TOP, 0.0)]
    cases = {"a": (dip, 0.0), "b": (peak, 0.0), "mi": (inverted_dip, 0.0)}
    values = check(tmp_path, cases)
    assert values["a_x_low_v"] == pytest.approx(0.31 - 0.0099, abs=EXACT)
    assert values["b_x_high_v"] == pytest.approx(0.89 + 0.0099, abs=EXACT)
    assert values["mi_x_high_v"] == pytest.approx(1.2 - 0.31 + 0.0099, abs=EXACT)


# Error that leaves the band and comes back

def test_second_crossing_is_not_the_range(tmp_path):
    bump_low = [(0.0, 0.0), (0.2, 0.0), (0.25, 0.03), (0.3, 0.0), (1.0, 0.0), (1.05, -0.03), (TOP, -0.03)]
    bump_high = [(0.0, 0.05), (0.3, 0.0), (0.85, 0.0), (0.9, -0.03), (0.95, 0.0), (TOP, 0.0)]
    cases = {"a": (bump_low, 0.0), "b": (bump_high, 0.0), "mi": (bump_high, 0.0)}
    values = check(tmp_path, cases)
    # a leaves the band on the way down at Y = 0.3 - 0.05 / 3, not at the sweep's start
    assert values["a_x_low_v"] == pytest.approx(0.3 - 0.05 / 3 + 0.010, abs=EXACT)
    assert values["a_x_at_y0_v"] == pytest.approx(0.0, abs=EXACT)
    # b leaves it on the way up at Y = 0.85 + 0.05 / 3, not at the top
    assert values["b_x_high_v"] == pytest.approx(0.85 + 0.05 / 3 - 0.010, abs=EXACT)
    assert values["b_x_at_y1v2_v"] == pytest.approx(TOP, abs=EXACT)


# Against a reading of the same sweep in Python

def python_range(y, x, error):
    """Lowest and highest X over the run of points around VREF within the tolerance, each end
    interpolated on |error| to the first point outside."""
    deviation = np.abs(error - error[np.argmin(np.abs(y - VREF))])
    outside = np.flatnonzero(deviation > TOLERANCE)
    centre = np.argmin(np.abs(y - VREF))
    below, above = outside[outside < centre], outside[outside > centre]
    points = list(x[(below.max() + 1 if below.size else 0):(above.min() if above.size else len(y))])
    for out in ([below.max()] if below.size else []) + ([above.min()] if above.size else []):
        inside = out + 1 if out < centre else out - 1
        share = (TOLERANCE - deviation[inside]) / (deviation[out] - deviation[inside])
        points.append(x[inside] + share * (x[out] - x[inside]))
    return min(points), max(points)


@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_smooth_clipping_matches_a_python_reading(tmp_path, deck):
    sources = {
        "a": "ba x_arange 0 v = 0.6 + 1m + 0.3 * tanh((v(y_range) - 0.6) / 0.3)",
        "b": "bb x_brange 0 v = 0.6 - 2m + (v(y_range) < 0.6 ? 0.4 * tanh((v(y_range) - 0.6) / 0.4)"
        " : 0.2 * tanh((v(y_range) - 0.6) / 0.2))",
        "mi": "bmi x_mirange 0 v = 0.6 + 0.25 * tanh((0.6 - v(y_range)) / 0.25)",
    }
    values = measured(run(tmp_path, deck, [sources[form] for form in deck.forms], data=True), deck.forms)
    data = np.loadtxt(tmp_path / deck.name / "range.txt", ndmin=2)
    y = data[:, 1]
    for column, form in enumerate(deck.forms, start=2):
        x = data[:, column]
        error = x + y - 2 * VREF if form in INVERTING else x - y
        low, high = python_range(y, x, error)
        print(f"{form}: measured {values[f'{form}_x_low_v']:.6f} to {values[f'{form}_x_high_v']:.6f},"
              f" python {low:.6f} to {high:.6f}")
        assert values[f"{form}_x_low_v"] == pytest.approx(low, abs=2e-6)
        assert values[f"{form}_x_high_v"] == pytest.approx(high, abs=2e-6)
        assert values[f"{form}_x_at_y0_v"] == pytest.approx(x[0], abs=2e-6)
        assert values[f"{form}_x_at_y1v2_v"] == pytest.approx(x[-1], abs=2e-6)


# Missing or garbled input

def plain_sources(deck):
    flat = [(0.0, 0.0), (TOP, 0.0)]
    return [follower(form, flat, 0.0) for form in deck.forms]


def refused(output, forms):
    assert ERROR.search(output), output[-2000:]
    for form in forms:
        for name in names(form):
            with pytest.raises(ValueError):
                figures(output, [name])


@pytest.mark.parametrize("deck, form", [(GYRATOR, "b"), (MICCII, "mi")], ids=["gyrator-b", "miccii-mi"])
def test_missing_follower_is_an_error(tmp_path, deck, form):
    output = run(tmp_path, deck, [line for line in plain_sources(deck) if not line.startswith(f"b{form} ")])
    refused(output, [form])


@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
@pytest.mark.parametrize("sweep", [
    "dc vy_range 0 0.5 5m",
    "dc vy_range 1.2 0 -5m",
    "dc vy_range 0 1.2 7m",
])
def test_sweep_without_vref_is_an_error(tmp_path, sweep, deck):
    refused(run(tmp_path, deck, plain_sources(deck), sweep=sweep), deck.forms)


# The benches themselves at tt

@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_bench_prints_a_range_around_vref(deck):
    values = figures(schematic_log(deck.config, "conveyor"),
                     [name for form in deck.forms for name in names(form)])
    for form in deck.forms:
        print(f"{form}: X from {values[f'{form}_x_low_v']:.4f} to {values[f'{form}_x_high_v']:.4f} V")
        assert values[f"{form}_x_low_v"] < VREF < values[f"{form}_x_high_v"]
