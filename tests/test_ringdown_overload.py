"""The ringdown bench's final shift and overload check, run on waveforms whose answer is known."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from benchrun import figures, ngspice_output  # noqa: E402

DECK = ROOT / "benches" / "gyrator" / "ringdown.spice"
CASES = ["lf", "lf_hi", "lf_lo", "tank", "tank_hi", "tank_lo", "open", "open_hi", "open_lo"]
OVERLOADS = [case for case in CASES if case.endswith(("_hi", "_lo"))]
VDD = 1.2
OPERATING_POINT = {"x": 0.6015, "y": 0.6015, "z": 0.5944}
# X released 2 mV from its rail, as at tt
NEAR_RAIL = 0.002
# a departure from here on is the final one in every run, the shortest of which ends at 21 us
FINAL_FROM = 15e-6
END = 200e-6
# the kick's departure of X, as on 1 nF
KICK = 1e-5


def deck_time(name):
    """A .param of the deck in microseconds, in seconds."""
    return float(re.search(rf"^\.param {name} = (\S+)u$", DECK.read_text(), re.M)[1]) * 1e-6


def release_time():
    return deck_time("release")


def pwl(level, steps):
    """PWL of level plus steps (start, end, height, fall): each rises in 10 ns at start and
    falls back over fall from end. Overlapping steps add."""
    def step(time, start, end, height, fall):
        if time <= start or time >= end + fall:
            return 0.0
        if time < start + 10e-9:
            return height * (time - start) / 10e-9
        return height if time <= end else height * (end + fall - time) / fall

    times = sorted({0.0, END} | {time for start, end, _, fall in steps for time in (start, start + 10e-9, end, end + fall)})
    points = [(time, level + sum(step(time, *one) for one in steps)) for time in times]
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def waveform(case, node, shape):
    """PWL of one node: the operating point, the kick on X or X at or near its rail up to the
    release, an excursion at 5 us that returns by 6 us, bumps of 1 us, and the final departure
    from FINAL_FROM."""
    level = shape.get("op", {}).get(node, OPERATING_POINT[node])
    release = release_time()
    steps = []
    if node == "x" and case not in OVERLOADS:
        steps.append((1e-6, 1.5e-6, KICK, 10e-9))
    if node == "x" and case in OVERLOADS:
        rail = shape.get("rail", "hi" if case.endswith("_hi") else "lo")
        from_rail = shape.get("from_rail", NEAR_RAIL)
        held = VDD - from_rail if rail == "hi" else from_rail
        steps.append((release - 0.5e-6, release, held - level, 0.2e-6))
    excursion = shape.get("excursion", {}).get(node, 0.0)
    if excursion:
        steps.append((5e-6, 6e-6, excursion, 10e-9))
    for start, height in shape.get("bumps", {}).get(node, []):
        steps.append((start, start + 1e-6, height, 10e-9))
    final = shape.get("final", {}).get(node, 0.0)
    if final:
        steps.append((FINAL_FROM, 2 * END, final, 10e-9))
    return pwl(level, steps)


def run(tmp_path, shapes=None, leave_out=(), stop_at=None):
    """Output of the deck's own .param lines and control section on PWL nodes in place of the
    instances. shapes[case] changes a case; leave_out holds (case, node) pairs with no vector;
    stop_at makes ngspice stop every run longer than that many seconds."""
    shapes = shapes or {}
    text = DECK.read_text()
    lines = ["ringdown measurement on known waveforms", ".param vdd = 1.2"]
    lines += [line for line in text.splitlines() if re.match(r"\.(cs)?param\b", line)]
    lines += [".subckt probe_xi_n y z", "exi xi 0 y 0 1", "en n 0 z 0 1", ".ends",
              ".subckt probe_n y z", "ry y 0 1k", "en n 0 z 0 1", ".ends",
              ".subckt probe_xi y z", "exi xi 0 y 0 1", "rz z 0 1k", ".ends",
              "vdd vdd 0 {vdd}",
              "vntrim nh_trim 0 0.6", "rntrim nh_trim held 1k", "vheld held 0 0.5944"]
    for case in CASES:
        shape = shapes.get(case, {})
        if (case, "x") not in leave_out:
            lines.append(f"vx_{case} x_{case} 0 {waveform(case, 'x', shape)}")
        inner = "probe_" + "_".join(node for node, name in (("xi", "y"), ("n", "z")) if (case, name) not in leave_out)
        lines += [f"vy_{case} y_{case} 0 {waveform(case, 'y', shape)}",
                  f"vz_{case} z_{case} 0 {waveform(case, 'z', shape)}",
                  f"x{case} y_{case} z_{case} {inner}",
                  f"vn{case} nh_{case} 0 0.6"]
    if stop_at:
        lines += [f"bstop nstop 0 i = time > {stop_at:g} ? v(nstop) * v(nstop) + 1 : v(nstop)", "rstop nstop 0 1k"]
    lines += re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)[0].splitlines() + [".end"]
    return ngspice_output("\n".join(lines) + "\n", tmp_path)


def measured(output, names):
    assert not re.search(r"error|warning", output, re.I), output[-3000:]
    return figures(output, names)


def shift_set_by(output):
    return re.search(r"^op_shift_mv set by case (\w+)$", output, re.M)[1]


def left_out(output):
    """ring_op gets no figure: no line op_shift_mv = ..., and the deck says so."""
    assert not re.search(r"^op_shift_mv\s*=", output, re.M), output[-3000:]
    assert re.search(r"^op_shift_mv left out$", output, re.M), output[-3000:]


def test_each_case_prints_its_shift_and_release(tmp_path):
    shapes = {case: {"final": {"x": 1e-4 * (number + 1)}} for number, case in enumerate(CASES)}
    output = run(tmp_path, shapes)
    values = measured(output, [f"{case}_shift_mv" for case in CASES] + [f"{case}_release_v" for case in OVERLOADS]
                      + ["op_shift_mv", "open_residual_mv", "tank_residual_mv", "lf_growth"])
    for number, case in enumerate(CASES):
        assert values[f"{case}_shift_mv"] == pytest.approx(0.1 * (number + 1), abs=1e-6)
    for case in OVERLOADS:
        rail = VDD if case.endswith("_hi") else 0.0
        assert values[f"{case}_release_v"] == pytest.approx(abs(rail - NEAR_RAIL), abs=1e-6)
    assert values["op_shift_mv"] == pytest.approx(0.9, abs=1e-6)
    assert shift_set_by(output) == "open_lo"


@pytest.mark.parametrize("case", ["lf_hi", "lf_lo", "tank_hi", "open_lo"])
def test_release_49_mv_from_the_rail(tmp_path, case):
    output = run(tmp_path, {case: {"from_rail": 0.049}})
    values = measured(output, [f"{case}_release_v", "op_shift_mv"])
    assert values[f"{case}_release_v"] == pytest.approx(VDD - 0.049 if case.endswith("_hi") else 0.049, abs=1e-6)
    assert values["op_shift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case", ["lf_hi", "lf_lo", "tank_hi", "open_lo"])
def test_release_51_mv_from_the_rail_leaves_the_shift_out(tmp_path, case):
    output = run(tmp_path, {case: {"from_rail": 0.051}})
    left_out(output)
    assert f"X released 50 mV or more from its rail in case {case}" in output
    values = figures(output, [f"{case}_release_v", "open_residual_mv", "tank_residual_mv", "lf_growth"])
    assert values[f"{case}_release_v"] == pytest.approx(VDD - 0.051 if case.endswith("_hi") else 0.051, abs=1e-6)


@pytest.mark.parametrize("case, rail", [("tank_hi", "lo"), ("lf_lo", "hi")])
def test_release_at_the_other_rail_leaves_the_shift_out(tmp_path, case, rail):
    output = run(tmp_path, {case: {"rail": rail}})
    left_out(output)
    assert f"X released 50 mV or more from its rail in case {case}" in output


@pytest.mark.parametrize("shift_mv", [10.1, 9.9])
@pytest.mark.parametrize("node", ["x", "y", "z"])
def test_final_shift_just_either_side_of_the_limit(tmp_path, shift_mv, node):
    output = run(tmp_path, {"tank_lo": {"final": {node: -shift_mv * 1e-3}}})
    values = measured(output, ["tank_lo_shift_mv", "op_shift_mv"])
    assert values["tank_lo_shift_mv"] == pytest.approx(shift_mv, abs=1e-6)
    assert values["op_shift_mv"] == pytest.approx(shift_mv, abs=1e-6)
    assert shift_set_by(output) == "tank_lo"


@pytest.mark.parametrize("pair", [("lf_hi", "open_lo"), ("tank", "tank_lo")])
@pytest.mark.parametrize("shifts_mv, larger", [((12, 8), 0), ((8, 12), 1)])
def test_largest_case_either_order(tmp_path, pair, shifts_mv, larger):
    shapes = {pair[0]: {"final": {"x": shifts_mv[0] * 1e-3}}, pair[1]: {"final": {"z": -shifts_mv[1] * 1e-3}}}
    output = run(tmp_path, shapes)
    values = measured(output, ["op_shift_mv", f"{pair[0]}_shift_mv", f"{pair[1]}_shift_mv"])
    assert values["op_shift_mv"] == pytest.approx(12, abs=1e-6)
    assert shift_set_by(output) == pair[larger]


@pytest.mark.parametrize("larger", ["x", "y", "z"])
def test_largest_node_either_order(tmp_path, larger):
    final = {node: (9e-3 if node == larger else 7e-3) * (-1) ** number for number, node in enumerate("xyz")}
    output = run(tmp_path, {"open_hi": {"final": final}})
    assert measured(output, ["open_hi_shift_mv"])["open_hi_shift_mv"] == pytest.approx(9, abs=1e-6)


def test_excursion_that_returns_is_not_a_shift(tmp_path):
    output = run(tmp_path, {"open_hi": {"excursion": {"x": -0.5, "z": 0.4}}, "lf_lo": {"final": {"y": 2e-3}}})
    values = measured(output, ["open_hi_shift_mv", "op_shift_mv"])
    assert values["open_hi_shift_mv"] == pytest.approx(0, abs=1e-6)
    assert values["op_shift_mv"] == pytest.approx(2, abs=1e-6)
    assert shift_set_by(output) == "lf_lo"


def test_each_case_from_its_own_operating_point(tmp_path):
    own = {"x": 0.59, "y": 0.595, "z": 0.58}
    output = run(tmp_path, {"tank_hi": {"op": own}, "lf": {"op": own, "final": {"z": 3e-3}}})
    values = measured(output, ["tank_hi_x0", "tank_hi_z0", "tank_hi_shift_mv", "lf_shift_mv", "op_shift_mv"])
    assert values["tank_hi_x0"] == pytest.approx(0.59, abs=1e-9)
    assert values["tank_hi_z0"] == pytest.approx(0.58, abs=1e-9)
    assert values["tank_hi_shift_mv"] == pytest.approx(0, abs=1e-6)
    assert values["lf_shift_mv"] == pytest.approx(3, abs=1e-6)
    assert values["op_shift_mv"] == pytest.approx(3, abs=1e-6)


@pytest.mark.parametrize("case, node", [("open_lo", "y"), ("lf", "z"), ("tank_hi", "x")])
def test_missing_node_leaves_the_shift_out(tmp_path, case, node):
    output = run(tmp_path, leave_out=[(case, node)])
    left_out(output)
    assert re.search(r"error", output, re.I)


def test_run_stopped_short_leaves_the_shift_out(tmp_path):
    stop = 22e-6
    output = run(tmp_path, stop_at=stop)
    left_out(output)
    assert re.search(r"^the lf run stopped at ", output, re.M)
    tank_end = release_time() + deck_time("tank_window")
    assert bool(re.search(r"^the tank run stopped at ", output, re.M)) == (tank_end > stop)
    assert not re.search(r"^the open run stopped at ", output, re.M)


@pytest.mark.parametrize("before_end, growth", [(5e-6, 0.5), (12e-6, 0.0)])
def test_lf_growth_reads_the_last_10_us_of_the_window(tmp_path, before_end, growth):
    end = release_time() + deck_time("lf_window")
    output = run(tmp_path, {"lf": {"bumps": {"x": [(end - before_end, KICK / 2)]}}})
    assert measured(output, ["lf_growth"])["lf_growth"] == pytest.approx(growth, abs=1e-6)
