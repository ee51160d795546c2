"""Natural frequencies of the MICCII- inductor for every bench termination."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import scipy.linalg
import sympy as sp

sys.path.insert(0, str(Path(__file__).resolve().parent))

import derive  # noqa: E402

# Scales for a well-conditioned eigenproblem
TIME_SCALE = 1e8
CURRENT_SCALE = 1e-5

# Bench terminations at X: lists of (R, C) branches from the pin to the
# reference, R = 0 for a capacitor alone and C = None for a resistor alone.
TERMINATIONS = {
    "open": [],
    "10pF": [(0.0, 10e-12)],
    "1nF": [(0.0, 1e-9)],
    "resonator": [(40e3, None), (0.0, 12.5e-12)],
    "ladder": [(16e3, 6.25e-12), (16e3, 6.25e-12)],
}

LAG_PLACES = ("copy", "buffer", "z", "y")
LAG_FREQUENCIES = (5e6, 10e6, 20e6, 50e6, 100e6, 200e6, 500e6, 1e9)
ALPHAS = (0.9, 1.0, 1.1, 1.2, 1.3)
CORNERS = ("tt", "ss_hot_rcmax", "ss_cold_rcmin")


def design(corner, alpha=1.1, beta=1.0, budget=True):
    """Parameters of the block at a corner, with the plan's budget or with no lags."""
    conductance, capacitance, pin = derive.passives(corner)
    b = derive.BUDGET
    parameters = {
        "alpha": alpha, "beta": beta, "g": conductance, "c": capacitance,
        "rx": b["rx"], "rs": pin, "gz": b["gz"],
        "cx": 0.0, "cy": 0.0, "cz": 0.0, "falpha": None, "fbeta": None,
    }
    if budget:
        parameters.update(cx=b["cx"], cy=b["cy"], cz=b["cz"], falpha=b["alpha_bandwidth"],
                          fbeta=derive.beta_bandwidth(corner))
    return parameters


def with_lag(parameters, place, frequency):
    """One lag of the given frequency in the copy, the buffer, or at Z or Y."""
    changed = dict(parameters)
    if place == "copy":
        changed["falpha"] = frequency
    elif place == "buffer":
        changed["fbeta"] = frequency
    elif place == "z":
        changed["cz"] = parameters["g"] / (2 * math.pi * frequency)
    elif place == "y":
        changed["cy"] = 2 * parameters["g"] / (2 * math.pi * frequency)
    else:
        raise ValueError(f"unknown lag place {place!r}")
    return changed


def matrices(parameters, branches, loop_broken=False):
    """A and B of (A + sB) v = 0 for the block at the pin with its termination.

    Unknowns: Vpin, Vx, Vy, Vz, Ix, Ipin, Vb (beta's lag), Ia (alpha's lag)
    and one current per termination branch. With loop_broken, the copy's
    current is taken out of Z and a unit current is injected there instead.
    """
    p = parameters
    size = 8 + len(branches)
    a = np.zeros((size, size))
    b = np.zeros((size, size))
    vpin, vx, vy, vz, ix, ipin, vb, ia = range(8)
    i = CURRENT_SCALE

    a[0, vpin], a[0, vx], a[0, ipin] = 1, -1, -p["rs"] * i
    a[1, ipin], a[1, vx], a[1, vz], a[1, ix] = i, -p["g"], p["g"], -i
    b[1, vx] = -p["cx"]
    a[2, vx], a[2, vb], a[2, ix] = 1, -1, -p["rx"] * i
    a[3, vb], a[3, vy] = 1, p["beta"]
    if p["fbeta"]:
        b[3, vb] = 1 / (2 * math.pi * p["fbeta"])
    a[4, ia], a[4, ix] = 1, -1
    if p["falpha"]:
        b[4, ia] = 1 / (2 * math.pi * p["falpha"])
    a[5, vy] = 2 * p["g"]
    b[5, vy], b[5, vz] = p["cy"] + p["c"], -p["c"]
    a[6, vz], a[6, vx] = p["g"] + p["gz"], -p["g"]
    b[6, vz], b[6, vy] = p["c"] + p["cz"], -p["c"]
    if not loop_broken:
        a[6, ia] = -2 * p["alpha"] * i
    a[7, ipin] = i
    for k, (resistance, capacitance) in enumerate(branches):
        row = 8 + k
        a[7, row] = i
        if capacitance is None:
            a[row, row], a[row, vpin] = resistance * i, -1
        else:
            a[row, row] = i
            b[row, row] = capacitance * resistance * i
            b[row, vpin] = -capacitance
    return a, b


def natural_frequencies(parameters, branches):
    """Finite roots of det(A + sB) = 0, in rad/s."""
    a, b = matrices(parameters, branches)
    b = b * TIME_SCALE
    scale = np.maximum(np.abs(a).max(axis=1), np.abs(b).max(axis=1))
    if np.any(scale == 0):
        raise RuntimeError("an equation of the block is empty")
    values = scipy.linalg.eigvals(a / scale[:, None], -b / scale[:, None])
    finite = values[np.isfinite(values) & (np.abs(values) < 1e6)]
    return finite * TIME_SCALE


