# ----------------------------------------------------------------------
# sr_buffer.py  -  draws the class-AB output buffer
# ----------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from kit import (VIA, END, FINGER, WIRE, TAP, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, PSD,
                 NWELL, THICKOX, VIA2, VIA3, VIA4, active_length, rect, square, gate_contact, via1, via2, label,
                 pcell, place)

TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

# ----------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------
TAP_GAP   = 1.0     # tap strip to the row's actives
GATE_UP   = 0.45    # gate contact above its finger's active
CHANNEL   = 1.0     # tallest active to the first track
SPACE     = 0.3     # between tracks
DEV_GAP   = 1.2     # between devices of a row
DUMMY_GAP = 0.6     # between a matched group and its dummies
ROW_GAP   = 0.6     # channel to the next row's tap strip
STRIP_X0  = -0.5    # left end of every tap strip
STRAP_W   = 3.0     # OUT strap, carries the load current
RAIL_W    = 1.0     # vdd and vss trunks
OUT_X     = 26.0    # left edge of both output devices, right of the spine
RES_GAP   = 1.5     # around the zero resistors
ZERO_R    = 85.0    # rppd length of xrzp and xrzn

# Trunks of the spine, left to right, on Metal3. Every net that leaves
# its row's channel rises or falls on its own trunk. The trunks run the
# block's height, so they stand apart and the quiet ones separate the gates.
SPINE_X   = 0.8
SPINE_GAP = 0.7
SPINE     = ["vss", "inn", "inp", "vdd", "ib", "en", "enb", "tail_n", "gate_p", "top_left", "top_right",
             "gate_n", "bottom_left", "bottom_right", "mirror", "tail_p", "bias_n", "cas_n", "cas_p",
             "ab_n", "ab_p", "switch_p"]
PORTS     = ["inn", "inp", "ib", "en"]    # trunks run on to the bottom edge

OUTPUT    = "build/gds/sr_buffer.gds"

layout, top = kit.begin("sr_buffer")


# ----------------------------------------------------------------------
# device specs
# ----------------------------------------------------------------------
def mos(name, d, g, s, w, l, ng=1):
    """A device as in the schematic: fingers of w / ng, source columns on the even ones."""
    return {"name": name, "w": w / ng, "l": l, "gates": [g] * ng, "after": DEV_GAP,
            "columns": [s if i % 2 == 0 else d for i in range(ng + 1)]}


def centroid(name, pattern, halves, source, w, l, rail):
    """A pair interleaved over one active, shared source, a tied dummy finger at each end."""
    columns = []
    for i in range(len(pattern) + 1):
        if i % 2:
            columns.append(source)
            continue
        letter = pattern[min(i, len(pattern) - 1)]
        assert i in (0, len(pattern)) or pattern[i - 1] == letter, name
        columns.append(halves[letter][0])
    dummy = {"name": name + " dummy", "w": w, "l": l, "gates": [rail], "columns": [rail, rail], "after": DUMMY_GAP}
    group = {"name": name, "w": w, "l": l, "gates": [halves[letter][1] for letter in pattern],
             "columns": columns, "after": DUMMY_GAP}
    return [dummy, group, dict(dummy, after=DEV_GAP)]


# ----------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------
# NMOS rows from the bottom up, PMOS rows from the OUT strap up. Each row
# has its tap strip on one side and its channel of tracks on the other; a
# number in a row moves the next device to that x. Channels list their
# tracks from the row outwards.
N_ROWS = [
    ([*centroid("bottom sources", "ABBA", {"A": ("bottom_left", "bias_n"), "B": ("bottom_right", "bias_n")},
                "vss", 15.0, 10.0, "vss"),             # xmbottom1/2 as two fingers each, for ABBA
      mos("xmtailn",      "tail_n",   "bias_n",   "vss",      20, 10, 2)],
     ["bias_n", "bottom_left", "bottom_right", "tail_n"]),

    ([mos("xmrefn",       "bias_n",   "bias_n",   "vss",      10, 10),
      mos("xmcaspsink",   "cas_p",    "bias_n",   "vss",      10, 10),
      mos("xmabpsink",    "ab_p",     "bias_n",   "vss",      10, 10),
      mos("xmswref1",     "switch_n", "switch_n", "vss",       1, 10),
      mos("xmcasndiode",  "cas_n",    "cas_n",    "vss",       1, 5),
      mos("xmswn",        "vdd",      "switch_n", "tail_n",   20, 2, 2),
      mos("xmswref2",     "switch_p", "switch_p", "switch_n", 10, 1)],
     ["bias_n", "cas_p", "ab_p", "switch_n", "cas_n", "vdd", "tail_n", "switch_p"]),

    ([*centroid("NMOS pair", "ABBAABBAABBA", {"A": ("top_left", "inn"), "B": ("top_right", "inp")},
                "tail_n", 10.0, 4.0, "vss"),
      mos("xmcasn1",      "float_low", "cas_n",   "bottom_left",  20, 1, 2),
      mos("xmcasn2",      "gate_n",    "cas_n",   "bottom_right", 20, 1, 2),
      mos("xmfloatn",     "mirror",    "ab_n",    "float_low",    10, 1)],
     ["tail_n", "top_left", "top_right", "inn", "inp", "bottom_left", "bottom_right", "cas_n",
      "float_low", "gate_n", "mirror", "ab_n"]),

    ([mos("xmpdinvn",     "enb",      "en",       "vss",       1, 1),
      mos("xmpdabn",      "ab_n",     "enb",      "vss",       1, 1),
      mos("xmpdn",        "gate_n",   "enb",      "vss",       1, 1),
      mos("xmabn",        "gate_p",   "ab_n",     "gate_n",   10, 1),
      mos("xmabn2",       "ab_n",     "ab_n",     "ab_n_mid", 10, 1),
      mos("xmabn1",       "ab_n_mid", "ab_n_mid", "vss",       6, 1),
      OUT_X,
      mos("xmoutn",       "out",      "gate_n",   "vss",     108, 1, 12),
      mos("xmpdout",      "out",      "enb",      "vss",       4, 1)],
     ["ab_n_mid", "ab_n", "gate_p", "gate_n", "en", "enb", "out"]),
]

