"""The npn13G2 unit, written layer by layer.

Magic's output rules cannot give a legal npn13G2: its GDS style makes
nBuLay from the device type, which rule NBL.e measures to the collector, and
writes no text on TEXT (63/0), so the kit's DRC deck does not recognise the
device and applies the nSD:block and ContBar rules of other devices to it (see the leaf reference in
doc/leaves.rst). This script writes the unit's GDS, which lib/leaf.tcl reads
into Magic after 'gds readonly true'.

Run with klayout -b -r lib/npn13g2_unit.py -rd out=FILE.gds -rd ports=FILE.ports
"""

import pya

CELL = "npn13g2_core"

# gds layers
ACTIV = (1, 0)
ACTIV_MASK = (1, 20)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
PSD = (14, 0)
TRANS = (26, 0)
EMWIND = (33, 0)
TEXT = (63, 0)

# every box is symmetric about x = 0 and y = 0: (x1, y1, x2, y2) in um,
# mirrored boxes are listed once with mirror=True
EMITTER = (-0.035, -0.45, 0.035, 0.45)
INTRINSIC = (-0.25, -0.60, 0.25, 0.60)
BASE = (-0.85, -0.75, 0.85, 0.75)
BASE_CONT = (0.50, -0.35, 0.66, 0.35)
BASE_M1 = (0.50, -0.40, 0.66, 0.40)
COLLECTOR = (0.85, -0.75, 1.47, 0.75)
COLLECTOR_CONT = (1.24, -0.55, 1.40, 0.55)
COLLECTOR_M1 = (1.24, -0.60, 1.40, 0.60)

# the emitter's via to its Metal2 pin sits below the base contacts, and
# the metal beside the emitter is kept narrow: every 0.1 fF from base to
# ground costs about 2 % of the unit's peak fT
EMITTER_M1 = (-0.08, -0.765, 0.08, 0.45)
EMITTER_VIA = (-0.095, -0.715, 0.095, -0.525)
EMITTER_VIA_M1 = (-0.105, -0.765, 0.105, -0.475)
EMITTER_M2 = (-0.15, -0.765, 0.15, -0.285)
DEVICE = (-1.65, -1.25, 1.65, 1.25)

# substrate tie: its Activ starts 0.2 um outside TRANS (npnG2.c), the pSD
# hole is TRANS itself
TIE_GAP = 0.20
TIE_WIDTH = 0.34
TIE_PSD = 0.20


def box(layout, cell, layer, coords, mirror=False):
    index = layout.layer(*layer)
    x1, y1, x2, y2 = coords
    shapes = cell.shapes(index)
    shapes.insert(pya.DBox(x1, y1, x2, y2))
    if mirror:
        shapes.insert(pya.DBox(-x2, y1, -x1, y2))


def ring(layout, cell, layer, inner, width):
    x1, y1, x2, y2 = inner
    outer = pya.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
    region = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(
        pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    cell.shapes(layout.layer(*layer)).insert(region)


def tie(layout, cell):
    x1, y1, x2, y2 = DEVICE
    inner = (x1 - TIE_GAP, y1 - TIE_GAP, x2 + TIE_GAP, y2 + TIE_GAP)
    ring(layout, cell, ACTIV, inner, TIE_WIDTH)
    ring(layout, cell, METAL1, inner, TIE_WIDTH)
    ring(layout, cell, PSD, DEVICE, TIE_GAP + TIE_WIDTH + TIE_PSD)

    # contact bars along each side, kept off the corners
    cont = 0.16
    inset = (TIE_WIDTH - cont) / 2
    gap = TIE_WIDTH + 0.18
    ix1, iy1, ix2, iy2 = inner
    w = TIE_WIDTH
    bars = [
        (ix1 - w + gap, iy1 - w + inset, ix2 + w - gap, iy1 - inset),
        (ix1 - w + gap, iy2 + inset, ix2 + w - gap, iy2 + w - inset),
        (ix1 - w + inset, iy1 - w + gap, ix1 - inset, iy2 + w - gap),
        (ix2 + inset, iy1 - w + gap, ix2 + w - inset, iy2 + w - gap),
    ]
    for bar in bars:
        box(layout, cell, CONT, bar)


def build(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    # the emitter window is the emitter's contact to Metal1: a Cont over it
    # would read as a base contact, since nSD:block covers the window
    box(layout, cell, EMWIND, EMITTER)
    box(layout, cell, ACTIV_MASK, INTRINSIC)
    box(layout, cell, NSD_BLOCK, BASE)
    box(layout, cell, METAL1, EMITTER_M1)
    box(layout, cell, METAL1, EMITTER_VIA_M1)
    box(layout, cell, VIA1, EMITTER_VIA)
    box(layout, cell, METAL2, EMITTER_M2)
    box(layout, cell, METAL2_PIN, EMITTER_M2)
    box(layout, cell, CONT, BASE_CONT, mirror=True)
    box(layout, cell, METAL1, BASE_M1, mirror=True)
    box(layout, cell, ACTIV, COLLECTOR, mirror=True)
    box(layout, cell, CONT, COLLECTOR_CONT, mirror=True)
    box(layout, cell, METAL1, COLLECTOR_M1, mirror=True)
    box(layout, cell, TRANS, DEVICE)
    tie(layout, cell)

    # the deck knows the device by these texts
    text = layout.layer(*TEXT)
    cell.shapes(text).insert(pya.DText("npn13G2", 0.0, DEVICE[1] + 0.2))
    cell.shapes(text).insert(pya.DText("E", 0.0, (EMITTER_M2[1] + EMITTER_M2[3]) / 2))

    layout.write(path)


# metal boxes that the Tcl leaf routes to, relative to the unit's centre
def write_ports(path):
    x1, y1, x2, y2 = DEVICE
    w = TIE_WIDTH
    outer = (x1 - TIE_GAP - w, y1 - TIE_GAP - w, x2 + TIE_GAP + w, y2 + TIE_GAP + w)
    bx1, by1, bx2, by2 = BASE_M1
    cx1, cy1, cx2, cy2 = COLLECTOR_M1
    rows = [
        ("emitter", EMITTER_M2),
        ("emitter_m1", EMITTER_M1),
        ("base_left", (-bx2, by1, -bx1, by2)),
        ("base_right", BASE_M1),
        ("collector_left", (-cx2, cy1, -cx1, cy2)),
        ("collector_right", COLLECTOR_M1),
        ("tie", outer),
    ]
    with open(path, "w") as out_file:
        out_file.write("# written by lib/npn13g2_unit.py\n")
        out_file.write("tie_width %.3f\n" % w)
        for name, coords in rows:
            out_file.write("%s %s\n" % (name, " ".join("%.3f" % v for v in coords)))


build(out)  # noqa: F821 (set by klayout -rd)
write_ports(ports)  # noqa: F821
