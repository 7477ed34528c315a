# ----------------------------------------------------------------------
# centroid.py  -  common centroid of the mirror array's gate area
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

PORTS     = ("vdd", "in", "out", "ib")
OUTPUTS   = 8
SEGMENTS  = 3


def fail(message):
    sys.stderr.write("centroid: %s\n" % message)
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
def read_labels(layout, top):
    labels = []
    for level, (name, number) in enumerate(METALS):
        for datatype in (TEXT, PIN):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                port = shape.text_string.strip().lower()
                if port in PORTS:
                    labels.append((port, level, db.DPoint(shape.dtext.x, shape.dtext.y)))
    return labels


# ----------------------------------------------------------------------
# extraction
# ----------------------------------------------------------------------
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
    gate   = poly & pactiv
    sd     = pactiv - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": sd, "G": gate, "P": poly})

    # connectivity
    for region in [sd, poly, cont] + metals + vias:
        l2n.connect(region)
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for level, via in enumerate(vias):
        l2n.connect(metals[level], via)
        l2n.connect(via, metals[level + 1])

    l2n.extract_netlist()
    return l2n, metals


def port_nets(l2n, metals, labels):
    # nets under the labels
    nets = {port: set() for port in PORTS}
    for port, level, point in labels:
        net = l2n.probe_net(metals[level], point)
        if net is None:
            fail("label %s at (%.3f, %.3f) sits on no %s shape" % (port, point.x, point.y, METALS[level][0]))
        nets[port].add(net.cluster_id)

    # missing and shorted ports
    for port in PORTS:
        if not nets[port]:
            fail("no label %s on a metal layer of the top cell" % port)
    for first in PORTS:
        for second in PORTS:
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
        devices.append({"id": device.id(), "ends": (nets[0].cluster_id, nets[1].cluster_id),
                        "gate": nets[2].cluster_id, "area": area, "moment_x": x, "moment_y": y})
    return devices


# ----------------------------------------------------------------------
# units
# ----------------------------------------------------------------------
# Follows each series chain of in-gated segments from vdd to the source
# of an ib-gated cascode; the cascode's drain net names the unit's role.
def find_units(devices, nets):
    segments = [device for device in devices if device["gate"] in nets["in"]]
    cascodes = [device for device in devices if device["gate"] in nets["ib"]]
    if not segments:
        fail("no device has its gate on in")

    def touching(group, net, used):
        return [device for device in group if net in device["ends"] and device["id"] not in used]

    def other(device, net):
        first, second = device["ends"]
        return second if first == net else first

    # chains from vdd
    units = []
    used = set()
    for start in [segment for segment in segments if set(segment["ends"]) & nets["vdd"]]:
        if start["id"] in used:
            continue
        chain = [start]
        used.add(start["id"])
        net = other(start, next(iter(set(start["ends"]) & nets["vdd"])))
        while True:
            if any(net in nets[port] for port in PORTS):
                fail("a chain of %d segments from vdd ends on a port net" % len(chain))
            ends = touching(cascodes, net, set())
            following = touching(segments, net, used)
            if ends and not following:
                break
            if len(following) != 1 or ends:
                fail("a chain of %d segments from vdd branches or stops short of a cascode" % len(chain))
            chain.append(following[0])
            used.add(following[0]["id"])
            net = other(following[0], net)
        if len(ends) != 1:
            fail("%d cascodes share the end of one chain" % len(ends))
        drain = other(ends[0], net)
        role = "diode" if drain in nets["in"] else "output" if drain in nets["out"] else None
        if role is None:
            fail("a cascode drains to neither in nor out")
        units.append({"role": role, "segments": chain, "cascode": ends[0]["id"]})

    # leftovers
    if len(used) != len(segments):
        fail("%d segments with their gate on in belong to no unit" % (len(segments) - len(used)))
    if len(set(unit["cascode"] for unit in units)) != len(units):
        fail("two units end on one cascode")
    return units


# ----------------------------------------------------------------------
# netlist cross-check
# ----------------------------------------------------------------------
# The signed-off netlist must hold as many in-gated and ib-gated devices as
# the GDS read here, so the figures belong to the circuit that was matched.
def netlist_gates(path, cell):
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
        elif inside and keyword[0] in "xm" and "sg13_hv_pmos" in words:
            if len(words) < 6:
                fail("netlist line '%s' is not a device" % line)
            gates[words[2]] = gates.get(words[2], 0) + 1
    if not found:
        fail("the netlist '%s' holds no subcircuit %s" % (path, cell))
    return gates


def centroid(units, dbu):
    area = x = y = 0.0
    for unit in units:
        for segment in unit["segments"]:
            area += segment["area"]
            x    += segment["moment_x"]
            y    += segment["moment_y"]
    return x / area * dbu, y / area * dbu


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
# identification
layout, top = read_layout(globals().get("gds"))
labels      = read_labels(layout, top)
l2n, metals = extract(layout, top)
nets        = port_nets(l2n, metals, labels)
devices     = read_devices(l2n)
units       = find_units(devices, nets)

# cross-check against the netlist, where one is given
if globals().get("netlist") is not None:
    gates = netlist_gates(globals().get("netlist"), top.name)
    for port in ("in", "ib"):
        drawn = sum(1 for device in devices if device["gate"] in nets[port])
        if gates.get(port, 0) != drawn:
            fail("the GDS has %d devices gated on %s and the netlist %d" % (drawn, port, gates.get(port, 0)))

outputs  = [unit for unit in units if unit["role"] == "output"]
diodes   = [unit for unit in units if unit["role"] == "diode"]
lengths  = sorted(set(len(unit["segments"]) for unit in units))
if len(outputs) != OUTPUTS or len(diodes) != 1 or lengths != [SEGMENTS]:
    fail("found %d output units and %d diode units of %s segments, not %d and 1 of %d"
         % (len(outputs), len(diodes), "/".join(map(str, lengths)), OUTPUTS, SEGMENTS))

# figures
output_x, output_y = centroid(outputs, layout.dbu)
diode_x, diode_y   = centroid(diodes, layout.dbu)
dx = abs(output_x - diode_x)
dy = abs(output_y - diode_y)

print("centroid_dx_um     = %.4f" % dx)
print("centroid_dy_um     = %.4f" % dy)
print("centroid_offset_um = %.4f" % max(dx, dy))
print("output_units       = %d" % len(outputs))
print("diode_units        = %d" % len(diodes))
print("segments_per_unit  = %d" % lengths[0])
