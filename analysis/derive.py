"""Hand analysis of the MICCII- grounded inductor, with its budget at every corner."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import sympy as sp

ROOT = Path(__file__).resolve().parents[1]

s = sp.Symbol("s")
omega = sp.Symbol("omega", positive=True)
alpha = sp.Symbol("alpha", real=True)
beta, G, C = sp.symbols("beta G C", positive=True)
Rx, Rs, Gz, Cx, Cy, Cz = sp.symbols("R_x R_s G_z C_x C_y C_z", nonnegative=True)
omega_alpha, omega_beta = sp.symbols("omega_alpha omega_beta", positive=True)
y1, y2, y3 = sp.symbols("y1 y2 y3")


# Terminal equations

def input_admittance(first, second, third, current_gain=alpha, voltage_gain=beta,
                     x_resistance=0, x_capacitance=0, y_capacitance=0,
                     z_conductance=0, z_capacitance=0):
    """Yin at X driven by a voltage source, every current into its terminal.

    The conveyor obeys Vx = -beta Vy + Rx Ix, Iy = sCy Vy and
    Iz = -2 alpha Ix + (Gz + sCz) Vz, with y1 from X to Z, y2 from Y to
    the reference and y3 from Z to Y. Cx hangs from X to the reference.
    """
    vin, vy, vz, ix = sp.symbols("V_in V_y V_z I_x")
    iz = -2 * current_gain * ix + (z_conductance + s * z_capacitance) * vz
    equations = [
        sp.Eq(vin, -voltage_gain * vy + x_resistance * ix),
        sp.Eq(second * vy + s * y_capacitance * vy, (vz - vy) * third),
        sp.Eq((vz - vin) * first + (vz - vy) * third + iz, 0),
    ]
    solution = sp.solve(equations, [vy, vz, ix], dict=True)
    if len(solution) != 1:
        raise RuntimeError("the terminal equations have no single solution")
    solution = solution[0]
    iin = (vin - solution[vz]) * first + solution[ix] + s * x_capacitance * vin
    return sp.cancel(sp.together(iin / vin))


def ideal_admittance():
    """Equation 3 of the paper: alpha = beta = 1, general y1, y2 and y3."""
    return input_admittance(y1, y2, y3, 1, 1)


def nonideal_impedance():
    """Equation 6: y1 = G, y2 = 2G, y3 = sC."""
    return sp.cancel(1 / input_admittance(G, 2 * G, s * C))


def parallel_elements(admittance):
    """Lp and Rp of an admittance A/s + B."""
    inverse_inductance = sp.limit(s * admittance, s, 0)
    conductance = sp.cancel(admittance - inverse_inductance / s)
    if conductance.has(s):
        raise RuntimeError("the admittance is not of the form A/s + B")
    return sp.cancel(1 / inverse_inductance), sp.cancel(1 / conductance)


def nonideal_elements():
    """Equations 8 and 9: Lp, Rp and QL = Rp/(omega Lp)."""
    inductance, resistance = parallel_elements(sp.cancel(1 / nonideal_impedance()))
    return inductance, resistance, sp.cancel(resistance / (omega * inductance))


# Extended model

def extended_admittance(with_poles=True):
    """Yin at the internal X node with Rx, Gz, Cx, Cy, Cz and one pole each in alpha and beta."""
    current_gain = alpha / (1 + s / omega_alpha) if with_poles else alpha
    voltage_gain = beta / (1 + s / omega_beta) if with_poles else beta
    return input_admittance(G, 2 * G, s * C, current_gain, voltage_gain,
                            Rx, Cx, Cy, Gz, Cz)


def extended_impedance():
    """Zin at the pin, with the series pin resistor Rs."""
    return Rs + 1 / extended_admittance()


def extended_inductance():
    """Lp from the 1/s term of Yin, with Rx = 0."""
    return sp.cancel(1 / sp.limit(s * extended_admittance().subs(Rx, 0), s, 0))


def extended_dc_impedance():
    """Zin(0) at the internal X node."""
    return sp.cancel(sp.limit(1 / extended_admittance(), s, 0))


# Kit values (libs.tech/ngspice/models of ihp-sg13g2)

RPPD = {
    "sheet": {"tt": 260.0, "bcs": 234.0, "wcs": 286.0},
    "tc1": 170e-6, "tc2": 0.4e-6,
    "width_offset_um": 0.012,
    "end_ohm_um": 35.0, "end_tc1": -950e-6,
}
CMIM = {
    "area": {"tt": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15},
    "perimeter": 40e-18, "tc1": 3.6e-6, "tc2": 2e-9,
}
NOMINAL_TEMP = 27.0

# Drawn passives
UNIT_OHM = 10e3
UNIT_WIDTH_UM = 1.0
CAP_UNITS = 16
CAP_TOTAL = 2e-12
PIN_OHM = 100.0


def rppd_unit_length():
    """Body length that gives UNIT_OHM at tt and 27 C."""
    ends = 2 * RPPD["end_ohm_um"] / UNIT_WIDTH_UM
    return (UNIT_OHM - ends) * (UNIT_WIDTH_UM + RPPD["width_offset_um"]) / RPPD["sheet"]["tt"]


def rppd_resistance(width_um, length_um, corner="tt", temp=NOMINAL_TEMP):
    """The kit's rppd with b = 0: body with its tempco, and two ends."""
    rise = temp - NOMINAL_TEMP
    body = RPPD["sheet"][corner] * length_um / (width_um + RPPD["width_offset_um"])
    body *= 1 + RPPD["tc1"] * rise + RPPD["tc2"] * rise ** 2
    ends = 2 * RPPD["end_ohm_um"] / width_um * (1 + RPPD["end_tc1"] * rise)
    return body + ends


