"""Adds EXTBlock (111/0) over every rppd in a GDS that Magic wrote.

Usage: $PYTHON_EXE layout/extblock.py INPUT.gds OUTPUT.gds
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# the kit's rules Rppd.d (enclosure of the resistor's poly) and EXTB.b (space)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def fail(message):
    sys.exit(f"extblock: {message}")


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main():
    if len(sys.argv) != 3:
        fail("usage: extblock.py INPUT.gds OUTPUT.gds")
    source, target = sys.argv[1:]

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    if len(layout.top_cells()) != 1:
        fail(f"{source} has no single top cell")
    top = layout.top_cell()

    # an rppd body is PolyRes under SalBlock and pSD, without nSD (rhigh has both)
    polyres = region(layout, top, POLYRES)
    bodies = polyres & region(layout, top, SALBLOCK) & region(layout, top, PSD)
    bodies -= region(layout, top, NSD)
    bodies.merge()
    if bodies.is_empty():
        fail(f"no rppd body in {source}")

    # the block covers the whole resistor poly, heads included; gaps narrower
    # than the space rule are closed, as Magic's own output rule would
    poly = (region(layout, top, GATPOLY) + polyres).merged()
    resistors = poly.interacting(bodies)
    grow = round(ENCLOSURE_UM / layout.dbu)
    close = round(SPACE_UM / 2 / layout.dbu)
    block = resistors.sized(grow).sized(close).sized(-close)

    existing = region(layout, top, EXTBLOCK)
    layer = layout.layer(*EXTBLOCK)
    top.shapes(layer).insert(block - existing)
    layout.write(target)
    print(f"extblock: {bodies.count()} rppd bodies, EXTBlock added in {target}")


main()
