"""Stable cores for the 0.8 mH grounded inductor, at every bench termination."""

import argparse
import functools
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import scipy.linalg

sys.path.insert(0, str(Path(__file__).resolve().parent))

import derive  # noqa: E402
import stability  # noqa: E402

CORES = ("gyrator", "gic", "miccii_inverted")
CORNERS = stability.CORNERS
LIMITS = derive.ROOT / "signoff" / "inductor.limits.toml"
FREQUENCY = 1e6
TIME_SCALE = stability.TIME_SCALE

# Every amplifier; its gain-bandwidth is derive.beta_bandwidth(corner)
AMPLIFIER = {"dc_gain": 1e3, "second_pole": 150e6, "output_resistance": 5e3, "input_capacitance": 0.1e-12}

# The copy into N is cascoded. A conductance at N appears in series with L
# as Gn/G^2, 400 Ohm per uS, so the budget's 3 uS alone would hold QL below 5.
N_CONDUCTANCE = 0.1e-6

MICCII_ALPHA = -1.1

# Inputs (non-inverting, inverting) of the Antoniou converter's A1 and A2
GIC_INPUTS = (("n5", "n3"), ("x", "n3"))

# Supply estimate
SUPPLY = {
    "gm_over_id": 15.0,
    "compensation": 0.5e-12,
    "bandwidth": 50e6,
    "swing": 0.3,
    "bias": 10e-6,
}

# Loss search
LOSS_STEPS = 40
LOSS_RATIO_HIGH = 2.0


# Network stamps

class Network:
    """Unknowns and entries of (A + sB) v = 0, one equation per unknown.

    A node's equation sums the currents leaving it. None is the reference.
    """

    def __init__(self):
        self.index = {}
        self.nodes = []
        self.entries = []
        self.probes = {}
        self.aliases = {}

    def unknown(self, name, node=False):
        name = self.aliases.get(name, name)
        if name not in self.index:
            self.index[name] = len(self.index)
            if node:
                self.nodes.append(name)
        return self.index[name]

    def add(self, row, column, a=0.0, b=0.0):
        if row is None or column is None:
            return
        self.entries.append((self.find(row), self.find(column), a, b))

    def find(self, name):
        name = self.aliases.get(name, name)
        if name not in self.index:
            raise KeyError(f"no unknown {name!r} in the network")
        return self.index[name]

    def node(self, *names):
        for name in names:
            self.unknown(name, node=True)

    def admittance(self, first, second, conductance=0.0, capacitance=0.0):
        for row, column, sign in ((first, first, 1), (first, second, -1),
                                  (second, second, 1), (second, first, -1)):
            self.add(row, column, sign * conductance, sign * capacitance)

    def inject(self, node, terms, gain=1.0):
        """A current into node, the sum of coefficient times unknown."""
        for column, coefficient in terms:
            self.add(node, column, -gain * coefficient)

    def matrices(self):
        size = len(self.index)
        a = np.zeros((size, size))
        b = np.zeros((size, size))
        for row, column, value_a, value_b in self.entries:
            a[row, column] += value_a
            b[row, column] += value_b
        return a, b


def amplifier(network, name, plus, minus, output, p):
    """Op-amp with two poles and an output resistance; returns its output current."""
    if p["ideal"]:
        # nullor
        current = name + ".current"
        network.unknown(current)
        network.inject(output, [(current, 1.0)])
        network.add(current, plus, 1.0)
        network.add(current, minus, -1.0)
        return [(current, 1.0)]
    first, second = name + ".first", name + ".second"
    network.unknown(first)
    network.unknown(second)
    for pin in (plus, minus):
        network.admittance(pin, None, capacitance=p["input_capacitance"])
    gain = p["dc_gain"]
    network.add(first, first, 1.0, gain / (2 * math.pi * p["bandwidth"]))
    network.add(first, plus, -gain)
    network.add(first, minus, gain)
    network.add(second, second, 1.0, 1 / (2 * math.pi * p["second_pole"]))
    network.add(second, first, -1.0)
    conductance = 1 / p["output_resistance"]
    terms = [(second, conductance), (output, -conductance)]
    network.inject(output, terms)
    return terms


