"""Tests for tools/check_rings.py on layouts drawn here and on the samples."""

import glob
import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "check_rings.py")

# GDS numbers from the kit's sg13g2.lyp
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "salblock": (28, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "mim": (36, 0),
    "polyres": (128, 0),
}

WIDTH = 0.36
PASS, FAIL, ERROR = 0, 1, 2


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def nmos(drawing, x, y):
    drawing.box("activ", x, y, x + 1.0, y + 2.0)
    drawing.box("gatpoly", x + 0.35, y - 0.18, x + 0.65, y + 2.18)


def pmos(drawing, x, y, well=True):
    nmos(drawing, x, y)
    drawing.box("psd", x - 0.1, y - 0.1, x + 1.1, y + 2.1)
    if well:
        drawing.box("nwell", x - 0.5, y - 0.5, x + 1.5, y + 2.5)


def rppd(drawing, x, y):
    drawing.box("polyres", x, y, x + 1.0, y + 4.0)
    drawing.box("gatpoly", x, y - 0.43, x + 1.0, y)
    drawing.box("gatpoly", x, y + 4.0, x + 1.0, y + 4.43)
    drawing.box("salblock", x - 0.2, y, x + 1.2, y + 4.0)
    drawing.box("psd", x - 0.2, y - 0.6, x + 1.2, y + 4.6)


def ring(drawing, x1, y1, x2, y2, kind="substrate", gap=False, metal_gap=False,
         contacts=True, well="fill"):
    X1, Y1, X2, Y2 = x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y2 + WIDTH
    sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
    middle = (y1 + y2) / 2
    cut = [(x2, y1, X2, middle - 0.15), (x2, middle + 0.15, X2, y2)]
    diffusion = sides[:3] + cut if gap else sides
    metal = sides[:3] + cut if gap or metal_gap else sides
    for side in diffusion:
        drawing.box("activ", *side)
        if kind == "substrate":
            drawing.box("psd", *side)
    for side in metal:
        drawing.box("metal1", *side)
    if contacts:
        for sx1, sy1, sx2, sy2 in diffusion:
            cx, cy = (sx1 + sx2) / 2, (sy1 + sy2) / 2
            drawing.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if kind == "n-well":
        margin = 0.31
        if well == "fill":
            drawing.box("nwell", X1 - margin, Y1 - margin, X2 + margin, Y2 + margin)
        else:
            for sx1, sy1, sx2, sy2 in sides:
                drawing.box("nwell", sx1 - margin, sy1 - margin, sx2 + margin, sy2 + margin)


def run(*paths, env=None):
    result = subprocess.run([sys.executable, TOOL, *[str(path) for path in paths]],
                            capture_output=True, text=True, timeout=120, env=env)
    return result.returncode, result.stdout + result.stderr


def check(tmp_path, drawing, expected, name="cell.gds"):
    code, output = run(drawing.write(tmp_path / name))
    assert code == expected, output
    return output


# Closed rings

def test_substrate_ring_around_nmos_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    output = check(tmp_path, drawing, PASS)
    assert "nmos at (4.500, 3.000) um in substrate ring from (-0.360, -0.360) to (10.360, 6.360) um" in output
    assert "PASS, 1 devices, 0 without their ring" in output


def test_ring_drawn_as_one_polygon_passes(tmp_path):
    drawing = Drawing()
    outer = db.DPolygon(db.DBox(-WIDTH, -WIDTH, 10 + WIDTH, 6 + WIDTH))
    outer.insert_hole(db.DBox(0, 0, 10, 6))
    for layer in ("activ", "psd", "metal1"):
        drawing.top.shapes(drawing.layout.layer(*LAYERS[layer])).insert(outer)
    drawing.box("cont", -0.26, 2.9, -0.1, 3.06)
    nmos(drawing, 4, 2)
    check(tmp_path, drawing, PASS)


def test_nwell_ring_around_pmos_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6, kind="n-well")
    pmos(drawing, 4, 2, well=False)
    output = check(tmp_path, drawing, PASS)
    assert "pmos at (4.500, 3.000) um in n-well ring" in output


def test_rppd_in_substrate_ring_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 6, 8)
    rppd(drawing, 2, 2)
    output = check(tmp_path, drawing, PASS)
    assert "rppd at (2.500, 4.000) um in substrate ring" in output


def test_cap_in_substrate_ring_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 10)
    drawing.box("mim", 2, 2, 8, 8)
    output = check(tmp_path, drawing, PASS)
    assert "cap_cmim at (5.000, 5.000) um in substrate ring" in output


