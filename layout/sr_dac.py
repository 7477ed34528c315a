# ----------------------------------------------------------------------
# sr_dac.py  -  draws the 5-bit offset trim DAC
# ----------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from kit import (VIA, END, FINGER, WIRE, TAP, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, VIA3, VIA4,
                 PSD, NWELL, THICKOX, active_length, rect, square, gate_contact, via1, via2, label, pcell,
                 place, pmos, nmos, tap_ring)

TOPVIA1  = (125, 0)
TOPMET1  = (126, 0)

# ----------------------------------------------------------------------
# devices (um)
# ----------------------------------------------------------------------
SEG_W    = 1.0      # unit segment and diode finger, 1u x 10u
SEG_L    = 10.0
DIODE    = 76       # fingers in each half of xpref, 1:760 to a unit
RD       = {"w": 1.0, "l": 97.0, "segments": 20}
CCOMP    = 18.25    # cap_cmim side, dominant pole for a 1.3 MHz crossover

# Small devices in two rows, left to right: name, w, l, ng, the nets of
# the source/drain columns from left to right, the gate net.
ROW_N = [
    ("xnpddrive", 1,  1,  1, ["drive", "vss"],             "enb"),
    ("xninven",   1,  1,  1, ["vss", "enb"],               "en"),
] + [device for k in (4, 3, 2, 1, 0) for device in (
    ("xninv%d" % k,  1, 1, 1, ["vss", "t%dn" % k],         "t%d" % k),
    ("xnpush%d" % k, 1, 1, 1, ["sum", "bit%d" % k],        "t%dn" % k),
    ("xnpull%d" % k, 1, 1, 1, ["bit%d" % k, "pull"],       "t%d" % k),
)] + [
    ("xnpulla",   1, 10,  1, ["pull", "pull_a"],           "pull"),     # small, so 4 nA settles it in 30 us
    ("xnpullb",   1, 10,  1, ["pull_a", "pull_b"],         "pull"),
    ("xnpullc",   1, 10,  1, ["pull_b", "vss"],            "pull"),
    ("xnoutc",    1, 10,  1, ["vss", "out_b"],             "pull"),
    ("xnoutb",    1, 10,  1, ["out_b", "out_a"],           "pull"),
    ("xnouta",    1, 10,  1, ["out_a", "sum"],             "pull"),
    ("xnbias",    1,  4,  1, ["bias_n", "vss"],            "bias_n"),
    ("xntail",    2,  4,  2, ["vss", "tail", "vss"],       "bias_n"),
    # OTA pair ABBA, each 10u/4u device as two 5u fingers (40 um2 for 1.6 mV offset sigma)
    ("xninp",     5,  4,  1, ["mirror", "tail"],           "vref"),
    ("xninm",     5,  4,  1, ["tail", "drive"],            "fb"),
    ("xninm",     5,  4,  1, ["drive", "tail"],            "fb"),
    ("xninp",     5,  4,  1, ["tail", "mirror"],           "vref"),
    ("xnfollow", 20,  1,  4, ["rd", "unit_gate", "rd", "unit_gate", "rd"], "drive"),   # drive 0.45 V under VDD at ss
]

ROW_P = [
    ("xppdunit",  1,  1,  1, ["vdd", "unit_gate"],         "en"),
    ("xpinven",   1,  1,  1, ["enb", "vdd"],               "en"),
] + [
    ("xpinv%d" % k, 1, 1, 1, ["vdd", "t%dn" % k],          "t%d" % k) for k in (4, 3, 2, 1, 0)
] + [
    ("xpbias",    4,  4,  4, ["vdd", "ib", "vdd", "ib", "vdd"], "ib"),
    ("xpbiasn",   1,  4,  1, ["bias_n", "vdd"],            "ib"),
    ("xpload",    2,  8,  1, ["mirror", "vdd"],            "mirror"),   # long for a loop gain of 500
    ("xpload2",   2,  8,  1, ["vdd", "drive"],             "mirror"),
]

