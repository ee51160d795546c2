"""Mirror bench ratio at tt against the drawn unit ratio."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import tt_figures  # noqa: E402

# Input and output units as layout/samples.tcl draws them
DRAWN = {
    "n1s": ("nmos_1to1_small", 2, 2),
    "n1l": ("nmos_1to1_large", 2, 2),
    "z5s": ("nmos_5to11_small", 5, 11),
    "z5l": ("nmos_5to11_large", 5, 11),
    "z5c": ("nmos_5to11_cascode", 5, 11),
    "p2s": ("pmos_1to2_small", 2, 4),
    "p2l": ("pmos_1to2_large", 2, 4),
}

# One unit more or less moves the smallest ratio step (5:11 to 5:12) by 9%
TOLERANCE = 0.02


@pytest.fixture(scope="module")
def ratios():
    figures = tt_figures("signoff/primitives.toml", "mirror", r"^ratio_([a-z0-9]+) = (\S+)$")
    assert set(figures) == set(DRAWN)
    return figures


def drain_units(cell):
    """Units whose drain is the input or the output, from the cell's netlist."""
    counts = {"in": 0, "out": 0}
    for line in (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[1] in counts:
            counts[fields[1]] += 1
    return counts["in"], counts["out"]


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_netlist_has_drawn_units(name):
    cell, units_in, units_out = DRAWN[name]
    assert drain_units(cell) == (units_in, units_out)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_ratio_matches_drawn(ratios, name):
    cell, units_in, units_out = DRAWN[name]
    drawn = units_out / units_in
    assert abs(ratios[name] / drawn - 1) < TOLERANCE


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tolerance_catches_one_unit(name):
    cell, units_in, units_out = DRAWN[name]
    drawn = units_out / units_in
    for wrong in ((units_out + 1) / units_in, (units_out - 1) / units_in,
                  units_out / (units_in + 1), units_out / (units_in - 1)):
        assert abs(wrong / drawn - 1) > TOLERANCE
