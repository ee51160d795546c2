"""Runs that several tests share: a bench at tt through signoff, a bare ngspice deck, and a post script on a written run log."""

import functools
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
sys.path.insert(0, str(ROOT / "tools"))

from runlog import figures  # noqa: E402,F401


def tt_log(config, bench, schematic=False, out=None):
    """run.log of one bench run at tt without mismatch, into out or signoff's own folder."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"]
    command += ["--schematic"] if schematic else []
    command += ["--out", str(out)] if out else []
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = Path(out) if out else ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}"
    return (folder / "spec" / bench / "tt" / "run.log").read_text()


def tt_figures(config, bench, pattern):
    """Figures of one bench run at tt without mismatch, keyed by the pattern's group."""
    return {name: float(value) for name, value in re.findall(pattern, tt_log(config, bench), re.M)}


def built_netlist(cell):
    """build/xschem/CELL.spice, made by make netlists if it is missing."""
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not netlist.is_file():
        result = subprocess.run(["make", "netlists"], cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    assert netlist.is_file(), f"make netlists left no {cell}.spice"
    return netlist


@functools.lru_cache(maxsize=None)
def schematic_log(config, bench):
    """run.log of one bench at tt on the schematics, run once per test session in a folder of its own."""
    return tt_log(config, bench, schematic=True, out=tempfile.mkdtemp(prefix=f"{bench}_tt_"))


def ngspice_output(deck, folder):
    """Everything a deck prints, errors included, for tests that judge the errors themselves."""
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    return result.stdout + result.stderr


def ngspice(deck, folder, kit=False):
    """Prints of a deck as name = number, with the kit's models when kit is set."""
    (folder / "deck.spice").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        environment["PDK"] = "ihp-sg13g2"
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                            text=True, env=environment, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    assert values, result.stdout
    return values


def write_run_log(folder, template, base, values=None, lines=None):
    """run.log from a template with some figures replaced, or from given lines."""
    if lines is None:
        values = dict(base, **(values or {}))
        text = template.format(**{name: value if isinstance(value, str) else repr(value)
                                  for name, value in values.items()})
    else:
        text = "\n".join(lines) + "\n"
    (folder / "run.log").write_text(text)
    return folder


def run_post(script, folder, environment=None, python=sys.executable, argument=True):
    """A post script on a run folder, as signoff runs it from the project's root."""
    command = [str(python), str(script)] + ([str(folder)] if argument else [])
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=environment or dict(os.environ), timeout=30)


def printed_ratio(result):
    """model_lp_uh and lp_over_model, each printed exactly once."""
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    assert sorted(name for name, _ in found) == ["lp_over_model", "model_lp_uh"], result.stdout
    return {name: float(value) for name, value in found}


def fails_naming(result, word):
    """A post script that refused its input, naming word, without a traceback or a figure."""
    assert result.returncode != 0, result.stdout
    assert word in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert "lp_over_model" not in result.stdout
