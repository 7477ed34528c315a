# ----------------------------------------------------------------------
# centroid_draw.py  -  test arrays of transistor-like shapes from placements
# ----------------------------------------------------------------------
import os
import klayout.db as db

# ----------------------------------------------------------------------
# layers and geometry (um)
# ----------------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
PSD         = (14, 0)
THICKGATEOX = (44, 0)
NWELL       = (31, 0)
METALS      = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS        = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXT        = 25
PIN         = 2

NET_METAL   = {"in": 1, "vdd": 2, "out": 3, "ib": 4}
BUS_Y       = {"in": 6.0, "ib": 7.5, "vdd": -1.5, "out": -3.0}
SPINE_X     = {"in": -3.0, "ib": -4.0, "vdd": -5.0, "out": -6.0}
LABEL_PIN   = {"out"}

SEGMENT_L   = 7.5
SEGMENT_W   = 1.6
CASCODE_L   = 1.0
CASCODE_W   = 4.0
BIAS_L      = 7.5
BIAS_W      = 0.8
DIFFUSION   = 1.0
GAP         = 1.0
WIRE        = 0.4
BUS         = 0.5
STRAP_Y     = (0.55, 1.05)


# ----------------------------------------------------------------------
# placement file
# ----------------------------------------------------------------------
def read_placement(path):
    pitch = None
    omitted = set()
    units = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "pitch":
                pitch = (float(words[1]), float(words[2]))
            elif words[0] == "omit_label":
                omitted.update(words[1:])
            elif len(words) >= 4:
                unit = {"name": words[0], "column": int(words[1]), "row": int(words[2]),
                        "role": words[3], "width": SEGMENT_W, "segments": 3}
                for option in words[4:]:
                    key, value = option.split("=")
                    unit[key] = float(value) if key == "width" else int(value)
                if unit["role"] not in ("output", "diode"):
                    raise ValueError("%s:%d: role must be output or diode" % (path, number))
                units.append(unit)
            else:
                raise ValueError("%s:%d: cannot read '%s'" % (path, number, line.strip()))
    if pitch is None or not units:
        raise ValueError("%s: needs a pitch and at least one unit" % path)
    return pitch, omitted, units


