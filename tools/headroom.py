"""VDS - VDSAT of every conveyor device at the four extreme corners and both ends of the Z swing."""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "xschem"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

FORMS = ["conveyor_miccii", "conveyor_minus", "conveyor_plus"]

# Name, process, temperature, rppd and cap_cmim corner
CORNERS = [
    ("ss_hot_rcmax", "ss", 125, "wcs"),
    ("ss_cold_rcmin", "ss", -40, "bcs"),
    ("ff_hot_rcmin", "ff", 125, "bcs"),
    ("ff_cold_rcmax", "ff", -40, "wcs"),
]

VDD = 1.2
VREF = 0.6
Z_ENDS = {"lo": 0.45, "hi": 0.75}

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Devices whose gate is on these nets are the enable inverter and switches:
# off, or on as a switch with no saturation to keep.
ENABLE_NETS = {"en", "enb", "rdy", "rdyb"}

# Nodes of the bias cell's start-up and ready detector. A bias device with
# its gate or drain here is logic or a detector held in triode, with no
# saturation to keep either.
START_NETS = {"s", "r", "rs", "rm", "pd", "pds", "ds", "rd", "rdy", "rdyb"}

# PSP names the saturation voltage vdss; its vsat is already vds - vdss.
SATURATION = ("vds", "vdss")


class HeadroomError(Exception):
    pass


class Device:
    def __init__(self, cell, name, model, path):
        self.cell = cell
        self.name = name
        self.model = model
        self.path = path

    @property
    def label(self):
        return f"{self.cell} {self.name}"

    def vector(self, instance, parameter):
        return f"@n.{instance}.{self.path}.n{self.model}[{parameter}]"


# Devices from the netlist

