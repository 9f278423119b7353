"""Layers that Magic's GDS output lacks, added to a built GDS in place.

Run with klayout -b -r tools/layers.py -rd gds=build/gds/CELL.gds
"""

import os
import sys

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# rppd and EXTBlock rules (um)
EXTBLOCK_ENCLOSURE = 0.18
EXTBLOCK_SPACE = 0.31


class LayerError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise LayerError(f"no such file: {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayerError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayerError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, um):
    return round(um / layout.dbu)


# EXTBlock over each rppd's whole poly, heads included (Rppd.d), with gaps
# and notches up to EXTB.b closed
def add_rppd_extblock(layout, cell):
    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    body = poly & region(layout, cell, PSD) & region(layout, cell, SALBLOCK)
    body -= region(layout, cell, NSD)
    body = body.not_interacting(region(layout, cell, ACTIV))
    resistors = poly.interacting(body)
    if resistors.is_empty():
        return 0

    half_space = to_dbu(layout, EXTBLOCK_SPACE / 2)
    block = resistors.sized(to_dbu(layout, EXTBLOCK_ENCLOSURE))
    block = block.sized(half_space).sized(-half_space)
    block = (block + region(layout, cell, EXTBLOCK)).merged()

    index = layout.layer(*EXTBLOCK)
    cell.shapes(index).clear()
    cell.shapes(index).insert(block)
    return resistors.count()


ADDITIONS = [
    ("EXTBlock over rppd", add_rppd_extblock),
]


def main(path):
    layout, cell = read(path)
    changed = False
    for name, addition in ADDITIONS:
        count = addition(layout, cell)
        print(f"layers: {cell.name}: {name}: {count}")
        changed = changed or count > 0
    if changed:
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        partial = f"{path}.partial"
        layout.write(partial, options)
        os.replace(partial, path)


if __name__ == "__main__":
    try:
        if not globals().get("gds"):
            raise LayerError("give the GDS with -rd gds=FILE")
        main(gds)
    except LayerError as error:
        sys.stderr.write(f"layers: {error}\n")
        sys.exit(1)
