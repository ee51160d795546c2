"""Resistor array samples and their bench."""

import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import tt_figures  # noqa: E402

# RESISTORS_CONFIG points a run at another configuration
CONFIG = os.environ.get("RESISTORS_CONFIG", "signoff/primitives.toml")

# Units and connection of each resistor as layout/resistors.tcl draws them
DRAWN = {
    "small": ("resistors_small", {"r1": (1, "series"), "r2": (2, "parallel")}),
    "large": ("resistors_large", {"r1": (3, "series"), "r2": (2, "parallel")}),
    "block": ("resistors_block", {"r1": (2, "series"), "r2": (1, "series"), "pin": (1, "series")}),
}
DUMMIES = 2

# One unit more or less moves the closest ratio (block, 2 to 3 units) by 33%
TOLERANCE = 0.01

# The kit's rppd at tt: 260 ohm/sq on w + 0.012 um, 35 ohm um at each head
UNIT_W = 1.0
UNIT_L = (10e3 - 2 * 35 / UNIT_W) * (UNIT_W + 0.012) / 260


def units_value(units, connect):
    """A resistor's value in units."""
    return Fraction(units) if connect == "series" else Fraction(1, units)


def drawn_ratio(resistors):
    return units_value(*resistors["r1"]) / units_value(*resistors["r2"])


# Cell netlists

