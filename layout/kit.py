# ----------------------------------------------------------------------
# kit.py  -  SG13G2 layers, vias, labels and PCells for the layouts
# ----------------------------------------------------------------------
import os
import pya

# ----------------------------------------------------------------------
# layers (GDS layer, datatype)
# ----------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
NSD      = (7, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
MIM      = (36, 0)
THICKOX  = (44, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
EXTBLOCK = (111, 0)
PIN      = 2
TEXT     = 25

# ----------------------------------------------------------------------
# rules used by every drawing (um)
# ----------------------------------------------------------------------
CONTACT  = 0.16
VIA      = 0.19
WIRE     = 0.3
TAP      = 1.0      # ntap1 narrower than 1 um fails NBL.a
CORNER   = 0.4      # tap ring corner gap
END      = 0.34     # MOS active edge to gate, across the contact row
FINGER   = 0.38     # gate to gate, across a shared contact row

layout   = None
top      = None
variants = {}


def begin(name):
    """A new layout in the kit's technology with its top cell."""
    global layout, top
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    variants.clear()
    return layout, top


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


# ----------------------------------------------------------------------
# shapes
# ----------------------------------------------------------------------
def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(VIA1, x, y, VIA)
    square(METAL1, x, y, WIRE)
    square(METAL2, x, y, WIRE)


def via2(x, y):
    square(VIA2, x, y, VIA)
    square(METAL2, x, y, WIRE)
    square(METAL3, x, y, WIRE)


def gate_contact(x, y, poly=True):
    square(CONT, x, y, CONTACT)
    if poly:
        square(GATPOLY, x, y, CONTACT + 0.14)
    square(METAL1, x, y, 0.36)


def label(metal, text, x, y):
    """A port: a pin shape and its text on the given metal's GDS layer number."""
    rect((metal, PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(metal, TEXT)).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------
# the kit's PCells
# ----------------------------------------------------------------------
# Each variant is made once; IHP's PCells run one at a time.
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", dict(params))
    return variants[key]


def pmos(w, l, ng=1):
    return pcell("pmosHV", w="%gu" % w, l="%gu" % l, ng="%d" % ng)


def nmos(w, l, ng=1):
    return pcell("nmosHV", w="%gu" % w, l="%gu" % l, ng="%d" % ng)


def active_length(l, ng=1):
    """Active length of a MOS PCell of ng fingers of gate length l."""
    return ng * l + (ng - 1) * FINGER + 2 * END


def place(cell, x, y, angle=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, mirror, x, y)))


def tap_ring(kind, x1, y1, x2, y2):
    """Four tap strips whose outer edges are x1..x2, y1..y2, joined on Metal1 at the corners."""
    x1, y1, x2, y2 = (round(value, 2) for value in (x1, y1, x2, y2))
    span = round(y2 - y1, 2)
    for x in (x1, x2 - TAP):
        place(pcell(kind, w="%gu" % TAP, l="%gu" % span), x, y1)

    # Strips that abut put contacts too close at the corners, so the
    # horizontal ones stop short and Metal1 bridges the gap.
    span = round(x2 - x1 - 2 * TAP - 2 * CORNER, 2)
    for y in (y1, y2 - TAP):
        place(pcell(kind, w="%gu" % TAP, l="%gu" % span), x2 - TAP - CORNER, y, angle=90)
    inset = 0.08
    rect(METAL1, x1 + inset, y1 + inset, x2 - inset, y1 + TAP - inset)
    rect(METAL1, x1 + inset, y2 - TAP + inset, x2 - inset, y2 - inset)
    rect(METAL1, x1 + inset, y1 + inset, x1 + TAP - inset, y2 - inset)
    rect(METAL1, x2 - TAP + inset, y1 + inset, x2 - inset, y2 - inset)
