"""Cell descriptions through tools/schematic.py and xschem, back to SPICE."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematic"
GENERATOR = ROOT / "tools" / "schematic.py"
FRAGMENT = ROOT / "tools" / "schematic.mk"

# spiceprefix in the kit symbol templates
KIT_PREFIX = "X"


def description(path):
    """Ports and devices of a description as (name, model, nets, parameters)."""
    ports = None
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0].startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices.append((words[0], positional[-1], positional[:-1], parameters))
    return ports, devices


def netlist_blocks(path):
    """Each .subckt of a netlist as name -> (ports, device lines), and how often each name appears."""
    blocks = {}
    counts = {}
    current = None
    lines = []
    for text in path.read_text().splitlines():
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            counts[current] = counts.get(current, 0) + 1
            blocks[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            blocks[current][1].append(words)
    return blocks, counts


def netlist(tmp_path, cells, top):
    """Cases laid out as the repository has them, netlisted through tools/schematic.mk."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert shutil.which("make"), "make is not on PATH"
    source = tmp_path / "xschem" / "source"
    source.mkdir(parents=True)
    for cell in cells:
        shutil.copy(CASES / (cell + ".cir"), source)

    run = subprocess.run(
        ["make", "-f", str(FRAGMENT), "SCHEMATIC_TOOL=%s" % GENERATOR, "PYTHON_EXE=%s" % sys.executable,
         "build/xschem/%s.spice" % top],
        cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path / "build" / "xschem" / (top + ".spice")


def compare(cell, blocks, counts):
    ports, devices = description(CASES / (cell + ".cir"))
    assert counts.get(cell) == 1, "%s appears %s times as a .subckt" % (cell, counts.get(cell))
    netlisted_ports, lines = blocks[cell]
    assert netlisted_ports == ports

    by_name = {words[0]: words for words in lines}
    expected_names = []
    for name, model, nets, parameters in devices:
        own_cell = name.upper().startswith("X")
        netlisted_name = name if own_cell else KIT_PREFIX + name
        expected_names.append(netlisted_name)
        assert netlisted_name in by_name, "%s missing from .subckt %s" % (netlisted_name, cell)

        words = by_name[netlisted_name]
        positional = [word for word in words[1:] if "=" not in word]
        netlisted_parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        assert positional[-1] == model, netlisted_name
        assert positional[:-1] == nets, netlisted_name
        if own_cell:
            assert netlisted_parameters == {}, netlisted_name
        else:
            assert netlisted_parameters["m"] == "1", netlisted_name
            for key in ("w", "l"):
                assert netlisted_parameters[key] == parameters[key], (netlisted_name, key)
    assert sorted(by_name) == sorted(expected_names)


# Netlists

def test_mirror(tmp_path):
    path = netlist(tmp_path, ["mirror"], "mirror")
    blocks, counts = netlist_blocks(path)
    compare("mirror", blocks, counts)
    assert list(counts) == ["mirror"]


def test_stage_holds_mirror(tmp_path):
    path = netlist(tmp_path, ["mirror", "stage"], "stage")
    blocks, counts = netlist_blocks(path)
    compare("stage", blocks, counts)
    compare("mirror", blocks, counts)
    assert sorted(counts) == ["mirror", "stage"]


def test_written_by_comment(tmp_path):
    netlist(tmp_path, ["mirror"], "mirror")
    for suffix in (".sch", ".sym"):
        lines = (tmp_path / "xschem" / ("mirror" + suffix)).read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert lines[1] == "* Written by tools/schematic.py from xschem/source/mirror.cir, do not edit."


# Refusals

def generate(tmp_path, *sources):
    return subprocess.run(
        [sys.executable, str(GENERATOR), "-o", str(tmp_path / "out")] + [str(source) for source in sources],
        capture_output=True, text=True)


def test_garbled_description(tmp_path):
    run = generate(tmp_path, CASES / "garbled.cir")
    assert run.returncode != 0
    assert "garbled.cir:4: cannot read this line" in run.stderr
    assert "garbled.cir:5: M2: unknown M model nokit_nmos" in run.stderr
    assert "garbled.cir:6: M3: 3 nets given" in run.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("line, message", [
    ("M1 a b vss vss sg13_lv_nmos w=1u l=1u m=2", "kit devices are always m=1"),
    ("M1 a b vss vss sg13_lv_nmos w=1u", "no l given"),
    ("M1 a b vss vss sg13_lv_nmos w=1u l=1u ad=1p", "does not netlist ad"),
    ("R1 a b rppd w=1u l=10u", "2 nets given"),
    ("X1 a b mirror", "2 nets given, mirror.sym takes 3"),
    ("X1 a b vss mirror m=2", "parameters on our own cells are not netlisted"),
    ("X1 a b vss nocell", "no cell nocell"),
    ("M1 a[0] b vss vss sg13_lv_nmos w=1u l=1u", "not a plain net name"),
])
def test_refused_line(tmp_path, line, message):
    cell = tmp_path / "refused.cir"
    cell.write_text(".subckt refused a b vss\n%s\n.ends\n" % line)
    run = generate(tmp_path, CASES / "mirror.cir", cell)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "out").exists()
