import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import worst  # noqa: E402


def mirror_figures(text):
    return worst.read_figures(text, worst.parse_specs(worst.MIRROR))


def log(errors, hi_errors):
    lines = ["ratio_a = 1.0", "Circuit: mirror"]
    for cell, value in errors.items():
        lines.append(f"error_{cell}_pct = {value}")
    for cell, value in hi_errors.items():
        lines.append(f"hi_error_{cell}_pct = {value}")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "worst.py"), str(path)],
        capture_output=True, text=True)


def test_largest_magnitude_first_order():
    errors = mirror_figures(log({"a": 1.5, "b": -2.5}, {"a": 0.1, "b": 0.2}))
    assert worst.worst(errors["ratio_error_pct"]) == -2.5
    assert worst.worst(errors["ratio_hi_error_pct"]) == 0.2


def test_largest_magnitude_second_order():
    errors = mirror_figures(log({"b": -2.5, "a": 1.5}, {"b": 0.2, "a": 0.1}))
    assert worst.worst(errors["ratio_error_pct"]) == -2.5
    assert worst.worst(errors["ratio_hi_error_pct"]) == 0.2


def test_positive_beats_smaller_negative_both_orders():
    assert worst.worst({"a": -1.9, "b": 2.1}) == 2.1
    assert worst.worst({"b": 2.1, "a": -1.9}) == 2.1


def test_prints_both_figures(tmp_path):
    result = run(tmp_path, log({"a": 0.5, "b": -0.25}, {"a": 11.8, "b": 0.65}))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["ratio_error_pct = 0.5", "ratio_hi_error_pct = 11.8"]


def test_missing_log_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode == 1
    assert "worst.py" in result.stderr


def test_empty_log_fails(tmp_path):
    assert run(tmp_path, "").returncode == 1


@pytest.mark.parametrize("line", [
    "error_a_pct = ",
    "error_a_pct = abc",
    "error_a_pct = nan",
    "error_a_pct = inf",
    "error_a_pct: 1.0",
    "error_a_pct = 1.0 %",
])
def test_garbled_line_fails(tmp_path, line):
    text = log({"b": 0.1}, {"a": 0.1, "b": 0.1}) + line + "\n"
    assert run(tmp_path, text).returncode == 1


def test_repeated_figure_fails(tmp_path):
    text = log({"a": 0.1}, {"a": 0.1}) + "error_a_pct = 0.2\n"
    assert run(tmp_path, text).returncode == 1


def test_cells_must_match(tmp_path):
    assert run(tmp_path, log({"a": 0.1, "b": 0.1}, {"a": 0.1})).returncode == 1


def run_with(tmp_path, text, *specs):
    path = tmp_path / "run.log"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "worst.py"), str(path), *specs],
                          capture_output=True, text=True)


def test_other_figure_both_orders(tmp_path):
    for text in ("offset_a_mv = 0.2\noffset_b_mv = -0.3\n", "offset_b_mv = -0.3\noffset_a_mv = 0.2\n"):
        result = run_with(tmp_path, text, "offset_mv=offset_*_mv")
        assert result.returncode == 0
        assert result.stdout == "offset_mv = -0.3\n"


def test_other_figure_garbled_fails(tmp_path):
    result = run_with(tmp_path, "offset_a_mv = 0.2\noffset_b_mv = x\n", "offset_mv=offset_*_mv")
    assert result.returncode == 1


@pytest.mark.parametrize("spec", ["offset_mv", "offset_mv=offset_mv", "Offset=offset_*_mv", "x=*_mv"])
def test_bad_spec_fails(tmp_path, spec):
    assert run_with(tmp_path, "offset_a_mv = 0.2\n", spec).returncode == 1


def test_named_cells_all_present(tmp_path):
    text = "error_small_pct = 0.1\nerror_block_pct = -0.2\n"
    result = run_with(tmp_path, text, "ratio_error_pct=error_*_pct", "--cells", "small,block")
    assert result.returncode == 0
    assert result.stdout == "ratio_error_pct = -0.2\n"


@pytest.mark.parametrize("cells", ["small,block,large", "small", "small,"])
def test_named_cells_must_match(tmp_path, cells):
    text = "error_small_pct = 0.1\nerror_block_pct = -0.2\n"
    assert run_with(tmp_path, text, "ratio_error_pct=error_*_pct", "--cells", cells).returncode == 1


def test_cells_option_needs_a_list(tmp_path):
    assert run_with(tmp_path, "error_a_pct = 0.1\n", "ratio_error_pct=error_*_pct", "--cells").returncode == 1


@pytest.mark.parametrize("value", ["0.5001", "-0.5001"])
def test_value_just_past_a_limit_kept(tmp_path, value):
    text = f"error_a_pct = 0.1\nerror_b_pct = {value}\n"
    result = run_with(tmp_path, text, "ratio_error_pct=error_*_pct")
    assert result.stdout == f"ratio_error_pct = {value}\n"
