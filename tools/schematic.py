"""Write an xschem schematic and symbol for each cell description."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem"
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"

LABEL_SYMBOL = "devices/lab_pin.sym"
PORT_SYMBOL = "devices/iopin.sym"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
# Brackets, commas and colons would make xschem read a bus
NET = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_!.#]*$")
PARAMETER = re.compile(r"([A-Za-z_]\w*)=([^\s{}\"\\]+)$")

# Layout grid
COLUMNS = 8
GRID = 10
COLUMN_GAP = 160
ROW_GAP = 120
PIN_PITCH = 20


class DescriptionError(Exception):
    pass


class KitDevice:
    def __init__(self, letter, symbol, pins, net_attributes=()):
        self.letter = letter
        self.symbol = symbol
        self.pins = pins
        # Nets the kit symbol takes as attributes, not as pins
        self.net_attributes = net_attributes


KIT_DEVICES = {
    "sg13_lv_nmos": KitDevice("M", "sg13g2_pr/sg13_lv_nmos.sym", ("D", "G", "S", "B")),
    "sg13_lv_pmos": KitDevice("M", "sg13g2_pr/sg13_lv_pmos.sym", ("D", "G", "S", "B")),
    "rppd": KitDevice("R", "sg13g2_pr/rppd.sym", ("P", "M"), ("body",)),
    "cap_cmim": KitDevice("C", "sg13g2_pr/cap_cmim.sym", ("c0", "c1")),
}

# Kit parameters without a safe template default
REQUIRED = ("w", "l")

# Format fields that are not device parameters
NOT_PARAMETERS = {"name", "spiceprefix", "pinlist", "model", "symname"}


class Instance:
    def __init__(self, name, nets, model, parameters, line):
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters
        self.line = line
        self.symbol_path = None
        self.symbol = None
        self.attributes = None
        self.pin_nets = None


class Cell:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.source = source
        self.instances = []


class Symbol:
    """Pins of an xschem symbol, in netlist order, and its extent."""

    def __init__(self, text):
        numbered = []
        self.box = None
        for line in text.splitlines():
            record = re.match(r"([LBP]) \d+ (.*?) \{(.*)\}\s*$", line)
            if not record:
                continue
            numbers = [float(word) for word in record.group(2).split()]
            if record.group(1) == "P":
                numbers = numbers[1:]
            for x, y in zip(numbers[0::2], numbers[1::2]):
                self.extend(x, y)
            if not line.startswith("B 5 "):
                continue
            x1, y1, x2, y2 = numbers
            attributes = dict(re.findall(r"(\w+)=(\S+)", record.group(3)))
            centre = ((x1 + x2) / 2, (y1 + y2) / 2)
            numbered.append((attributes.get("sim_pinnumber"), attributes["name"], centre))

        # xschem orders @pinlist by sim_pinnumber when every pin has one
        if numbered and all(pin_number is not None for pin_number, _, _ in numbered):
            numbered.sort(key=lambda pin: int(pin[0]))
        self.pins = {name: centre for _, name, centre in numbered}
        self.names = [name for _, name, _ in numbered]

        format_match = re.search(r'^format="([^"]*)"', text, re.M)
        self.format = format_match.group(1) if format_match else ""

    def extend(self, x, y):
        if self.box is None:
            self.box = [x, y, x, y]
        self.box = [min(self.box[0], x), min(self.box[1], y), max(self.box[2], x), max(self.box[3], y)]

    def parameters(self):
        """Fields the symbol's format prints, other than name, pins and model."""
        return [field for field in re.findall(r"@(\w+)", self.format) if field not in NOT_PARAMETERS]


def coordinate(value):
    text = "%.4f" % value
    return text.rstrip("0").rstrip(".") if "." in text else text


