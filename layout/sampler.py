# Arran sampler layout
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from draw import Drawing  # noqa: E402

SCHEMATIC = "cells/arran_sampler.spice"

# columns from west to east, in the order in which the array's trunks leave its edge
PLATES = ["p9", "p8", "p7", "p6", "p5", "p4", "p3", "p2", "p1", "p0", "pt"]
GAP = 1.0
TOP_GAP = 1.4
WIRE = 0.29


# read every device's nets and size from the schematic, so the two cannot disagree
def read_devices(path):
    devices = {}
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        devices[fields[0]] = {"nets": fields[1:-1 - len(sizes)], "model": fields[-1 - len(sizes)],
                              "w": float(sizes["w"]), "l": float(sizes["l"]),
                              "ng": int(sizes.get("ng", 1))}
    return devices


devices = read_devices(SCHEMATIC)
d = Drawing("arran_sampler")
columns = [(plate, f"xs{plate[1]}_n", f"xs{plate[1]}_p") for plate in PLATES]
columns.append(("top", "xtop_n", "xtop_p"))
for _, n_name, p_name in columns:
    for name in (n_name, p_name):
        if name not in devices:
            d.fail(f"{name} is missing from {SCHEMATIC}")


def kind_of(name):
    return "nmos" if devices[name]["model"].endswith("nmos") else "pmos"


