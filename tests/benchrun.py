"""Runs that several tests share: a bench at tt through signoff, and a bare ngspice deck."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def tt_figures(config, bench, pattern):
    """Figures of one bench run at tt without mismatch, keyed by the pattern's group."""
    result = subprocess.run(
        ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    log = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / "tt" / "run.log"
    return {name: float(value) for name, value in re.findall(pattern, log.read_text(), re.M)}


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