def test_devices_in_subcells_are_flattened(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("ring")
    ring_drawing = Drawing()
    ring(ring_drawing, 0, 0, 10, 6)
    child.copy_shapes(ring_drawing.top)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 1))))
    nmos(drawing, 5, 3)
    check(tmp_path, drawing, PASS)


# Open rings

def test_ring_with_gap_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6, gap=True)
    nmos(drawing, 4, 2)
    output = check(tmp_path, drawing, FAIL)
    assert "nmos at (4.500, 3.000) um MISSING its substrate ring" in output
    assert "0 closed rings" in output


def test_ring_with_metal_gap_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6, metal_gap=True)
    nmos(drawing, 4, 2)
    check(tmp_path, drawing, FAIL)


def test_ring_without_contacts_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6, contacts=False)
    nmos(drawing, 4, 2)
    check(tmp_path, drawing, FAIL)


def test_no_ring_fails(tmp_path):
    drawing = Drawing()
    nmos(drawing, 4, 2)
    check(tmp_path, drawing, FAIL)


# Wrong ring type

def test_nwell_ring_around_nmos_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6, kind="n-well", well="ring")
    nmos(drawing, 4, 2)
    output = check(tmp_path, drawing, FAIL)
    assert "MISSING its substrate ring, only inside n-well ring" in output


def test_substrate_ring_around_pmos_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    pmos(drawing, 4, 2)
    output = check(tmp_path, drawing, FAIL)
    assert "pmos at (4.500, 3.000) um MISSING its n-well ring, only inside substrate ring" in output


def test_nwell_ring_around_rppd_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 6, 8, kind="n-well", well="ring")
    rppd(drawing, 2, 2)
    check(tmp_path, drawing, FAIL)


def test_nmos_inside_filled_nwell_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6, kind="n-well")
    nmos(drawing, 4, 2)
    output = check(tmp_path, drawing, ERROR)
    assert "is in NWell but has no pSD" in output


# Edges, 0.01 um either side

def test_nmos_just_inside_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 8.99, 2)
    check(tmp_path, drawing, PASS)


def test_nmos_just_outside_the_ring_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 10 + WIDTH + 0.01, 2)
    check(tmp_path, drawing, FAIL)


def test_nmos_gate_reaching_into_the_ring_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 4.01)
    check(tmp_path, drawing, FAIL)


def test_nmos_source_butted_on_the_ring_passes(tmp_path):
    # The n+ source ends where the ring's pSD begins, so it lies inside.
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 9.01, 2)
    check(tmp_path, drawing, PASS)


def test_cap_just_inside_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 10)
    drawing.box("mim", 1, 1, 9.99, 9)
    check(tmp_path, drawing, PASS)


def test_cap_just_outside_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 10)
    drawing.box("mim", 1, 1, 10.01, 9)
    check(tmp_path, drawing, FAIL)


def test_rppd_head_just_inside_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 6, 8)
    rppd(drawing, 2, 3.56)
    check(tmp_path, drawing, PASS)


def test_rppd_head_just_outside_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 6, 8)
    rppd(drawing, 2, 3.58)
    check(tmp_path, drawing, FAIL)


# Several devices and rings, in both orders of drawing

@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_ringed_one_not_fails(tmp_path, ringed_first):
    drawing = Drawing()
    placements = [(4, 2), (20, 2)] if ringed_first else [(20, 2), (4, 2)]
    for x, y in placements:
        nmos(drawing, x, y)
    ring(drawing, 0, 0, 10, 6)
    output = check(tmp_path, drawing, FAIL)
    assert "nmos at (4.500, 3.000) um in substrate ring" in output
    assert "nmos at (20.500, 3.000) um MISSING its substrate ring" in output
    assert "FAIL, 2 devices, 1 without their ring" in output


@pytest.mark.parametrize("inner_first", [True, False])
def test_nested_rings_report_the_inner_one(tmp_path, inner_first):
    drawing = Drawing()
    boxes = [(0, 0, 10, 6), (-3, -3, 13, 9)]
    for box in boxes if inner_first else reversed(boxes):
        ring(drawing, *box)
    nmos(drawing, 4, 2)
    output = check(tmp_path, drawing, PASS)
    assert "in substrate ring from (-0.360, -0.360) to (10.360, 6.360) um" in output
    assert "2 closed rings" in output


