# ----------------------------------------------------------------------
# dac_centroid.py  -  gate-area centroid of each trim DAC bit
# ----------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gates
from gates import fail

gates.bench = "dac_centroid"

BITS      = 5
SEGMENTS  = 5
PORTS     = ("vdd",) + tuple("t%d" % bit for bit in range(BITS))


# ----------------------------------------------------------------------
# units
# ----------------------------------------------------------------------
# A unit is a series chain of PMOS segments on one inner gate net from vdd
# to a net that an NMOS switch gated on trim pin tK touches; K is its bit.
# The chain stops at that net, where the bit's other units join. A chain
# that reaches no switch (the diode, a bias device), or whose gate is a pin
# (a trim inverter), is no unit.
def find_units(devices, nets):
    pmos   = [device for device in devices if device["kind"] == "PMOS"]
    nmos   = [device for device in devices if device["kind"] == "NMOS"]
    vdd    = nets["vdd"]
    pins   = set().union(*nets.values())

    def other(device, net):
        first, second = device["ends"]
        return second if first == net else first

    def bit_of(net):
        bits = set(bit for bit in range(BITS) for device in nmos
                   if net in device["ends"] and device["gate"] in nets["t%d" % bit])
        if len(bits) > 1:
            fail("one unit drain reaches the switches of bits %s" % "/".join(map(str, sorted(bits))))
        return bits.pop() if bits else None

    units = []
    used  = set()
    for start in pmos:
        if start["id"] in used or start["gate"] in pins or not set(start["ends"]) & vdd or set(start["ends"]) <= vdd:
            continue
        chain = [start]
        net = other(start, next(iter(set(start["ends"]) & vdd)))
        while bit_of(net) is None:
            following = [device for device in pmos if device["gate"] == start["gate"]
                         and net in device["ends"] and device["id"] != chain[-1]["id"]]
            if len(following) != 1 or following[0]["id"] in used or len(chain) > 2 * SEGMENTS:
                break
            chain.append(following[0])
            net = other(following[0], net)
        bit = bit_of(net)
        if bit is None:
            continue
        used.update(device["id"] for device in chain)
        units.append({"bit": bit, "segments": chain})
    return units


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
layout, top = gates.read_layout(globals().get("gds"))
labels      = gates.read_labels(layout, top, PORTS)
l2n, metals = gates.extract(layout, top)
nets        = gates.port_nets(l2n, metals, labels, PORTS)
devices     = gates.read_devices(l2n)
units       = find_units(devices, nets)

# cross-check against the netlist, where one is given: it must hold as many
# PMOS devices on the unit gate as the GDS has on the units' gate nets, so
# the figures belong to the circuit that was matched
if globals().get("netlist") is not None:
    unit_gates = set(segment["gate"] for unit in units for segment in unit["segments"])
    drawn = sum(1 for device in devices if device["kind"] == "PMOS" and device["gate"] in unit_gates)
    listed = gates.netlist_gates(globals().get("netlist"), top.name).get("unit_gate", 0)
    if drawn != listed:
        fail("the GDS has %d devices on the unit gate and the netlist %d" % (drawn, listed))

# unit counts
for bit in range(BITS):
    found = [unit for unit in units if unit["bit"] == bit]
    lengths = sorted(set(len(unit["segments"]) for unit in found))
    if len(found) != 2 ** bit or lengths != [SEGMENTS]:
        fail("bit %d has %d units of %s segments, not %d of %d"
             % (bit, len(found), "/".join(map(str, lengths)) or "no", 2 ** bit, SEGMENTS))

# figures
centre_x, centre_y = gates.centroid([unit["segments"] for unit in units], layout.dbu)
worst = 0.0
for bit in reversed(range(BITS)):
    x, y = gates.centroid([unit["segments"] for unit in units if unit["bit"] == bit], layout.dbu)
    dx, dy = abs(x - centre_x), abs(y - centre_y)
    worst = max(worst, dx, dy)
    print("bit%d_dx_um         = %.4f" % (bit, dx))
    print("bit%d_dy_um         = %.4f" % (bit, dy))
print("centre_x_um        = %.4f" % centre_x)
print("centre_y_um        = %.4f" % centre_y)
print("centroid_offset_um = %.4f" % worst)
print("units              = %d" % len(units))
