"""Add the EXTBlock layer over rppd resistors in a GDS written by Magic."""

import os
import shutil
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Sizes in um from the kit rppd PCell (rppd_code.py) and its tech values
BODY_OVERLAP = 0.20                    # Sal_c, beside the body
HEAD_OVERLAP = 0.18                    # Rppd_b, beside the contact head
HEAD_LENGTH = 0.20 + 0.16 + 0.07 + 0.18  # Sal_e + Cnt_a + Cnt_d + Rppd_b beyond the body end
MIN_SPACE = 0.31                       # EXTB.b


def fail(message):
    sys.stderr.write("extblock: %s\n" % message)
    sys.exit(2)


def local_region(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def rppd_extblock(layout, cell):
    polyres = local_region(cell, layout, POLYRES)
    if polyres.is_empty():
        return db.Region()

    # rppd is PolyRes under SalBlock and pSD, rhigh also has nSD
    salblock = local_region(cell, layout, SALBLOCK)
    psd = local_region(cell, layout, PSD)
    nsd = local_region(cell, layout, NSD)
    bodies = polyres.merged().overlapping(salblock).overlapping(psd)
    bodies = bodies.not_overlapping(nsd)
    if bodies.is_empty():
        return db.Region()

    # Body ends are the edges shared with the GatPoly heads
    gatpoly = local_region(cell, layout, GATPOLY)
    ends = bodies.edges() & gatpoly.edges()
    headless = bodies.not_interacting(ends)
    if not headless.is_empty():
        sys.stderr.write("extblock: warning, %d rppd bodies in cell %s have no GatPoly head\n"
                         % (headless.count(), cell.name))
    body_overlap = to_dbu(layout, BODY_OVERLAP)
    head_overlap = to_dbu(layout, HEAD_OVERLAP)
    head_length = to_dbu(layout, HEAD_LENGTH)

    # Body grown sideways only, flush with its ends
    body = bodies.sized(body_overlap)
    body -= ends.extended(body_overlap, body_overlap, body_overlap, 0, False)

    heads = ends.extended(head_overlap, head_overlap, head_length, 0, False)
    extblock = body + heads

    # Close gaps up to the EXTB.b space between bodies, as the PCell does between stripes
    half_space = to_dbu(layout, MIN_SPACE / 2)
    extblock = extblock.sized(half_space).sized(-half_space)

    existing = local_region(cell, layout, EXTBLOCK)
    return extblock - existing


def main(argv):
    if len(argv) != 3:
        fail("usage: extblock.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        fail("input %s does not exist" % source)

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (source, error))

    additions = {}
    for cell in layout.each_cell():
        region = rppd_extblock(layout, cell)
        if not region.is_empty():
            additions[cell.cell_index()] = region

    # Without rppd the input is copied unchanged
    if not additions:
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copyfile(source, target)
        print("extblock: no rppd lacking EXTBlock in %s, copied" % source)
        return 0

    layer = layout.layer(*EXTBLOCK)
    shapes = 0
    for index, region in additions.items():
        layout.cell(index).shapes(layer).insert(region)
        shapes += region.count()

    # Write beside the target first so that OUT may equal IN
    folder, name = os.path.split(os.path.abspath(target))
    temporary = os.path.join(folder, ".extblock." + name)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    except (RuntimeError, OSError) as error:
        fail("cannot write %s: %s" % (target, error))
    print("extblock: %d EXTBlock shapes in %d cells" % (shapes, len(additions)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