def transconductor(network, name, source, output, sign, p):
    """An amplifier forces V(source) across an rppd of 1/G at E, and a copy returns its current."""
    inner = name + ".e"
    network.node(inner)
    current = amplifier(network, name, source, inner, inner, p)
    network.admittance(inner, None, p["g"], p["inner"])
    copy = name + ".copy"
    network.unknown(copy)
    tau = 1 / (2 * math.pi * p["copy_bandwidth"]) if p["copy_bandwidth"] else 0.0
    network.add(copy, copy, 1.0, tau)
    for column, coefficient in current:
        network.add(copy, column, -coefficient)
    network.inject(output, [(copy, 1.0)], sign)
    network.probes[name] = current


def port(network, p, branches):
    """Pin, pin resistor, X's own capacitance and loss, and the termination."""
    network.node("pin")
    if p["rs"]:
        network.node("x")
        network.admittance("pin", "x", 1 / p["rs"])
    else:
        network.aliases["x"] = "pin"
    network.admittance("x", None, p["loss"], p["cx"])
    for k, (resistance, capacitance) in enumerate(branches):
        if capacitance is None:
            network.admittance("pin", None, 1 / resistance)
        elif resistance == 0:
            network.admittance("pin", None, capacitance=capacitance)
        else:
            middle = f"termination{k}"
            network.node(middle)
            network.admittance("pin", middle, 1 / resistance)
            network.admittance(middle, None, capacitance=capacitance)


def gyrator_network(p, branches):
    network = Network()
    port(network, p, branches)
    network.node("n")
    network.admittance("n", None, p["n_conductance"], p["c"] + p["inner"])
    network.admittance("x", None, p["x_conductance"])
    first, second = p.get("copy_gains", (1.0, 1.0))
    transconductor(network, "gm1", "x", "n", first, p)
    transconductor(network, "gm2", "n", "x", -second, p)
    return network


def gic_network(p, branches):
    """Antoniou converter: Z1 x-n2, Z2 n2-n3, Z3 n3-n4, Z4 = C n4-n5, Z5 n5-reference."""
    network = Network()
    port(network, p, branches)
    network.node("n2", "n3", "n4", "n5")
    resistance = 1 / p["g"]
    network.admittance("x", "n2", 1 / resistance)
    network.admittance("n2", "n3", 1 / resistance)
    network.admittance("n3", "n4", 1 / resistance)
    network.admittance("n4", "n5", capacitance=p["c"])
    network.admittance("n5", None, 1 / resistance)
    for name in ("n2", "n3", "n4", "n5"):
        network.admittance(name, None, capacitance=p["inner"])
    (first_plus, first_minus), (second_plus, second_minus) = p["inputs"]
    if not {first_plus, first_minus, second_plus, second_minus} <= {"x", "n3", "n5"} \
            or first_plus == first_minus or second_plus == second_minus \
            or {first_plus, first_minus} == {second_plus, second_minus}:
        raise ValueError(f"no Antoniou input assignment {p['inputs']!r}")
    network.probes["a1"] = amplifier(network, "a1", first_plus, first_minus, "n2", p)
    network.probes["a2"] = amplifier(network, "a2", second_plus, second_minus, "n4", p)
    return network


# Models in the form of stability.matrices

def design(core, entry, ideal_amplifiers=False, parasitics=True, loss_ratio=None):
    """Parameters of one core at a corner; loss_ratio is the loss at X over G.

    The inverted conveyor has no deliberate loss and ignores loss_ratio.
    """
    if core not in CORES:
        raise ValueError(f"unknown core {core!r}, expected one of {', '.join(CORES)}")
    if core == "miccii_inverted":
        p = stability.design(entry, alpha=MICCII_ALPHA, budget=parasitics)
        if ideal_amplifiers:
            p.update(falpha=None, fbeta=None, rx=0.0, gz=0.0)
        if not parasitics:
            p.update(rs=0.0, rx=0.0, gz=0.0)
        return p
    conductance, capacitance, pin = derive.passives(entry)
    b = derive.BUDGET
    p = dict(AMPLIFIER, g=conductance, c=capacitance, ideal=ideal_amplifiers,
             bandwidth=derive.beta_bandwidth(entry), copy_bandwidth=None, inputs=GIC_INPUTS,
             rs=0.0, cx=0.0, inner=0.0, x_conductance=0.0, n_conductance=0.0)
    if parasitics:
        p.update(rs=pin, cx=b["cx"], inner=b["cz"], x_conductance=b["gz"], n_conductance=N_CONDUCTANCE)
    if parasitics and not ideal_amplifiers:
        p["copy_bandwidth"] = b["alpha_bandwidth"]
    if loss_ratio is None:
        loss_ratio = chosen_loss(core) if parasitics else 0.0
    p["loss"] = loss_ratio * conductance
    return p


