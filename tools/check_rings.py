"""Check that every device in a GDS lies inside a closed tap ring of its type."""

import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# Layer names in the kit's KLayout layer table
KIT_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "psd": "pSD.drawing",
    "nsd": "nSD.drawing",
    "nwell": "NWell.drawing",
    "nbulay": "nBuLay.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "polyres": "PolyRes.drawing",
    "salblock": "SalBlock.drawing",
    "mim": "MIM.drawing",
}

SUBSTRATE = "substrate"
NWELL = "n-well"
RING_FOR = {"nmos": SUBSTRATE, "pmos": NWELL, "rppd": SUBSTRATE, "cap_cmim": SUBSTRATE}


class CheckError(Exception):
    pass


class Ring:
    def __init__(self, kind, outer, hole, contacts):
        self.kind = kind
        self.outer = outer
        self.hole = db.Region(hole)
        self.hole_area = hole.area()
        self.contacts = contacts


class Device:
    def __init__(self, kind, centre, extent):
        self.kind = kind
        self.centre = centre
        self.extent = extent


def kit_layers():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError("cannot read the kit layer table %s (%s)" % (path, error))
    by_name = {}
    for item in tree.iter("properties"):
        name = (item.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", item.findtext("source") or "")
        if name and match:
            by_name[name] = (int(match.group(1)), int(match.group(2)))
    numbers = {}
    for key, name in KIT_NAMES.items():
        if name not in by_name:
            raise CheckError("the kit layer table %s has no %s" % (path, name))
        numbers[key] = by_name[name]
    return numbers, set(by_name.values())


def read_top(path, kit_numbers):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("cannot read it (%s)" % str(error).split(" in Layout.read")[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("it has %d top cells, the check needs one" % len(tops))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in kit_numbers:
            raise CheckError("layer %d/%d is not in the SG13G2 layer table" % (info.layer, info.datatype))
    top = tops[0]
    top.flatten(True)
    return layout, top


def um(layout, value):
    return "%.3f" % (value * layout.dbu)


def point_text(layout, point):
    return "(%s, %s)" % (um(layout, point.x), um(layout, point.y))


def box_text(layout, box):
    return "from %s to %s" % (point_text(layout, box.p1), point_text(layout, box.p2))


def find_devices(layout, layers):
    activ = layers["activ"]
    psd = layers["psd"]
    nwell = layers["nwell"]
    devices = []

    # MOS gates, typed by the n-well. GatPoly touching PolyRes is a resistor head.
    gatpoly = layers["gatpoly"].merged().not_interacting(layers["polyres"])
    for polygon in (gatpoly & activ).merged().each():
        gate = db.Region(polygon)
        in_well = (gate & nwell).area()
        under_psd = (gate & psd).area()
        where = point_text(layout, polygon.bbox().center())
        if in_well == 0:
            kind = "nmos"
        elif in_well == gate.area():
            kind = "pmos"
        else:
            raise CheckError("the gate at %s straddles an NWell edge" % where)

        # A gate whose implant contradicts its well is no device we know.
        if kind == "nmos" and under_psd == gate.area():
            raise CheckError("the gate at %s is outside NWell but under pSD" % where)
        if kind == "pmos" and under_psd == 0:
            raise CheckError("the gate at %s is in NWell but has no pSD" % where)
        devices.append(Device(kind, polygon.bbox().center(), gate))

    # rppd bodies with their GatPoly heads
    for polygon in layers["polyres"].merged().each():
        body = db.Region(polygon)
        where = point_text(layout, polygon.bbox().center())
        if not body.interacting(layers["nsd"]).is_empty():
            raise CheckError("the PolyRes at %s has nSD, so it is no rppd" % where)
        if body.overlapping(layers["salblock"]).is_empty() or body.overlapping(psd).is_empty():
            raise CheckError("the PolyRes at %s lacks SalBlock or pSD, so it is no rppd" % where)
        extent = (body + layers["gatpoly"].interacting(body)).merged()
        devices.append(Device("rppd", polygon.bbox().center(), extent))

    # MIM capacitors
    for polygon in layers["mim"].merged().each():
        devices.append(Device("cap_cmim", polygon.bbox().center(), db.Region(polygon)))
    return devices


def find_rings(layers):
    activ = layers["activ"]
    taps = {
        SUBSTRATE: (activ & layers["psd"]) - layers["nwell"],
        NWELL: (activ - layers["psd"]) & layers["nwell"],
    }
    rings = []
    for kind, tap in taps.items():
        # A ring counts where diffusion and Metal1 together enclose a hole.
        strap = (tap & layers["metal1"]).merged()
        for polygon in strap.each():
            contacts = (layers["cont"] & db.Region(polygon)).merged().count()
            if contacts == 0:
                continue
            for hole in range(polygon.holes()):
                inner = db.Polygon(list(polygon.each_point_hole(hole)))
                rings.append(Ring(kind, polygon.bbox(), inner, contacts))
    return rings


def enclosing(device, rings, kind):
    found = [ring for ring in rings if ring.kind == kind and (device.extent - ring.hole).is_empty()]
    if not found:
        return None
    return min(found, key=lambda ring: ring.hole_area)


def check_file(path, kit):
    numbers, kit_numbers = kit
    layout, top = read_top(path, kit_numbers)
    layers = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        layers[key] = db.Region() if index is None else db.Region(top.shapes(index))

    if not layers["nbulay"].is_empty():
        raise CheckError("it has nBuLay, and rings over an isolated well are not handled")
    if not (layers["activ"] & layers["psd"] & layers["nsd"]).is_empty():
        raise CheckError("it has Activ under both pSD and nSD")
    devices = find_devices(layout, layers)
    if not devices:
        raise CheckError("it has no devices")
    rings = find_rings(layers)

    missing = 0
    for device in devices:
        needed = RING_FOR[device.kind]
        ring = enclosing(device, rings, needed)
        name = "%s %s at %s um" % (path, device.kind, point_text(layout, device.centre))
        if ring:
            print("%s in %s ring %s um, %d contacts"
                  % (name, ring.kind, box_text(layout, ring.outer), ring.contacts))
            continue
        missing += 1
        other = enclosing(device, rings, SUBSTRATE if needed == NWELL else NWELL)
        if other:
            print("%s MISSING its %s ring, only inside %s ring %s um"
                  % (name, needed, other.kind, box_text(layout, other.outer)))
        else:
            print("%s MISSING its %s ring" % (name, needed))
    verdict = "FAIL" if missing else "PASS"
    print("%s %s, %d devices, %d without their ring, %d closed rings"
          % (path, verdict, len(devices), missing, len(rings)))
    return missing == 0


def main(argv):
    if len(argv) < 2:
        sys.stderr.write("usage: check_rings.py GDS [GDS ...]\n")
        return 2
    try:
        kit = kit_layers()
    except CheckError as error:
        print("check_rings ERROR, %s" % error)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            passed = check_file(path, kit)
        except CheckError as error:
            print("%s ERROR, %s" % (path, error))
            status = 2
            continue
        if not passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
