# ----------------------------------------------------------------------
# centroid.py  -  common centroid of the mirror array's gate area
# ----------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gates
from gates import fail

gates.bench = "centroid"

PORTS     = ("vdd", "in", "out", "ib")
OUTPUTS   = 8
SEGMENTS  = 3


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
# main
# ----------------------------------------------------------------------
# identification
layout, top = gates.read_layout(globals().get("gds"))
labels      = gates.read_labels(layout, top, PORTS)
l2n, metals = gates.extract(layout, top)
nets        = gates.port_nets(l2n, metals, labels, PORTS)
devices     = [device for device in gates.read_devices(l2n) if device["kind"] == "PMOS"]
units       = find_units(devices, nets)

# cross-check against the netlist, where one is given
if globals().get("netlist") is not None:
    counts = gates.netlist_gates(globals().get("netlist"), top.name)
    for port in ("in", "ib"):
        drawn = sum(1 for device in devices if device["gate"] in nets[port])
        if counts.get(port, 0) != drawn:
            fail("the GDS has %d devices gated on %s and the netlist %d" % (drawn, port, counts.get(port, 0)))

outputs  = [unit for unit in units if unit["role"] == "output"]
diodes   = [unit for unit in units if unit["role"] == "diode"]
lengths  = sorted(set(len(unit["segments"]) for unit in units))
if len(outputs) != OUTPUTS or len(diodes) != 1 or lengths != [SEGMENTS]:
    fail("found %d output units and %d diode units of %s segments, not %d and 1 of %d"
         % (len(outputs), len(diodes), "/".join(map(str, lengths)), OUTPUTS, SEGMENTS))

# figures
output_x, output_y = gates.centroid([unit["segments"] for unit in outputs], layout.dbu)
diode_x, diode_y   = gates.centroid([unit["segments"] for unit in diodes], layout.dbu)
dx = abs(output_x - diode_x)
dy = abs(output_y - diode_y)

print("centroid_dx_um     = %.4f" % dx)
print("centroid_dy_um     = %.4f" % dy)
print("centroid_offset_um = %.4f" % max(dx, dy))
print("output_units       = %d" % len(outputs))
print("diode_units        = %d" % len(diodes))
print("segments_per_unit  = %d" % lengths[0])
