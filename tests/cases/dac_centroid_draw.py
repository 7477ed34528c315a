# ----------------------------------------------------------------------
# dac_centroid_draw.py  -  test DAC matrices of transistor-like shapes
# ----------------------------------------------------------------------
import os
import klayout.db as db

# ----------------------------------------------------------------------
# layers and geometry (um)
# ----------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
TEXT     = 25

DIFFUSION = 1.0     # between gates, and at each end
GATE      = 0.5     # poly width, the channel length
WIDTH     = 1.0     # active height, the channel width


# ----------------------------------------------------------------------
# matrix file
# ----------------------------------------------------------------------
# "pitch X Y", one "row" line a matrix row from the top (0..4 a bit, s a
# spare, d a dummy), "segments ROW COLUMN N" for a unit of N segments,
# "shared ROW ROW COLUMN" for two units of a column on one drain net,
# "inverter BIT COLUMN" for a trim inverter's PMOS below the matrix and
# "omit_label NAME".
def read_matrix(path):
    pitch, rows, segments, omitted = None, [], {}, set()
    shared, inverters = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "pitch" and len(words) == 3:
                pitch = (float(words[1]), float(words[2]))
            elif words[0] == "row":
                rows.append(words[1:])
            elif words[0] == "segments" and len(words) == 4:
                segments[(int(words[1]), int(words[2]))] = int(words[3])
            elif words[0] == "shared" and len(words) == 4:
                shared.append(tuple(int(word) for word in words[1:]))
            elif words[0] == "inverter" and len(words) == 3:
                inverters.append((int(words[1]), int(words[2])))
            elif words[0] == "omit_label":
                omitted.update(words[1:])
            else:
                raise ValueError("%s:%d: cannot read '%s'" % (path, number, line.strip()))
    if pitch is None or not rows:
        raise ValueError("%s: needs a pitch and at least one row" % path)
    return pitch, rows, segments, omitted, shared, inverters


# ----------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------
def draw(path, folder):
    pitch, rows, segments, omitted, shared, inverters = read_matrix(path)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_case")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def contact(x, y, text=None):
        box(CONT, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(METAL1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if text and text not in omitted:
            top.shapes(layout.layer(METAL1[0], TEXT)).insert(db.DText(text, x, y))

    for row, cells in enumerate(rows):
        for column, code in enumerate(cells):
            if code not in "01234":
                continue
            x, y = column * pitch[0], -row * pitch[1]
            count = segments.get((row, column), 5)
            length = DIFFUSION + count * (GATE + DIFFUSION)

            # series segments under one poly comb
            box(ACTIV, x, y, x + length, y + WIDTH)
            box(PSD, x - 0.2, y - 0.2, x + length + 0.2, y + WIDTH + 0.2)
            for index in range(count):
                gate = x + DIFFUSION + index * (GATE + DIFFUSION)
                box(GATPOLY, gate, y - 0.4, gate + GATE, y + WIDTH + 0.9)
            box(GATPOLY, x + DIFFUSION, y + WIDTH + 0.5, x + length - DIFFUSION, y + WIDTH + 0.9)
            contact(x + DIFFUSION / 2, y + WIDTH / 2, "vdd")

            # drain strap to the bit's switch
            switch = x + length + 1.0
            box(METAL1, x + length - DIFFUSION / 2 - 0.3, y + 0.2, switch + DIFFUSION / 2 + 0.3, y + 0.8)
            box(CONT, x + length - DIFFUSION / 2 - 0.1, y + 0.4, x + length - DIFFUSION / 2 + 0.1, y + 0.6)
            box(ACTIV, switch, y, switch + 2 * DIFFUSION + GATE, y + WIDTH)
            box(CONT, switch + DIFFUSION / 2 - 0.1, y + 0.4, switch + DIFFUSION / 2 + 0.1, y + 0.6)
            gate = switch + DIFFUSION
            box(GATPOLY, gate, y - 1.4, gate + GATE, y + WIDTH + 0.4)
            contact(gate + GATE / 2, y - 1.1, "t%s" % code)

    # drains and gates joined on Metal2 down a column, clear of the units
    # between, as the units of one bit share their drain and gate nets
    for first, second, column in shared:
        drain = column * pitch[0] + DIFFUSION + segments.get((first, column), 5) * (GATE + DIFFUSION) + 1.6
        gate = column * pitch[0] + DIFFUSION + 0.25
        for row in (first, second):
            y = -row * pitch[1]
            box(VIA1, drain - 0.1, y + 0.4, drain + 0.1, y + 0.6)
            contact(gate, y + WIDTH + 0.7)
            box(VIA1, gate - 0.1, y + WIDTH + 0.6, gate + 0.1, y + WIDTH + 0.8)
        box(METAL2, drain - 0.2, -second * pitch[1] + 0.3, drain + 0.2, -first * pitch[1] + 0.7)
        box(METAL2, gate - 0.2, -second * pitch[1] + WIDTH + 0.5, gate + 0.2, -first * pitch[1] + WIDTH + 0.9)

    # a PMOS gated on its pin from vdd to the pin's complement, and the
    # NMOS of the inverter on the complement
    for bit, column in inverters:
        x, y = column * pitch[0], -len(rows) * pitch[1]
        box(ACTIV, x, y, x + 2 * DIFFUSION + GATE, y + WIDTH)
        box(PSD, x - 0.2, y - 0.2, x + 2 * DIFFUSION + GATE + 0.2, y + WIDTH + 0.2)
        box(GATPOLY, x + DIFFUSION, y - 1.4, x + DIFFUSION + GATE, y + WIDTH + 0.4)
        contact(x + DIFFUSION + GATE / 2, y - 1.1, "t%d" % bit)
        contact(x + DIFFUSION / 2, y + WIDTH / 2, "vdd")
        switch = x + 2 * DIFFUSION + GATE + 1.0
        box(METAL1, x + DIFFUSION + GATE + 0.2, y + 0.2, switch + DIFFUSION / 2 + 0.3, y + 0.8)
        box(CONT, x + DIFFUSION + GATE + 0.4, y + 0.4, x + DIFFUSION + GATE + 0.6, y + 0.6)
        box(ACTIV, switch, y, switch + 2 * DIFFUSION + GATE, y + WIDTH)
        box(CONT, switch + DIFFUSION / 2 - 0.1, y + 0.4, switch + DIFFUSION / 2 + 0.1, y + 0.6)
        box(GATPOLY, switch + DIFFUSION, y - 2.4, switch + DIFFUSION + GATE, y + WIDTH + 0.4)
        contact(switch + DIFFUSION + GATE / 2, y - 2.1, "t%d" % bit)

    name = os.path.splitext(os.path.basename(path))[0]
    layout.write(os.path.join(folder, name + ".gds"))


for path in globals()["matrices"].split():
    draw(path, globals()["folder"])
