"""tools/run_times.py on run folders with set file times."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import run_times  # noqa: E402


def make_run(spec, bench, corner, seconds, log=True):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    if log:
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_times_read_from_files(tmp_path):
    make_run(tmp_path, "zin", "tt", 12.5)
    make_run(tmp_path, "zin", "ss_hot", 30.0)
    assert run_times.bench_times(str(tmp_path)) == {"zin": {"tt": 12.5, "ss_hot": 30.0}}


@pytest.mark.parametrize("first, second", [(10.0, 40.0), (40.0, 10.0)])
def test_least_and_greatest_either_order(tmp_path, first, second):
    make_run(tmp_path, "enable", "a_corner", first)
    make_run(tmp_path, "enable", "b_corner", second)
    line = run_times.summary(run_times.bench_times(str(tmp_path)))[0]
    least = "a_corner" if first < second else "b_corner"
    most = "b_corner" if first < second else "a_corner"
    assert line == "enable: 2 runs, 10 s (%s) to 40 s (%s), 0.8 min in all" % (least, most)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "zin", "tt", 1.0, log=False)
    with pytest.raises(run_times.TimesError, match="run.log is missing"):
        run_times.bench_times(str(tmp_path))


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "zin", "tt", -5.0)
    with pytest.raises(run_times.TimesError, match="older than its deck"):
        run_times.bench_times(str(tmp_path))


@pytest.mark.parametrize("make", [False, True])
def test_missing_or_empty_folder_fails(tmp_path, make):
    spec = tmp_path / "spec"
    if make:
        spec.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_times.py"), str(spec)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "run_times:" in result.stderr
