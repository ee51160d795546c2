"""The pair bench reads a known input offset with its sign and size."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "test_pair_offset"

CONFIG = """include = "signoff/primitives.limits.toml"

[library]
cells = ["pair_nmos_small", "pair_nmos_large", "pair_pmos_small"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "pair"
deck = "build/test_pair_offset/pair.spice"
post = "python3 benches/worst.py offset_mv=offset_*_mv --cells ns,nl,ps"
"""


def test_one_millivolt_on_one_gate():
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "pair.spice").read_text()
    line = "bans ga_ns 0 v = vcm + v(nd) / 2"
    assert line in deck
    (FOLDER / "pair.spice").write_text(deck.replace(line, line + " + 0.001"))
    (FOLDER / "shifted.toml").write_text(CONFIG)
    result = subprocess.run(
        ["signoff", "sim", "build/test_pair_offset/shifted.toml", "pair", "--corner", "tt", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    # 1 mV lies just past the row's limit, so the row must miss
    assert result.returncode == 1, result.stdout + result.stderr
    assert "row pair_offset, missed" in result.stdout
    log = ROOT / "build" / "signoff" / "shifted.sim.pair" / "spec" / "pair" / "tt" / "run.log"
    figures = dict(re.findall(r"^(offset_\w+_mv) = (\S+)$", log.read_text(), re.M))
    assert set(figures) == {"offset_ns_mv", "offset_nl_mv", "offset_ps_mv"}
    # The shifted gate already leads by 1 mV, so the balance needs -1 mV
    assert abs(float(figures["offset_ns_mv"]) + 1.0) < 0.02
    assert abs(float(figures["offset_nl_mv"])) < 0.02
    assert abs(float(figures["offset_ps_mv"])) < 0.02
