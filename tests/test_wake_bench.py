"""The wake study's decks and their measurement on waveforms whose answer is known."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import runlog  # noqa: E402
import wake_bench  # noqa: E402

# the judged part of the window, in ns
START = 10000
STOP = 20000
REFERENCE = [(0, 0.6015), (12000, 0.6015), (12100, 0.6016), (13000, 0.6016), (13100, 0.6014), (15000, 0.6014),
             (15100, 0.6015), (21000, 0.6015)]


def ring(centre, amplitude, decay):
    """A triangle ring about centre, a vertex every 0.5 us from 0.25 us, each smaller by decay."""
    points = [(0, centre)]
    for step in range(42):
        points.append((250 + 500 * step, centre + (-1) ** step * amplitude * decay ** step))
    return points


CASES = {
    "ringing": ring(0.6135, 0.05, 0.9),
    "settling": ring(0.5935, 0.006, 0.99),
    "steady": [(0, 0.3), (1000, 0.3), (2000, 0.6015), (21000, 0.6015)],
}


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(time)


def extremes(points):
    """Largest and smallest value from START to STOP, from the vertices inside and both ends."""
    values = [value for time, value in points if START <= time <= STOP] + [value_at(points, START), value_at(points, STOP)]
    return max(values), min(values)


def expected(points):
    high, low = extremes(points)
    reference_high, reference_low = extremes(REFERENCE)
    return 1e3 * (high - low), 1e3 * ((high + low) / 2 - (reference_high + reference_low) / 2)


def source(name, points):
    text = " ".join(f"{time}n {value:.6f}" for time, value in points)
    return [f"v_{name} x_{name} 0 pwl({text})", f"r_{name} x_{name} 0 1k"]


def measured(tmp_path):
    lines = ["wake measurement on known waveforms"] + source("ref", REFERENCE)
    for name, points in CASES.items():
        lines += source(name, points)
    lines += [".control", "tran 10n 21u 0 10n"] + wake_bench.measure_lines(list(CASES), START, STOP) + [".endc", ".end"]
    (tmp_path / "deck.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"error", output, re.I), output[-2000:]
    names = [f"{case}_{quantity}_mv" for case in CASES for quantity in ("pp", "offset")]
    return runlog.figures(output, names + ["ref_pp_mv"])


@pytest.mark.parametrize("case", sorted(CASES))
def test_figures_against_the_waveform(tmp_path, case):
    values = measured(tmp_path)
    pp, offset = expected(CASES[case])
    assert values[f"{case}_pp_mv"] == pytest.approx(pp, abs=1e-3)
    assert values[f"{case}_offset_mv"] == pytest.approx(offset, abs=1e-3)
    assert values["ref_pp_mv"] == pytest.approx(0.2, abs=1e-3)


def test_known_waveforms_fall_on_both_sides_of_the_limit():
    pp, offset = expected(CASES["ringing"])
    assert pp > 10 and offset > 10
    pp, offset = expected(CASES["settling"])
    assert pp < 10 and -10 < offset < 0


def points(line):
    words = re.search(r"pwl\((.*)\)", line)[1]
    pairs = re.findall(r"(\S+) (\{[^}]*\}|\S+)", words)
    return [(float(time.removesuffix("u")) * 1000 if time != "0" else 0, value) for time, value in pairs]


@pytest.mark.parametrize("load", [load for load in wake_bench.LOADS if load.drop is not None], ids=lambda load: load.name)
def test_dropped_enable_line(load):
    line = next(line for line in wake_bench.deck(load).splitlines() if line.startswith("vdropped "))
    found = points(line)
    times = [time for time, _ in found]
    assert times == sorted(set(times))
    low = [time for time, value in found if value == "0"]
    high = [time for time, value in found if value == "{vdd}"]
    fall_end = load.drop + wake_bench.EDGE
    rise_start = fall_end + wake_bench.DROP_LENGTH
    assert [time for time in low if time > wake_bench.EN_RISE] == [time for time in times if fall_end <= time <= rise_start]
    assert max(high) > rise_start and min(time for time in high if time > load.drop) == rise_start + wake_bench.EDGE
    assert load.stop == rise_start + load.window


def test_committed_decks_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "wake_bench.py"), "-o", str(tmp_path)], check=True)
    for load in wake_bench.LOADS:
        written = (tmp_path / f"{load.bench}.spice").read_text()
        assert written == (ROOT / "benches" / "gyrator" / f"{load.bench}.spice").read_text(), "run tools/wake_bench.py"


def test_every_deck_is_a_bench_of_the_configuration():
    config = (ROOT / "signoff" / "inductor.toml").read_text()
    for load in wake_bench.LOADS:
        assert f'name = "{load.bench}"\ndeck = "benches/gyrator/{load.bench}.spice"' in config
