# ----------------------------------------------------------------------
# sr_tia.py  -  draws the transimpedance stage
# ----------------------------------------------------------------------
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from kit import (END, FINGER, WIRE, VIA, TAP, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, VIA3, VIA4,
                 NWELL, THICKOX, rect, square, via1, via2, gate_contact, label, pcell, pmos, nmos, place,
                 active_length, tap_ring)

TOPVIA1  = (125, 0)
TOPMETAL = (126, 0)

# ----------------------------------------------------------------------
# devices (um)
# ----------------------------------------------------------------------
SEGMENTS = 20                                  # Rf, 25 kOhm a segment
RPPD     = {"w": 1.0, "l": 97.0}               # one Rf segment, also xzero
CF       = 18.25                               # xcf side
CC       = 15.0                                # xmiller side

PAIR     = {"w": 10.0, "l": 2.0}               # half of xinputn or xinputp; 40 um2 a side for 1.0 mV sigma
LOAD     = {"w": 2.0,  "l": 8.0}               # half of xloadd or xload, split in two for ABBA
TAIL     = {"w": 50.0,  "l": 1.0, "ng": 5}
SOURCE   = {"w": 140.0, "l": 1.0, "ng": 14}
BIAS     = {"w": 10.0,  "l": 1.0, "ng": 1}
DRIVE    = {"w": 30.0,  "l": 0.5, "ng": 3}

PAIR_ROW = "DABBAD"                            # A xinputn, B xinputp, D dummy
LOAD_ROW = "DABBAD"                            # A xloadd, B xload, D dummy

# ----------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------
RF_PITCH   = 2.0       # segment pitch, SalBlock to SalBlock 0.6
PAIR_PITCH = active_length(PAIR["l"]) + 0.8
LOAD_PITCH = LOAD["w"] + 1.2
GAP        = 0.8       # between the current sources
TRACK      = 0.7       # bus pitch

SUM_Y      = -1.6      # SUM via stack, under the first segment's head
INN_Y      = -2.3      # inn and vref tracks, out to the left edge
VREF_Y     = -3.0
WELL_TOP   = -2.0
PAIR_TOP   = -3.6      # active tops of the three device rows
SOURCE_TOP = -17.5
LOAD_TOP   = -33.5
CF_TOP     = -4.2      # MIM top of xcf; xmiller below it
CC_GAP     = 3.0       # MIM to MIM; keeps SUM's plate edge off zero's

RING_LEFT  = -2.4
WELL_LEFT  = 21.0
DEVICE_X   = WELL_LEFT + 0.7 + TAP + 0.8

OUTPUT     = "build/gds/sr_tia.gds"

assert SEGMENTS % 2 == 0, "an odd count would leave OUT at the top of the row"

layout, top = kit.begin("sr_tia")


# ----------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------
def hline(metal, x1, x2, y):
    rect(metal, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2)


def vline(metal, x, y1, y2):
    rect(metal, x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2)


def rise(x, y):
    """Via1 and Via2 at one point; the Metal2 between them is long enough for M2.d."""
    via1(x, y)
    via2(x, y)
    rect(METAL2, x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)


def upper_vias(x, y, plate=False):
    """Via3 and Via4 from Metal3 to a Metal5 pad; with plate, TopVia1 up to a TopMetal1 pad."""
    for via, metal in ((VIA3, METAL3), (VIA4, METAL4)):
        square(via, x, y, VIA)
        square(metal, x, y, 0.4)
    square(METAL5, x, y, 0.8)
    if plate:
        square(TOPVIA1, x, y, 0.42)
        square(TOPMETAL, x, y, 1.64)


def mos(cell, x, y_top, w, l, ng=1):
    """An unrotated MOS with its active top at y_top; returns its contact column x's."""
    place(cell, x, y_top - w / ng)
    return [x + 0.15 + k * (l + FINGER) for k in range(ng + 1)]


def bus(y, columns, *more):
    xs = columns + list(more)
    hline(METAL2, min(xs), max(xs), y)


# ----------------------------------------------------------------------
# feedback resistor row
# ----------------------------------------------------------------------
# Dummy, the segments and dummy side by side, then xzero. Segment 1 rises
# from SUM; jumpers alternate top and bottom, each one pitch long.
rppd     = pcell("rppd", w="%gu" % RPPD["w"], l="%gu" % RPPD["l"], b="0")
head_low = -0.28
head_top = RPPD["l"] + 0.28
row_x    = [k * RF_PITCH for k in range(SEGMENTS + 3)]
for x in row_x:
    place(rppd, x, 0)

for i in range(1, SEGMENTS):
    hline(METAL1, row_x[i] + 0.5, row_x[i + 1] + 0.5, head_top if i % 2 else head_low)