P_ROWS = [
    ([mos("xmpdinvp",     "enb",      "en",       "vdd",       1, 1),
      mos("xmpdabp",      "ab_p",     "en",       "vdd",       1, 1),
      mos("xmpdp",        "gate_p",   "en",       "vdd",       1, 1),
      mos("xmabp",        "gate_n",   "ab_p",     "gate_p",   20, 1, 2),
      mos("xmabp2",       "ab_p",     "ab_p",     "ab_p_mid", 20, 1, 2),
      mos("xmabp1",       "ab_p_mid", "ab_p_mid", "vdd",      24, 1, 3),
      OUT_X,
      mos("xmoutp",       "out",      "gate_p",   "vdd",     360, 1, 36)],
     ["ab_p_mid", "ab_p", "gate_n", "gate_p", "en", "enb", "out"]),

    ([*centroid("PMOS pair", "ABBAABBAABBA", {"A": ("bottom_left", "inn"), "B": ("bottom_right", "inp")},
                "tail_p", 10.0, 2.0, "vdd"),
      *centroid("top mirror", "ABBA", {"A": ("top_left", "mirror"), "B": ("top_right", "mirror")},
                "vdd", 10.0, 4.0, "vdd"),
      mos("xmcasp1",      "mirror",   "cas_p",    "top_left",  20, 1, 2),
      mos("xmcasp2",      "gate_p",   "cas_p",    "top_right", 20, 1, 2)],
     ["tail_p", "bottom_left", "bottom_right", "inn", "inp", "top_left", "top_right", "mirror",
      "cas_p", "gate_p"]),

    ([mos("xmbias",       "ib",       "ib",       "vdd",       4, 4),
      mos("xmrefp",       "bias_n",   "ib",       "vdd",       4, 4),
      mos("xmcasnsource", "cas_n",    "ib",       "vdd",       4, 4),
      mos("xmabnsource",  "ab_n",     "ib",       "vdd",       4, 4),
      mos("xmswsource",   "switch_p", "ib",       "vdd",       4, 4),
      mos("xmcaspdiode",  "cas_p",    "cas_p",    "vdd",       1, 3),
      mos("xmtailp",      "tail_p",   "ib",       "vdd",       8, 4, 2),
      mos("xmswp",        "vss",      "switch_p", "tail_p",   20, 1, 2)],
     ["ib", "bias_n", "cas_n", "ab_n", "switch_p", "cas_p", "tail_p", "vss"]),
]

# ----------------------------------------------------------------------
# spine
# ----------------------------------------------------------------------
trunk_x, trunk_w, x = {}, {}, SPINE_X
for net in SPINE:
    trunk_w[net] = RAIL_W if net in ("vdd", "vss") else WIRE
    trunk_x[net] = x + trunk_w[net] / 2
    x += trunk_w[net] + SPINE_GAP
joins = {net: [] for net in SPINE}


# ----------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------
def channel(items, order):
    """Track centres and outer edge of a row's channel, measured from the row's actives."""
    u = max(spec["w"] for spec in items if isinstance(spec, dict)) + CHANNEL
    tracks = {}
    for net in order:
        width = STRAP_W if net == "out" else WIRE
        tracks[net] = u + width / 2
        u += width + SPACE
    return tracks, u - SPACE