# ----------------------------------------------------------------------
# unit matrix
# ----------------------------------------------------------------------
# One string per matrix row, top row first: 0..4 the bit of the unit,
# s a spare dummy, d a ring dummy. Bit 0 sits at the centre; every other
# bit and the spares are point-symmetric about it.
MATRIX = [
    "ddddddddd",
    "d434s434d",
    "d2431342d",
    "d4s404s4d",
    "d2431342d",
    "d434s434d",
    "ddddddddd",
]
UNITS_PER_BIT = {"0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "s": 4}

# ----------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------
PITCH     = 2.1      # segment pitch across the whole array
GAP       = PITCH - SEG_W
HEIGHT    = active_length(SEG_L)
ROW_GAP   = 2.2      # between array rows, an ntap strip in each
ROW_PITCH = HEIGHT + ROW_GAP
STRAP     = (-0.05, 0.30)   # contact-row strap, from the active edge
SLOTS     = 5        # segments in a unit
SIDE      = 11       # finger slots in each row of a diode half
BIT_TRACK = [0.5 + 1.9 * k for k in range(5)]   # bit k's drop in a unit cell
TRACK     = 0.6      # channel track pitch
DEV_GAP   = 1.0      # between small devices in a row
CONNECTOR = 1.2      # pitch of the Metal3 links between the channels
RD_PITCH  = 2.0

ROWS      = len(MATRIX)
COLUMNS   = len(MATRIX[0])
SPINE_X   = 1.0      # left vdd spine, 1 um of Metal1
X0        = SPINE_X + 2.5                               # first slot of the left half
MATRIX_X  = X0 + SIDE * PITCH
RIGHT_X   = MATRIX_X + COLUMNS * SLOTS * PITCH          # first slot of the right half
ARRAY_END = RIGHT_X + (SIDE - 1) * PITCH + SEG_W
SPINE_END = ARRAY_END + 2.5

PORTS_CH1 = ["vref", "fb", "en", "t4", "t3", "t2", "t1", "t0", "sum", "rd"]
PORTS_CH2 = ["ib"]
OUTPUT    = "build/gds/sr_dac.gds"

layout, top = kit.begin("sr_dac")
assert all(len(row) == COLUMNS for row in MATRIX)
for bit, count in UNITS_PER_BIT.items():
    assert sum(row.count(bit) for row in MATRIX) == count, "bit %s needs %d units" % (bit, count)


# ----------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------
def segment(x, y):
    """A rotated pmosHV 1u/10u with its active at x..x+1, y..y+HEIGHT."""
    place(pmos(SEG_W, SEG_L), x + SEG_W, y, angle=90)


def slot_x(slot):
    return X0 + slot * PITCH


def gap_x(slot):
    """Centre of the gap right of a slot."""
    return slot_x(slot) + SEG_W + GAP / 2


def strap(x1, x2, y, end):
    if end == "bottom":
        rect(METAL1, x1, y + STRAP[0], x2, y + STRAP[1])
    else:
        rect(METAL1, x1, y + HEIGHT - STRAP[1], x2, y + HEIGHT - STRAP[0])


def strap_y(y, end):
    middle = (STRAP[0] + STRAP[1]) / 2
    return y + middle if end == "bottom" else y + HEIGHT - middle


def drop(x1, x2, y, strip_y):
    """Metal1 from a bottom strap at row y down onto the tap strip at strip_y."""
    rect(METAL1, x1, strip_y + TAP - 0.08, x2, y + STRAP[1])


def strip(kind, x1, x2, y):
    """A horizontal tap strip, 1 um high, over x1..x2 from y."""
    x1, x2 = round(x1, 2), round(x2, 2)
    place(pcell(kind, w="%gu" % TAP, l="%gu" % round(x2 - x1, 2)), x2, y, angle=90)


def via_stack(x, y, lower, upper):
    """Vias from Metal 'lower' to Metal 'upper' (1..5); 0.4 pads meet the Metal2..4 area rule."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    cuts   = [kit.VIA1, kit.VIA2, VIA3, VIA4]
    for level in range(lower, upper):
        square(cuts[level - 1], x, y, VIA)
    for level in range(lower, upper + 1):
        square(metals[level - 1], x, y, 0.4)


def row_plan(row, x0, y0):
    """A device row from x0: each device's (x, w, l, ng, finger top), its terminals (x, net, low) and its end."""
    devices, found, x = [], [], x0
    for name, w, l, ng, columns, gate in row:
        finger_top = y0 + w / ng
        pitch = l + FINGER
        devices.append((x, w, l, ng, finger_top))
        found += [(x + 0.15 + index * pitch, net, y0) for index, net in enumerate(columns)]
        found.append((x + END + l / 2, gate, finger_top + 0.45))
        x += active_length(l, ng) + DEV_GAP
    return devices, found, x - DEV_GAP


def reach(spans, net, x):
    x1, x2 = spans.get(net, (x, x))
    spans[net] = (min(x1, x - 0.3), max(x2, x + 0.3))


def pack(spans):
    """Left-edge assignment of net spans {net: (x1, x2)} to channel tracks, lowest first."""
    tracks, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + TRACK <= x1:
                break
        else:
            index = len(ends)
            ends.append(0)
        ends[index] = x2
        tracks[net] = index
    return tracks


# ----------------------------------------------------------------------
# vertical floorplan, bottom up
# ----------------------------------------------------------------------
# ptap strip, NMOS row, channel 1, ntap strip, PMOS row, channel 2, then
# the array. A channel is Metal2 tracks that the row's terminals rise to
# on Metal1; a net of both rows links its two tracks on Metal3 at its own
# connector, under the left diode half where no bit drop falls. Each bit
# unit's drain falls on Metal3 straight onto its bit's track in channel 1.
PTAP_Y  = 0.0
ROW_N_Y = PTAP_Y + TAP + 1.0
n_devices, n_terminals, n_end = row_plan(ROW_N, 2.0, ROW_N_Y)
ROW_N_TOP = max(device[4] for device in n_devices) + 0.6

p_nets      = {net for *_, columns, gate in ROW_P for net in columns + [gate]} - {"vdd"}
n_nets      = {net for *_, columns, gate in ROW_N for net in columns + [gate]} - {"vss"}
connector_x = {net: X0 + 1.0 + CONNECTOR * index for index, net in enumerate(sorted(p_nets & n_nets))}

drops = {}
for cells in MATRIX:
    for column, kind in enumerate(cells):
        if kind in "01234":
            x = MATRIX_X + column * SLOTS * PITCH + BIT_TRACK[int(kind)]
            drops.setdefault("bit" + kind, set()).add(round(x, 3))

# rd and drive leave channel 1 to the right, for R_D and the capacitor
RIGHT_GAP = max(n_end, SPINE_END) + 1.0
right_x   = {"rd": RIGHT_GAP + 0.5, "drive": RIGHT_GAP + 1.5}

# channel 1
spans1 = {}
for x, net, _ in n_terminals:
    if net != "vss":
        reach(spans1, net, x)
for net, x in list(connector_x.items()) + list(right_x.items()):
    reach(spans1, net, x)
for net, xs in drops.items():
    for x in xs:
        reach(spans1, net, x)
for net in PORTS_CH1:
    reach(spans1, net, 0.0)
ch1_y   = {net: ROW_N_TOP + 0.5 + TRACK * index for net, index in pack(spans1).items()}
ch1_top = max(ch1_y.values()) + WIRE / 2

# channel 2
STRIP_P_Y = ch1_top + 1.2
ROW_P_Y   = STRIP_P_Y + TAP + 1.0
p_devices, p_terminals, p_end = row_plan(ROW_P, SPINE_X + 2.5, ROW_P_Y)
ROW_P_TOP = max(device[4] for device in p_devices) + 0.6

spans2 = {}
for x, net, _ in p_terminals:
    if net != "vdd":
        reach(spans2, net, x)
for net, x in connector_x.items():
    reach(spans2, net, x)
for net in PORTS_CH2:
    reach(spans2, net, 0.0)
ch2_y   = {net: ROW_P_TOP + 0.5 + TRACK * index for net, index in pack(spans2).items()}
ch2_top = max(ch2_y.values()) + WIRE / 2

ARRAY_Y = ch2_top + 1.0 + TAP + 0.6


def row_y(row):
    """Active bottom of array row, 0 the bottom one (MATRIX's last string)."""
    return ARRAY_Y + row * ROW_PITCH


def strip_y(row):
    """The ntap strip under array row (row == ROWS: the one over the top row)."""
    return row_y(row) - ROW_GAP + 0.6


# ----------------------------------------------------------------------
# unit matrix
# ----------------------------------------------------------------------
# Every unit alike: five segments on one poly sheet, a's source dropped
# to the strip below, series straps a-b, b-c, c-d, d-e, the drain on e's
# top, gate contacts in the four gaps onto the row's gate line. A dummy
# has both contact rows and its gaps tied to its vdd drop.
bit_units = []
for index, cells in enumerate(MATRIX):
    row = ROWS - 1 - index
    y = row_y(row)
    middle = y + HEIGHT / 2
    for column, kind in enumerate(cells):
        first = SIDE + column * SLOTS
        x = slot_x(first)
        e = x + (SLOTS - 1) * PITCH
        for k in range(SLOTS):
            segment(x + k * PITCH, y)
        rect(GATPOLY, x - 0.18, y + END, e + SEG_W + 0.18, y + HEIGHT - END)
        for k in range(SLOTS - 1):
            gate_contact(gap_x(first + k), middle, poly=False)
        drop(x, x + SEG_W, y, strip_y(row))
        if kind in "ds":
            strap(x, e + SEG_W, y, "bottom")
            strap(x, e + SEG_W, y, "top")
            for k in range(SLOTS - 1):
                rect(METAL1, gap_x(first + k) - 0.2, y, gap_x(first + k) + 0.2, y + HEIGHT)
            continue

        # series straps and gate vias
        strap(x, x + SEG_W, y, "bottom")
        for k in (1, 3):
            strap(x + k * PITCH, x + (k + 1) * PITCH + SEG_W, y, "bottom")
        for k in (0, 2):
            strap(x + k * PITCH, x + (k + 1) * PITCH + SEG_W, y, "top")
        strap(e, e + SEG_W, y, "top")
        for k in range(SLOTS - 1):
            via1(gap_x(first + k), middle)

        # drain stub and drop to channel 1
        bit   = int(kind)
        top_y = strap_y(y, "top")
        track = x + BIT_TRACK[bit]
        via1(e + SEG_W / 2, top_y)
        rect(METAL2, track - WIRE / 2, top_y - WIRE / 2, e + SEG_W / 2 + WIRE / 2, top_y + WIRE / 2)
        via2(track, top_y)
        rect(METAL3, track - WIRE / 2, ch1_y["bit%d" % bit] - WIRE / 2, track + WIRE / 2, top_y + WIRE / 2)
        bit_units.append((bit, x, y))

# ----------------------------------------------------------------------
# reference diode, two halves of 76 fingers
# ----------------------------------------------------------------------
# Each half is seven rows of eleven finger slots beside the matrix rows,
# on the same pitch. The 77th slot of each half holds a dummy finger, at
# opposite corners so that the two halves stay point-symmetric.
DUMMY_SLOT = {"left": (ROWS - 1, 0), "right": (0, SIDE - 1)}
fingers    = {"left": 0, "right": 0}
for half, base in (("left", 0), ("right", SIDE + COLUMNS * SLOTS)):
    for row in range(ROWS):
        y = row_y(row)
        middle = y + HEIGHT / 2
        live = list(range(SIDE))

        # dummy finger, its gate contact outboard
        if DUMMY_SLOT[half][0] == row:
            live.remove(DUMMY_SLOT[half][1])
            x = slot_x(base + DUMMY_SLOT[half][1])
            contact = x - GAP / 2 if half == "left" else x + SEG_W + GAP / 2
            outer = (min(contact - 0.2, x), max(contact + 0.2, x + SEG_W))
            segment(x, y)
            rect(GATPOLY, min(contact - 0.35, x - 0.18), y + END, max(contact + 0.35, x + SEG_W + 0.18), y + HEIGHT - END)
            gate_contact(contact, middle, poly=False)
            rect(METAL1, contact - 0.2, y, contact + 0.2, y + HEIGHT)
            strap(*outer, y, "bottom")
            strap(*outer, y, "top")
            drop(x, x + SEG_W, y, strip_y(row))

        # live fingers in parallel, gate to drain in every gap
        x1, x2 = slot_x(base + live[0]), slot_x(base + live[-1]) + SEG_W
        for slot in live:
            segment(slot_x(base + slot), y)
        fingers[half] += len(live)
        rect(GATPOLY, x1 - 0.18, y + END, x2 + 0.18, y + HEIGHT - END)
        strap(x1, x2, y, "bottom")
        strap(x1, x2, y, "top")
        drop(x1, x2, y, strip_y(row))
        for slot in range(base + live[0], base + live[-1]):
            gate_contact(gap_x(slot), middle, poly=False)
            rect(METAL1, gap_x(slot) - 0.2, middle - 0.18, gap_x(slot) + 0.2, y + HEIGHT - STRAP[0])
            via1(gap_x(slot), middle)
assert fingers == {"left": DIODE, "right": DIODE}

# ----------------------------------------------------------------------
# bias, OTA, follower, switches and inverters
# ----------------------------------------------------------------------
# Unrotated, gate poly joined over the active to one contact.
for devices, make, y0 in ((n_devices, nmos, ROW_N_Y), (p_devices, pmos, ROW_P_Y)):
    for x, w, l, ng, finger_top in devices:
        place(make(w, l, ng), x, y0)
        for index in range(ng):
            gate = x + END + index * (l + FINGER)
            rect(GATPOLY, gate, finger_top, gate + l, finger_top + 0.6)
        if ng > 1:
            rect(GATPOLY, x + END, finger_top + 0.3, x + END + (ng - 1) * (l + FINGER) + l, finger_top + 0.6)
        gate_contact(x + END + l / 2, finger_top + 0.45)

# ----------------------------------------------------------------------
# R_D, twenty rppd segments and an end dummy each side
# ----------------------------------------------------------------------
# The chain snakes top and bottom; rd and vss both end at the bottom.
RD_X        = RIGHT_GAP + 4.0 + TAP + 1.0
RD_Y        = PTAP_Y + TAP + 1.5
rd_slots    = RD["segments"] + 2
bottom_head = RD_Y - 0.28
top_head    = RD_Y + RD["l"] + 0.28
for slot in range(rd_slots):
    place(pcell("rppd", w="%gu" % RD["w"], l="%gu" % RD["l"], b="0"), RD_X + slot * RD_PITCH, RD_Y)
for slot in range(1, RD["segments"]):
    head = top_head if slot % 2 else bottom_head
    rect(METAL1, RD_X + slot * RD_PITCH + 0.02, head - 0.15, RD_X + (slot + 1) * RD_PITCH + 0.98, head + 0.15)

# substrate ring, dummies and the vss end on it
ring = tuple(round(value, 2) for value in
             (RIGHT_GAP + 4.0, PTAP_Y, RD_X + rd_slots * RD_PITCH + 1.0, top_head + 0.15 + 1.0 + TAP))
tap_ring("ptap1", *ring)
for slot in (0, rd_slots - 1):
    x = RD_X + slot * RD_PITCH
    rect(METAL1, x + 0.02, top_head - 0.15, x + 0.98, ring[3] - TAP + 0.08)
for slot in (0, rd_slots - 2, rd_slots - 1):
    x = RD_X + slot * RD_PITCH
    rect(METAL1, x + 0.02, PTAP_Y + TAP - 0.08, x + 0.98, bottom_head + 0.15)

# ----------------------------------------------------------------------
# compensation capacitor, over the R_D ring
# ----------------------------------------------------------------------
# Its plates are Metal5 (vss) and TopMetal1 (drive); the top plate comes
# down through a Metal5 island beside the bottom plate.
CAP_X    = ring[0] + 2.0
CAP_Y    = ring[3] + 3.5
island_y = CAP_Y - 2.2
plate_x  = CAP_X + CCOMP - 2.0
place(pcell("cmim", w="%gu" % CCOMP, l="%gu" % CCOMP), CAP_X, CAP_Y)

# bottom plate to the ring's top side
for k in range(4):
    x = CAP_X + 2.0 + 4.0 * k
    via_stack(x, CAP_Y - 0.3, 1, 5)
    rect(METAL1, x - 0.2, ring[3] - TAP + 0.08, x + 0.2, CAP_Y - 0.3)

# top plate onto its island
rect(TOPMET1, plate_x - 1.0, island_y - 0.8, plate_x + 1.0, CAP_Y + 2.0)
rect(METAL5, plate_x - 0.6, island_y - 0.4, plate_x + 0.6, island_y + 0.4)
square(TOPVIA1, plate_x, island_y, 0.42)

# ----------------------------------------------------------------------
# straps
# ----------------------------------------------------------------------
# array gate lines, one a row across diode and matrix, joined on Metal3
ug_x = connector_x["unit_gate"]
for row in range(ROWS):
    middle = row_y(row) + HEIGHT / 2
    rect(METAL2, min(ug_x, X0) - WIRE / 2, middle - WIRE / 2, ARRAY_END, middle + WIRE / 2)
    via2(ug_x, middle)
rect(METAL3, ug_x - WIRE / 2, ch1_y["unit_gate"] - WIRE / 2, ug_x + WIRE / 2, row_y(ROWS - 1) + HEIGHT / 2 + WIRE / 2)

# channels; vss and vdd terminals drop to their tap strips instead
for terminals, track_y, spans, rail, rail_y in (
        (n_terminals, ch1_y, spans1, "vss", PTAP_Y + TAP - 0.08),
        (p_terminals, ch2_y, spans2, "vdd", STRIP_P_Y + TAP - 0.08)):
    for x, net, low in terminals:
        if net == rail:
            rect(METAL1, x - WIRE / 2, rail_y, x + WIRE / 2, low + 0.3)
            continue
        rect(METAL1, x - WIRE / 2, low, x + WIRE / 2, track_y[net] + WIRE / 2)
        via1(x, track_y[net])
    for net, (x1, x2) in spans.items():
        rect(METAL2, x1, track_y[net] - WIRE / 2, x2, track_y[net] + WIRE / 2)

# connectors between the channels, and the bit drops onto channel 1
for net, x in connector_x.items():
    rect(METAL3, x - WIRE / 2, ch1_y[net] - WIRE / 2, x + WIRE / 2, ch2_y[net] + WIRE / 2)
    via2(x, ch1_y[net])
    via2(x, ch2_y[net])
for net, xs in drops.items():
    for x in xs:
        via2(x, ch1_y[net])

# rd: the first segment's foot, under the ring on Metal2, up to channel 1
x = RD_X + RD_PITCH + 0.5
via1(x, bottom_head)
rect(METAL2, right_x["rd"] - WIRE / 2, bottom_head - WIRE / 2, x, bottom_head + WIRE / 2)
via2(right_x["rd"], bottom_head)
via2(right_x["rd"], ch1_y["rd"])
rect(METAL3, right_x["rd"] - WIRE / 2, bottom_head - WIRE / 2, right_x["rd"] + WIRE / 2, ch1_y["rd"] + WIRE / 2)

# drive: the capacitor's island down to channel 1
x = right_x["drive"]
rect(METAL5, x - 0.2, island_y - 0.2, plate_x, island_y + 0.2)
via_stack(x, island_y, 3, 5)
rect(METAL3, x - WIRE / 2, ch1_y["drive"] - WIRE / 2, x + WIRE / 2, island_y)
via2(x, ch1_y["drive"])

# ----------------------------------------------------------------------
# well, thick oxide and taps
# ----------------------------------------------------------------------
# ntap strips under each array row, over the top one and under the PMOS row
for row in range(ROWS + 1):
    strip("ntap1", SPINE_X, SPINE_END, strip_y(row))
strip("ntap1", SPINE_X, SPINE_END, STRIP_P_Y)
for x in (SPINE_X, SPINE_END - TAP):
    rect(METAL1, x + 0.08, STRIP_P_Y + 0.08, x + TAP - 0.08, strip_y(ROWS) + TAP - 0.08)

# implant, well and thick oxide
for row in range(ROWS):
    rect(PSD, X0 - 1.0, row_y(row) - 0.18, ARRAY_END + 1.0, row_y(row) + HEIGHT + 0.18)
well = (SPINE_X - 0.7, STRIP_P_Y - 0.7, SPINE_END + 0.7, strip_y(ROWS) + TAP + 0.7)
rect(NWELL, *well)
rect(THICKOX, *well)
rect(THICKOX, 1.0, ROW_N_Y - 0.6, n_end + 1.0, ROW_N_TOP + 0.3)

# ptap strip under the NMOS row, joined to the R_D ring
strip("ptap1", 0.5, ring[0] - 0.6, PTAP_Y)
rect(METAL1, ring[0] - 0.9, PTAP_Y + 0.08, ring[0] + 0.5, PTAP_Y + TAP - 0.08)

# ----------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------
for net in PORTS_CH1:
    label(METAL2[0], net, 0.2, ch1_y[net])
for net in PORTS_CH2:
    label(METAL2[0], net, 0.2, ch2_y[net])
label(METAL1[0], "vdd", (SPINE_X + SPINE_END) / 2, strip_y(ROWS) + TAP / 2)
label(METAL1[0], "vss", (ring[0] + ring[2]) / 2, PTAP_Y + TAP / 2)

kit.write(OUTPUT)

# ----------------------------------------------------------------------
# matrix centre and each bit's gate-area centroid against it
# ----------------------------------------------------------------------
unit_w   = (SLOTS - 1) * PITCH + SEG_W
centre_x = MATRIX_X + (COLUMNS * SLOTS * PITCH - GAP) / 2
centre_y = row_y((ROWS - 1) / 2) + HEIGHT / 2
for bit in range(5):
    units = [(x, y) for b, x, y in bit_units if b == bit]
    cx = sum(x + unit_w / 2 for x, _ in units) / len(units)
    cy = sum(y + HEIGHT / 2 for _, y in units) / len(units)
    print("bit %d: %2d units, centroid offset %+.3f %+.3f um" % (bit, len(units), cx - centre_x, cy - centre_y))
print("sr_dac: matrix %.2f..%.2f x %.2f..%.2f, centre %.3f %.3f; %.1f x %.1f um"
      % (MATRIX_X, MATRIX_X + COLUMNS * SLOTS * PITCH - GAP, row_y(0), row_y(ROWS - 1) + HEIGHT,
         centre_x, centre_y, top.dbbox().width(), top.dbbox().height()))