# dummies shorted, to vss at the ring
for x in (row_x[0], row_x[SEGMENTS + 1]):
    rect(METAL1, x + 0.35, head_low, x + 0.65, RPPD["l"] + 2.0)

sum_x  = row_x[1] + 0.5
out_x  = row_x[SEGMENTS] + 0.5
zero_x = row_x[SEGMENTS + 2] + 0.5

# ----------------------------------------------------------------------
# input pair, ABBA with a dummy at each end
# ----------------------------------------------------------------------
pair_cell   = pmos(PAIR["w"], PAIR["l"])
pair_len    = active_length(PAIR["l"])
pair_bottom = PAIR_TOP - PAIR["w"]
upper       = {net: pair_bottom - 0.8 - n * TRACK for n, net in enumerate(("vdd", "common", "mirror", "stage1"))}
upper_cols  = {net: [] for net in upper}
gates       = {"A": [], "B": []}
for k, role in enumerate(PAIR_ROW):
    x = DEVICE_X + k * PAIR_PITCH
    source, drain = mos(pair_cell, x, PAIR_TOP, PAIR["w"], PAIR["l"])
    gate = x + END + PAIR["l"] / 2
    if role == "D":
        nets = ("vdd", "vdd")
        rect(GATPOLY, x + END, PAIR_TOP, x + END + PAIR["l"], PAIR_TOP + 0.45)
        gate_contact(gate, PAIR_TOP + 0.3, poly=False)
        rect(METAL1, x, PAIR_TOP - 0.1, x + pair_len, PAIR_TOP + 0.48)
    else:
        nets = ("common", "mirror" if role == "A" else "stage1")
        y = INN_Y if role == "A" else VREF_Y
        rect(GATPOLY, x + END, PAIR_TOP, x + END + PAIR["l"], y + 0.2)
        gate_contact(gate, y, poly=False)
        rise(gate, y)
        gates[role].append(gate)
    for column, net in zip((source, drain), nets):
        vline(METAL1, column, pair_bottom, upper[net])
        via1(column, upper[net])
        upper_cols[net].append(column)
pair_right = x + pair_len

# gate tracks
hline(METAL3, RING_LEFT, max(gates["A"]), INN_Y)
hline(METAL3, RING_LEFT, max(gates["B"]), VREF_Y)

# ----------------------------------------------------------------------
# current sources, every gate on one ib bar
# ----------------------------------------------------------------------
x = DEVICE_X
tail_cols = mos(pmos(TAIL["w"], TAIL["l"], TAIL["ng"]), x, SOURCE_TOP, TAIL["w"], TAIL["l"], TAIL["ng"])
x += active_length(TAIL["l"], TAIL["ng"]) + GAP
source_cols = mos(pmos(SOURCE["w"], SOURCE["l"], SOURCE["ng"]), x, SOURCE_TOP, SOURCE["w"], SOURCE["l"], SOURCE["ng"])
x += active_length(SOURCE["l"], SOURCE["ng"]) + GAP
bias_cols = mos(pmos(BIAS["w"], BIAS["l"]), x, SOURCE_TOP, BIAS["w"], BIAS["l"])
sources_right = x + active_length(BIAS["l"])

# ib bar over the tops, xbias's drain up to it
ib_y = SOURCE_TOP + 0.38
rect(GATPOLY, DEVICE_X + END, SOURCE_TOP + 0.1, sources_right - END, SOURCE_TOP + 0.6)
for column in tail_cols[:-1] + source_cols[:-1] + bias_cols[:-1]:
    gate_contact(column + (TAIL["l"] + FINGER) / 2, ib_y, poly=False)
hline(METAL1, DEVICE_X + 0.5, sources_right, ib_y)
vline(METAL1, bias_cols[1], SOURCE_TOP, ib_y)

source_bottom = SOURCE_TOP - SOURCE["w"] / SOURCE["ng"]
lower      = {net: source_bottom - 0.8 - n * TRACK for n, net in enumerate(("vdd", "common", "out"))}
lower_cols = {net: [] for net in lower}
for cols, drain in ((tail_cols, "common"), (source_cols, "out"), (bias_cols[:1], None)):
    for k, column in enumerate(cols):
        net = "vdd" if k % 2 == 0 else drain
        vline(METAL1, column, source_bottom, lower[net])
        via1(column, lower[net])
        lower_cols[net].append(column)

