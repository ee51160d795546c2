"""Write the enable benches of both blocks from their case and branch tables."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

EN_RISE = 1e-6
BAND = 0.01

NMOS = "nsg13_lv_nmos"
PMOS = "nsg13_lv_pmos"


class Case:
    def __init__(self, name, load="", pull="", quiet=True, about=""):
        self.name = name
        self.load = load
        # '' or the node and rail that a 100 Ohm pull holds while EN is low
        self.pull = pull
        # quiet cases start at the operating point and count in settle
        self.quiet = quiet
        self.about = about


class Block:
    def __init__(self, name, cell, title, window, notes, cases, branches, probes, reference):
        self.name = name
        self.cell = cell
        self.title = title
        self.window = window
        self.notes = notes
        self.cases = cases
        self.branches = branches
        # nodes whose return is judged, as formats of the instance and pin names
        self.probes = probes
        # a format of the probe name that gives its operating point
        self.reference = reference


# constant-current devices of each buffer cell, by branch name
BUFFER_BRANCHES = [
    ("tail_1", "xm5", NMOS),
    ("tail_2", "xm6", NMOS),
    ("sink", "xm17", NMOS),
    ("chain_p", "xm20", PMOS),
    ("chain_n", "xm22", NMOS),
]

FOLLOWER_BRANCHES = [
    ("tail_n", "xm5", NMOS),
    ("tail_p", "xm6", PMOS),
    ("fold_1", "xm25", NMOS),
    ("fold_2", "xm26", NMOS),
    ("tail_p_line", "xm27", NMOS),
    ("fold_cascode", "xm31", PMOS),
    ("clamp_line", "xm36", NMOS),
    ("sink", "xm17", NMOS),
    ("chain_p", "xm20", PMOS),
    ("chain_n", "xm22", NMOS),
]


def bias_branches(bias, buffers, copies, buffer_branches=BUFFER_BRANCHES):
    """Name, device path and model of every bias branch under one block."""
    branches = [
        ("reference", f"{bias}.xm4", NMOS),
        ("pmos_line", f"{bias}.xm7", PMOS),
        ("ncas", f"{bias}.xm10", NMOS),
        ("pcas", f"{bias}.xm13", PMOS),
        ("ncas1", f"{bias}.xm17", NMOS),
        ("pcas1", f"{bias}.xm20", PMOS),
        ("loop", f"{bias}.xm23", NMOS),
        ("loop_diode", f"{bias}.xm22", NMOS),
        ("ncasr", f"{bias}.xm50", NMOS),
        ("pcasr", f"{bias}.xm54", PMOS),
    ]
    for prefix, buffer in buffers:
        branches += [(f"{prefix}{name}", f"{buffer}.{device}", model)
                     for name, device, model in buffer_branches]
    return branches + copies


# 10 pF and 1 nF at X, precharged to each rail through 100 Ohm while EN is low
RAIL_CASES = [
    Case(f"{name}{end}", load=load, pull=f"x {end}", quiet=False,
         about=f"{about} at X precharged to {rail} through 100 Ohm while EN is low")
    for name, load, about in (("tank", "10p", "10 pF"), ("lf", "1n", "1 nF"))
    for end, rail in (("hi", "VDD"), ("lo", "VSS"))
]

GYRATOR = Block(
    name="gyrator",
    cell="inductor",
    title="Enable of the gyrator: EN rises at 1 us, then a 152 us window",
    window=152e-6,
    notes="""\
