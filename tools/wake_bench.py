"""Write the gyrator's wake study decks, one for each load at X."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# times in ns
EN_RISE = 1000
EDGE = 100
EDGE_STEP = 5
AFTER_STEP = 20
AFTER = 900
DROP_LENGTH = 500

PRECHARGES = [("from_0v", 0.0), ("from_0v3", 0.3), ("from_0v9", 0.9), ("from_1v2", 1.2)]
DROPPED = "dropped"
# the dropped case starts as this precharge case of its load
DROPPED_START = 0.9


class Load:
    def __init__(self, name, capacitance, about, window, last, step, drop=None):
        self.name = name
        self.capacitance = capacitance
        self.about = about
        # window after the last rise of EN, and its last part that is judged, in ns
        self.window = window
        self.last = last
        self.step = step
        # start of EN's fall in the dropped case, in ns
        self.drop = drop

    @property
    def bench(self):
        return f"wake_{self.name}"

    @property
    def cases(self):
        return [name for name, _ in PRECHARGES] + [DROPPED] * (self.drop is not None)

    @property
    def stop(self):
        last_rise = EN_RISE if self.drop is None else self.drop + EDGE + DROP_LENGTH
        return last_rise + self.window


# In probe decks at tt, not kept, X open returned within 0.5 us of EN from
# every precharge, so it has no ring to drop EN in, and with 100 pF the ring
# still held 42 mV peak to peak 45 us after EN. So 100 pF gets the window of
# 1 nF, as the enable bench's: ten decay times at the slowest corner, 10.9 us
# at ss_hot_rcmax, and the 42 us slew from VDD at ss_cold_rcmax. The judged
# part holds more than one period of each ring, 5.6 us with 1 nF. Each drop
# falls where the 0.9 V case of its load still rang or slewed at tt.
LOADS = [
    Load("open", "", "X open", window=20000, last=5000, step="5n"),
    Load("10p", "10p", "10 pF", window=30000, last=5000, step="20n", drop=5000),
    Load("100p", "100p", "100 pF", window=152000, last=10000, step="40n", drop=10000),
    Load("1n", "1n", "1 nF", window=152000, last=10000, step="100n", drop=12000),
]

LOADS_BY_BENCH = {load.bench: load for load in LOADS}


def microseconds(nanoseconds):
    return f"{nanoseconds / 1000:g}u" if nanoseconds else "0"


def level(fraction):
    if fraction == 0:
        return "0"
    return "{vdd}" if fraction == 1 else f"{{vdd * {fraction:.2f}}}"


def pwl(high, edges):
    """PWL points of a line that starts high or low and turns at each edge start, in ns.

    Each edge takes 100 ns in 5 ns points, then 20 ns points follow for 0.9 us
    or up to the next edge."""
    fraction = 1 if high else 0
    points = [(0, level(fraction))]
    for index, start in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else None
        points.append((start, level(fraction)))
        rising = fraction == 0
        for step in range(1, EDGE // EDGE_STEP + 1):
            part = step * EDGE_STEP / EDGE
            points.append((start + step * EDGE_STEP, level(part if rising else 1 - part)))
        fraction = 1 - fraction
        time = start + EDGE + AFTER_STEP
        while time <= start + EDGE + AFTER and (following is None or time < following):
            points.append((time, level(fraction)))
            time += AFTER_STEP
    return " ".join(f"{microseconds(time)} {value}" for time, value in points)


def precharge_line(case, volts):
    """A 100 Ohm pull of the pin to volts while the low line is high."""
    target = f"v(x_{case})" if volts == 0 else f"(v(x_{case}) - {volts:g})"
    return f"b_{case} x_{case} 0 i = 0.01 * v(low) / {{vdd}} * {target}"


def instance_lines(load, case, enable, volts, about):
    lines = [f"* {about}", f"vdd_{case} vdd_{case} 0 {{vdd}}", f"x{case} x_{case} vref {enable} vdd_{case} 0 inductor"]
    if load.capacitance:
        lines.append(f"c_{case} x_{case} vref {load.capacitance}")
    return lines + [precharge_line(case, volts)]


def measure_lines(cases, start, stop):
    """Control lines that print each case's peak-to-peak and offset over the part from start to stop.

    The offset is the midpoint of the pin's range less that of the reference,
    both in mV, so a ring that has not died out still reads its centre."""
    window = f"from={microseconds(start)} to={microseconds(stop)}"
    return [
        "* the reference's range over the last part",
        f"meas tran ref_max max v(x_ref) {window}",
        f"meas tran ref_min min v(x_ref) {window}",
        "let ref_middle = (ref_max + ref_min) / 2",
        "let ref_pp_mv = 1e3 * (ref_max - ref_min)",
        "print ref_pp_mv",
        "",
        "* each pin's range over the last part, and its centre from the reference's",
        f"set cases = ( {' '.join(cases)} )",
        "foreach c $cases",
        f"  meas tran {{$c}}_max max v(x_{{$c}}) {window}",
        f"  meas tran {{$c}}_min min v(x_{{$c}}) {window}",
        "  let {$c}_pp_mv = 1e3 * ({$c}_max - {$c}_min)",
        "  let {$c}_offset_mv = 1e3 * (({$c}_max + {$c}_min) / 2 - ref_middle)",
        "  print {$c}_pp_mv {$c}_offset_mv",
        "end",
    ]


def deck(load):
    stop = load.stop
    title = f"Wake of the gyrator with {load.about}: EN rises at 1 us"
    if load.drop is not None:
        title += f", and falls at {load.drop / 1000:g} us for {DROP_LENGTH / 1000:g} us in the dropped case"
    lines = [
        title,
        "* Written by tools/wake_bench.py. Edit its tables, not this file.",
        "",
        "* A study bench that no row reads, one of four decks of make wake-study.",
        "* Each pull holds the pin through 100 Ohm while EN is low, and falls with",
        "* EN's first edge to exactly zero.",
        "",
        ".param vref = 0.6",
        "",
        "vref vref 0 {vref}",
        "* The points along each edge of EN and after it are breakpoints, as in",
        "* the enable bench: longer steps there stopped with 'timestep too small'.",
        f"ven en 0 pwl({pwl(False, [EN_RISE])})",
        f"vlow low 0 pwl({pwl(True, [EN_RISE])})",
    ]
    if load.drop is not None:
        edges = [EN_RISE, load.drop, load.drop + EDGE + DROP_LENGTH]
        lines.append(f"vdropped en_dropped 0 pwl({pwl(False, edges)})")
    lines += [
        "* The reference's EN rises over the first 0.1 us rather than at DC, because",
        "* with it on at DC ngspice found no operating point for the X-open deck at",
        "* fs_cold.",
        "von on 0 pwl(0 0 0.1u {vdd})",
        "",
        "* reference, on from 0.1 us",
        "vdd_ref vdd_ref 0 {vdd}",
        "xref x_ref vref on vdd_ref 0 inductor",
    ]
    for case, volts in PRECHARGES:
        lines += [""] + instance_lines(load, case, "en", volts, f"{load.about}, the pin precharged to {volts:g} V")
    if load.drop is not None:
        about = f"{load.about}, precharged to {DROPPED_START:g} V, EN dropped in the ring"
        lines += [""] + instance_lines(load, DROPPED, "en_dropped", DROPPED_START, about)
    lines += [
        "",
        "* as in the enable bench",
        ".option method=gear chgtol=1e-16",
        "",
        ".control",
        "save v(x_ref) " + " ".join(f"v(x_{case})" for case in load.cases),
        f"tran 5n {microseconds(stop)} 0 {load.step}",
        "",
    ]
    lines += measure_lines(load.cases, stop - load.last, stop)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(ROOT / "benches" / "gyrator"), help="folder for the decks")
    arguments = parser.parse_args()
    for load in LOADS:
        (Path(arguments.output) / f"{load.bench}.spice").write_text(deck(load))
    return 0


if __name__ == "__main__":
    sys.exit(main())
