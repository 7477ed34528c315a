# ----------------------------------------------------------------------
# sr_mirror.py  -  draws the centre mirror array
# ----------------------------------------------------------------------
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from kit import (CONTACT, VIA, END, FINGER, WIRE, TAP, GATPOLY, METAL1, METAL2, METAL3, PSD, NWELL, THICKOX,
                 active_length, rect, gate_contact, via1, via2, label, pmos, tap_ring)

# ----------------------------------------------------------------------
# devices (um)
# ----------------------------------------------------------------------
SEGMENT  = {"w": 1.6, "l": 7.5}
CASCODE  = {"w": 12.0, "l": 1.0}

# cascode bias stack, ordered from vdd to ib; each gate on ib or on its drain
# The replica takes two fingers because four widen the stack until the
# middle of the array lies over 20 um from a well tap (LU.a).
BIAS = [
    {"name": "xbd1", "w": 20.0, "l": 2.0, "ng": 1, "gate": "drain"},
    {"name": "xbd2", "w": 48.0, "l": 1.0, "ng": 2, "gate": "ib"},
]

# ----------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------
PITCH    = 2.7      # segment pitch, three to a grid cell
ROW_GAP  = 1.0      # between segment rows
STRAP    = (-0.05, 0.30)   # end strap about the contact row, from the active edge
TRACK    = 0.6      # channel track pitch
RISE     = 1.0      # shortest output drop below a cascode drain

UNIT_ROWS = ["u11 u12 u13", "u21 u22 u23", "u31 u32 u33"]
UNITS     = [name for row in UNIT_ROWS for name in row.split()]
DIODE     = "u22"

OUTPUT    = "build/gds/sr_mirror.gds"

layout, top = kit.begin("sr_mirror")


