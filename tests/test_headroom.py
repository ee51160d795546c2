"""tools/headroom.py: picking the least margin, and refusing incomplete netlists."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("headroom", ROOT / "tools" / "headroom.py")
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)


def margins_for(first, second):
    """Two devices, first everywhere at one margin and second at the other."""
    devices = [headroom.Device("buffer", "M1", "sg13_lv_nmos", "x2.xm1"),
               headroom.Device("buffer", "M2", "sg13_lv_nmos", "x2.xm2")]
    margins = {corner[0]: {} for corner in headroom.CORNERS}
    for corner in headroom.CORNERS:
        for end in headroom.Z_ENDS:
            margins[corner[0]][end, "buffer M1"] = first
            margins[corner[0]][end, "buffer M2"] = second
    return devices, margins


# Least margin

@pytest.mark.parametrize("first, second, least", [(0.020, -0.010, "buffer M2"), (-0.010, 0.020, "buffer M1")])
def test_smallest_margin_in_both_orders(first, second, least):
    devices, margins = margins_for(first, second)
    assert f"smallest margin -10 mV: {least} at" in headroom.smallest_margin(devices, margins)


@pytest.mark.parametrize("first, second, marked", [(0.030, 0.005, "buffer M2"), (0.005, 0.030, "buffer M1")])
def test_table_marks_the_least_of_each_column(first, second, marked):
    devices, margins = margins_for(first, second)
    rows = [line for line in headroom.table("conveyor_minus", devices, margins).splitlines()
            if line.startswith("buffer")]
    bold = [line.split()[1] for line in rows if "**5**" in line]
    assert bold == [marked.split()[1]]
    assert all(line.count("**") == 2 * len(headroom.columns()) for line in rows if marked in line)


# Incomplete inputs

def test_missing_netlist_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "NETLISTS", tmp_path)
    with pytest.raises(headroom.HeadroomError, match="missing"):
        headroom.form_devices("conveyor_minus")


def test_netlist_without_the_form_refused(tmp_path, monkeypatch):
    (tmp_path / "conveyor_minus.spice").write_text(".subckt other a b\n.ends\n")
    monkeypatch.setattr(headroom, "NETLISTS", tmp_path)
    with pytest.raises(headroom.HeadroomError, match="holds no .subckt conveyor_minus"):
        headroom.form_devices("conveyor_minus")


def test_netlist_missing_a_drawn_device_refused(tmp_path, monkeypatch):
    netlist = (ROOT / "build" / "xschem" / "conveyor_minus.spice").read_text()
    cut = "\n".join(line for line in netlist.splitlines() if not line.startswith("XM15 "))
    (tmp_path / "conveyor_minus.spice").write_text(cut)
    monkeypatch.setattr(headroom, "NETLISTS", tmp_path)
    with pytest.raises(headroom.HeadroomError, match="lacks .*follower M15"):
        headroom.form_devices("conveyor_minus")


# Start-up logic left out only in the bias cell

def test_start_up_nets_left_out_only_in_the_bias_cell():
    cells = {
        "top": (["vdd", "vss"], [["X1", "a", "b", "bias"], ["X2", "a", "b", "copy_minus"]]),
        "bias": (["vdd", "vss"], [["XM33", "r", "pb", "vdd", "vdd", "sg13_lv_pmos", "w=0.5u"],
                                  ["XM4", "nb", "nb", "vss", "vss", "sg13_lv_nmos", "w=2u"]]),
        "copy_minus": (["vdd", "vss"], [["XM3", "r", "ncas", "dn", "vss", "sg13_lv_nmos", "w=12u"],
                                        ["XM5", "z", "rdy", "zc", "vss", "sg13_lv_nmos", "w=1u"]]),
    }
    found, left_out = headroom.devices(cells, "top")
    assert [device.label for device in found] == ["bias M4", "copy_minus M3"]
    assert [device.label for device in left_out] == ["bias M33", "copy_minus M5"]