def netlist_units(cell):
    """Each X line of a cell netlist as (name, nets, sizes)."""
    units = []
    for line in (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        assert fields[4] == "rppd", line
        sizes = dict(field.split("=") for field in fields[5:])
        units.append((fields[0][1:], fields[1:4], sizes))
    return units


def equivalent(edges, first, last):
    """Resistance in units between two nets of a network of unit resistors."""
    nets = sorted({net for edge in edges for net in edge} - {last})
    if first not in nets:
        raise ValueError(f"{first} reaches no unit")
    index = {net: k for k, net in enumerate(nets)}
    size = len(nets)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for a, b in edges:
        for net, other in ((a, b), (b, a)):
            if net in index:
                matrix[index[net]][index[net]] += 1
                if other in index:
                    matrix[index[net]][index[other]] -= 1
    matrix[index[first]][size] = Fraction(1)
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [x - factor * y for x, y in zip(matrix[row], matrix[column])]
    return matrix[index[first]][size] / matrix[index[first]][index[first]]


def test_equivalent_series_parallel():
    assert equivalent([("a", "m"), ("m", "b")], "a", "b") == 2
    assert equivalent([("a", "b"), ("a", "b"), ("a", "b")], "a", "b") == Fraction(1, 3)
    assert equivalent([("a", "m"), ("m", "b"), ("a", "b")], "a", "b") == Fraction(2, 3)


def test_equivalent_open_fails():
    with pytest.raises(ValueError):
        equivalent([("m", "b")], "a", "b")


@pytest.mark.parametrize("short", sorted(DRAWN))
def test_netlist_has_drawn_units(short):
    cell, resistors = DRAWN[short]
    units = netlist_units(cell)
    dummies = [nets for name, nets, sizes in units if re.fullmatch(r"d\d+", name)]
    assert dummies == [["b", "b", "b"]] * DUMMIES
    for resistor, (count, connect) in resistors.items():
        own = [nets for name, nets, sizes in units if re.fullmatch(rf"{resistor}_\d+", name)]
        assert len(own) == count, resistor
        assert all(nets[2] == "b" for nets in own)
        edges = [(nets[0], nets[1]) for nets in own]
        assert equivalent(edges, f"{resistor}a", f"{resistor}b") == units_value(count, connect)
    assert len(units) == DUMMIES + sum(count for count, _ in resistors.values())


@pytest.mark.parametrize("short", sorted(DRAWN))
def test_matched_units_identical(short):
    cell, _ = DRAWN[short]
    sizes = {(sizes["w"], sizes["l"]) for name, nets, sizes in netlist_units(cell)
             if not name.startswith("pin_")}
    assert len(sizes) == 1


def test_block_unit_is_ten_kohm():
    for name, nets, sizes in netlist_units("resistors_block"):
        if not name.startswith("pin_"):
            assert float(sizes["w"].rstrip("u")) == UNIT_W
            assert abs(float(sizes["l"].rstrip("u")) - UNIT_L) <= 0.0025


# Bench ratio at tt

@pytest.fixture(scope="module")
def ratios():
    figures = tt_figures(CONFIG, "resistors", r"^ratio_([a-z0-9]+) = (\S+)$")
    assert set(figures) == set(DRAWN)
    return figures


@pytest.mark.parametrize("short", sorted(DRAWN))
def test_ratio_matches_drawn(ratios, short):
    drawn = drawn_ratio(DRAWN[short][1])
    assert abs(ratios[short] / float(drawn) - 1) < TOLERANCE


@pytest.mark.parametrize("short", sorted(DRAWN))
def test_tolerance_catches_one_unit(short):
    resistors = DRAWN[short][1]
    drawn = drawn_ratio(resistors)
    for resistor in ("r1", "r2"):
        count, connect = resistors[resistor]
        for wrong in (count + 1, count - 1):
            if wrong < 1:
                continue
            changed = dict(resistors, **{resistor: (wrong, connect)})
            assert abs(float(drawn_ratio(changed) / drawn) - 1) > TOLERANCE


# Library procs, through tclsh

def tcl(script, tmp_path):
    # tclsh reading stdin goes on after an error, so the script is a file
    path = tmp_path / "script.tcl"
    path.write_text(f"source {ROOT / 'lib' / 'primitives.tcl'}\n{script}\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True,
                            cwd=ROOT, timeout=60)
    return result.returncode, result.stdout.strip(), result.stderr.strip()


def test_order_two_resistors_interleave(tmp_path):
    assert tcl("puts [primitives::resistor_order {2 1}]", tmp_path)[1] == "0 1 0"
    assert tcl("puts [primitives::resistor_order {3 2}]", tmp_path)[1] == "0 1 0 1 0"


def test_order_three_resistors_mirrored(tmp_path):
    code, output, _ = tcl("puts [primitives::resistor_order {4 3 2}]", tmp_path)
    order = output.split()
    assert code == 0
    assert order == order[::-1]
    assert [order.count(str(k)) for k in range(3)] == [4, 3, 2]


@pytest.mark.parametrize("counts, message", [
    ("{0 1}", "unit count must be a positive integer, got '0'"),
    ("{2 x}", "unit count must be a positive integer, got 'x'"),
    ("{}", "no resistors to order"),
])
def test_order_bad_counts_fail(counts, message, tmp_path):
    code, _, error = tcl(f"puts [primitives::resistor_order {counts}]", tmp_path)
    assert code != 0
    assert message in error


def test_series_nets_chain(tmp_path):
    code, output, _ = tcl("puts [primitives::resistor_nets r1 3 series]", tmp_path)
    assert output == "{r1a r1_1} {r1_2 r1_1} {r1_2 r1b}"


def test_parallel_nets_shared(tmp_path):
    assert tcl("puts [primitives::resistor_nets r2 2 parallel]", tmp_path)[1] == "{r2a r2b} {r2a r2b}"


def test_unit_length_from_model(tmp_path):
    assert tcl("puts [primitives::rppd_length 10e3 1]", tmp_path)[1] == "38.650"


def test_unit_length_out_of_reach_fails(tmp_path):
    code, _, error = tcl("puts [primitives::rppd_length 100 0.5]", tmp_path)
    assert code != 0
    assert "cannot reach 100 ohm" in error


@pytest.mark.parametrize("entries, message", [
    ("{{name r1 units 1 connect series} {name r1 units 2 connect series}}", "repeated resistor name"),
    ("{{name r1 units 1 connect serial}}", "connect must be series or parallel"),
    ("{{name r1 units 0 connect series}}", "unit count must be a positive integer"),
    ("{{name r1 units 1 connect series w 3}}", "needs both w and l"),
    ("{{name R1 units 1 connect series}}", "bad resistor name 'R1'"),
    ("{{name r1 units 1}}", "lacks connect"),
    ("{}", "the list is empty"),
])
def test_bad_entries_fail(entries, message, tmp_path):
    code, _, error = tcl(f"primitives::resistor_entries {entries}", tmp_path)
    assert code != 0
    assert message in error