The window is ten decay times of the 1 nF load at its slowest corner, 10.9
us at ss_hot_rcmax by the decay bench, after the 42 us that 1 nF takes to
slew back from VDD at ss_cold_rcmax (G2). A case
returns when the pin, X and N end within 10 mV of an instance that was never
off, the operating point zin checks; unless every case returns, settle reads
the whole window (R1). settle is the last time any bias branch current
leaves its 1% band, the reference, the constant-gm loop, the cascode lines,
every tail, fold sink and sink chain, the followers' own bias lines and the
copies' constant parts (L1), over the cases that start at the operating
point. In the rail cases the tails and the
cascode lines follow X back from the rail, so those cases print their time
and are judged by their return. idd_on is read in the last 2 us, after X
has returned.""",
    cases=[
        Case("open", about="X open"),
        Case("nhi", pull="n hi", about="X open, N pulled to VDD while EN is low, against the block's hold (G1)"),
        Case("nlo", pull="n lo", about="X open, N pulled to VSS while EN is low, against the block's hold (G1)"),
        Case("tankvref", load="10p", about="10 pF at X left at VREF (L1)"),
    ] + RAIL_CASES,
    branches=bias_branches("x1", [("a_", "x2"), ("b_", "x4")],
                           [("a_copy_source", "x3.xm7", PMOS), ("b_copy_sink", "x5.xm3", NMOS)],
                           FOLLOWER_BRANCHES),
    probes={"pin": "v(x_{case})", "x": "v(x{case}.xi)", "n": "v(x{case}.n)"},
    reference="ref_{probe}",
)

MICCII = Block(
    name="miccii",
    cell="miccii_inductor",
    title="Enable of the specified block: EN rises at 1 us, then a 30 us window",
    window=30e-6,
    notes="""\
The block latches in every case at every corner, Z near a rail, and the
latch shows within 20 us, so a longer window fails the same rows (plan, CI
time, step 3). A case returns when X, Y and Z end within 10 mV of VREF, the
operating point that
zin checks; unless every case returns, settle reads the whole window, so a
block that wakes into a second state fails it (R1). settle is the last time
any bias branch current leaves its 1% band, the reference, the constant-gm
loop, the cascode lines, both tails, the sink chain and the copy's constant
source (L1), over the cases that start at the operating point. The rail
cases print their own time and are judged by their return. idd_on is read
in the last 2 us.""",
    cases=[
        Case("open", about="X open"),
        Case("tankvref", load="10p", about="10 pF at X left at VREF (L1)"),
    ] + RAIL_CASES,
    branches=bias_branches("x1.x1", [("", "x1.x2")], [("copy_source", "x1.x3.xm7", PMOS)]),
    probes={"x": "v(x_{case})", "y": "v(x{case}.y)", "z": "v(x{case}.z)"},
    reference="0.6",
)

BLOCKS = {block.name: block for block in (GYRATOR, MICCII)}


def microseconds(seconds):
    return f"{seconds * 1e6:g}u"


def ramp(rising):
    """PWL of EN's 100 ns edge in 5 ns points, then 20 ns points to 2 us."""
    def level(fraction):
        if fraction == 0:
            return "0"
        return "{vdd}" if fraction == 1 else f"{{vdd * {fraction:.2f}}}"

    first, last = (0, 1) if rising else (1, 0)
    points = [("0", level(first)), ("1u", level(first))]
    for step in range(1, 21):
        fraction = step / 20 if rising else 1 - step / 20
        points.append((f"{1 + 0.005 * step:.3f}u", level(fraction)))
    points[-1] = ("1.1u", level(last))
    points += [(f"{1.1 + 0.02 * step:.2f}u", level(last)) for step in range(1, 46)]
    return " ".join(f"{time} {value}" for time, value in points)


def largest(name, values):
    """Lines that leave the largest of the named values in name, without max()."""
    lines, current = [], values[0]
    for step, value in enumerate(values[1:]):
        target = name if step == len(values) - 2 else f"{name}_{step}"
        lines.append(f"let {target} = (({current}) + ({value}) + abs(({current}) - ({value}))) / 2")
        current = target
    if len(values) == 1:
        lines.append(f"let {name} = {current}")
    return lines


