import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
RES = (24, 0)
ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

ENCLOSURE = 0.18  # Rppd.d, Rhi.e, Rhi.c
EXTBLOCK_SPACE = 0.31  # EXTB.b


def own(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer))).merged()


def flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def fix_cell(layout, cell):
    """Markers in the cell that holds each body, where Magic looks for them when it reads the GDS.

    Magic writes rppd and rhigh with the same layers, so rhigh is told apart by the
    name of the cell that its generator made (rhigh_*).
    """
    grow = round(ENCLOSURE / layout.dbu)
    poly = (own(layout, cell, POLY) + own(layout, cell, POLYRES)).merged()

    # rsil carries RES and Magic marks it itself
    bodies = own(layout, cell, POLYRES).interacting(own(layout, cell, SALBLOCK))
    bodies = bodies.not_interacting(own(layout, cell, RES))
    if bodies.is_empty():
        return 0, 0

    # EXTBLOCK over the whole poly of each resistor, heads included
    extblock = poly.interacting(bodies).sized(grow) - own(layout, cell, EXTBLOCK)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    if not cell.name.startswith("rhigh"):
        return bodies.count(), 0

    # NSD identical to the PSD of each rhigh (Rhi.b)
    psd = own(layout, cell, PSD).interacting(bodies)
    activ = own(layout, cell, ACTIV)
    guarded = bodies.interacting(psd.interacting(activ))
    if not guarded.is_empty():
        print(f"gds_fix: {cell.name}: rhigh shares pSD with a tap, "
              "so Rhi.b will fail; draw rhigh with guard 0", file=sys.stderr)
    psd = psd.not_interacting(activ) + poly.interacting(guarded).sized(grow)
    cell.shapes(layout.layer(*NSD)).insert(psd - own(layout, cell, NSD))
    return bodies.count(), bodies.count()


def bridge_gaps(layout, top):
    """EXTBLOCK across gaps under EXTB.b between resistors of different cells."""
    half = round(EXTBLOCK_SPACE / layout.dbu / 2)
    extblock = flat(layout, top, EXTBLOCK)
    gaps = extblock.sized(half).sized(-half) - extblock
    top.shapes(layout.layer(*EXTBLOCK)).insert(gaps)


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"gds_fix: cannot read {path}: {error}")
    if not list(layout.each_top_cell()):
        sys.exit(f"gds_fix: {path} holds no cell")

    resistors = rhigh = 0
    for cell in layout.each_cell():
        count, high = fix_cell(layout, cell)
        resistors += count
        rhigh += high
    for index in layout.each_top_cell():
        bridge_gaps(layout, layout.cell(index))
    print(f"gds_fix: {path}: {resistors} poly resistor bodies marked, {rhigh} of them rhigh")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_fix.py BLOCK.gds")
    main(sys.argv[1])