def load_tool():
    spec = importlib.util.spec_from_file_location("check_rings", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("inner_first", [True, False])
def test_innermost_ring_is_picked_in_either_order(inner_first):
    # Merging sorts the rings, so the picking is also tested on lists in both orders.
    tool = load_tool()
    inner = tool.Ring("substrate", db.Box(-10, -10, 110, 110), db.Polygon(db.Box(0, 0, 100, 100)), 4)
    outer = tool.Ring("substrate", db.Box(-60, -60, 160, 160), db.Polygon(db.Box(-50, -50, 150, 150)), 4)
    device = tool.Device("nmos", db.Point(50, 50), db.Region(db.Box(40, 40, 60, 60)))
    rings = [inner, outer] if inner_first else [outer, inner]
    assert tool.enclosing(device, rings, "substrate") is inner
    assert tool.enclosing(device, rings, "n-well") is None


def test_pmos_and_nmos_each_in_their_ring_pass(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    ring(drawing, 14, 0, 24, 6, kind="n-well")
    pmos(drawing, 18, 2, well=False)
    output = check(tmp_path, drawing, PASS)
    assert "2 devices, 0 without their ring" in output


# Inputs the check cannot judge

def test_missing_gds_is_an_error(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == ERROR, output
    assert "no such file" in output


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output = run(path)
    assert code == ERROR, output
    assert "cannot read it" in output


def test_truncated_gds_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    whole = drawing.write(tmp_path / "whole.gds")
    path = tmp_path / "truncated.gds"
    with open(whole, "rb") as stream:
        data = stream.read()
    path.write_bytes(data[:len(data) // 2])
    code, output = run(path)
    assert code == ERROR, output


def test_empty_file_is_an_error(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = run(path)
    assert code == ERROR, output


def test_gds_with_no_devices_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    output = check(tmp_path, drawing, ERROR)
    assert "it has no devices" in output


def test_empty_top_cell_is_an_error(tmp_path):
    check(tmp_path, Drawing(), ERROR)


def test_two_top_cells_are_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    other = drawing.layout.create_cell("OTHER")
    drawing.box("metal1", 0, 0, 1, 1, cell=other)
    output = check(tmp_path, drawing, ERROR)
    assert "2 top cells" in output


def test_layer_outside_the_kit_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    drawing.top.shapes(drawing.layout.layer(250, 7)).insert(db.DBox(0, 0, 1, 1))
    output = check(tmp_path, drawing, ERROR)
    assert "layer 250/7 is not in the SG13G2 layer table" in output


def test_gate_across_nwell_edge_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    drawing.box("nwell", 0, 3, 10, 6)
    output = check(tmp_path, drawing, ERROR)
    assert "straddles an NWell edge" in output


def test_gate_over_pplus_outside_nwell_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    pmos(drawing, 4, 2, well=False)
    output = check(tmp_path, drawing, ERROR)
    assert "is outside NWell but under pSD" in output


def test_polyres_without_salblock_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 6, 8)
    drawing.box("polyres", 2, 2, 3, 6)
    drawing.box("psd", 1.8, 1.4, 3.2, 6.6)
    output = check(tmp_path, drawing, ERROR)
    assert "lacks SalBlock or pSD" in output


def test_polyres_with_nsd_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 6, 8)
    rppd(drawing, 2, 2)
    drawing.box("nsd", 1.8, 1.4, 3.2, 6.6)
    output = check(tmp_path, drawing, ERROR)
    assert "has nSD" in output


def test_nbulay_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    drawing.box("nbulay", 2, 1, 8, 5)
    check(tmp_path, drawing, ERROR)


def test_missing_kit_table_is_an_error(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    path = drawing.write(tmp_path / "cell.gds")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = run(path, env=env)
    assert code == ERROR, output
    assert "cannot read the kit layer table" in output


def test_no_arguments_is_an_error():
    code, output = run()
    assert code == ERROR, output


def test_one_bad_file_among_good_ones_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0, 0, 10, 6)
    nmos(drawing, 4, 2)
    good = drawing.write(tmp_path / "good.gds")
    code, output = run(good, tmp_path / "absent.gds", good)
    assert code == ERROR, output
    assert output.count("PASS") == 2


def test_one_failing_file_among_good_ones_fails(tmp_path):
    good = Drawing()
    ring(good, 0, 0, 10, 6)
    nmos(good, 4, 2)
    bad = Drawing()
    nmos(bad, 4, 2)
    code, output = run(good.write(tmp_path / "good.gds"), bad.write(tmp_path / "bad.gds"))
    assert code == FAIL, output


# The samples built by make layout

def sample_files():
    names = sorted(glob.glob(os.path.join(ROOT, "build", "gds", "*.gds")))
    return [name for name in names
            if not name.endswith(("_ring.gds", "_core.gds", "_hierarchy.gds"))]


def test_samples_have_their_rings():
    samples = sample_files()
    if not samples:
        pytest.fail("build/gds holds no sample GDS, run make layout first")
    code, output = run(*samples)
    assert code == PASS, output
    for sample in samples:
        assert "%s PASS" % sample in output, output