def stack(x, y, dx=0.1):
    """Via1 on via2, the Metal2 between them stretched to its least area."""
    via1(x, y)
    via2(x, y)
    rect(METAL2, x - WIRE / 2 - dx, y - WIRE / 2, x + WIRE / 2 + dx, y + WIRE / 2)


def rail_vias(net, x, y):
    """Two via stacks from a tap strip up to a rail trunk."""
    for dx in (-0.25, 0.25):
        stack(x + dx, y)
    joins[net].append(y)


def draw_row(kind, base, sign, items, order):
    """One row; sign +1 draws the channel above the actives, -1 below. Returns its x end and outer y."""
    rail = "vss" if kind == "n" else "vdd"
    tracks, outer = channel(items, order)
    reach = {net: [] for net in order}

    def ry(u):
        return base + sign * u

    def drop(x, u, net):
        middle = tracks[net]
        if net == "out":
            rect(METAL1, x - WIRE / 2, ry(u), x + WIRE / 2, ry(middle + STRAP_W / 2 - 0.1))
            for dy in (-0.75, -0.25, 0.25, 0.75):
                via1(x, ry(middle + dy))
        else:
            rect(METAL1, x - WIRE / 2, ry(u), x + WIRE / 2, ry(middle))
            via1(x, ry(middle))
        reach[net].append(x)

    x = 0.0
    for spec in items:
        if not isinstance(spec, dict):
            x = spec
            continue
        w, l, ng = spec["w"], spec["l"], len(spec["gates"])
        cell = (kit.nmos if kind == "n" else kit.pmos)(round(w * ng, 3), l, ng)
        place(cell, x, base, mirror=sign < 0)
        pitch = l + FINGER

        # source and drain columns
        for i, net in enumerate(spec["columns"]):
            cx = x + END - FINGER / 2 + i * pitch
            if net == rail:
                rect(METAL1, cx - WIRE / 2, ry(0.3), cx + WIRE / 2, ry(-TAP_GAP - TAP / 2))
            else:
                drop(cx, w - 0.3, net)

        # gates, one contact a finger; a dummy's joins its first column
        gy = w + GATE_UP
        for j, net in enumerate(spec["gates"]):
            gx = x + END + l / 2 + j * pitch
            rect(GATPOLY, gx - l / 2, ry(w), gx + l / 2, ry(gy + 0.15))
            gate_contact(gx, ry(gy), poly=False)
            if net == rail:
                rect(METAL1, x, ry(w - 0.3), x + WIRE, ry(gy + 0.15))
                rect(METAL1, x, ry(gy - 0.15), gx, ry(gy + 0.15))
            else:
                drop(gx, gy, net)
        x += active_length(l, ng) + spec["after"]
        counts[kind] += 1
    end = x - DEV_GAP

    # one pSD over a PMOS row, so no notch opens between devices of unequal height
    if kind == "p":
        rect(PSD, -0.18, ry(-0.4), end + 0.18, ry(max(spec["w"] for spec in items if isinstance(spec, dict)) + 0.4))

    # tracks and their trunk vias
    for net in order:
        if net == "out":
            continue
        xs = reach[net] + ([trunk_x[net]] if net in trunk_x else [])
        y = ry(tracks[net])
        rect(METAL2, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
        if net in trunk_x:
            via2(trunk_x[net], y)
            joins[net].append(y)

    # tap strip
    span = round(end + 0.5 - STRIP_X0, 2)
    y1 = min(ry(-TAP_GAP - TAP), ry(-TAP_GAP))
    place(pcell("ptap1" if kind == "n" else "ntap1", w="%gu" % TAP, l="%gu" % span), STRIP_X0 + span, y1, angle=90)
    rail_vias(rail, trunk_x[rail], y1 + TAP / 2)
    return end, ry(outer), y1


# ----------------------------------------------------------------------
# device rows
# ----------------------------------------------------------------------
counts   = {"n": 0, "p": 0}
ends     = []
base     = 0.0
bottom   = base - TAP_GAP - TAP
for index, (items, order) in enumerate(N_ROWS):
    end, outer, _ = draw_row("n", base, 1, items, order)
    ends.append(end)
    if index < len(N_ROWS) - 1:
        base = outer + ROW_GAP + TAP_GAP + TAP
strap_y = base + channel(*N_ROWS[-1])[0]["out"]

# PMOS rows share the strap with the last NMOS row
base = strap_y + channel(*P_ROWS[0])[0]["out"]
p_ends = []
for index, (items, order) in enumerate(P_ROWS):
    if index:
        base = row_top + ROW_GAP + channel(items, order)[1]
    end, _, strip = draw_row("p", base, -1, items, order)
    p_ends.append(end)
    row_top = strip + TAP
right = max(ends + p_ends)

# ----------------------------------------------------------------------
# OUT strap and compensation
# ----------------------------------------------------------------------
# ccp above the strap and ccn below it, top plates joined by one
# TopMetal1 tab that drops through an island of Metal5 onto the strap.
cap_x     = p_ends[0] + 2.0
cap       = pcell("cmim", w="22u", l="22u")
place(cap, cap_x, strap_y + 1.6)
place(cap, cap_x, strap_y - 1.6 - 22.0)
island_x  = cap_x + 2.0
rect(TOPMETAL1, island_x - 1.0, strap_y - 2.2, island_x + 1.0, strap_y + 2.2)
square(TOPVIA1, island_x, strap_y, 0.42)
for layer in (METAL5, METAL4, METAL3):
    square(layer, island_x, strap_y, 1.0)
for dx in (-0.25, 0.25):
    for dy in (-0.25, 0.25):
        square(VIA4, island_x + dx, strap_y + dy, VIA)
        square(VIA3, island_x + dx, strap_y + dy, VIA)

# the strap, Metal3 over Metal2 as far as the island, Metal2 on to the edge
edge = cap_x + 22.0 + 4.5
rect(METAL2, OUT_X, strap_y - STRAP_W / 2, edge, strap_y + STRAP_W / 2)
rect(METAL3, OUT_X, strap_y - STRAP_W / 2, island_x + 0.5, strap_y + STRAP_W / 2)
x = OUT_X + 0.4
while x < island_x - 0.3:
    for dy in (-1.0, -0.5, 0.0, 0.5, 1.0):
        square(VIA2, x, strap_y + dy, VIA)
    x += 0.5

# bottom plates to Metal3 lines down the right side
lines = {}
for net, sign, line_x in (("zero_p", 1, cap_x + 24.0), ("zero_n", -1, cap_x + 25.5)):
    tab_y = strap_y + sign * 12.6
    rect(METAL5, cap_x + 22.0, tab_y - 0.5, line_x + 0.5, tab_y + 0.5)
    square(METAL4, line_x, tab_y, 1.0)
    square(METAL3, line_x, tab_y, 1.0)
    for dy in (-0.25, 0.25):
        square(VIA4, line_x, tab_y + dy, VIA)
        square(VIA3, line_x, tab_y + dy, VIA)
    lines[net] = (line_x, tab_y)

# ----------------------------------------------------------------------
# zero resistors
# ----------------------------------------------------------------------
# Both lie straight under the NMOS rows, left head on their gate trunk and
# right head joined to their capacitor's line. xrzp lies above xrzn so the
# two lines never cross.
res_y = {"zero_p": bottom - RES_GAP, "zero_n": bottom - 2 * RES_GAP - 1.0}
for net, gate in (("zero_p", "gate_p"), ("zero_n", "gate_n")):
    y = res_y[net]
    x0 = trunk_x[gate] + 0.28
    place(pcell("rppd", w="1u", l="%gu" % ZERO_R, b="0"), x0, y, angle=270)
    head_y, head_x = y - 0.5, x0 + ZERO_R + 0.28
    for hx in (trunk_x[gate], head_x):
        stack(hx, head_y)
    joins[gate].append(head_y)
    line_x, tab_y = lines[net]
    rect(METAL3, head_x - WIRE / 2, head_y - WIRE / 2, line_x + WIRE / 2, head_y + WIRE / 2)
    rect(METAL3, line_x - WIRE / 2, head_y - WIRE / 2, line_x + WIRE / 2, tab_y)

# ----------------------------------------------------------------------
# trunks, wells and the edge taps
# ----------------------------------------------------------------------
edge_y = res_y["zero_n"] - 1.0 - RES_GAP - TAP
span = round(edge - STRIP_X0, 2)
place(pcell("ptap1", w="%gu" % TAP, l="%gu" % span), edge, edge_y, angle=90)
rail_vias("vss", trunk_x["vss"], edge_y + TAP / 2)
for net in PORTS:
    joins[net].append(edge_y)
for net in SPINE:
    half = trunk_w[net] / 2
    rect(METAL3, trunk_x[net] - half, min(joins[net]) - 0.15, trunk_x[net] + half, max(joins[net]) + 0.15)

rect(NWELL, STRIP_X0 - 0.8, strap_y + STRAP_W / 2 + 0.3, max(p_ends) + 1.3, row_top + 0.8)
rect(THICKOX, STRIP_X0 - 0.8, bottom - 0.3, right + 1.3, row_top + 0.8)

# ----------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------
label(METAL1[0], "vdd", right / 2, row_top - TAP / 2)
label(METAL1[0], "vss", right / 2, edge_y + TAP / 2)
label(METAL2[0], "out", edge - 0.5, strap_y)
for net in PORTS:
    label(METAL3[0], net, trunk_x[net], edge_y + 0.3)

kit.write(OUTPUT)
print("sr_buffer: %d NMOS, %d PMOS, %.1f x %.1f um" % (counts["n"], counts["p"], top.dbbox().width(), top.dbbox().height()))
