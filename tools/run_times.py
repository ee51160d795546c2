"""Time of each ngspice run in a signoff run folder, from its files' times."""

import argparse
import os
import sys


class TimesError(Exception):
    pass


def run_time(folder):
    """Seconds from the deck's writing to the log's last line."""
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    for path in (deck, log):
        if not os.path.isfile(path):
            raise TimesError("%s is missing" % path)
    seconds = os.path.getmtime(log) - os.path.getmtime(deck)
    if seconds < 0:
        raise TimesError("%s is older than its deck" % log)
    return seconds


def bench_times(spec):
    """Bench -> corner -> seconds, for every run folder under SPEC/BENCH/."""
    if not os.path.isdir(spec):
        raise TimesError("%s is not a folder" % spec)
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for corner in sorted(os.listdir(path)):
            folder = os.path.join(path, corner)
            if os.path.isdir(folder):
                times.setdefault(bench, {})[corner] = run_time(folder)
    if not times:
        raise TimesError("%s holds no run folder" % spec)
    return times


def summary(times):
    """One line a bench: runs, least and greatest with their runs, and the sum."""
    lines = []
    for bench, corners in sorted(times.items()):
        least = min(corners, key=lambda corner: (corners[corner], corner))
        most = max(corners, key=lambda corner: (corners[corner], corner))
        lines.append("%s: %d runs, %.0f s (%s) to %.0f s (%s), %.1f min in all" % (
            bench, len(corners), corners[least], least, corners[most], most,
            sum(corners.values()) / 60.0))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff run's spec folder, such as build/signoff/NAME/spec")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec)
    except TimesError as error:
        print("run_times: %s" % error, file=sys.stderr)
        return 2
    for line in summary(times):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