def settle_lines(quiet, rail, end):
    """Control lines that read settle from vectors i_CASE_BRANCH over $branches.

    Each case prints CASE_settle_us and its slowest branch. settle_worst_us is
    the largest over the quiet cases, which start at the operating point; the
    rail cases only print theirs."""
    stop = microseconds(end)
    average = microseconds(end - 2e-6)
    body = [
        "  let last = 0",
        "  set slowest = none",
        "  foreach b $branches",
        f"    meas tran {{$c}}_{{$b}}_final avg i_{{$c}}_{{$b}} from={average} to={stop}",
        f"    let {{$c}}_{{$b}}_band = abs(i_{{$c}}_{{$b}} - {{$c}}_{{$b}}_final) - {BAND} * abs({{$c}}_{{$b}}_final)",
        "    meas tran {$c}_{$b}_settled when {$c}_{$b}_band=0 cross=last",
        "    let settled = {$c}_{$b}_settled",
        "    let band_end = {$c}_{$b}_band[length({$c}_{$b}_band) - 1]",
        "    if band_end > 0",
        f"      let settled = {end:g}",
        "    end",
        f"    let value = 1e6 * (settled - {EN_RISE:g})",
        "    echo {$c}_{$b}_settle_us = $&value",
        "    if settled > last",
        "      let last = settled",
        "      set slowest = $b",
        "    end",
        "  end",
        f"  let {{$c}}_settle_us = 1e6 * (last - {EN_RISE:g})",
        "  let value = {$c}_settle_us",
        "  echo {$c}_settle_us = $&value",
        "  echo {$c} slowest branch: $slowest",
    ]
    lines = [
        "* last entry of each branch into its 1% band about the mean of the last 2 us",
        f"set quiet = ( {' '.join(quiet)} )",
        "let settle_worst_us = 0",
        "set settle_case = none",
        "set settle_branch = none",
        "foreach c $quiet",
    ] + body + [
        "  if value > settle_worst_us",
        "    let settle_worst_us = value",
        "    set settle_case = $c",
        "    set settle_branch = $slowest",
        "  end",
        "end",
        "echo settle read on branch $settle_branch in case $settle_case",
    ]
    if rail:
        lines += ["", "* the rail cases, printed only", f"set rail = ( {' '.join(rail)} )", "foreach c $rail"]
        lines += body + ["end"]
    return lines


def instance_lines(block, case):
    name = case.name
    lines = [f"* {case.about}", f"vdd_{name} vdd_{name} 0 {{vdd}}",
             f"x{name} x_{name} vref en vdd_{name} 0 {block.cell}"]
    if case.load:
        lines.append(f"c_{name} x_{name} vref {case.load}")
    if case.pull:
        node, rail = case.pull.split()
        net = f"x_{name}" if node == "x" else f"x{name}.{node}"
        if rail == "hi":
            lines.append(f"b_{name} {net} vrail i = 0.01 * v(low) / {{vdd}} * (v({net}) - v(vrail))")
        else:
            lines.append(f"b_{name} {net} 0 i = 0.01 * v(low) / {{vdd}} * v({net})")
    return lines