def build(core, p, branches):
    """A, B, the drive row, the pin's column, node columns and current probes."""
    if core == "miccii_inverted":
        a, b = stability.matrices(p, branches)
        scale = stability.CURRENT_SCALE
        return {
            "a": a, "b": b, "drive": 7, "pin": 0,
            "nodes": {"pin": 0, "x": 1, "y": 2, "z": 3},
            "probes": {"buffer": [(4, scale)]},
            "copies": {"buffer": 2 * abs(p["alpha"])},
        }
    if core == "gyrator":
        network = gyrator_network(p, branches)
        # gm2's copy is mirrored once more to turn it round
        copies = {"gm1": 1.0, "gm2": 2.0}
    elif core == "gic":
        network = gic_network(p, branches)
        copies = {"a1": 0.0, "a2": 0.0}
    else:
        raise ValueError(f"unknown core {core!r}")
    a, b = network.matrices()
    return {
        "a": a, "b": b, "drive": network.find("pin"), "pin": network.find("pin"),
        "nodes": {name: network.find(name) for name in network.nodes if not name.startswith("termination")},
        "probes": {name: [(network.find(column), value) for column, value in terms]
                   for name, terms in network.probes.items()},
        "copies": copies,
    }


def balanced(a, b):
    """Row and column scaling, which leaves the roots and the solution's meaning unchanged."""
    rows = np.maximum(np.abs(a).max(axis=1), np.abs(b).max(axis=1))
    if np.any(rows == 0):
        raise RuntimeError("an equation of the core is empty")
    a, b = a / rows[:, None], b / rows[:, None]
    columns = np.maximum(np.abs(a).max(axis=0), np.abs(b).max(axis=0))
    if np.any(columns == 0):
        raise RuntimeError("an unknown of the core appears in no equation")
    return a / columns, b / columns, rows, columns


def natural_frequencies(core, p, branches):
    """Finite roots of det(A + sB) = 0, in rad/s."""
    model = build(core, p, branches)
    a, b, _, _ = balanced(model["a"], model["b"] * TIME_SCALE)
    values = scipy.linalg.eigvals(a, -b)
    finite = values[np.isfinite(values) & (np.abs(values) < 1e6)]
    return finite * TIME_SCALE


def responses(core, p, frequencies, branches=()):
    """Solution vectors for a unit current into the pin, one row per frequency."""
    model = build(core, p, list(branches))
    a, b, rows, columns = balanced(model["a"], model["b"])
    drive = np.zeros(len(a), dtype=complex)
    drive[model["drive"]] = 1.0
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    systems = a[None, :, :] + s[:, None, None] * b[None, :, :]
    solutions = np.linalg.solve(systems, np.broadcast_to(drive / rows, (len(s), len(a)))[..., None])[..., 0]
    return solutions / columns[None, :], model


def impedance(core, p, frequency, branches=()):
    solution, model = responses(core, p, [frequency], branches)
    return complex(solution[0, model["pin"]])


def growth(root):
    """Real part in 1/us."""
    return root.real * 1e-6


def worst_root(core, p):
    """The largest root over every termination, and that termination."""
    tops = []
    for termination, branches in stability.TERMINATIONS.items():
        tops.append((stability.largest(natural_frequencies(core, p, branches)), termination))
    return most_unstable(tops)


def most_unstable(tops):
    """Of (root, termination) pairs, the one of largest real part."""
    if not tops:
        raise RuntimeError("no termination was evaluated")
    return max(tops, key=lambda top: (top[0].real, abs(top[0].imag)))


# Figures at the pin, X open

SWEEP = np.geomspace(derive.LOW, derive.HIGH, derive.POINTS)


