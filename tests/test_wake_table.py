"""tools/wake_table.py on written run logs."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import wake_bench  # noqa: E402
import wake_table  # noqa: E402

TOOL = ROOT / "tools" / "wake_table.py"
LOADS = wake_bench.LOADS_BY_BENCH
CASES = sum(len(load.cases) for load in wake_bench.LOADS)


def log(bench, figures=None):
    """A run log of one wake bench with every case returned, figures[case] = (pp, offset) where given."""
    figures = figures or {}
    lines = ["Circuit: wake", "ref_pp_mv = 0.0000000000e+00"]
    for case in LOADS[bench].cases:
        pp, offset = figures.get(case, (0.5, 0.1))
        lines += [f"{case}_max = 6.0e-01 from= 1.0e-05 to= 2.0e-05", f"{case}_pp_mv = {pp}", f"{case}_offset_mv = {offset}"]
    return "\n".join(lines) + "\n"


def write_run(folder, corners, changed=None):
    """FOLDER/BENCH/CORNER/run.log of every bench at each corner, changed[(bench, corner)] = text where given."""
    changed = changed or {}
    for bench in LOADS:
        for corner in corners:
            (folder / bench / corner).mkdir(parents=True)
            (folder / bench / corner / "run.log").write_text(changed.get((bench, corner), log(bench)))
    return folder


def table(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


def rows(output, header):
    """The rows of the printed table with a column named header, each split into its cells."""
    tables = [part.split("\n") for part in output.strip().split("\n\n") if part.startswith("=")]
    found = next(lines for lines in tables if header in re.split(r"\s{2,}", lines[1]))
    return [re.split(r"\s{2,}", line) for line in found[3:-1]]


def refused(folder, word):
    result = table(folder)
    assert result.returncode == 1, result.stdout
    assert word in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert "cases that return" not in result.stdout
    return result


@pytest.mark.parametrize("pp, offset, expected", [
    (9.99, 0.0, True), (10.01, 0.0, False),
    (0.0, 9.99, True), (0.0, 10.01, False),
    (0.0, -9.99, True), (0.0, -10.01, False),
])
def test_return_just_past_the_limit(tmp_path, pp, offset, expected):
    assert wake_table.returns(pp, offset) == expected
    text = log("wake_10p", {"from_1v2": (pp, offset)})
    result = table(write_run(tmp_path, ["tt"], {("wake_10p", "tt"): text}))
    assert result.returncode == 0, result.stderr
    count = CASES if expected else CASES - 1
    assert rows(result.stdout, "cases that return") == [["tt", f"{count} of {CASES}"]]
    if expected:
        assert "Every case returns at every corner." in result.stdout
    else:
        assert rows(result.stdout, "case that does not return") == [["tt", "10 pF from 1.2 V", f"{pp:.2f}", f"{offset:.2f}"]]


def test_every_case_returns(tmp_path):
    result = table(write_run(tmp_path, ["tt", "ss_cold_rcmin"]))
    assert result.returncode == 0, result.stderr
    assert "Every case returns at every corner." in result.stdout
    assert result.stdout.startswith(wake_table.RULE)


def test_miss_listed_with_its_figures(tmp_path):
    text = log("wake_1n", {"dropped": (0.2, -35.5)})
    result = table(write_run(tmp_path, ["tt", "ff_hot_rcmin"], {("wake_1n", "ff_hot_rcmin"): text}))
    assert result.returncode == 0, result.stderr
    assert rows(result.stdout, "case that does not return") == [["ff_hot_rcmin", "1 nF, EN dropped", "0.20", "-35.50"]]
    assert ["ff_hot_rcmin", f"{CASES - 1} of {CASES}"] in rows(result.stdout, "cases that return")


@pytest.mark.parametrize("first, second, corner", [(380.5, 120.25, "ff_cold_rcmax"), (120.25, 380.5, "tt")])
def test_largest_peak_to_peak_either_order(first, second, corner):
    by_corner = {"ff_cold_rcmax": {("wake_10p", "from_0v"): (first, 1.0)}, "tt": {("wake_10p", "from_0v"): (second, 1.0)}}
    assert wake_table.greatest(by_corner, ("wake_10p", "from_0v"), 0) == (corner, max(first, second))


@pytest.mark.parametrize("first, second, corner", [(-30.0, 20.0, "sf_cold"), (20.0, -30.0, "tt")])
def test_largest_offset_by_size_either_order(first, second, corner):
    by_corner = {"sf_cold": {("wake_1n", "dropped"): (1.0, first)}, "tt": {("wake_1n", "dropped"): (1.0, second)}}
    assert wake_table.greatest(by_corner, ("wake_1n", "dropped"), 1) == (corner, -30.0)


def test_case_table_names_the_corner(tmp_path):
    changed = {("wake_100p", "tt"): log("wake_100p", {"from_0v": (42.25, 3.5)}),
               ("wake_100p", "sf_hot"): log("wake_100p", {"from_0v": (12.5, -4.25)})}
    result = table(write_run(tmp_path, ["sf_hot", "tt"], changed))
    assert result.returncode == 0, result.stderr
    row = next(row for row in rows(result.stdout, "case") if row[0] == "100 pF from 0 V")
    assert row == ["100 pF from 0 V", "0 of 2", "42.25 (tt)", "-4.25 (sf_hot)"]


def test_missing_figure_refused(tmp_path):
    text = log("wake_100p").replace("from_0v9_offset_mv = 0.1\n", "")
    refused(write_run(tmp_path, ["tt"], {("wake_100p", "tt"): text}), "from_0v9_offset_mv printed 0 times")


def test_garbled_figure_refused(tmp_path):
    text = log("wake_10p").replace("dropped_pp_mv = 0.5", "dropped_pp_mv = 0.5x")
    refused(write_run(tmp_path, ["tt"], {("wake_10p", "tt"): text}), "not a number")


def test_figure_printed_twice_refused(tmp_path):
    text = log("wake_open") + "from_0v_pp_mv = 0.4\n"
    refused(write_run(tmp_path, ["tt"], {("wake_open", "tt"): text}), "from_0v_pp_mv printed 2 times")


def test_negative_peak_to_peak_refused(tmp_path):
    text = log("wake_1n", {"from_0v3": (-0.5, 0.0)})
    refused(write_run(tmp_path, ["tt"], {("wake_1n", "tt"): text}), "below zero")


def test_ngspice_error_refused(tmp_path):
    text = "doAnalyses: TRAN:  Timestep too small; time = 2.1e-05, timestep = 1.25e-20: cause unrecorded.\n" + log("wake_10p")
    refused(write_run(tmp_path, ["tt"], {("wake_10p", "tt"): text}), "Timestep too small")


def test_missing_log_at_one_corner_refused(tmp_path):
    write_run(tmp_path, ["tt", "ss_cold_rcmin"])
    (tmp_path / "wake_100p" / "ss_cold_rcmin" / "run.log").unlink()
    refused(tmp_path, "no run.log of wake_100p at ss_cold_rcmin")


def test_missing_bench_refused(tmp_path):
    write_run(tmp_path, ["tt"])
    for log_file in (tmp_path / "wake_1n").glob("*/run.log"):
        log_file.unlink()
    refused(tmp_path, "no run.log under")


def test_empty_folder_refused(tmp_path):
    refused(tmp_path, "no run.log under")
