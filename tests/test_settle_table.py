"""tools/settle_table.py on written run logs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import enable_bench  # noqa: E402
import settle_table  # noqa: E402

BLOCK = enable_bench.GYRATOR
CASES = [case.name for case in BLOCK.cases]
BRANCHES = [name for name, _, _ in BLOCK.branches]


def log(times=None, returns=None, settle=0.3, base=0.2):
    """A run log with every branch at base, times[(case, branch)] where given, and every case returned."""
    times = times or {}
    returns = returns or {}
    lines = ["Circuit: enable"]
    for case in CASES:
        for branch in BRANCHES:
            lines.append(f"{case}_{branch}_settle_us = {times.get((case, branch), base)}")
        lines.append(f"{case}_return_mv = {returns.get(case, 0.01)}")
    lines.append(f"settle_us = {settle}")
    return "\n".join(lines) + "\n"


def figures(text):
    return settle_table.corner_figures(text, BLOCK)


@pytest.mark.parametrize("first, second, case", [(0.4, 0.3, "open"), (0.3, 0.4, "tankvref")])
def test_slowest_over_quiet_cases_either_order(first, second, case):
    text = log({("open", "ncas"): first, ("tankvref", "ncas"): second})
    assert settle_table.slowest(figures(text), BLOCK)["ncas"] == (0.4, case)


def test_rail_cases_left_out_of_the_slowest():
    text = log({("tankhi", "ncas"): 150.0, ("open", "ncas"): 0.25})
    assert settle_table.slowest(figures(text), BLOCK)["ncas"] == (0.25, "open")


@pytest.mark.parametrize("first, second, order", [(0.5, 0.4, ["tt", "ss"]), (0.4, 0.5, ["ss", "tt"])])
def test_worst_corners_either_order(first, second, order):
    by_corner = {"tt": figures(log({("nhi", "pcas"): first})), "ss": figures(log({("nlo", "loop"): second}))}
    assert settle_table.worst_corners(by_corner, BLOCK, 2) == order
    assert settle_table.worst_corners(by_corner, BLOCK, 1) == order[:1]


def test_return_just_past_the_limit():
    by_corner = {"tt": figures(log(returns={"tankhi": 10.01, "tanklo": 9.99}))}
    table = settle_table.corner_table(by_corner, BLOCK)
    assert "all but tankhi" in table
    assert "tanklo" not in table


def test_missing_figure_refused():
    text = log().replace("open_loop_settle_us = 0.2\n", "")
    with pytest.raises(settle_table.TableError, match="open_loop_settle_us printed 0 times"):
        figures(text)


def test_garbled_figure_refused():
    text = log().replace("open_loop_settle_us = 0.2", "open_loop_settle_us = 0.2x")
    with pytest.raises(settle_table.TableError, match="not a number"):
        figures(text)


def test_twice_printed_figure_refused():
    text = log() + "settle_us = 0.4\n"
    with pytest.raises(settle_table.TableError, match="settle_us printed 2 times"):
        figures(text)


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "settle_table.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run.log" in result.stderr


def test_tables_from_a_folder(tmp_path):
    for corner, slow in (("tt", 0.3), ("ff_hot_rcmin", 0.45)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.log").write_text(log({("open", "pcas"): slow}))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "settle_table.py"), str(tmp_path), "--corners", "1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "pcas (open)" in result.stdout
    header = [line for line in result.stdout.splitlines() if line.startswith("branch")]
    width = max(len(name) for name, _, _ in BLOCK.branches)
    assert header == ["branch".ljust(width) + "  ff_hot_rcmin"]