def figures(core, entry, p=None):
    """Lp, QL, Rp and the phase range at the pin, the largest root, and the supply estimate."""
    p = p or design(core, entry)
    solutions, model = responses(core, p, np.concatenate(([FREQUENCY], SWEEP)))
    zin = solutions[:, model["pin"]]
    z = complex(zin[0])
    phases = np.degrees(np.angle(zin[1:]))
    root, termination = worst_root(core, p)
    inductance = z.imag / (2 * math.pi * FREQUENCY)
    return {
        "lp": inductance,
        "lp_nominal": inductance / derive.NOMINAL_L,
        "lp_ideal": inductance * p["g"] ** 2 / p["c"],
        "ql": z.imag / z.real,
        "rp": 1 / (1 / z).real,
        "phase_min": float(phases.min()),
        "phase_max": float(phases.max()),
        "root": root,
        "termination": termination,
        "supply": supply(solutions[1:], model),
    }


def supply(solutions, model):
    """Supply current of a 1.2 V realisation, in A, with its parts.

    The port current is the largest for which no node swings more than
    SUPPLY["swing"] from 100 kHz to 5 MHz. Each amplifier has an input pair
    whose gm sets the gain-bandwidth on the compensation capacitance, and a
    class-A output device that carries the larger of what its gm needs and
    its peak current. Copies mirror the output device's whole current.
    """
    q = SUPPLY
    if not model["probes"]:
        raise RuntimeError("the core has no amplifier to estimate")
    nodes = list(model["nodes"].values())
    port = q["swing"] / np.abs(solutions[:, nodes]).max()
    tail = 2 * 2 * math.pi * q["bandwidth"] * q["compensation"] / q["gm_over_id"]
    floor = 1 / (AMPLIFIER["output_resistance"] * q["gm_over_id"])
    parts = {"port": port, "tails": 0.0, "outputs": 0.0, "copies": 0.0, "bias": q["bias"]}
    for name, terms in model["probes"].items():
        current = sum(solutions[:, column] * value for column, value in terms)
        stage = max(floor, port * float(np.abs(current).max()))
        parts["tails"] += tail
        parts["outputs"] += stage
        parts["copies"] += stage * model["copies"][name]
    parts["total"] = parts["tails"] + parts["outputs"] + parts["copies"] + parts["bias"]
    return parts


# Deliberate loss at X
# We put the loss in the middle of the window between the least that keeps
# every termination stable at the three corners and the greatest that keeps
# the ql and phase rows there, so that both edges have the same margin.

def bisect(function, low, high, steps=LOSS_STEPS):
    """The point between low and high where function changes sign, by a fixed count of halvings."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if (at_low > 0) == (at_high > 0):
        raise RuntimeError(f"no sign change between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def largest_growth(core, ratio):
    """Largest real part in 1/us over the three corners and every termination."""
    return max(growth(worst_root(core, design(core, stability.corner(name), loss_ratio=ratio))[0])
               for name in CORNERS)


def loss_rows_margin(core, ratio):
    """Least margin of the ql and phase rows over the three corners."""
    specs = rows()
    margins = []
    for name in CORNERS:
        f = figures(core, stability.corner(name), design(core, stability.corner(name), loss_ratio=ratio))
        margins.append(margin(specs["ql"], row_value("ql", f)))
        margins.append(margin(specs["phase"], row_value("phase", f)))
    return min(margins)


@functools.lru_cache(maxsize=None)
def loss_window(core):
    """Least loss ratio that keeps every termination stable, and greatest that keeps ql and phase."""
    if core == "miccii_inverted":
        return 0.0, math.inf
    if largest_growth(core, 0.0) < 0:
        return 0.0, bisect(lambda ratio: loss_rows_margin(core, ratio), 0.0, LOSS_RATIO_HIGH)
    lower = bisect(lambda ratio: largest_growth(core, ratio), 0.0, LOSS_RATIO_HIGH)
    upper = bisect(lambda ratio: loss_rows_margin(core, ratio), 0.0, LOSS_RATIO_HIGH)
    return lower, upper


def choose_loss(lower, upper):
    """No loss if the core is stable without it, else the middle of the window."""
    if lower == 0:
        return 0.0
    if not upper > lower:
        raise ValueError(f"no loss keeps every termination stable and the rows: "
                         f"stable above {lower:.4g} G, rows below {upper:.4g} G")
    return (lower + upper) / 2


def chosen_loss(core):
    return choose_loss(*loss_window(core))


# Rows

ROW_NAMES = ("ql", "rp", "phase", "passive", "idd_on", "lp_nominal")

# The rp row asks for a positive Rp, so an Rp of exactly 0 fails it.
STRICT = ("rp",)


@functools.lru_cache(maxsize=None)
def rows(path=LIMITS):
    with open(path, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    missing = [name for name in ROW_NAMES if name not in specs]
    if missing:
        raise ValueError(f"{path} has no row {', '.join(missing)}")
    return specs


def margin(spec, value):
    """Distance inside the row's limits in its unit, negative outside; at a limit the row holds."""
    if not math.isfinite(value):
        raise ValueError(f"row {spec['name']}: value {value!r} is not finite")
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise ValueError(f"row {spec['name']} has no limit")
    return min(distances)


