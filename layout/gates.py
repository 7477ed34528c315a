# ----------------------------------------------------------------------
# gates.py  -  MOS gates and port nets read from a GDS
# ----------------------------------------------------------------------
import os
import sys
import klayout.db as db

# ----------------------------------------------------------------------
# SG13G2 layers
# ----------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
METALS    = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
             ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS      = [19, 29, 49, 66, 125, 133]
DRAWING   = 0
PIN       = 2
TEXT      = 25

# the bench's name in its messages
bench = "gates"


def fail(message):
    sys.stderr.write("%s: %s\n" % (bench, message))
    sys.exit(1)


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------
def read_layout(path):
    if not path or not os.path.isfile(path):
        fail("cannot read the GDS '%s'" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("cannot read the GDS '%s': %s" % (path, str(error).splitlines()[0]))

    # top cell
    tops = list(layout.top_cells())
    if len(tops) > 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        tops = [cell for cell in tops if cell.name == stem]
    if len(tops) != 1:
        fail("'%s' holds no single top cell" % path)
    return layout, tops[0]


# Only the top cell's own texts name ports, so they are read before the
# layout is flattened and the PCells' texts join them.
def read_labels(layout, top, ports):
    labels = []
    for level, (name, number) in enumerate(METALS):
        for datatype in (TEXT, PIN):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                port = shape.text_string.strip().lower()
                if port in ports:
                    labels.append((port, level, db.DPoint(shape.dtext.x, shape.dtext.y)))
    return labels


# ----------------------------------------------------------------------
# extraction
# ----------------------------------------------------------------------
# Activ under pSD is a PMOS channel and Activ elsewhere an NMOS one; a tap
# has no poly over it, so it forms no device.
def extract(layout, top):
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def original(name, number, datatypes):
        region = l2n.make_layer(name)
        for datatype in datatypes:
            index = layout.find_layer(number, datatype)
            if index is not None:
                region = region + l2n.make_polygon_layer(index)
        return region

    # layers
    activ   = original("activ", ACTIV[0], [ACTIV[1]])
    poly    = original("gatpoly", GATPOLY[0], [GATPOLY[1]])
    cont    = original("cont", CONT[0], [CONT[1]])
    psd     = original("psd", PSD[0], [PSD[1]])
    metals  = [original(name, number, [DRAWING, PIN]) for name, number in METALS]
    vias    = [original("via_%d" % number, number, [DRAWING]) for number in VIAS]

    # devices
    pactiv = activ & psd
    nactiv = activ - psd
    psource = pactiv - poly
    nsource = nactiv - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psource, "G": poly & pactiv, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsource, "G": poly & nactiv, "P": poly})

    # connectivity
    for region in [psource, nsource, poly, cont] + metals + vias:
        l2n.connect(region)
    for region in (psource, nsource, poly):
        l2n.connect(region, cont)
    l2n.connect(cont, metals[0])
    for level, via in enumerate(vias):
        l2n.connect(metals[level], via)
        l2n.connect(via, metals[level + 1])

    l2n.extract_netlist()
    return l2n, metals


def port_nets(l2n, metals, labels, ports):
    # nets under the labels
    nets = {port: set() for port in ports}
    for port, level, point in labels:
        net = l2n.probe_net(metals[level], point)
        if net is None:
            fail("label %s at (%.3f, %.3f) sits on no %s shape" % (port, point.x, point.y, METALS[level][0]))
        nets[port].add(net.cluster_id)

    # missing and shorted ports
    for port in ports:
        if not nets[port]:
            fail("no label %s on a metal layer of the top cell" % port)
    for first in ports:
        for second in ports:
            if first < second and nets[first] & nets[second]:
                fail("ports %s and %s are one net" % (first, second))
    return nets


# The gate terminal's shapes are the gate alone (GatPoly over Activ), not
# the whole poly strip, so area and centroid come from the drawn channel.
def gate_moments(l2n, device, gate_id):
    net = device.net_for_terminal(gate_id)
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == gate_id:
            area = x = y = 0.0
            for region in l2n.shapes_of_terminal(reference).values():
                for polygon in region.each():
                    for contour, sign in contours(polygon):
                        part, cx, cy = shoelace(contour)
                        area += sign * part
                        x    += sign * part * cx
                        y    += sign * part * cy
            return area, x, y
    fail("device %d has no gate shape" % device.id())


def contours(polygon):
    yield list(polygon.each_point_hull()), 1
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole)), -1


def shoelace(points):
    twice = cx = cy = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        twice += cross
        cx    += (first.x + second.x) * cross
        cy    += (first.y + second.y) * cross
    if twice == 0:
        return 0.0, 0.0, 0.0
    return abs(twice) / 2, cx / (3 * twice), cy / (3 * twice)


def read_devices(l2n):
    circuit = next(l2n.netlist().each_circuit_top_down())
    devices = []
    for device in circuit.each_device():
        terminal = device.device_class().terminal_id
        nets = [device.net_for_terminal(terminal(name)) for name in ("S", "D", "G")]
        if None in nets:
            continue
        area, x, y = gate_moments(l2n, device, terminal("G"))
        devices.append({"id": device.id(), "kind": device.device_class().name,
                        "ends": (nets[0].cluster_id, nets[1].cluster_id),
                        "gate": nets[2].cluster_id, "area": area, "moment_x": x, "moment_y": y})
    return devices


def centroid(groups, dbu):
    """Gate-area centroid (um) of lists of devices."""
    area = x = y = 0.0
    for group in groups:
        for device in group:
            area += device["area"]
            x    += device["moment_x"]
            y    += device["moment_y"]
    return x / area * dbu, y / area * dbu


# ----------------------------------------------------------------------
# netlist cross-check
# ----------------------------------------------------------------------
# Counts the devices of one model under each gate net of a subcircuit.
def netlist_gates(path, cell, model="sg13_hv_pmos"):
    if not path or not os.path.isfile(path):
        fail("cannot read the netlist '%s'" % path)
    with open(path) as source:
        lines = []
        for line in source:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())

    gates  = {}
    inside = False
    found  = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and model in words:
            if len(words) < 6:
                fail("netlist line '%s' is not a device" % line)
            gates[words[2]] = gates.get(words[2], 0) + 1
    if not found:
        fail("the netlist '%s' holds no subcircuit %s" % (path, cell))
    return gates
