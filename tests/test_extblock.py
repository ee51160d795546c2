import os
import subprocess
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "lib" / "extblock.py"

# EXTBlock boxes of the kit rppd PCell at w=0.5u l=4u b=0, body at (0,0;500,4000) in nm
PCELL_EXTBLOCK = [db.Box(-200, 0, 700, 4000), db.Box(-180, -610, 680, 0), db.Box(-180, 4000, 680, 4610)]


def run_script(source, target):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set"
    return subprocess.run([python, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=120)


def draw_rppd(cell, trans, nsd=False):
    """Draw the layers Magic writes for a w=0.5 l=4 rppd, body at (0,0;500,4000)."""
    layout = cell.layout()
    boxes = {
        (128, 0): [db.Box(0, 0, 500, 4000)],
        (52, 0): [db.Box(0, 0, 500, 4000)],
        (5, 0): [db.Box(0, -430, 500, 0), db.Box(0, 4000, 500, 4430)],
        (28, 0): [db.Box(-200, 0, 700, 4000)],
        (14, 0): [db.Box(-180, -610, 680, 4610)],
        (6, 0): [db.Box(170, -360, 330, -200), db.Box(170, 4200, 330, 4360)],
        (8, 0): [db.Box(20, -385, 480, -95), db.Box(20, 4095, 480, 4385)],
    }
    if nsd:
        boxes[(7, 0)] = [db.Box(-180, -610, 680, 4610)]
    for (number, datatype), shapes in boxes.items():
        layer = layout.layer(number, datatype)
        for box in shapes:
            cell.shapes(layer).insert(box.transformed(trans))


def expected_extblock(trans):
    return db.Region([box.transformed(trans) for box in PCELL_EXTBLOCK]).merged()


def write_layout(path, placements, nsd=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for trans in placements:
        draw_rppd(top, trans, nsd)
    layout.write(str(path))


def extblock_of(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(111, 0)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_one_rppd_gets_pcell_extblock(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_layout(source, [db.Trans()])

    result = run_script(source, target)
    assert result.returncode == 0, result.stderr

    extblock = extblock_of(target)
    assert extblock.count() == 1
    assert (extblock ^ expected_extblock(db.Trans())).is_empty()


def test_two_rppd_get_two_extblocks(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    placements = [db.Trans(), db.Trans(db.Trans.R90, 20000, 0)]
    write_layout(source, placements)

    result = run_script(source, target)
    assert result.returncode == 0, result.stderr

    extblock = extblock_of(target)
    expected = expected_extblock(placements[0]) + expected_extblock(placements[1])
    assert extblock.count() == 2
    assert (extblock ^ expected).is_empty()


def test_gap_at_minimum_space_is_closed(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    # Bodies 1210 nm apart leave a 310 nm EXTBlock gap, the EXTB.b minimum
    write_layout(source, [db.Trans(), db.Trans(1210, 0)])

    result = run_script(source, target)
    assert result.returncode == 0, result.stderr
    assert extblock_of(target).count() == 1


def test_gap_past_minimum_space_stays_open(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_layout(source, [db.Trans(), db.Trans(1215, 0)])

    result = run_script(source, target)
    assert result.returncode == 0, result.stderr
    assert extblock_of(target).count() == 2


def test_in_place_and_repeated_runs_add_nothing_more(tmp_path):
    path = tmp_path / "same.gds"
    write_layout(path, [db.Trans()])

    assert run_script(path, path).returncode == 0
    first = path.read_bytes()
    result = run_script(path, path)
    assert result.returncode == 0, result.stderr
    assert path.read_bytes() == first
    assert (extblock_of(path) ^ expected_extblock(db.Trans())).is_empty()


def test_layout_without_rppd_is_copied(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    # An rhigh carries nSD over the same layers and must stay without EXTBlock here
    write_layout(source, [db.Trans()], nsd=True)

    result = run_script(source, target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes() == source.read_bytes()
    assert extblock_of(target).is_empty()


def test_missing_input_fails(tmp_path):
    target = tmp_path / "out.gds"
    result = run_script(tmp_path / "absent.gds", target)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert not target.exists()


def test_garbled_input_fails(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    source.write_text("this is not a GDS stream\n")
    result = run_script(source, target)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not target.exists()
