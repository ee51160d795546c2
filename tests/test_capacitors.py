"""Capacitor array bench at tt against the kit's area and perimeter capacitance."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import tt_figures  # noqa: E402

# CAPACITORS_CONFIG points a run at another configuration
CONFIG = os.environ.get("CAPACITORS_CONFIG", "signoff/primitives.toml")
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Cell, unit side in um, rows and columns, as layout/capacitors.tcl draws them
DRAWN = {
    "small": ("capacitors_small", 6.0, 2, 3),
    "block": ("capacitors_block", 9.08, 4, 4),
}

# Extracted wiring adds about 1% at tt, and one unit fewer in the sixteen of
# the block moves its value by 6.25%.
TOLERANCE = 0.03


def kit_capacitance():
    """Area (fF/um2) and perimeter (fF/um) capacitance of cap_cmim at tt."""
    corners = (MODELS / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ\s*$", corners, re.M | re.S | re.I)
    assert typical, "no cap_typ section in cornerCAP.lib"
    area = re.search(r"^\.param cap_carea\s*=\s*(\S+)\s*$", typical.group(1), re.M | re.I)
    assert area, "no cap_carea in cap_typ"
    models = (MODELS / "capacitors_mod.lib").read_text()
    core = re.search(r"^\.model cmim_core C \((.*)\)\s*$", models, re.M | re.I)
    assert core, "no cmim_core model in capacitors_mod.lib"
    assert re.search(r"\bCJ=cap_carea\b", core.group(1), re.I)
    perimeter = re.search(r"\bCJSW=(\S+)", core.group(1), re.I)
    assert perimeter, "no CJSW in cmim_core"
    # The model takes w and l in um (l/sf with sf 1e-6, scale 1).
    return float(area.group(1)) * 1e15, float(perimeter.group(1)) * 1e15


def hand_value(side, rows, columns):
    area, perimeter = kit_capacitance()
    return rows * columns * (area * side ** 2 + perimeter * 4 * side)


@pytest.fixture(scope="module")
def capacitances():
    figures = tt_figures(CONFIG, "capacitors", r"^c_([a-z0-9]+)_ff = (\S+)$")
    assert set(figures) == set(DRAWN)
    return figures


def netlist_units(cell):
    """Active and dummy units with their sizes, from the cell's netlist."""
    counts = {"active": 0, "dummy": 0}
    sizes = set()
    for line in (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        assert fields[3] == "cap_cmim", line
        if fields[1:3] == ["top", "bottom"]:
            counts["active"] += 1
        elif fields[1:3] == ["b", "b"]:
            counts["dummy"] += 1
        else:
            raise AssertionError(f"unit on unexpected nets: {line}")
        sizes.add(tuple(fields[4:]))
    return counts, sizes


# Array value

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_netlist_has_drawn_units(name):
    cell, side, rows, columns = DRAWN[name]
    counts, sizes = netlist_units(cell)
    assert counts == {"active": rows * columns, "dummy": (rows + 2) * (columns + 2) - rows * columns}
    assert sizes == {(f"w={side:g}u", f"l={side:g}u")}


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_value_matches_kit(capacitances, name):
    cell, side, rows, columns = DRAWN[name]
    assert abs(capacitances[name] / hand_value(side, rows, columns) - 1) < TOLERANCE


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tolerance_catches_wrong_count(capacitances, name):
    cell, side, rows, columns = DRAWN[name]
    units = rows * columns
    measured = capacitances[name] / hand_value(side, rows, columns)
    for wrong in (units - 1, units + 1, 2 * units, units / 2):
        assert abs(measured * wrong / units - 1) > TOLERANCE


def test_block_is_the_inductor_capacitor():
    cell, side, rows, columns = DRAWN["block"]
    assert abs(hand_value(side, rows, columns) / 2000 - 1) < 0.002


# Arguments of the Tcl procedure, with Magic's commands stubbed out

STUBS = """
source [file join {root} lib primitives.tcl]
foreach command {{box paint load label port cellname save writeall}} {{
    proc ::$command args {{}}
}}
namespace eval magic {{ proc gencell args {{}} }}
set primitives::build {build}
if {{[catch {{primitives::capacitors trial {arguments}}} result]}} {{
    puts "ERROR $result"
}} else {{
    puts "PORTS [dict get $result ports]"
    puts "UNITS [llength [dict get $result devices]]"
}}
"""


def tcl(tmp_path, arguments):
    script = tmp_path / "trial.tcl"
    script.write_text(STUBS.format(root=ROOT, build=tmp_path, arguments=arguments))
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip().splitlines()[-1]


@pytest.mark.parametrize("arguments, message", [
    ("w 2.29", "between 2.3 and 30"),
    ("w 30.01", "between 2.3 and 30"),
    ("w 9.075", "multiple of 0.01"),
    ("w 6 l 7", "square"),
    ("w -6", "positive number"),
    ("w six", "positive number"),
    ("rows 0", "rows must be a positive integer"),
    ("columns two", "columns must be a positive integer"),
    ("dummies 2", "no option"),
])
def test_bad_arguments_fail(tmp_path, arguments, message):
    line = tcl(tmp_path, arguments)
    assert line.startswith("ERROR") and message in line


@pytest.mark.parametrize("arguments", ["w 2.3", "w 30", "w 6 l 6"])
def test_edge_arguments_pass(tmp_path, arguments):
    assert tcl(tmp_path, arguments).startswith("UNITS")


def test_one_row_of_two(tmp_path):
    assert tcl(tmp_path, "w 6 rows 1 columns 2") == "UNITS 12"
    text = (tmp_path / "netlist" / "trial.spice").read_text()
    assert text.splitlines()[2] == ".subckt trial top bottom b"
    assert len(re.findall(r"^X\S+ top bottom cap_cmim", text, re.M)) == 2
