"""Wiring capacitance of named nets in an extracted netlist."""

import argparse
import re
import sys


class WiringError(Exception):
    pass


CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number: the scale letter is case-blind, and a lone F is femto."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)(f?)", text, re.IGNORECASE)
    if not match:
        raise WiringError("unparsed capacitance '%s'" % text)
    try:
        number = float(match.group(1))
    except ValueError:
        raise WiringError("unparsed capacitance '%s'" % text)
    return number * SUFFIXES[match.group(2).lower()]


def base(node):
    """Net of a node: Magic names the pieces of NET as NET__*."""
    return node.split("__")[0].lower()


def wiring(path):
    """Capacitance of every net to everything else, in fF."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WiringError("cannot read %s (%s)" % (path, error))
    totals = {}
    seen = False
    for number, line in enumerate(lines, 1):
        if not line.strip() or line[0] not in "Cc":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError("%s:%d: unparsed capacitor '%s'" % (path, number, line))
        first, second, text = match.groups()
        farads = value(text)
        seen = True
        nets = {base(first), base(second)}
        if len(nets) == 1:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    if not seen:
        raise WiringError("%s holds no wiring capacitor" % path)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", help="NET or NET=LIMIT_FF")
    args = parser.parse_args(argv)
    try:
        totals = wiring(args.netlist)
    except WiringError as error:
        print("wiring: %s" % error, file=sys.stderr)
        return 2
    status = 0
    for item in args.nets:
        net, sign, limit = item.partition("=")
        net = net.lower()
        if sign:
            try:
                limit = float(limit)
            except ValueError:
                print("wiring: bad limit in '%s'" % item, file=sys.stderr)
                return 2
        if net not in totals:
            print("wiring: no net %s in %s" % (net, args.netlist), file=sys.stderr)
            status = 2
            continue
        figure = totals[net]
        verdict = ""
        if sign:
            verdict = "met" if figure <= limit else "missed"
            if verdict == "missed":
                status = max(status, 1)
        print("%s %.2f fF %s" % (net, figure, verdict))
    return status


if __name__ == "__main__":
    sys.exit(main())