def params_of(name):
    device = devices[name]
    return {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u", "ng": device["ng"]}


# active width and height of a device's PCell
def extent(name):
    cell = d.device(kind_of(name), params_of(name))
    active = d.shapes(cell, "Activ")
    return max(b.right for b in active), max(b.top for b in active)


# heights: avss tie, NMOS gate line, NMOS row, channel, PMOS row, PMOS gate line, avdd tie
n_height = max(extent(n)[1] for _, n, _ in columns)
p_height = max(extent(p)[1] for _, _, p in columns)
n_gate_y = 1.23
n_bottom = n_gate_y + 0.41
n_track = n_bottom + n_height + 0.7
bus_low = n_track + WIRE / 2 + 0.3
bus_high = bus_low + 1.0
bus_y = (bus_low + bus_high) / 2
p_track = bus_high + 0.3 + WIRE / 2
p_top = p_track + 0.7 + p_height
p_gate_y = p_top + 0.41
n_tap_y = p_gate_y + 0.15 + 0.26
north = n_tap_y + 1.45

# place the transmission gates, NMOS below the bus and PMOS above
x = 0.5
placed = []
for plate, n_name, p_name in columns:
    if plate == "top":
        x += TOP_GAP - GAP
    width = max(extent(n_name)[0], extent(p_name)[0])
    row = {"plate": plate, "centre": x + width / 2}
    for name, key in ((n_name, "n"), (p_name, "p")):
        device = devices[name]
        kind = kind_of(name)
        left = x + (width - extent(name)[0]) / 2
        if key == "n":
            row[key] = d.mos(kind, device["w"], device["l"], device["ng"], left, n_bottom)
        else:
            row[key] = d.mos(kind, device["w"], device["l"], device["ng"], left, p_top,
                             below=True)
        row[key + "_gate"] = device["nets"][1]
        row[key + "_source"] = device["nets"][2]
    placed.append(row)
    x += width + GAP
east = x - GAP
print(f"sampler: placed {2 * len(placed)} MOS in {len(placed)} columns, "
      f"{sum(devices[n]['ng'] + devices[p]['ng'] for _, n, p in columns)} fingers")

# gate lines on Metal1, one segment a gate net
gate_lines = {}
for row in placed:
    for key, above in (("n", False), ("p", True)):
        for cx, cy in d.gate(row[key], above):
            gate_lines.setdefault((row[key + "_gate"], cy), []).append(cx)
for (net, cy), xs in gate_lines.items():
    d.box("Metal1", min(xs) - 0.16, cy - 0.15, max(xs) + 0.16, cy + 0.15)

# strips to the tracks: the plate on odd strips, the input on even ones
segments = {}
for row in placed:
    for key, above, drain_y, source_y in (("n", True, n_track, bus_y - 0.3),
                                          ("p", False, p_track, bus_y + 0.3)):
        for index, (cx, cy) in enumerate(d.pads(row[key], above)):
            target = source_y if index % 2 == 0 else drain_y
            net = row[key + "_source"] if index % 2 == 0 else row["plate"]
            d.box("Metal2", cx - WIRE / 2, cy, cx + WIRE / 2, target)
            d.square("Metal2", cx, cy, WIRE)
            d.via(cx, target, 2, 3)
            line = "bus" if index % 2 == 0 else key
            segments.setdefault((line, net), []).append(cx)

# plate tracks, each column's own segment, joined on Metal4 and carried north to the array
# The top plate goes on by TopMetal1 from the trim unit instead, like the array's own top plate.
for row in placed:
    cx = row["centre"]
    for key, ty in (("n", n_track), ("p", p_track)):
        xs = segments[(key, row["plate"])] + [cx - 0.3, cx + 0.3]
        d.box("Metal3", min(xs) - WIRE / 2, ty - WIRE / 2, max(xs) + WIRE / 2, ty + WIRE / 2)
        d.via(cx, ty, 3, 4)
    if row["plate"] != "top":
        d.box("Metal4", cx - WIRE / 2, n_track, cx + WIRE / 2, north)
        d.label("Metal4", row["plate"], cx, north - 0.2)
    else:
        d.box("Metal4", cx - WIRE / 2, n_track, cx + WIRE / 2, p_track)

# VIN bus from the west edge, and the VCM segment of the top switch on the same line
vin_east = max(segments[("bus", "vin")]) + WIRE / 2
d.box("Metal3", 0.0, bus_low, vin_east, bus_high)
d.label("Metal3", "vin", 0.2, bus_y)
vcm = segments[("bus", "vcm")]
d.box("Metal3", min(vcm) - WIRE / 2, bus_low, max(vcm) + WIRE / 2, bus_high)
d.label("Metal3", "vcm", max(vcm), bus_y)

# injection trim unit east of the top switch
# Its TopMetal1 plate (top) is strapped 1.64 um wide to a via stack on the top net's Metal4,
# because the PCell's own 1.26 um square is under TopMetal1's minimum width.
trim = devices["xtop_c"]
top_x = placed[-1]["centre"]
cap_x = east + 1.0
cap_y = bus_y - trim["l"] / 2
d.pcell("cmim", {"w": f"{trim['w']}u", "l": f"{trim['l']}u"}, cap_x, cap_y)
d.via(top_x, bus_y, 4, 6)
d.box("TopMetal1", top_x - 0.82, bus_y - 0.82, cap_x + trim["w"] + 0.06, bus_y + 0.82)
d.box("TopMetal1", top_x - 0.82, bus_y, top_x + 0.82, north)
d.label("TopMetal1", "top", top_x, north - 0.82)

# the trim unit's Metal5 plate (top_on) down to the NMOS gate line
stack_x = cap_x - 0.3
d.via(stack_x, n_gate_y, 1, 5)
d.box("Metal5", stack_x - 0.2, n_gate_y - 0.145, stack_x + 0.2, cap_y)
top_on = gate_lines[("top_on", n_gate_y)]
d.box("Metal1", min(top_on) - 0.16, n_gate_y - 0.15, stack_x + 0.2, n_gate_y + 0.15)
cell_east = cap_x + trim["w"] + 0.6 + 0.5

# gate ports at the west end of each segment
for (net, cy), xs in gate_lines.items():
    d.label("Metal1", net, min(xs), cy)

# avss ties along the whole strip, avdd ties and the PMOS well
avss = d.tap("ptap1", 0.0, cell_east, 0.0)
d.label("Metal1", "avss", 0.4, avss.center().y)
avdd = d.tap("ntap1", 0.0, cell_east, n_tap_y)
d.label("Metal1", "avdd", 0.4, avdd.center().y)
p_bottom = min(row["p"]["active"].bottom for row in placed)
d.box("NWell", -0.31, p_bottom - 0.31, cell_east + 0.31, n_tap_y + 1.24)

d.write()