def impedance(parameters, branches, frequency):
    """Impedance at the pin with its termination, for a unit current into the pin."""
    a, b = matrices(parameters, branches)
    s = 2j * math.pi * frequency
    drive = np.zeros(len(a), dtype=complex)
    drive[7] = 1
    return np.linalg.solve(a + s * b, drive)[0]


def loop_gain(parameters, frequency):
    """Current returned by the copy into Z over a current injected there, X open."""
    a, b = matrices(parameters, [], loop_broken=True)
    s = 2j * math.pi * frequency
    drive = np.zeros(len(a), dtype=complex)
    drive[6] = CURRENT_SCALE
    solution = np.linalg.solve(a + s * b, drive)
    return 2 * parameters["alpha"] * solution[7]


def loop_gain_symbolic():
    """T(s) of the ideal conveyor with X open, from sympy."""
    s, alpha, beta, g, c = derive.s, derive.alpha, derive.beta, derive.G, derive.C
    vx, vy, vz, ix, injected = sp.symbols("V_x V_y V_z I_x I_inj")
    equations = [
        sp.Eq(vx, -beta * vy),
        sp.Eq(2 * g * vy, (vz - vy) * s * c),
        sp.Eq((vz - vx) * g + (vz - vy) * s * c, injected),
        sp.Eq((vz - vx) * g, ix),
    ]
    solution = sp.solve(equations, [vx, vy, vz, ix], dict=True)[0]
    return sp.cancel(2 * alpha * solution[ix] / injected)


def largest(roots):
    """The root of largest real part."""
    if len(roots) == 0:
        raise RuntimeError("no natural frequency found")
    return max(roots, key=lambda root: (root.real, abs(root.imag)))


def corner(name):
    for entry in derive.read_corners(derive.ROOT / "signoff" / "inductor.limits.toml"):
        if entry["name"] == name:
            return entry
    raise ValueError(f"no corner {name!r} in the limits")


def growth(root):
    """Real part in 1/us, the e-folding rate of a kick."""
    return root.real * 1e-6


def budget_table():
    """Largest root of the design at its budget, per corner and termination."""
    lines = []
    header = ["corner", "termination", "largest root (1/us)", "its frequency (MHz)", "roots in the RHP"]
    rows = []
    for name in CORNERS:
        entry = corner(name)
        for termination, branches in TERMINATIONS.items():
            roots = natural_frequencies(design(entry), branches)
            top = largest(roots)
            rows.append([name, termination, f"{growth(top):+.2f}", f"{abs(top.imag) / (2 * math.pi) * 1e-6:.2f}",
                         str(sum(1 for root in roots if root.real > 0))])
    return rst_table(header, rows)


def sweep_table(place, corner_name="tt", termination="open"):
    """Largest real part over alpha and one lag's frequency, other lags absent."""
    entry = corner(corner_name)
    header = ["alpha"] + [f"{f * 1e-6:g} MHz" for f in LAG_FREQUENCIES]
    rows = []
    for alpha in ALPHAS:
        line = [f"{alpha:.2f}"]
        for frequency in LAG_FREQUENCIES:
            parameters = with_lag(design(entry, alpha, budget=False), place, frequency)
            line.append(f"{growth(largest(natural_frequencies(parameters, TERMINATIONS[termination]))):+.2f}")
        rows.append(line)
    return rst_table(header, rows)


def summary_table():
    """Over every alpha and single lag: how many points are unstable."""
    header = ["corner", "termination", "lag", "unstable points", "largest root (1/us)", "smallest (1/us)"]
    rows = []
    for name in CORNERS:
        entry = corner(name)
        for termination, branches in TERMINATIONS.items():
            for place in LAG_PLACES:
                tops = []
                for alpha in ALPHAS:
                    for frequency in LAG_FREQUENCIES:
                        parameters = with_lag(design(entry, alpha, budget=False), place, frequency)
                        tops.append(growth(largest(natural_frequencies(parameters, branches))))
                rows.append([name, termination, place, f"{sum(1 for t in tops if t > 0)} of {len(tops)}",
                             f"{max(tops):+.2f}", f"{min(tops):+.2f}"])
    return rst_table(header, rows)


def rst_table(header, rows):
    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    def text(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([border, text(header), border] + [text(line) for line in rows] + [border])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["budget", "sweep", "summary"])
    parser.add_argument("--lag", choices=LAG_PLACES, default="copy")
    arguments = parser.parse_args(argv[1:])
    if arguments.table == "budget":
        print(budget_table())
    elif arguments.table == "sweep":
        print(sweep_table(arguments.lag))
    else:
        print(summary_table())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, RuntimeError, np.linalg.LinAlgError) as error:
        print(f"stability.py: {error}", file=sys.stderr)
        sys.exit(1)