# ----------------------------------------------------------------------
# load mirror, ABBA with a dummy at each end, and xdrive
# ----------------------------------------------------------------------
# Load fingers stand rotated: source row at the bottom, drain row on top.
load_cell   = nmos(LOAD["w"], LOAD["l"])
load_bottom = LOAD_TOP - active_length(LOAD["l"])
gate_low    = load_bottom + END
gate_high   = gate_low + LOAD["l"]
gate_mid    = (gate_low + gate_high) / 2
load_x      = [DEVICE_X + k * LOAD_PITCH for k in range(len(LOAD_ROW))]
near        = {net: LOAD_TOP + 0.9 + n * TRACK for n, net in enumerate(("stage1", "out", "mirror"))}
near_cols   = {net: [] for net in near}
vss_drops   = []
for x, role in zip(load_x, LOAD_ROW):
    top.insert(pya.DCellInstArray(load_cell.cell_index(), pya.DCplxTrans(1, 90, False, x + LOAD["w"], load_bottom)))
    middle = x + LOAD["w"] / 2
    vss_drops.append((middle, load_bottom + 0.15))
    if role == "D":
        outer = x - 0.7 if x == load_x[0] else x + LOAD["w"] + 0.7
        rect(GATPOLY, min(outer, x) - 0.2, gate_low, max(outer, x + LOAD["w"]) + 0.2, gate_high)
        gate_contact(outer, gate_mid)
        rect(METAL1, min(outer, x) - 0.15, LOAD_TOP - 0.3, max(outer + 0.15, x + LOAD["w"]), LOAD_TOP)
        vss_drops.append((outer, LOAD_TOP - 0.15))
        continue
    net = "mirror" if role == "A" else "stage1"
    vline(METAL1, middle, LOAD_TOP - 0.15, near[net])
    via1(middle, near[net])
    near_cols[net].append(middle)

# one gate sheet over A B B A, contacted in the gaps
actives = [x for x, role in zip(load_x, LOAD_ROW) if role != "D"]
rect(GATPOLY, actives[0] - 0.18, gate_low, actives[-1] + LOAD["w"] + 0.18, gate_high)
gaps = [x + (LOAD_PITCH + LOAD["w"]) / 2 for x in actives[:-1]]
for x in gaps:
    gate_contact(x, gate_mid)
hline(METAL1, gaps[0], gaps[-1], gate_mid)

# xdrive, gates on a bar over the top, contacted beyond its drain end
drive_x      = load_x[-1] + LOAD["w"] + 1.5
drive_cols   = mos(nmos(DRIVE["w"], DRIVE["l"], DRIVE["ng"]), drive_x, LOAD_TOP, DRIVE["w"], DRIVE["l"], DRIVE["ng"])
drive_right  = drive_x + active_length(DRIVE["l"], DRIVE["ng"])
drive_bottom = LOAD_TOP - DRIVE["w"] / DRIVE["ng"]
drive_gate   = drive_right + 0.5
rect(GATPOLY, drive_x + END, LOAD_TOP + 0.1, drive_gate + 0.22, LOAD_TOP + 0.6)
gate_contact(drive_gate, LOAD_TOP + 0.35, poly=False)
via1(drive_gate, LOAD_TOP + 0.35)
vline(METAL2, drive_gate, LOAD_TOP + 0.35, near["stage1"])
near_cols["stage1"].append(drive_gate)
for column in drive_cols[1::2]:
    vline(METAL1, column, LOAD_TOP, near["out"])
    via1(column, near["out"])
    near_cols["out"].append(column)
vss_drops += [(column, drive_bottom) for column in drive_cols[::2]]

# ----------------------------------------------------------------------
# capacitors
# ----------------------------------------------------------------------
# Both bottom plates are OUT and share one Metal5 sheet; both top plates
# leave on TopMetal1 to a Metal5 island, SUM's toward the first segment.
cf_y = CF_TOP - CF
cc_y = cf_y - CC_GAP - CC
place(pcell("cmim", w="%gu" % CF, l="%gu" % CF), 0.6, cf_y)
place(pcell("cmim", w="%gu" % CC, l="%gu" % CC), 0.6, cc_y)
rect(METAL5, 0, cc_y + CC, CC + 1.2, cf_y)

# SUM: first segment's head, xcf's top plate and the port
vline(METAL1, sum_x, head_low, SUM_Y)
rise(sum_x, SUM_Y)
upper_vias(sum_x, SUM_Y, plate=True)
rect(TOPMETAL, sum_x - 0.82, CF_TOP - 0.6, sum_x + 0.82, SUM_Y)
hline(METAL3, RING_LEFT, sum_x, SUM_Y)

# zero and OUT below xmiller
zero_pad = (4.0, cc_y - 2.0)
out_low  = drive_bottom - 0.6
zero_low = out_low - TRACK
upper_vias(*zero_pad, plate=True)
rect(TOPMETAL, zero_pad[0] - 0.82, zero_pad[1], zero_pad[0] + 0.82, cc_y + 0.6)
vline(METAL3, zero_pad[0], zero_pad[1], zero_low)
out_tab = CC - 3.0
rect(METAL5, out_tab - 0.4, out_low - 0.4, out_tab + 0.4, cc_y)
upper_vias(out_tab, out_low)