# ----------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("centroid_case")
        self.devices = {}
        self.bus_rows = set()
        self.right = 0.0

    def layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def box(self, cell, pair, left, bottom, right, top):
        cell.shapes(self.layer(pair)).insert(db.DBox(left, bottom, right, top))

    # The device cell has its origin at the gate's centre on the bottom
    # edge of Activ, so a mirrored instance draws the same shapes.
    def device_cell(self, width, length):
        key = (width, length)
        if key not in self.devices:
            cell = self.layout.create_cell("device_w%g_l%g" % key)
            half = length / 2
            self.box(cell, ACTIV, -half - DIFFUSION, 0, half + DIFFUSION, width)
            self.box(cell, GATPOLY, -half, -0.2, half, width + 1.0)
            self.box(cell, PSD, -half - DIFFUSION - 0.2, -0.2, half + DIFFUSION + 0.2, width + 0.2)
            for x, y in self.terminals(width, length).values():
                self.box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            for side in ("left", "right"):
                x = self.terminals(width, length)[side][0]
                self.box(cell, METALS[0], x - 0.3, 0.05, x + 0.3, width - 0.05)
            self.box(cell, METALS[0], -0.25, width + 0.45, 0.25, width + 0.95)
            self.devices[key] = cell
        return self.devices[key]

    @staticmethod
    def terminals(width, length):
        edge = length / 2 + DIFFUSION / 2
        return {"left": (-edge, width / 2), "right": (edge, width / 2), "gate": (0.0, width + 0.7)}

    # Every second device is a mirrored instance, so the bench has to read
    # transformed subcells as the kit's PCells would give them.
    def chain(self, x, y, sizes):
        placed = []
        for index, (width, length) in enumerate(sizes):
            half = length / 2 + DIFFUSION
            centre = x + half
            flip = db.DTrans.M90 if index % 2 else db.DTrans.R0
            transform = db.DTrans(flip, db.DVector(centre, y))
            self.top.insert(db.DCellInstArray(self.device_cell(width, length).cell_index(), transform))
            placed.append({name: (centre + dx, y + dy) for name, (dx, dy) in self.terminals(width, length).items()})
            x = centre + half + GAP
        for first, second in zip(placed, placed[1:]):
            self.box(self.top, METALS[0], first["right"][0], y + STRAP_Y[0], second["left"][0], y + STRAP_Y[1])
        self.right = max(self.right, x)
        return placed

    def connect(self, point, net, row_y):
        # via stack and stub to the bus
        x, y = point
        level = NET_METAL[net]
        for index in range(level):
            self.box(self.top, VIAS[index], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            if index + 1 < level:
                self.box(self.top, METALS[index + 1], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        bus = row_y + BUS_Y[net]
        self.box(self.top, METALS[level], x - WIRE / 2, min(y, bus), x + WIRE / 2, max(y, bus) + BUS)
        self.bus_rows.add(row_y)

    def finish(self, omitted):
        # buses, spines and port labels
        rows = sorted(self.bus_rows)
        for net, level in NET_METAL.items():
            spine = SPINE_X[net]
            for row_y in rows:
                bus = row_y + BUS_Y[net]
                self.box(self.top, METALS[level], spine - WIRE / 2, bus, self.right, bus + BUS)
            self.box(self.top, METALS[level], spine - WIRE / 2, rows[0] + BUS_Y[net],
                     spine + WIRE / 2, rows[-1] + BUS_Y[net] + BUS)
            if net not in omitted:
                datatype = PIN if net in LABEL_PIN else TEXT
                text = db.DText(net, db.DTrans(db.DVector(spine, rows[0] + BUS_Y[net] + BUS / 2)))
                self.top.shapes(self.layout.layer(METALS[level][0], datatype)).insert(text)
        # isolated vss pad
        self.box(self.top, METALS[0], -9.0, rows[0] - 4.0, -8.0, rows[0] - 3.0)
        if "vss" not in omitted:
            text = db.DText("vss", db.DTrans(db.DVector(-8.5, rows[0] - 3.5)))
            self.top.shapes(self.layout.layer(METALS[0][0], TEXT)).insert(text)
        # well and thick oxide
        frame = self.top.dbbox()
        for pair in (NWELL, THICKGATEOX):
            self.box(self.top, pair, frame.left - 1, frame.bottom - 1, frame.right + 1, frame.top + 1)


# ----------------------------------------------------------------------
# units, bias stack and dummies
# ----------------------------------------------------------------------
def draw(placement_path, gds_path):
    (pitch_x, pitch_y), omitted, units = read_placement(placement_path)
    drawing = Drawing()

    # units
    for unit in units:
        x = unit["column"] * pitch_x
        y = unit["row"] * pitch_y
        sizes = [(unit["width"], SEGMENT_L)] * unit["segments"] + [(CASCODE_W, CASCODE_L)]
        devices = drawing.chain(x, y, sizes)
        drawing.connect(devices[0]["left"], "vdd", y)
        for segment in devices[:-1]:
            drawing.connect(segment["gate"], "in", y)
        cascode = devices[-1]
        drawing.connect(cascode["gate"], "ib", y)
        drawing.connect(cascode["right"], "in" if unit["role"] == "diode" else "out", y)

    # bias stack and dummies
    y = -pitch_y
    bias = drawing.chain(0.0, y, [(BIAS_W, BIAS_L)] * 3)
    drawing.connect(bias[0]["left"], "vdd", y)
    drawing.connect(bias[-1]["right"], "ib", y)
    for device in bias:
        drawing.connect(device["gate"], "ib", y)
    x = drawing.right + GAP
    for dummy in (drawing.chain(x, y, [(SEGMENT_W, SEGMENT_L)]), drawing.chain(x + 12.0, y, [(SEGMENT_W, SEGMENT_L)])):
        for point in dummy[0].values():
            drawing.connect(point, "vdd", y)

    drawing.finish(omitted)
    drawing.layout.write(gds_path)


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
for path in placements.split():
    stem = os.path.splitext(os.path.basename(path))[0]
    draw(path, os.path.join(folder, stem + ".gds"))