def holds(row, distance):
    """Whether a margin meets its row: at the limit it does, except for a strict row."""
    return distance > 0 if row in STRICT else distance >= 0


def stable(value):
    """Every root strictly in the left half-plane; a root on the axis fails."""
    return value < 0


def row_value(name, f):
    values = {
        "ql": f["ql"],
        "rp": f["rp"] * 1e-3,
        "phase": f["phase_min"],
        "passive": f["phase_max"],
        "idd_on": f["supply"]["total"] * 1e6,
        "lp_nominal": f["lp_nominal"],
    }
    return values[name]


def least(pairs):
    """Of (margin, label, value) triples, the one of least margin."""
    if not pairs:
        raise RuntimeError("no corner was evaluated")
    return min(pairs, key=lambda pair: pair[0])


def judge(core):
    """Per row: least margin over the corners, with its corner and value, and whether it holds."""
    specs = rows()
    by_corner = {name: figures(core, stability.corner(name)) for name in CORNERS}
    verdicts = []
    for row in ROW_NAMES:
        pairs = [(margin(specs[row], row_value(row, f)), name, row_value(row, f)) for name, f in by_corner.items()]
        worst, name, value = least(pairs)
        verdicts.append({"row": row, "limit": limit_text(specs[row]), "value": value, "corner": name,
                         "margin": worst, "met": holds(row, worst)})
    pairs = [(-growth(f["root"]), name, growth(f["root"])) for name, f in by_corner.items()]
    worst, name, value = least(pairs)
    verdicts.append({"row": "stable", "limit": "< 0 1/us", "value": value, "corner": name,
                     "margin": worst, "met": stable(value)})
    return verdicts


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        sign = ">" if spec["name"] in STRICT else ">="
        return f"{sign} {spec['min']:g}{unit}"
    return f"<= {spec['max']:g}{unit}"


# Tables

def megahertz(root):
    return abs(root.imag) / (2 * math.pi) * 1e-6


def figures_table():
    header = ["core", "corner", "largest root (1/us)", "at", "Lp (mH)", "Lp/nominal", "Lp/(C/G^2)",
              "QL", "Rp (kOhm)", "phase min (deg)", "phase max (deg)", "supply (uA)"]
    lines = []
    for core in CORES:
        for name in CORNERS:
            f = figures(core, stability.corner(name))
            lines.append([core, name, f"{growth(f['root']):+.3f}", f["termination"], f"{f['lp'] * 1e3:.3f}",
                          f"{f['lp_nominal']:.2f}", f"{f['lp_ideal']:.3f}", f"{f['ql']:.2f}",
                          f"{f['rp'] * 1e-3:.1f}", f"{f['phase_min']:.1f}", f"{f['phase_max']:.1f}",
                          f"{f['supply']['total'] * 1e6:.0f}"])
    return stability.rst_table(header, lines)


def rows_table():
    header = ["core", "row", "limit", "worst value", "at", "margin", "holds"]
    lines = []
    for core in CORES:
        for verdict in judge(core):
            lines.append([core, verdict["row"], verdict["limit"], f"{verdict['value']:.3g}", verdict["corner"],
                          f"{verdict['margin']:+.3g}", "yes" if verdict["met"] else "no"])
    return stability.rst_table(header, lines)