def cmim_unit_side():
    """Side of a square unit that gives CAP_TOTAL / CAP_UNITS at tt."""
    unit = CAP_TOTAL / CAP_UNITS
    area, edge = CMIM["area"]["tt"], 4 * CMIM["perimeter"]
    return (-edge + math.sqrt(edge ** 2 + 4 * area * unit)) / (2 * area)


def cmim_capacitance(side_um, units, corner="tt", temp=NOMINAL_TEMP):
    rise = temp - NOMINAL_TEMP
    unit = CMIM["area"][corner] * side_um ** 2 + CMIM["perimeter"] * 4 * side_um
    return units * unit * (1 + CMIM["tc1"] * rise + CMIM["tc2"] * rise ** 2)


def passives(corner):
    """G, C and the pin resistor at one locked corner."""
    res, cap, temp = corner.get("res", "tt"), corner.get("cap", "tt"), corner["temp"]
    if res not in RPPD["sheet"] or cap not in CMIM["area"]:
        raise ValueError(f"corner {corner['name']}: unknown res or cap value")
    unit = rppd_resistance(UNIT_WIDTH_UM, rppd_unit_length(), res, temp)
    capacitance = cmim_capacitance(cmim_unit_side(), CAP_UNITS, cap, temp)
    return 1 / (2 * unit), capacitance, PIN_OHM * unit / UNIT_OHM


# Budget of the plan

BUDGET = {
    "alpha": (1.07, 1.10, 1.13),
    "beta": (0.97, 1.00),
    "alpha_bandwidth": 100e6,
    "beta_bandwidth": 50e6,
    "beta_bandwidth_ss_hot": 45e6,
    "gz": 3e-6,
    "rx": 50.0,
    "cx": 0.2e-12,
    "cy": 0.1e-12,
    "cz": 0.1e-12,
}
NOMINAL_L = 0.8e-3
LOW, HIGH, POINTS = 100e3, 5e6, 241


def beta_bandwidth(corner):
    if corner["process"] == "ss" and corner["temp"] > NOMINAL_TEMP:
        return BUDGET["beta_bandwidth_ss_hot"]
    return BUDGET["beta_bandwidth"]


def impedance_function():
    symbols = (s, alpha, beta, G, C, Rx, Rs, Gz, Cx, Cy, Cz, omega_alpha, omega_beta)
    return sp.lambdify(symbols, extended_impedance(), modules=[{}])