def deck(block):
    names = [case.name for case in block.cases]
    stop = microseconds(EN_RISE + block.window)
    average_from = microseconds(EN_RISE + block.window - 2e-6)
    end = EN_RISE + block.window
    lines = [
        block.title,
        "* Written by tools/enable_bench.py; edit its tables, not this file.",
        "",
        "* One instance a case, each under its comment. Each pull falls with EN's",
        "* edge to exactly zero.",
    ]
    lines += ["* " + line for line in block.notes.splitlines()]
    lines += [
        "",
        ".param vref = 0.6",
        "",
        "vref vref 0 {vref}",
        "* The points along EN's edge and after it are breakpoints: they keep the",
        "* steps short while the bias starts, where longer ones stopped with",
        "* 'timestep too small'.",
        f"ven en 0 pwl({ramp(True)})",
        f"vlow low 0 pwl({ramp(False)})",
        "vrail vrail 0 {vdd}",
    ]
    if block.reference != "0.6":
        lines += ["von on 0 {vdd}", "", "* reference, on from the start",
                  "vdd_ref vdd_ref 0 {vdd}", f"xref x_ref vref on vdd_ref 0 {block.cell}"]
    for case in block.cases:
        lines += [""] + instance_lines(block, case)
    lines += [
        "",
        "* Gear integration and a charge tolerance 100 times below the default:",
        "* with either default, ngspice stopped with 'timestep too small' at the",
        "* bias nodes while the precharged tanks rang.",
        ".option method=gear chgtol=1e-16",
        "",
        ".control",
        "* bias branches and the device that carries each",
        f"set cases = ( {' '.join(names)} )",
        f"set branches = ( {' '.join(name for name, _, _ in block.branches)} )",
        f"set devices = ( {' '.join(f'{path}.{model}' for _, path, model in block.branches)} )",
    ]
    probes = " ".join(block.probes.values())
    if block.reference != "0.6":
        lines.append("save " + probes.format(case="ref"))
    lines += [
        "foreach c $cases",
        "  save " + probes.replace("{case}", "{$c}") + " i(vdd_{$c})",
        "  foreach d $devices",
        "    save @n.x{$c}.{$d}[ids]",
        "  end",
        "end",
        "",
        f"tran 20n {stop} 0 {'100n' if block.window < 300e-6 else '40n'}",
        "",
    ]
    if block.reference != "0.6":
        lines.append("* operating point from the reference")
        for probe, vector in block.probes.items():
            lines.append(f"meas tran ref_{probe} find {vector.format(case='ref')} at={stop}")
        lines.append("")
    lines += ["* return of each probed node at the window's end, in mV, and the supply",
              "foreach c $cases"]
    differences = []
    for probe, vector in block.probes.items():
        lines.append(f"  meas tran {{$c}}_{probe}_end find {vector.replace('{case}', '{$c}')} at={stop}")
        reference = block.reference.format(probe=probe)
        differences.append(f"abs({{$c}}_{probe}_end - {reference})")
    lines += ["  " + line for line in largest("{$c}_return", differences)]
    lines += [
        "  let {$c}_return_mv = 1e3 * {$c}_return",
        f"  meas tran {{$c}}_idd_on avg i(vdd_{{$c}}) from={average_from} to={stop}",
        "  meas tran {$c}_idd_off find i(vdd_{$c}) at=0.9u",
        "  let {$c}_idd_on_ua = -1e6 * {$c}_idd_on",
        "  let {$c}_idd_off_ua = -1e6 * {$c}_idd_off",
        "  let k = 0",
        "  foreach d $devices",
        "    let k = k + 1",
        "    set b = $branches[$&k]",
        "    let i_{$c}_{$b} = abs(@n.x{$c}.{$d}[ids])",
        "  end",
        "end",
        "",
    ]
    lines += settle_lines([case.name for case in block.cases if case.quiet],
                          [case.name for case in block.cases if not case.quiet], end)
    lines += ["", "* worst case over the cases"]
    for quantity, figure in (("return_mv", "return_worst_mv"), ("idd_on_ua", "idd_on_ua"), ("idd_off_ua", "idd_off_ua")):
        lines += [
            f"let {figure} = {names[0]}_{quantity}",
            "foreach c $cases",
            f"  let value = {{$c}}_{quantity}",
            f"  if value > {figure}",
            f"    let {figure} = value",
            "  end",
            "end",
        ]
    lines += [
        "let settle_us = settle_worst_us",
        "if return_worst_mv > 10",
        f"  let settle_us = {block.window * 1e6:g}",
        "end",
        "print " + " ".join(f"{name}_return_mv" for name in names),
        "print return_worst_mv settle_worst_us settle_us idd_on_ua idd_off_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(ROOT / "benches"), help="folder holding gyrator/ and miccii/")
    arguments = parser.parse_args()
    for block in BLOCKS.values():
        path = Path(arguments.output) / block.name / "enable.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck(block))
    return 0


if __name__ == "__main__":
    sys.exit(main())
