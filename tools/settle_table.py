"""Tables of the enable bench's settle figures from a signoff run, for doc/inductor.rst."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import enable_bench  # noqa: E402
import runlog  # noqa: E402

RETURN_LIMIT_MV = 10


class TableError(Exception):
    pass


def figure(text, name):
    """The one value printed as name = number in a run log."""
    try:
        return runlog.figures(text, [name])[name]
    except runlog.FigureError as error:
        raise TableError(str(error)) from None


def corner_figures(text, block):
    """Settle of every branch in every case, each case's return, and the row's figure, for one corner."""
    cases = [case.name for case in block.cases]
    branches = [name for name, _, _ in block.branches]
    return {
        "settle_us": figure(text, "settle_us"),
        "branch_us": {(case, branch): figure(text, f"{case}_{branch}_settle_us")
                      for case in cases for branch in branches},
        "return_mv": {case: figure(text, f"{case}_return_mv") for case in cases},
    }


def slowest(figures, block):
    """Per branch, its slowest time over the quiet cases, and the case that gave it."""
    quiet = [case.name for case in block.cases if case.quiet]
    result = {}
    for branch, _, _ in block.branches:
        time, case = max((figures["branch_us"][case, branch], case) for case in quiet)
        result[branch] = (time, case)
    return result


def worst_corners(by_corner, block, count):
    """The count corners whose slowest branch in a quiet case is slowest, slowest first."""
    times = {corner: max(time for time, _ in slowest(figures, block).values())
             for corner, figures in by_corner.items()}
    return sorted(times, key=lambda corner: (-times[corner], corner))[:count]


def read_run(folder, block):
    """Figures of every corner under a bench folder of a signoff run (FOLDER/CORNER/run.log)."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise TableError(f"no run.log under {folder}")
    return {log.parent.name: corner_figures(log.read_text(), block) for log in logs}


def corner_table(by_corner, block):
    rows = []
    for corner, figures in by_corner.items():
        branches = slowest(figures, block)
        branch = max(branches, key=lambda name: branches[name])
        time, case = branches[branch]
        returned = [name for name, value in figures["return_mv"].items() if value <= RETURN_LIMIT_MV]
        missing = [name for name in figures["return_mv"] if name not in returned]
        rows.append([corner, f"{time:.3f}", f"{branch} ({case})", f"{figures['settle_us']:g}",
                     "all" if not missing else "all but " + ", ".join(missing)])
    return runlog.rst_table(["corner", "slowest (us)", "branch (case)", "settle_us", "cases that return"], rows)


def branch_table(by_corner, block, count):
    corners = worst_corners(by_corner, block, count)
    rows = []
    for branch, _, _ in block.branches:
        rows.append([branch] + [f"{slowest(by_corner[corner], block)[branch][0]:.3f}" for corner in corners])
    return runlog.rst_table(["branch"] + corners, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the enable bench's folder of a signoff run, holding CORNER/run.log")
    parser.add_argument("--block", choices=sorted(enable_bench.BLOCKS), default="gyrator")
    parser.add_argument("--corners", type=int, default=3, help="how many of the slowest corners the branch table shows")
    arguments = parser.parse_args()
    block = enable_bench.BLOCKS[arguments.block]
    try:
        by_corner = read_run(arguments.folder, block)
    except TableError as error:
        print(f"settle_table: {error}", file=sys.stderr)
        return 1
    print(corner_table(by_corner, block))
    print()
    print(branch_table(by_corner, block, arguments.corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