# ----------------------------------------------------------------------
# outline
# ----------------------------------------------------------------------
well_right  = max(pair_right, sources_right) + 0.8 + TAP + 0.7
well_bottom = lower["out"] - 0.85
taps        = (WELL_LEFT + 0.7 + TAP / 2, well_right - 0.7 - TAP / 2)
stage1_x    = well_right + 1.0      # right-hand channel: stage1, OUT, zero
chan_out    = stage1_x + TRACK
chan_zero   = chan_out + TRACK
ring_right  = chan_zero + 0.8 + TAP
ring_top    = RPPD["l"] + 0.61 + 1.0 + TAP
ring_bottom = drive_bottom - 1.0 - TAP

# ----------------------------------------------------------------------
# straps
# ----------------------------------------------------------------------
# The right-hand channel carries stage1, OUT and zero down past the
# well; OUT and zero then run back along the bottom to xmiller.

# row buses
bus(upper["common"], upper_cols["common"], tail_cols[1])
bus(upper["mirror"], upper_cols["mirror"], gaps[0])
bus(upper["stage1"], upper_cols["stage1"], stage1_x)
bus(lower["common"], lower_cols["common"])
bus(lower["out"], lower_cols["out"], chan_out)
bus(near["mirror"], near_cols["mirror"], gaps[0])
bus(near["out"], near_cols["out"], chan_out)
bus(near["stage1"], near_cols["stage1"], stage1_x)

# common: pair sources to tail drains
vline(METAL3, tail_cols[1], upper["common"], lower["common"])
via2(tail_cols[1], upper["common"])
via2(tail_cols[1], lower["common"])

# mirror: pair drain to the load's drains and gate sheet
vline(METAL3, gaps[0], upper["mirror"], gate_mid)
via2(gaps[0], upper["mirror"])
via2(gaps[0], near["mirror"])
rise(gaps[0], gate_mid)

# stage1: xzero's foot to the pair, load and xdrive
via1(zero_x, head_low)
hline(METAL2, zero_x, stage1_x, head_low)
vline(METAL3, stage1_x, head_low, near["stage1"])
for y in (head_low, upper["stage1"], near["stage1"]):
    via2(stage1_x, y)

# OUT: last segment's foot to xsource, xdrive and the capacitors
vline(METAL1, out_x, head_low, -1.0)
via1(out_x, -1.0)
hline(METAL2, out_x, chan_out, -1.0)
vline(METAL3, chan_out, -1.0, out_low)
for y in (-1.0, lower["out"], near["out"]):
    via2(chan_out, y)
hline(METAL3, out_tab, chan_out, out_low)

# zero: xzero's head to xmiller's top plate
hline(METAL1, zero_x, chan_zero, head_top)
rise(chan_zero, head_top)
vline(METAL3, chan_zero, head_top, zero_low)
hline(METAL3, zero_pad[0], chan_zero, zero_low)

# ib and vdd out to the right edge
via1(sources_right, ib_y)
hline(METAL2, sources_right, ring_right, ib_y)
hline(METAL2, taps[1], ring_right, upper["vdd"])

# vdd buses from tap to tap
for y in (upper["vdd"], lower["vdd"]):
    hline(METAL2, taps[0], taps[1], y)
    via1(taps[0], y)
    via1(taps[1], y)

# vss drops of the load row and xdrive
for x, y in vss_drops:
    vline(METAL1, x, y, ring_bottom + TAP / 2)

# ----------------------------------------------------------------------
# well, thick oxide and taps
# ----------------------------------------------------------------------
well = (WELL_LEFT, well_bottom, well_right, WELL_TOP)
rect(NWELL, *well)
rect(THICKOX, *well)
rect(THICKOX, load_x[0] - 1.3, drive_bottom - 0.6, drive_gate + 0.6, LOAD_TOP + 1.0)

strip = round(WELL_TOP - well_bottom - 1.4, 2)
for x in taps:
    place(pcell("ntap1", w="%gu" % TAP, l="%gu" % strip), x - TAP / 2, well_bottom + 0.7)
tap_ring("ptap1", RING_LEFT, ring_bottom, ring_right, ring_top)

# ----------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------
edge_left  = RING_LEFT + 0.3
edge_right = ring_right - 0.3
label(METAL3[0], "sum",  edge_left, SUM_Y)
label(METAL3[0], "inn",  edge_left, INN_Y)
label(METAL3[0], "vref", edge_left, VREF_Y)
label(METAL2[0], "vdd",  edge_right, upper["vdd"])
label(METAL2[0], "ib",   edge_right, ib_y)
label(METAL3[0], "out",  chan_out, (lower["out"] + near["out"]) / 2)
label(METAL1[0], "vss",  (RING_LEFT + ring_right) / 2, ring_bottom + TAP / 2)

kit.write(OUTPUT)
print("sr_tia: %d segments, %.1f x %.1f um" % (SEGMENTS, top.dbbox().width(), top.dbbox().height()))
