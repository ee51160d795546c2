"""The enable benches' settle measurement on waveforms whose answer is known."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import enable_bench  # noqa: E402
from benchrun import figures, ngspice_output  # noqa: E402

END = 21e-6
FINAL = 5.0
# the rise from 1.0 to 1.2 us enters the 1% band at 1.198 us
RISE_SETTLE_US = 0.198


def waveform(bump=0.0, at=None, tail_slope=0.0):
    """PWL points: a rise after EN, an optional step of bump for 0.2 us at time at, an optional ramp at the end."""
    points = [(0, 0), (1.0e-6, 0), (1.2e-6, FINAL)]
    if at is not None:
        high = FINAL * (1 + bump)
        points += [(at, FINAL), (at + 10e-9, high), (at + 0.2e-6, high), (at + 0.21e-6, FINAL)]
    if tail_slope:
        points += [(END - 2e-6, FINAL), (END, FINAL * (1 + tail_slope))]
    else:
        points += [(END, FINAL)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def back_inside_us(at, bump):
    """Microseconds after EN at which a step of bump at time at falls back inside the 1% band."""
    return (at + 0.2e-6 + 10e-9 * (abs(bump) - 0.01) / abs(bump)) * 1e6 - 1


def run(tmp_path, shapes, quiet, rail, leave_out=()):
    """Settle figures and slowest-branch lines for shapes[case][branch]."""
    cases = list(shapes)
    branches = list(next(iter(shapes.values())))
    lines = ["settle measurement on known waveforms"]
    for case in cases:
        for branch in branches:
            lines += [f"v_{case}_{branch} n_{case}_{branch} 0 pwl({shapes[case][branch]})",
                      f"r_{case}_{branch} n_{case}_{branch} 0 1k"]
    lines += [".control", f"set cases = ( {' '.join(cases)} )",
              f"set branches = ( {' '.join(branches)} )", f"tran 5n {END * 1e6:g}u"]
    for case in cases:
        for branch in branches:
            if (case, branch) not in leave_out:
                lines.append(f"let i_{case}_{branch} = v(n_{case}_{branch})")
    lines += enable_bench.settle_lines(quiet, rail, END)
    lines += ["print settle_worst_us", ".endc", ".end"]
    return ngspice_output("\n".join(lines) + "\n", tmp_path)


def settle(output, names):
    assert not re.search(r"error", output, re.I), output[-2000:]
    return figures(output, names)


def slowest(output):
    return dict(re.findall(r"^(\w+) slowest branch: (\w+)$", output, re.M))


def chosen(output):
    return re.search(r"^settle read on branch (\w+) in case (\w+)$", output, re.M).groups()


def test_rise_alone(tmp_path):
    output = run(tmp_path, {"one": {"alpha": waveform(), "beta": waveform()}}, ["one"], [])
    values = settle(output, ["one_settle_us", "settle_worst_us"])
    assert values["one_settle_us"] == pytest.approx(RISE_SETTLE_US, abs=0.005)
    assert values["settle_worst_us"] == values["one_settle_us"]


def test_departure_just_past_the_band(tmp_path):
    shapes = {"one": {"alpha": waveform(0.0105, 8e-6), "beta": waveform()}}
    values = settle(run(tmp_path, shapes, ["one"], []), ["one_settle_us"])
    assert values["one_settle_us"] == pytest.approx(back_inside_us(8e-6, 0.0105), abs=0.002)


def test_departure_just_inside_the_band(tmp_path):
    shapes = {"one": {"alpha": waveform(0.0095, 8e-6), "beta": waveform(-0.0095, 9e-6)}}
    values = settle(run(tmp_path, shapes, ["one"], []), ["one_settle_us"])
    assert values["one_settle_us"] == pytest.approx(RISE_SETTLE_US, abs=0.005)


def test_departure_below_counts(tmp_path):
    shapes = {"one": {"alpha": waveform(), "beta": waveform(-0.0105, 6e-6)}}
    values = settle(run(tmp_path, shapes, ["one"], []), ["one_settle_us"])
    assert values["one_settle_us"] == pytest.approx(back_inside_us(6e-6, 0.0105), abs=0.002)


@pytest.mark.parametrize("first, second, expected", [(4e-6, 9e-6, "beta"), (9e-6, 4e-6, "alpha")])
def test_slowest_branch_either_order(tmp_path, first, second, expected):
    shapes = {"one": {"alpha": waveform(0.05, first), "beta": waveform(0.05, second)}}
    output = run(tmp_path, shapes, ["one"], [])
    values = settle(output, ["one_settle_us"])
    assert values["one_settle_us"] == pytest.approx(back_inside_us(max(first, second), 0.05), abs=0.002)
    assert slowest(output)["one"] == expected
    assert chosen(output) == (expected, "one")


@pytest.mark.parametrize("first, second, expected", [(4e-6, 9e-6, "two"), (9e-6, 4e-6, "one")])
def test_slowest_case_either_order(tmp_path, first, second, expected):
    shapes = {"one": {"alpha": waveform(0.05, first), "beta": waveform()},
              "two": {"alpha": waveform(), "beta": waveform(-0.05, second)}}
    output = run(tmp_path, shapes, ["one", "two"], [])
    values = settle(output, ["one_settle_us", "two_settle_us", "settle_worst_us"])
    assert values["settle_worst_us"] == pytest.approx(back_inside_us(max(first, second), 0.05), abs=0.002)
    assert chosen(output)[1] == expected


def test_rail_case_printed_but_not_in_settle(tmp_path):
    shapes = {"one": {"alpha": waveform(0.05, 3e-6), "beta": waveform()},
              "rail": {"alpha": waveform(), "beta": waveform(0.2, 15e-6)}}
    output = run(tmp_path, shapes, ["one"], ["rail"])
    values = settle(output, ["one_settle_us", "rail_settle_us", "settle_worst_us"])
    assert values["rail_settle_us"] == pytest.approx(back_inside_us(15e-6, 0.2), abs=0.002)
    assert values["settle_worst_us"] == pytest.approx(back_inside_us(3e-6, 0.05), abs=0.002)
    assert slowest(output)["rail"] == "beta"


def test_branch_still_moving_at_the_end_reads_the_window(tmp_path):
    shapes = {"one": {"alpha": waveform(), "beta": waveform(tail_slope=0.05)}}
    values = settle(run(tmp_path, shapes, ["one"], []), ["one_settle_us", "one_alpha_settle_us", "one_beta_settle_us"])
    assert values["one_settle_us"] == pytest.approx(END * 1e6 - 1, abs=1e-6)
    assert values["one_beta_settle_us"] == values["one_settle_us"]
    assert values["one_alpha_settle_us"] == pytest.approx(RISE_SETTLE_US, abs=0.005)


def test_missing_branch_is_an_error(tmp_path):
    shapes = {"one": {"alpha": waveform(), "beta": waveform()}}
    output = run(tmp_path, shapes, ["one"], [], leave_out=[("one", "beta")])
    assert re.search(r"error", output, re.I)


def test_branch_that_never_starts_is_an_error(tmp_path):
    shapes = {"one": {"alpha": waveform(), "beta": "0 0 21u 0"}}
    output = run(tmp_path, shapes, ["one"], [])
    assert re.search(r"error|failed", output, re.I)


@pytest.mark.parametrize("block", sorted(enable_bench.BLOCKS))
def test_committed_deck_is_current(tmp_path, block):
    subprocess.run([sys.executable, str(ROOT / "tools" / "enable_bench.py"), "-o", str(tmp_path)], check=True)
    written = (tmp_path / block / "enable.spice").read_text()
    assert written == (ROOT / "benches" / block / "enable.spice").read_text(), "run make benches"
