"""Tables of the gyrator's wake study from a signoff run, in reStructuredText."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import runlog  # noqa: E402
import wake_bench  # noqa: E402

RETURN_LIMIT_MV = 10
RULE = (f"A case returns when the pin's peak-to-peak over the last part of its window is at most {RETURN_LIMIT_MV} mV "
        f"and the midpoint of that range is within {RETURN_LIMIT_MV} mV of the reference's, an instance whose EN rises over the first 0.1 us.")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


class TableError(Exception):
    pass


def label(load, case):
    if case == wake_bench.DROPPED:
        return f"{load.about}, EN dropped"
    volts = dict(wake_bench.PRECHARGES)[case]
    return f"{load.about} from {volts:g} V"


def returns(pp, offset):
    return pp <= RETURN_LIMIT_MV and abs(offset) <= RETURN_LIMIT_MV


def load_figures(text, load):
    """Peak-to-peak and offset of each case of one load at one corner, in mV."""
    error = ERROR.search(text)
    if error:
        raise TableError(f"ngspice: {error.group(0).strip()}")
    names = [f"{case}_{quantity}_mv" for case in load.cases for quantity in ("pp", "offset")]
    try:
        values = runlog.figures(text, names)
    except runlog.FigureError as error:
        raise TableError(str(error)) from None
    figures = {}
    for case in load.cases:
        pp = values[f"{case}_pp_mv"]
        if pp < 0:
            raise TableError(f"{case}_pp_mv = {pp} is below zero")
        figures[case] = (pp, values[f"{case}_offset_mv"])
    return figures


def read_run(folder):
    """{corner: {(bench, case): (pp, offset)}} from FOLDER/BENCH/CORNER/run.log of every load."""
    by_bench = {}
    for load in wake_bench.LOADS:
        logs = sorted(Path(folder, load.bench).glob("*/run.log"))
        if not logs:
            raise TableError(f"no run.log under {Path(folder, load.bench)}")
        by_bench[load.bench] = {}
        for log in logs:
            try:
                by_bench[load.bench][log.parent.name] = load_figures(log.read_text(), load)
            except TableError as error:
                raise TableError(f"{log}: {error}") from None
    corners = sorted(set().union(*by_bench.values()))
    for bench, found in by_bench.items():
        if missing := [corner for corner in corners if corner not in found]:
            raise TableError(f"no run.log of {bench} at {', '.join(missing)}")
    return {corner: {(bench, case): value for bench in by_bench for case, value in by_bench[bench][corner].items()}
            for corner in corners}


def case_label(key):
    bench, case = key
    return label(wake_bench.LOADS_BY_BENCH[bench], case)


def corner_table(by_corner):
    rows = []
    for corner, figures in by_corner.items():
        count = sum(returns(*value) for value in figures.values())
        rows.append([corner, f"{count} of {len(figures)}"])
    return runlog.rst_table(["corner", "cases that return"], rows)


def miss_table(by_corner):
    rows = [[corner, case_label(key), f"{pp:.2f}", f"{offset:.2f}"]
            for corner, figures in by_corner.items() for key, (pp, offset) in figures.items() if not returns(pp, offset)]
    if not rows:
        return "Every case returns at every corner."
    return runlog.rst_table(["corner", "case that does not return", "peak-to-peak (mV)", "offset (mV)"], rows)


def greatest(by_corner, key, index):
    """The corner where one figure of a case is greatest in size, and that figure; the first corner on a tie."""
    corner = max(by_corner, key=lambda name: abs(by_corner[name][key][index]))
    return corner, by_corner[corner][key][index]


def case_table(by_corner):
    rows = []
    for key in next(iter(by_corner.values())):
        count = sum(returns(*figures[key]) for figures in by_corner.values())
        pp_corner, pp = greatest(by_corner, key, 0)
        offset_corner, offset = greatest(by_corner, key, 1)
        rows.append([case_label(key), f"{count} of {len(by_corner)}", f"{pp:.2f} ({pp_corner})",
                     f"{offset:.2f} ({offset_corner})"])
    return runlog.rst_table(["case", "corners where it returns", "largest peak-to-peak (mV)", "largest offset (mV)"], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a signoff run, holding BENCH/CORNER/run.log of every wake bench")
    arguments = parser.parse_args()
    try:
        by_corner = read_run(arguments.folder)
    except TableError as error:
        print(f"wake_table: {error}", file=sys.stderr)
        return 1
    print(RULE)
    for table in (corner_table(by_corner), miss_table(by_corner), case_table(by_corner)):
        print()
        print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