def loss_table():
    header = ["core", "stable above (G)", "rows hold below (G)", "chosen (G)", "loss resistor at tt (kOhm)"]
    lines = []
    for core in ("gyrator", "gic"):
        lower, upper = loss_window(core)
        ratio = choose_loss(lower, upper)
        resistor = f"{1e-3 / (ratio * derive.passives(stability.corner('tt'))[0]):.0f}" if ratio else "none"
        lines.append([core, f"{lower:.4f}", f"{upper:.4f}", f"{ratio:.4f}", resistor])
    return stability.rst_table(header, lines)


def input_assignments():
    """Every way of giving A1 and A2 two different pairs of X, n3 and n5, with either polarity."""
    pairs = (("x", "n3"), ("n3", "n5"), ("x", "n5"))
    result = []
    for first in pairs:
        for second in pairs:
            if first == second:
                continue
            for a1 in (first, first[::-1]):
                for a2 in (second, second[::-1]):
                    result.append((a1, a2))
    return result


def inputs_table(corner_name="tt"):
    """The Antoniou converter at a corner with no deliberate loss, for every input assignment."""
    entry = stability.corner(corner_name)
    header = ["A1 (+, -)", "A2 (+, -)", "Lp (mH)", "QL", "root, X open (1/us)", "largest root (1/us)", "at"]
    lines = []
    for assignment in input_assignments():
        p = design("gic", entry, loss_ratio=0.0)
        p["inputs"] = assignment
        z = impedance("gic", p, FREQUENCY)
        open_root = stability.largest(natural_frequencies("gic", p, []))
        top, termination = worst_root("gic", p)
        lines.append([", ".join(assignment[0]), ", ".join(assignment[1]), f"{z.imag / (2 * math.pi * FREQUENCY) * 1e3:.3f}",
                      f"{z.imag / z.real:.1f}", f"{growth(open_root):+.2f}", f"{growth(top):+.2f}", termination])
    return stability.rst_table(header, lines)


def supply_table(corner_name="tt"):
    entry = stability.corner(corner_name)
    header = ["core", "port current (uA peak)", "input pairs (uA)", "output devices (uA)", "copies (uA)",
              "bias (uA)", "total (uA)"]
    lines = []
    for core in CORES:
        parts = figures(core, entry)["supply"]
        lines.append([core, f"{parts['port'] * 1e6:.1f}", f"{parts['tails'] * 1e6:.1f}", f"{parts['outputs'] * 1e6:.1f}",
                      f"{parts['copies'] * 1e6:.1f}", f"{parts['bias'] * 1e6:.1f}", f"{parts['total'] * 1e6:.1f}"])
    return stability.rst_table(header, lines)


def roots_table(cores=CORES):
    header = ["core", "corner", "termination", "largest root (1/us)", "its frequency (MHz)", "roots in the RHP"]
    lines = []
    for core in cores:
        for name in CORNERS:
            p = design(core, stability.corner(name))
            for termination, branches in stability.TERMINATIONS.items():
                roots = natural_frequencies(core, p, branches)
                top = stability.largest(roots)
                lines.append([core, name, termination, f"{growth(top):+.3f}", f"{megahertz(top):.1f}",
                              str(sum(1 for root in roots if root.real > 0))])
    return stability.rst_table(header, lines)


TABLES = ("figures", "rows", "loss", "inputs", "supply", "roots")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default="figures", choices=TABLES)
    parser.add_argument("--core", choices=CORES, help="roots of one core only")
    arguments = parser.parse_args(argv[1:])
    if arguments.table == "figures":
        print(figures_table())
    elif arguments.table == "rows":
        print(rows_table())
    elif arguments.table == "loss":
        print(loss_table())
    elif arguments.table == "inputs":
        print(inputs_table())
    elif arguments.table == "supply":
        print(supply_table())
    else:
        print(roots_table((arguments.core,) if arguments.core else CORES))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError, RuntimeError, np.linalg.LinAlgError, tomllib.TOMLDecodeError) as error:
        print(f"cores.py: {error}", file=sys.stderr)
        sys.exit(1)
