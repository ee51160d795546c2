"""tools/wiring.py on written netlists."""

import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import wiring  # noqa: E402

SMALL = """\
* three nets
.subckt small a b c
Cw0 a__label0xn3 b__a_1504_1424n2 1.5f
Cw1 a b 2e-15
Cw2 b__x c 0.002p
Cw3 c__1 a__2 0.25fF
Cw4 a__1 a__2 7f
Cw5 c c__piece 3f
.ends
"""

# Hand sums of the couplings above, in fF
SMALL_TOTALS = {"a": 1.5 + 2.0 + 0.25, "b": 1.5 + 2.0 + 2.0, "c": 2.0 + 0.25}


def write(tmp_path, text):
    path = tmp_path / "flat.spice"
    path.write_text(text)
    return path


def run(path, *nets):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "wiring.py"), str(path), *nets],
                          capture_output=True, text=True)


def test_small_netlist_against_hand_sums(tmp_path):
    totals = wiring.wiring(write(tmp_path, SMALL))
    assert set(totals) == set(SMALL_TOTALS)
    for net, figure in SMALL_TOTALS.items():
        assert totals[net] == pytest.approx(figure, rel=1e-9)


def test_small_netlist_printed(tmp_path):
    result = run(write(tmp_path, SMALL), "a", "B", "c")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["a 3.75 fF ", "b 5.50 fF ", "c 2.25 fF "]


def test_pieces_of_one_net_not_counted(tmp_path):
    text = "C0 a__1 a__2 5f\nC1 a a__3 4f\nC2 A__4 a__5 3f\nC3 a b 1f\n"
    totals = wiring.wiring(write(tmp_path, text))
    assert totals == pytest.approx({"a": 1.0, "b": 1.0}, rel=1e-9)


def test_net_coupled_only_to_itself_is_absent(tmp_path):
    path = write(tmp_path, "C0 a__1 a__2 5f\nC1 b 0 1f\n")
    assert "a" not in wiring.wiring(path)
    assert run(path, "a").returncode == 2


@pytest.mark.parametrize("figure, limit, code, verdict", [
    ("10.01f", "10", 1, "missed"),
    ("9.99f", "10", 0, "met"),
])
def test_limit_either_side(tmp_path, figure, limit, code, verdict):
    result = run(write(tmp_path, f"C0 a 0 {figure}\n"), f"a={limit}")
    assert result.returncode == code
    assert result.stdout.split()[-1] == verdict


@pytest.mark.parametrize("first, second", [(4.0, 6.0), (6.0, 4.0)])
def test_unequal_nets_either_order(tmp_path, first, second):
    path = write(tmp_path, f"C0 a 0 {first}f\nC1 b 0 {second}f\n")
    totals = wiring.wiring(path)
    assert totals["a"] == pytest.approx(first, rel=1e-9)
    assert totals["b"] == pytest.approx(second, rel=1e-9)
    larger, smaller = ("a", "b") if first > second else ("b", "a")
    for nets in (["a=5", "b=5"], ["b=5", "a=5"]):
        result = run(path, *nets)
        assert result.returncode == 1
        verdicts = {line.split()[0]: line.split()[-1] for line in result.stdout.splitlines()}
        assert verdicts == {larger: "missed", smaller: "met"}


@pytest.mark.parametrize("nets", [["a=1", "z=1"], ["z=1", "a=1"]])
def test_missing_net_outranks_a_miss_either_order(tmp_path, nets):
    result = run(write(tmp_path, "C0 a 0 2f\n"), *nets)
    assert result.returncode == 2
    assert "missed" in result.stdout
    assert "no net z" in result.stderr


@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15),
    ("1.5fF", 1.5e-15),
    ("2e-15", 2e-15),
    ("0.002p", 2e-15),
    ("3n", 3e-9),
    ("1.5F", 1.5e-15),
    ("0.002P", 2e-15),
])
def test_value_suffixes(text, farads):
    assert wiring.value(text) == pytest.approx(farads, rel=1e-9)


@pytest.mark.parametrize("text", [
    "C0 a b abc\n",
    "C0 a b 1.5e\n",
    "C0 a\n",
    "C0 a b 1f 2f\n",
])
def test_garbled_capacitor_fails(tmp_path, text):
    result = run(write(tmp_path, "C9 a 0 1f\n" + text), "a")
    assert result.returncode == 2
    assert "unparsed" in result.stderr


@pytest.mark.parametrize("limit", ["a=abc", "a="])
def test_bad_limit_fails(tmp_path, limit):
    result = run(write(tmp_path, SMALL), limit)
    assert result.returncode == 2
    assert "bad limit" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice", "a")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_netlist_without_capacitor_fails(tmp_path):
    result = run(write(tmp_path, ".subckt small a b\nR0 a b 1k\n.ends\n"), "a")
    assert result.returncode == 2
    assert "no wiring capacitor" in result.stderr


def test_net_not_in_netlist_fails(tmp_path):
    result = run(write(tmp_path, SMALL), "a", "d")
    assert result.returncode == 2
    assert "no net d" in result.stderr


def test_random_netlist_against_second_sum(tmp_path):
    generator = random.Random(1)
    nets = ["in", "out", "bias", "vdd", "0"]
    lines = []
    expected = {}
    for index in range(300):
        first, second = generator.choice(nets), generator.choice(nets)
        pieces = [net + "__" + str(generator.randrange(4)) if generator.random() < 0.5 and net != "0"
                  else net for net in (first, second)]
        femto = generator.uniform(0.001, 5.0)
        lines.append(f"C{index} {pieces[0]} {pieces[1]} {femto:.6f}f")

        # Second sum, on the value as written
        if first != second:
            written = float(f"{femto:.6f}")
            expected[first] = expected.get(first, 0.0) + written
            expected[second] = expected.get(second, 0.0) + written

    totals = wiring.wiring(write(tmp_path, "\n".join(lines) + "\n"))
    assert set(totals) == set(expected)
    for net, figure in expected.items():
        assert totals[net] == pytest.approx(figure, rel=1e-9)