def snap(value):
    return GRID * -(-int(round(value)) // GRID)


def shown_path(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Description reader

def logical_lines(path):
    """Lines of a description with continuations joined, each with its number."""
    lines = []
    for index, text in enumerate(Path(path).read_text().splitlines(), 1):
        stripped = text.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((index, stripped))
    return [(line, text) for line, text in lines if text and not text.startswith("*")]


def read_description(path):
    """The cell of a description, as far as it reads, and what is wrong in it."""
    errors = []
    cell = None
    ended = False

    def fault(line, message):
        errors.append("%s:%d: %s" % (path, line, message))

    for line, text in logical_lines(path):
        words = text.split()
        head = words[0].lower()

        if ended:
            fault(line, "text after .ends: %s" % text)
        elif head == ".subckt":
            if cell is not None:
                fault(line, "one .subckt per file")
                continue
            if len(words) < 2 or not NAME.match(words[1]):
                fault(line, "cannot read the .subckt line: %s" % text)
                continue
            ports = words[2:]
            cell = Cell(words[1], ports, path)
            for port in ports:
                if not NET.match(port):
                    fault(line, "port %s is not a plain net name (.subckt parameters are not supported)" % port)
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                fault(line, "port listed twice: %s" % " ".join(repeated))
            if Path(path).stem != cell.name:
                fault(line, "cell %s must be described in %s.cir" % (cell.name, cell.name))
            if cell.name in KIT_DEVICES:
                fault(line, "cell %s would shadow the kit model of that name" % cell.name)
        elif head == ".ends":
            if cell is None:
                fault(line, ".ends without .subckt")
            ended = True
        elif head.startswith("."):
            fault(line, "%s is not supported" % words[0])
        elif cell is None:
            fault(line, "device before .subckt: %s" % text)
        else:
            instance = read_instance(words, line, fault)
            if instance:
                cell.instances.append(instance)

    if cell is None:
        errors.append("%s: no .subckt" % path)
    elif not ended:
        errors.append("%s: no .ends" % path)
    return cell, errors


def read_instance(words, line, fault):
    name = words[0]
    if name[0].upper() not in "MRCX" or not NAME.match(name):
        fault(line, "cannot read this line (expected an M, R, C or X device): %s" % " ".join(words))
        return None

    # Nets and model first, then key=value parameters
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" not in word:
            if parameters:
                fault(line, "%s: %s comes after the parameters" % (name, word))
                return None
            positional.append(word)
            continue
        match = PARAMETER.match(word)
        if not match:
            fault(line, "%s: cannot read parameter %s" % (name, word))
            return None
        key = match.group(1).lower()
        if key in parameters:
            fault(line, "%s: parameter %s given twice" % (name, key))
            return None
        parameters[key] = match.group(2)

    if not positional:
        fault(line, "%s: no model" % name)
        return None
    nets = positional[:-1]
    bad = [net for net in nets if not NET.match(net)]
    if bad:
        fault(line, "%s: not a plain net name: %s" % (name, " ".join(bad)))
        return None
    return Instance(name, nets, positional[-1], parameters, line)


# Checks against the symbols

KIT_SYMBOLS = {}


def kit_symbol(path):
    if path not in KIT_SYMBOLS:
        full = KIT_XSCHEM / path
        try:
            KIT_SYMBOLS[path] = Symbol(full.read_text())
        except OSError as error:
            raise DescriptionError("cannot read the kit symbol %s (%s)" % (full, error))
    return KIT_SYMBOLS[path]


def bind(cell, symbols, output):
    """Give every instance its symbol, attributes and pin nets, or list what is wrong."""
    errors = []
    seen = {}

    def fault(instance, message):
        errors.append("%s:%d: %s: %s" % (cell.source, instance.line, instance.name, message))

    for instance in cell.instances:
        if instance.name.lower() in seen:
            fault(instance, "name used before on line %d" % seen[instance.name.lower()])
            continue
        seen[instance.name.lower()] = instance.line
        letter = instance.name[0].upper()
        if letter == "X":
            bind_cell(instance, cell, symbols, output, fault)
        else:
            bind_kit(instance, letter, fault)

    if errors:
        raise DescriptionError("\n".join(errors))


def bind_kit(instance, letter, fault):
    device = KIT_DEVICES.get(instance.model)
    if device is None or device.letter != letter:
        known = sorted(model for model, kit in KIT_DEVICES.items() if kit.letter == letter)
        fault(instance, "unknown %s model %s (known: %s)" % (letter, instance.model, ", ".join(known)))
        return
    symbol = kit_symbol(device.symbol)
    missing = [pin for pin in device.pins if pin not in symbol.pins]
    if missing:
        fault(instance, "%s has no pin %s" % (device.symbol, " ".join(missing)))
        return

    takes = device.pins + device.net_attributes
    if len(instance.nets) != len(takes):
        fault(instance, "%d nets given, %s takes %d (%s)" % (
            len(instance.nets), device.symbol, len(takes), " ".join(takes)))
        return

    accepted = [field for field in symbol.parameters() if field not in device.net_attributes]
    unknown = [key for key in instance.parameters if key not in accepted]
    if unknown:
        fault(instance, "%s does not netlist %s (it prints %s)" % (
            device.symbol, " ".join(unknown), " ".join(accepted)))
        return
    missing = [key for key in REQUIRED if key not in instance.parameters]
    if missing:
        fault(instance, "no %s given" % " ".join(missing))
        return
    if instance.parameters.get("m", "1") != "1":
        fault(instance, "m=%s: kit devices are always m=1, draw the units instead" % instance.parameters["m"])
        return

    attributes = {"name": instance.name, "model": instance.model}
    attributes.update(zip(device.net_attributes, instance.nets[len(device.pins):]))
    attributes.update(instance.parameters)
    attributes["m"] = "1"
    instance.symbol_path = device.symbol
    instance.symbol = symbol
    instance.attributes = attributes
    instance.pin_nets = list(zip(device.pins, instance.nets))


def bind_cell(instance, cell, symbols, output, fault):
    if instance.model == cell.name:
        fault(instance, "a cell cannot hold itself")
        return
    symbol = symbols.get(instance.model)
    if symbol is None:
        path = Path(output) / (instance.model + ".sym")
        if not NAME.match(instance.model) or not path.exists():
            fault(instance, "no cell %s: not among the descriptions given and no %s" % (instance.model, path))
            return

        # Without the schematic beside it xschem netlists an empty .subckt and exits 0
        if not path.with_suffix(".sch").exists():
            fault(instance, "%s has no %s beside it" % (path, path.with_suffix(".sch").name))
            return
        symbol = Symbol(path.read_text())
    if len(instance.nets) != len(symbol.names):
        fault(instance, "%d nets given, %s.sym takes %d (%s)" % (
            len(instance.nets), instance.model, len(symbol.names), " ".join(symbol.names)))
        return
    if instance.parameters:
        fault(instance, "parameters on our own cells are not netlisted: %s" % " ".join(
            "%s=%s" % item for item in instance.parameters.items()))
        return

    instance.symbol_path = instance.model + ".sym"
    instance.symbol = symbol
    instance.attributes = {"name": instance.name}
    instance.pin_nets = list(zip(symbol.names, instance.nets))


# Writers

def header(cell):
    return "v {%s\n* Written by tools/schematic.py from %s, do not edit.\n}\nG {}\n" % (
        XSCHEM_VERSION, shown_path(cell.source))


def symbol_text(cell):
    """A box with every port on its left edge, top to bottom in .subckt order."""
    longest = max([len(port) for port in cell.ports] + [len(cell.name), 4])
    right = snap(8 * longest + 20)
    left = -right
    top = -PIN_PITCH
    bottom = PIN_PITCH * max(len(cell.ports), 1)

    lines = [header(cell)]
    lines.append('K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n')
    lines.append("V {}\nS {}\nE {}\n")
    lines.append("L 4 %d %d %d %d {}\n" % (left, top, right, top))
    lines.append("L 4 %d %d %d %d {}\n" % (right, top, right, bottom))
    lines.append("L 4 %d %d %d %d {}\n" % (right, bottom, left, bottom))
    lines.append("L 4 %d %d %d %d {}\n" % (left, bottom, left, top))

    for index, port in enumerate(cell.ports):
        y = PIN_PITCH * index
        pin = left - PIN_PITCH
        lines.append("L 4 %d %d %d %d {}\n" % (pin, y, left, y))
        lines.append("B 5 %s %s %s %s {name=%s dir=inout}\n" % (
            coordinate(pin - 2.5), coordinate(y - 2.5), coordinate(pin + 2.5), coordinate(y + 2.5), port))
        lines.append("T {%s} %d %d 0 0 0.2 0.2 {}\n" % (port, left + 5, y - 7))

    lines.append("T {@symname} %d %d 0 0 0.3 0.3 {}\n" % (left, bottom + 5))
    lines.append("T {@name} %d %d 0 0 0.2 0.2 {}\n" % (left, top - 20))
    return "".join(lines)


def attribute_text(attributes):
    return " ".join("%s=%s" % item for item in attributes.items())


def schematic_text(cell):
    lines = [header(cell), "K {}\nV {}\nS {}\nE {}\n"]

    # Ports in a column on the left
    longest = max([len(port) for port in cell.ports] + [1])
    port_x = -snap(COLUMN_GAP + 10 * longest)
    for index, port in enumerate(cell.ports, 1):
        y = 2 * PIN_PITCH * (index - 1)
        lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}\n" % (PORT_SYMBOL, port_x, y, index, port))

    # Instances on a grid, rows as tall as their tallest symbol
    placed = [(instance, instance.symbol) for instance in cell.instances]
    pitch = snap(max([symbol.box[2] - symbol.box[0] for _, symbol in placed] + [0]) + COLUMN_GAP)
    row_top = 0
    label = 0
    for start in range(0, len(placed), COLUMNS):
        row = placed[start:start + COLUMNS]
        height = max(symbol.box[3] - symbol.box[1] for _, symbol in row)
        for column, (instance, symbol) in enumerate(row):
            x = snap(pitch * column - symbol.box[0])
            y = snap(row_top - symbol.box[1])
            attributes = attribute_text(instance.attributes)
            lines.append("C {%s} %d %d 0 0 {%s}\n" % (instance.symbol_path, x, y, attributes))

            # Labels sit on the pin centres; those right of the origin are flipped to read outward
            for pin, net in instance.pin_nets:
                pin_x, pin_y = symbol.pins[pin]
                label += 1
                flip = 1 if pin_x > 0 else 0
                lines.append("C {%s} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}\n" % (
                    LABEL_SYMBOL, coordinate(x + pin_x), coordinate(y + pin_y), flip, label, net))
        row_top = snap(row_top + height + ROW_GAP)
    return "".join(lines)


# Main

def generate(sources, output):
    """Read and check every description, then write them all or nothing."""
    cells = []
    errors = []
    for source in sources:
        try:
            cell, faults = read_description(source)
        except OSError as error:
            errors.append("cannot read %s (%s)" % (source, error))
            continue
        errors.extend(faults)
        if cell is not None:
            cells.append(cell)

    names = [cell.name for cell in cells]
    for name in sorted({name for name in names if names.count(name) > 1}):
        errors.append("cell %s is described twice" % name)

    symbols = {cell.name: Symbol(symbol_text(cell)) for cell in cells}
    for cell in cells:
        try:
            bind(cell, symbols, output)
        except DescriptionError as error:
            errors.append(str(error))
    if errors:
        raise DescriptionError("\n".join(errors))

    os.makedirs(output, exist_ok=True)
    written = []
    for cell in cells:
        for suffix, text in ((".sym", symbol_text(cell)), (".sch", schematic_text(cell))):
            path = Path(output) / (cell.name + suffix)
            path.write_text(text)
            written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="+", help="cell descriptions, NAME.cir")
    parser.add_argument("-o", "--output", default=str(ROOT / "xschem"), help="folder for the .sch and .sym")
    arguments = parser.parse_args()
    try:
        generate(arguments.sources, arguments.output)
    except DescriptionError as error:
        print(error, file=sys.stderr)
        print("schematic.py: nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