def corner_figures(corner, zin=None):
    """Worst figures over the alpha and beta budget edges at one corner."""
    zin = zin or impedance_function()
    conductance, capacitance, pin = passives(corner)
    frequencies = [LOW * (HIGH / LOW) ** (k / (POINTS - 1)) for k in range(POINTS)]
    rows = []
    for a in BUDGET["alpha"]:
        for b in BUDGET["beta"]:
            def at(frequency):
                return complex(zin(2j * math.pi * frequency, a, b, conductance, capacitance,
                                   BUDGET["rx"], pin, BUDGET["gz"], BUDGET["cx"], BUDGET["cy"],
                                   BUDGET["cz"], 2 * math.pi * BUDGET["alpha_bandwidth"],
                                   2 * math.pi * beta_bandwidth(corner)))
            z = at(1e6)
            inductance = z.imag / (2 * math.pi * 1e6)
            model = capacitance * a * b / (conductance ** 2 * (2 * a - 1))
            phases = [math.degrees(math.atan2(at(f).imag, at(f).real)) for f in frequencies]
            rows.append({
                "lp": inductance,
                "lp_over_model": inductance / model,
                "rp": 1 / (1 / z).real,
                "ql": z.imag / z.real,
                "phase_min": min(phases),
                "phase_max": max(phases),
            })
    return dict(aggregate(rows), c_over_g2=capacitance / conductance ** 2)


def aggregate(rows):
    """Ranges of Lp, the least Rp, QL and phase, and the greatest phase."""
    if not rows:
        raise ValueError("no budget edge was evaluated")
    return {
        "lp": (min(r["lp"] for r in rows), max(r["lp"] for r in rows)),
        "lp_over_model": (min(r["lp_over_model"] for r in rows), max(r["lp_over_model"] for r in rows)),
        "rp": min(r["rp"] for r in rows),
        "ql": min(r["ql"] for r in rows),
        "phase_min": min(r["phase_min"] for r in rows),
        "phase_max": max(r["phase_max"] for r in rows),
    }


def read_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise ValueError(f"{path} lists no corner")
    return corners


def budget_table(corners):
    """The budget at every corner, as a reStructuredText simple table."""
    zin = impedance_function()
    header = ["corner", "C/G^2 (mH)", "Lp (mH)", "Lp/nominal", "Lp/model",
              "Rp (kOhm)", "QL", "phase min (deg)", "phase max (deg)"]
    rows = []
    for corner in corners:
        f = corner_figures(corner, zin)
        rows.append([
            corner["name"],
            f"{f['c_over_g2'] * 1e3:.3f}",
            f"{f['lp'][0] * 1e3:.3f} to {f['lp'][1] * 1e3:.3f}",
            f"{f['lp'][0] / NOMINAL_L:.2f} to {f['lp'][1] / NOMINAL_L:.2f}",
            f"{f['lp_over_model'][0]:.3f} to {f['lp_over_model'][1]:.3f}",
            f"{f['rp'] * 1e-3:.1f}",
            f"{f['ql']:.1f}",
            f"{f['phase_min']:.1f}",
            f"{f['phase_max']:.1f}",
        ])
    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), border]
    for line in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    lines.append(border)
    return "\n".join(lines)


def print_derivation():
    inductance, resistance, quality = nonideal_elements()
    print("Yin, ideal (equation 3) =", ideal_admittance())
    print("Zin (equation 6) =", nonideal_impedance())
    print("Lp (equation 8) =", inductance)
    print("Rp (equation 8) =", resistance)
    print("QL (equation 9) =", quality)
    print("Zin(0), extended =", extended_dc_impedance())
    print("Lp, extended =", extended_inductance())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--budget", action="store_true", help="print the budget table only")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "inductor.limits.toml"))
    arguments = parser.parse_args(argv[1:])
    if not arguments.budget:
        print_derivation()
        print()
    print(budget_table(read_corners(arguments.limits)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError, RuntimeError, tomllib.TOMLDecodeError) as error:
        print(f"derive.py: {error}", file=sys.stderr)
        sys.exit(1)
