"""Layers that Magic's GDS output lacks, added to a built GDS in place.

Run with klayout -b -r tools/layers.py -rd gds=build/gds/CELL.gds
"""

import math
import os
import sys

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
SALBLOCK = (28, 0)
TEXT = (63, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

# drawing grid (um)
GRID = 0.005

# rppd and EXTBlock rules (um)
EXTBLOCK_ENCLOSURE = 0.18
EXTBLOCK_SPACE = 0.31

# inductor pins (um)
IND_PIN_DEPTH = 1.0
IND_PORTS = ("LA", "LB")
IND_DEVICE = "inductor2"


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


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Texts()
    return pya.Texts(cell.begin_shapes_rec(index))


def place(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def on_grid(layout, point):
    grid = to_dbu(layout, GRID)
    return pya.Point(round(point.x / grid) * grid, round(point.y / grid) * grid)


def interior_point(layout, polygon):
    largest = max(polygon.decompose_convex(), key=lambda piece: piece.area())
    corners = list(largest.each_point())
    average = pya.Point(
        round(sum(corner.x for corner in corners) / len(corners)),
        round(sum(corner.y for corner in corners) / len(corners)),
    )
    boundary = list(polygon.each_edge())
    for point in (polygon.bbox().center(), average):
        for candidate in (on_grid(layout, point), point):
            if polygon.inside(candidate) and not any(edge.contains(candidate) for edge in boundary):
                return candidate
    return None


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


def sign(value):
    return (value > 0) - (value < 0)


# the band runs one depth past each end of the edge, so that a lead meeting
# the marker's edge at 45 degrees is still cut whole
def pin_band(layout, end):
    depth = to_dbu(layout, IND_PIN_DEPTH)
    if end.dx() != 0 and end.dy() != 0:
        if abs(end.dx()) != abs(end.dy()):
            return None
        # a whole number of grid steps on each axis keeps the corners on grid
        grid = to_dbu(layout, GRID)
        depth = round(depth / math.sqrt(2) / grid) * grid
    along = pya.Vector(sign(end.dx()), sign(end.dy())) * depth
    across = pya.Vector(-sign(end.dy()), sign(end.dx())) * depth
    return pya.Polygon([
        end.p1 - along - across,
        end.p2 + along - across,
        end.p2 + along + across,
        end.p1 - along + across,
    ])


def pin_name(layout, cell, pin, labels):
    names = set()
    for label in labels.each():
        name = label.string.upper()
        if name in IND_PORTS and pin.inside(label.position()):
            names.add(name)
    where = place(layout, pin.bbox().center())
    if not names:
        raise LayerError(f"{cell.name}: inductor pin at {where} has no LA or LB label on TopMetal2")
    if len(names) > 1:
        raise LayerError(f"{cell.name}: inductor pin at {where} has labels {' and '.join(sorted(names))}")
    return names.pop()


def inductor(layout, cell, marker, metal, labels):
    where = place(layout, marker.bbox().center())
    area = pya.Region(marker)
    lead = metal & area

    pins = []
    for end in (area.edges() & lead).each():
        band = pin_band(layout, end)
        if band is None:
            raise LayerError(
                f"{cell.name}: inductor lead end at {place(layout, end.p1)} is neither "
                "orthogonal nor at 45 degrees"
            )
        pieces = (lead & pya.Region(band)).interacting(pya.Edges(end))
        pin = next(pieces.each(), None)
        if pieces.count() != 1 or pin.num_points_hull() != 4 or pin.holes() > 0:
            raise LayerError(
                f"{cell.name}: inductor pin at {place(layout, end.bbox().center())} is not "
                "one polygon of 4 vertices"
            )
        pins.append(pin)
    if len(pins) != 2:
        raise LayerError(
            f"{cell.name}: inductor at {where} has {len(pins)} TopMetal2 lead ends on "
            "its marker's edge, not 2"
        )

    named = {}
    for pin in pins:
        name = pin_name(layout, cell, pin, labels)
        if name in named:
            raise LayerError(f"{cell.name}: inductor at {where} has two {name} pins")
        named[name] = (pin, interior_point(layout, pin))

    centre = interior_point(layout, marker)
    if centre is None:
        raise LayerError(f"{cell.name}: inductor marker at {where} has no room for its text")
    return named, centre


# pins on IND:pin with LA and LB on IND:text and inductor2 on TEXT, as the
# kit's LVS deck needs them to extract an inductor2
def add_inductor_pins(layout, cell):
    markers = region(layout, cell, IND).merged()
    if markers.is_empty():
        return 0

    metal = region(layout, cell, TOPMETAL2).merged()
    labels = texts(layout, cell, TOPMETAL2_TEXT) + texts(layout, cell, TOPMETAL2_PIN)
    found = [inductor(layout, cell, marker, metal, labels) for marker in markers.each()]

    # the step owns IND:pin and IND:text of the top cell and the inductor2
    # texts, and writes them anew on each run
    pin_shapes = cell.shapes(layout.layer(*IND_PIN))
    pin_texts = cell.shapes(layout.layer(*IND_TEXT))
    device_texts = cell.shapes(layout.layer(*TEXT))
    pin_shapes.clear()
    pin_texts.clear()
    stale = [
        shape for shape in device_texts.each(pya.Shapes.STexts)
        if shape.text_string.lower() == IND_DEVICE
    ]
    for shape in stale:
        device_texts.erase(shape)

    for named, centre in found:
        for name, (pin, point) in sorted(named.items()):
            pin_shapes.insert(pin)
            pin_texts.insert(pya.Text(name, pya.Trans(point)))
        device_texts.insert(pya.Text(IND_DEVICE, pya.Trans(centre)))
    return len(found)


ADDITIONS = [
    ("EXTBlock over rppd", add_rppd_extblock),
    ("inductor pins", add_inductor_pins),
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