# ----------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------
def segment(x, y, w, l, flipped=False):
    """A rotated pmosHV with its active at x..x+w, y..y+length; source at the bottom unless flipped."""
    cell = pmos(w, l)
    if flipped:
        trans = pya.DCplxTrans(1, 270, False, x, y + active_length(l))
    else:
        trans = pya.DCplxTrans(1, 90, False, x + w, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def strap(x1, x2, y, length, end):
    """Metal1 over a segment's end contact row; end is 'bottom' or 'top'."""
    if end == "bottom":
        rect(METAL1, x1, y + STRAP[0], x2, y + STRAP[1])
    else:
        rect(METAL1, x1, y + length - STRAP[1], x2, y + length - STRAP[0])


def strap_y(y, length, end):
    middle = (STRAP[0] + STRAP[1]) / 2
    return y + middle if end == "bottom" else y + length - middle


def poly_sheet(x1, x2, y, l):
    rect(GATPOLY, x1, y + END, x2, y + active_length(l) - END)


# ----------------------------------------------------------------------
# grid
# ----------------------------------------------------------------------
w, l      = SEGMENT["w"], SEGMENT["l"]
height    = active_length(l)
row_pitch = height + ROW_GAP
gap       = PITCH - w
columns   = 3 * 3 + 2
left      = 0.0
right     = left + (columns - 1) * PITCH
spine_left   = left - gap / 2
spine_right   = right + w + gap / 2
in_x      = left + w / 2


def row_y(index):
    """Active bottom of grid row index, 0 the bottom dummy row and 4 the top one."""
    return index * row_pitch


# ----------------------------------------------------------------------
# dummy ring
# ----------------------------------------------------------------------
dummies = 0
for index in (0, 4):
    y = row_y(index)
    for column in range(columns):
        segment(left + column * PITCH, y, w, l)
        dummies += 1
    poly_sheet(spine_left - 0.15, spine_right + 0.15, y, l)
    strap(spine_left - 0.2, spine_right + 0.2, y, height, "bottom")
    strap(spine_left - 0.2, spine_right + 0.2, y, height, "top")
    for column in range(-1, columns):
        x = left + column * PITCH + w + gap / 2
        gate_contact(x, y + height / 2, poly=False)
        rect(METAL1, x - 0.2, y, x + 0.2, y + height)

for index in (1, 2, 3):
    y = row_y(index)
    for x, contact in ((left, spine_left), (right, spine_right)):
        segment(x, y, w, l)
        dummies += 1
        poly_sheet(x - 0.18, x + w + 0.18, y, l)
        rect(GATPOLY, contact, y + height / 2 - 0.15, x + w / 2, y + height / 2 + 0.15)
        gate_contact(contact, y + height / 2)
        strap(min(x, contact - 0.2), max(x + w, contact + 0.2), y, height, "bottom")
        strap(min(x, contact - 0.2), max(x + w, contact + 0.2), y, height, "top")

# vdd spines
for x in (spine_left, spine_right):
    rect(METAL1, x - 0.2, row_y(0) + STRAP[0], x + 0.2, row_y(4) + height - STRAP[0])

# ----------------------------------------------------------------------
# units
# ----------------------------------------------------------------------
# Every unit is drawn alike: a (vdd at the bottom), b flipped, c (drain at
# the top), gate contacts in the two gaps, vdd via on a and drain via on c.
tracks = {}
for row, names in enumerate(UNIT_ROWS):
    y = row_y(3 - row)
    middle = y + height / 2
    for column, name in enumerate(names.split()):
        x = left + (1 + 3 * column) * PITCH
        for index in range(3):
            segment(x + index * PITCH, y, w, l, flipped=index == 1)
        poly_sheet(x - 0.18, x + 2 * PITCH + w + 0.18, y, l)

        # series straps
        strap(x, x + w, y, height, "bottom")
        strap(x, x + PITCH + w, y, height, "top")
        strap(x + PITCH, x + 2 * PITCH + w, y, height, "bottom")
        strap(x + 2 * PITCH, x + 2 * PITCH + w, y, height, "top")

        # gate, source and drain vias
        for index in (0, 1):
            gate_contact(x + index * PITCH + w + gap / 2, middle, poly=False)
            via1(x + index * PITCH + w + gap / 2, middle)
        via1(x + w / 2, strap_y(y, height, "bottom"))
        via1(x + 2 * PITCH + w / 2, strap_y(y, height, "top"))

        # drain bar and its track
        # A unit in row r takes the track over its r-th segment, so the
        # three units of a column never share a track.
        top_y = strap_y(y, height, "top")
        rect(METAL2, x, y + height - STRAP[1], x + 2 * PITCH + w, y + height - STRAP[0])
        tracks[name] = (x + row * PITCH + w / 2, top_y)
        via2(*tracks[name])

    # vdd bar and gate line
    bottom_y = strap_y(y, height, "bottom")
    rect(METAL2, spine_left, y + STRAP[0], spine_right, y + STRAP[1])
    via1(spine_left, bottom_y)
    via1(spine_right, bottom_y)
    rect(METAL2, in_x - WIRE / 2, middle - WIRE / 2, x + PITCH + w + gap / 2 + WIRE / 2, middle + WIRE / 2)
    via2(in_x, middle)

# ----------------------------------------------------------------------
# cascode row
# ----------------------------------------------------------------------
# Sources sit half a pitch from the array's tracks, so each channel lane
# is one straight Metal2 run between two Metal3 drops.
channel_top = row_y(0) + STRAP[0] - 0.75
channel     = {name: channel_top - n * TRACK for n, name in enumerate(UNITS)}
cascode_w   = CASCODE["w"]
cascode_x0  = tracks["u11"][0] + PITCH / 2 - 0.15
ib_bottom   = min(channel.values()) - WIRE / 2 - 0.3
cascode_y   = ib_bottom - 0.23 - cascode_w
ib_y        = ib_bottom + WIRE / 2
source_y    = cascode_y + cascode_w - 0.4
drain_y     = cascode_y + 0.4

# Cascodes are drawn unrotated, source on the left and drain on the right.
drains = {}
for index, name in enumerate(UNITS):
    x = cascode_x0 + index * PITCH
    top.insert(pya.DCellInstArray(pmos(cascode_w, CASCODE["l"]).cell_index(), pya.DCplxTrans(1, 0, False, x, cascode_y)))
    rect(GATPOLY, x + END, cascode_y + cascode_w, x + END + CASCODE["l"], ib_y + 0.15)
    gate_contact(x + END + CASCODE["l"] / 2, ib_y, poly=False)

    # source via stack and channel route
    source_x = x + 0.15
    via1(source_x, source_y)
    via2(source_x, source_y)
    rect(METAL2, source_x - WIRE / 2, source_y - 0.25, source_x + WIRE / 2, source_y + 0.25)
    track_x, track_y = tracks[name]
    lane = channel[name]
    rect(METAL3, track_x - WIRE / 2, lane - WIRE / 2, track_x + WIRE / 2, track_y + WIRE / 2)
    rect(METAL3, source_x - WIRE / 2, source_y, source_x + WIRE / 2, lane + WIRE / 2)
    rect(METAL2, min(track_x, source_x) - WIRE / 2, lane - WIRE / 2, max(track_x, source_x) + WIRE / 2, lane + WIRE / 2)
    via2(track_x, lane)
    via2(source_x, lane)

    drains[name] = x + active_length(CASCODE["l"]) - 0.15
    via1(drains[name], drain_y)
    rect(METAL2, drains[name] - WIRE / 2, drain_y - 0.25, drains[name] + WIRE / 2, drain_y + 0.25)

cascode_right = cascode_x0 + (len(UNITS) - 1) * PITCH + active_length(CASCODE["l"])

# ----------------------------------------------------------------------
# output comb
# ----------------------------------------------------------------------
# Each output drain drops on Metal2 and runs to the diode's column on
# Metal3, so drop plus run is the same for all eight.
centre  = UNITS.index(DIODE)
out_x   = drains[DIODE]
reach   = max(abs(index - centre) for index in range(len(UNITS)))
lanes   = {}
for index, name in enumerate(UNITS):
    if name == DIODE:
        continue
    offset = abs(index - centre)
    lanes[offset] = drain_y - RISE - (reach - offset) * PITCH
    rect(METAL2, drains[name] - WIRE / 2, lanes[offset], drains[name] + WIRE / 2, drain_y)
    rect(METAL3, drains[name], lanes[offset] - WIRE / 2, out_x, lanes[offset] + WIRE / 2)
    via2(drains[name], lanes[offset])
rect(METAL3, out_x - WIRE / 2, min(lanes.values()) - WIRE / 2, out_x + WIRE / 2, max(lanes.values()) + WIRE / 2)

# diode drain to the gate spine
in_lane = min(lanes.values()) - 1.0
rect(METAL2, out_x - WIRE / 2, in_lane - WIRE / 2, out_x + WIRE / 2, drain_y)
rect(METAL2, in_x - WIRE / 2, in_lane - WIRE / 2, out_x + WIRE / 2, in_lane + WIRE / 2)
via2(in_x, in_lane)
rect(METAL3, in_x - WIRE / 2, in_lane, in_x + WIRE / 2, row_y(3) + height / 2)

# ----------------------------------------------------------------------
# cascode bias stack
# ----------------------------------------------------------------------
# The stack runs from ib beside the last cascode out to vdd at the ring.
# Every device is wider than it is long, so each stands unrotated and
# mirrored: drain column on the left, source column on the right, each a
# terminal (x, low, high). A device of several fingers can only start the
# stack. Its odd columns are the drain and rise straight to ib, and its even
# ones, both ends among them, are the source and meet below the active.
bias_top = ib_bottom - 0.45
join_y   = bias_top - 0.5      # Metal1 joins from one device to the next
x        = cascode_right + gap
lowest   = bias_top
source   = None


def level(terminal, y):
    """The height at which a wire meets a terminal column, within its length."""
    _, low, high = terminal
    return min(max(y, low + WIRE / 2), high - WIRE / 2)


for device in reversed(BIAS):
    fingers = device["ng"]
    width   = device["w"] / fingers
    length  = active_length(device["l"], fingers)
    pitch   = device["l"] + FINGER
    assert length <= width, "a bias device must be wider than it is long"
    assert device["gate"] in ("ib", "drain")
    assert fingers == 1 or (source is None and fingers % 2 == 0), "only the first bias device may have fingers, an even number"
    bottom = bias_top - width
    trans  = pya.DCplxTrans(1, 180, True, x + length, bottom)
    top.insert(pya.DCellInstArray(pmos(device["w"], device["l"], fingers).cell_index(), trans))
    for finger in range(fingers):
        gate_x = x + END + finger * pitch
        rect(GATPOLY, gate_x, bias_top, gate_x + device["l"], ib_y + 0.15)
        gate_contact(gate_x + device["l"] / 2, ib_y)
    columns = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    drain   = (columns[0], bottom, bias_top)
    end     = x + length
    lowest  = min(lowest, bottom)

    # A diode on its own drain takes its gate back to the bend before it,
    # clear of the ib line, which stops at the last gate on ib.
    if device["gate"] == "drain":
        assert source is not None, "a drain-gated device cannot start the stack"
        bend = x - gap / 2
        rect(METAL1, bend - WIRE / 2, ib_y - WIRE / 2, x + END + device["l"] / 2 + CONTACT, ib_y + WIRE / 2)
        rect(METAL1, bend - WIRE / 2, join_y, bend + WIRE / 2, ib_y)
    else:
        ib_right = end

    # drain to ib, or to the source before it
    if fingers > 1:
        below = bottom - 0.4
        for column in columns[1::2]:
            rect(METAL1, column - WIRE / 2, bias_top - WIRE, column + WIRE / 2, ib_y)
        for column in columns[::2]:
            rect(METAL1, column - WIRE / 2, below - WIRE / 2, column + WIRE / 2, bottom + WIRE)
        rect(METAL1, columns[0] - WIRE / 2, below - WIRE / 2, columns[-1] + WIRE / 2, below + WIRE / 2)
        lowest = min(lowest, below - WIRE / 2)
    elif source is None:
        rect(METAL1, drain[0] - WIRE / 2, bias_top - WIRE, drain[0] + WIRE / 2, ib_y)
    else:
        start, finish, bend = level(source, join_y), level(drain, join_y), x - gap / 2
        rect(METAL1, source[0], start - WIRE / 2, bend + WIRE / 2, start + WIRE / 2)
        rect(METAL1, bend - WIRE / 2, min(start, finish) - WIRE / 2, bend + WIRE / 2, max(start, finish) + WIRE / 2)
        rect(METAL1, bend - WIRE / 2, finish - WIRE / 2, drain[0], finish + WIRE / 2)
    source = (columns[-1], bottom, bias_top)
    x = end + gap

stack_right = end
supply = source

# ib line over the cascode and bias gates
rect(METAL1, cascode_x0, ib_y - WIRE / 2, ib_right, ib_y + WIRE / 2)

# ----------------------------------------------------------------------
# well, implants and taps
# ----------------------------------------------------------------------
inner_left   = spine_left - 0.2 - 0.4
inner_right  = max(spine_right + 0.2, stack_right + 0.4) + 0.5
inner_top    = row_y(4) + height + 0.6
inner_bottom = min(in_lane - WIRE / 2, lowest - 0.4) - 0.6

# implants
rect(PSD, left - 0.4, row_y(0) - 0.18, right + w + 0.4, row_y(4) + height + 0.18)
rect(PSD, cascode_x0 - 0.4, min(cascode_y, lowest) - 0.4, stack_right + 0.4, ib_y + 0.4)

# well taps and their vdd joins
tap_ring("ntap1", inner_left - TAP, inner_bottom - TAP, inner_right + TAP, inner_top + TAP)
rect(METAL1, inner_left - 0.3, row_y(0) + STRAP[0], spine_left, row_y(4) + height - STRAP[0])
rect(METAL1, spine_left - 0.2, row_y(4) + height - STRAP[1], spine_right + 0.2, inner_top + 0.1)
supply_y = level(supply, join_y)
rect(METAL1, supply[0], supply_y - WIRE / 2, inner_right + 0.3, supply_y + WIRE / 2)

# well, thick oxide and substrate taps
well = (inner_left - TAP - 0.7, inner_bottom - TAP - 0.7, inner_right + TAP + 0.7, inner_top + TAP + 0.7)
rect(NWELL, *well)
rect(THICKOX, *well)

outer = 1.0
tap_ring("ptap1", well[0] - outer - TAP, well[1] - outer - TAP, well[2] + outer + TAP, well[3] + outer + TAP)

# ----------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------
label(METAL1[0], "vdd", (inner_left + inner_right) / 2, inner_top + TAP / 2)
label(METAL1[0], "vss", (well[0] + well[2]) / 2, well[3] + outer + TAP / 2)
label(METAL3[0], "in", in_x, (in_lane + cascode_y) / 2)
label(METAL3[0], "out", out_x, (min(lanes.values()) + max(lanes.values())) / 2)
label(METAL1[0], "ib", cascode_x0 + 0.5, ib_y)

kit.write(OUTPUT)
print("sr_mirror: %d dummies, %.1f x %.1f um" % (dummies, top.dbbox().width(), top.dbbox().height()))