def subcircuits(text):
    """Cell name to (pins, element lines) of every .subckt in a netlist."""
    cells, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = (fields[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(fields)
    return cells


def devices(cells, cell, path=""):
    """MOS devices under a cell, enable devices left out, with their instance paths."""
    found, left_out = [], []
    for fields in cells[cell][1]:
        if not fields[0].upper().startswith("X"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, nodes = nodes[-1], nodes[:-1]
        instance = f"{path}.{fields[0].lower()}" if path else fields[0].lower()
        if model in cells:
            below, below_left_out = devices(cells, model, instance)
            found += below
            left_out += below_left_out
        elif model in MOS_MODELS:
            device = Device(cell, fields[0][1:].upper(), model, instance)
            logic = nodes[1] in ENABLE_NETS or (cell == "bias" and {nodes[0], nodes[1]} & START_NETS)
            (left_out if logic else found).append(device)
    return found, left_out


def drawn_devices(cell):
    """Device names per cell as the hand-written source draws them, subcells included."""
    text = (ROOT / "xschem" / "source" / f"{cell}.cir").read_text()
    names = set()
    for fields in subcircuits(text)[cell][1]:
        if fields[0].upper().startswith("M"):
            names.add(f"{cell} {fields[0].upper()}")
        elif fields[0].upper().startswith("X"):
            names |= drawn_devices([field for field in fields[1:] if "=" not in field][-1])
    return names


def form_devices(form):
    netlist = NETLISTS / f"{form}.spice"
    if not netlist.exists():
        raise HeadroomError(f"{netlist} is missing; run make netlists")
    cells = subcircuits(netlist.read_text())
    if form not in cells:
        raise HeadroomError(f"{netlist} holds no .subckt {form}")
    found, left_out = devices(cells, form)
    missing = drawn_devices(form) - {device.label for device in found + left_out}
    if missing:
        raise HeadroomError(f"{form}: netlist lacks {', '.join(sorted(missing))}")
    return found, left_out


# One operating point per form and corner, both Z ends in the deck

def deck(form, corner, found):
    name, process, temperature, passives = corner
    lines = [
        f"Headroom of {form} at {name}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{passives}",
        f".lib cornerCAP.lib cap_{passives}",
        f".include {NETLISTS / (form + '.spice')}",
        f".temp {temperature}",
        f"vdd vdd 0 {VDD}",
        f"vref vref 0 {VREF}",
        f"ven en 0 {VDD}",
        f"vy y 0 {VREF}",
        # 1 pS from every node to ground, as in the block configurations
        ".option rshunt=1e12",
    ]
    for end, z in Z_ENDS.items():
        lines += [
            f"x{end} y x_{end} z_{end} vref en vdd 0 {form}",
            f"xr{end}a x_{end} m_{end} 0 rppd w=1u l=38.65u b=0",
            f"xr{end}b m_{end} vref 0 rppd w=1u l=38.65u b=0",
            f"vz_{end} z_{end} 0 {z}",
        ]
    lines += [".control", "op"]
    for end in Z_ENDS:
        for device in found:
            lines += [f"print {device.vector('x' + end, parameter)}" for parameter in SATURATION]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(form, corner, found):
    """Margins in volts, keyed by Z end and device label."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "deck.spice").write_text(deck(form, corner, found))
        (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=300)
    where = f"{form} at {corner[0]}"
    if result.returncode != 0 or re.search(r"aborted", result.stdout + result.stderr, re.I):
        raise HeadroomError(f"{where}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    printed = {}
    for vector, value in re.findall(r"^(@\S+)\s*=\s*(\S+)$", result.stdout, re.M):
        try:
            printed[vector.lower()] = float(value)
        except ValueError:
            raise HeadroomError(f"{where}: {vector} printed as {value}")
    margins = {}
    for end in Z_ENDS:
        for device in found:
            vds, vdss = (printed.get(device.vector("x" + end, parameter).lower()) for parameter in SATURATION)
            if vds is None or vdss is None:
                raise HeadroomError(f"{where}: no operating point for {device.label} with Z {Z_ENDS[end]} V")
            margins[end, device.label] = abs(vds) - abs(vdss)
    return margins


# Tables

def columns():
    return [(corner, end) for corner in CORNERS for end in Z_ENDS]


def table(form, found, margins):
    """One simple table, corners spanning their two Z ends, the smallest of each column in bold."""
    values = [[margins[corner[0]][end, device.label] * 1e3 for corner, end in columns()] for device in found]
    smallest = [min(column) for column in zip(*values)]
    cells = [[f"**{value:.0f}**" if value == least else f"{value:.0f}" for value, least in zip(row, smallest)]
             for row in values]
    labels = [device.label for device in found]
    first = max(len("device"), *(len(label) for label in labels))
    width = max(max(len(cell) for row in cells for cell in row),
                max((len(corner[0]) - 1) // 2 for corner in CORNERS))
    span = 2 * width + 2

    def line(label, fields, field_width):
        return "  ".join([label.ljust(first)] + [field.rjust(field_width) for field in fields]).rstrip()

    rule = line("=" * first, ["=" * width] * len(columns()), width)
    title = f"{form}: VDS - VDSAT in mV"
    lines = [title, "-" * len(title), "", rule,
             line("device", [corner[0].center(span) for corner in CORNERS], span),
             line("-" * first, ["-" * span] * len(CORNERS), span),
             line("Z (V)", [f"{Z_ENDS[end]:.2f}" for corner, end in columns()], width),
             rule]
    lines += [line(label, row, width) for label, row in zip(labels, cells)]
    return "\n".join(lines + [rule])


def smallest_margin(found, margins):
    value, label, corner, end = min((margins[corner[0]][end, device.label], device.label, corner[0], end)
                                    for device in found for corner, end in columns())
    return f"smallest margin {value * 1e3:.0f} mV: {label} at {corner}, Z {Z_ENDS[end]:.2f} V"


def main():
    try:
        forms = {form: form_devices(form) for form in FORMS}
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 4) as pool:
            runs = {(form, corner[0]): pool.submit(simulate, form, corner, forms[form][0])
                    for form in FORMS for corner in CORNERS}
            results = {key: run.result() for key, run in runs.items()}
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for form in FORMS:
        found, left_out = forms[form]
        margins = {corner[0]: results[form, corner[0]] for corner in CORNERS}
        print(table(form, found, margins))
        print()
        print(smallest_margin(found, margins))
        print(f"left out, enable switches and start-up logic: {', '.join(device.label for device in left_out)}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
