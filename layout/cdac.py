# Arran capacitor array layout
import math
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
sys.path.insert(0, os.path.join(os.getcwd(), "cells"))
from draw import Drawing
from make_cdac import UNIT_L, UNIT_W, plates

# unit site (um), from the MIM's lower-left corner
PITCH_X = 2.58
PITCH_Y = 3.28
MIM_X = float(UNIT_W.rstrip("u"))
MIM_Y = float(UNIT_L.rstrip("u"))
PLATE = 0.6
STRAP = 1.64
TM1_SPACE = 1.64

# TopMetal1 of the PCell's square, and the strap band of a row around it
SQUARE_LOW = -0.06
SQUARE_HIGH_X, SQUARE_HIGH_Y = MIM_X + 0.06, MIM_Y + 0.06
STRAP_LOW, STRAP_HIGH = MIM_Y / 2 - STRAP / 2, MIM_Y / 2 + STRAP / 2

GAP = 0.24
BAR = 0.6
SPINE_SPACE = 4.0
SPINE_CLEAR = 6.0

# trunk tracks under a column, and the buses below the array
TRACK = 0.2
TRACK_PITCH = 0.425
BUS = 0.3
BUS_PITCH = 0.6
EXIT = 0.3
EXIT_PITCH = 1.0
CUT = 0.19
NARROW_PAD = (0.22, 0.66)

d = Drawing("arran_cdac")

# read the unit counts
counts = list(plates())
total = sum(count for _, count in counts)
columns = 2 * math.ceil(math.sqrt(total) / 2)
rows = 2 * math.ceil(total / columns / 2)
print(f"arran_cdac: {total} units on {columns} x {rows} sites")

# order sites in mirror groups, outer columns first
sites = []
for c in range(columns // 2):
    for r in range(rows // 2):
        sites += [(c, r), (columns - 1 - c, rows - 1 - r), (columns - 1 - c, r), (c, rows - 1 - r)]
sites = sites[len(sites) - total:]

# give each plate its sites in turn
owner = {}
for name, count in counts:
    for site in sites[:count]:
        owner[site] = name
    sites = sites[count:]

# place the units
unit = d.device("cmim", {"w": UNIT_W, "l": UNIT_L})
for (c, r) in owner:
    d.place(unit, c * PITCH_X, r * PITCH_Y)

# join the top plates on row straps and the east spine
# Each outer column faces an avss bar a gap away, so that its plates see the same neighbour as the
# inner columns. The straps stop at the west bar's inner edge, since running them over the bar
# added 3 fF to avss and nothing to the weights. The spine stands 6 um clear of the east bar
# because its fringe reaches the outer columns' plates and trunks when it is pulled in, all of
# them on the MSB.
east = (columns - 1) * PITCH_X + MIM_X + PLATE
west = -PLATE
west_bar = (west - GAP - BAR, west - GAP)
east_bar = (east + GAP, east + GAP + BAR)
east_spine = (east_bar[1] + SPINE_CLEAR, east_bar[1] + SPINE_CLEAR + STRAP)
for r in range(rows):
    d.box("TopMetal1", west_bar[1], r * PITCH_Y + STRAP_LOW, east_spine[0], r * PITCH_Y + STRAP_HIGH)
top_of_straps = (rows - 1) * PITCH_Y + STRAP_HIGH

# place the dummy rows and columns
# The side columns stand clear of the straps and the spine, so they sit farther out than a pitch.
west_dummy = west_bar[0] - TM1_SPACE - SQUARE_HIGH_X
east_dummy = east_spine[1] + SPINE_SPACE - SQUARE_LOW
dummy_rows = (-1, rows)
for r in dummy_rows:
    for c in range(columns):
        d.place(unit, c * PITCH_X, r * PITCH_Y)
for x in (west_dummy, east_dummy):
    for r in range(-1, rows + 1):
        d.place(unit, x, r * PITCH_Y)

# strap the dummies on their own TopMetal1
# The dummy row straps are pushed outward until their inner edge meets the squares' edge, which
# keeps them as far from the first and last top straps as the squares allow.
dummy_strap = {}
for r in dummy_rows:
    if r < 0:
        dummy_strap[r] = (r * PITCH_Y + SQUARE_HIGH_Y - STRAP, r * PITCH_Y + SQUARE_HIGH_Y)
    else:
        dummy_strap[r] = (r * PITCH_Y + SQUARE_LOW, r * PITCH_Y + SQUARE_LOW + STRAP)
    d.box("TopMetal1", SQUARE_LOW, dummy_strap[r][0],
          (columns - 1) * PITCH_X + SQUARE_HIGH_X, dummy_strap[r][1])
dummy_bottom = -PITCH_Y + SQUARE_LOW
dummy_top = rows * PITCH_Y + SQUARE_HIGH_Y
d.box("TopMetal1", west_dummy + SQUARE_HIGH_X - STRAP, dummy_bottom, west_dummy + SQUARE_HIGH_X, dummy_top)
d.box("TopMetal1", east_dummy + SQUARE_LOW, dummy_bottom, east_dummy + SQUARE_LOW + STRAP, dummy_top)

# join the dummy plates and side bars into one Metal5 ring, open under the east spine
south = -PITCH_Y - PLATE
north = rows * PITCH_Y + MIM_Y + PLATE
d.box("Metal5", west_dummy, south, east_bar[1], south + MIM_Y + 2 * PLATE)
d.box("Metal5", west_dummy, north - MIM_Y - 2 * PLATE, east_dummy + MIM_X, north)
for x1, x2 in (west_bar, east_bar):
    d.box("Metal5", x1, south, x2, north)
for x in (west_dummy, east_dummy):
    d.box("Metal5", x - PLATE, south, x + MIM_X + PLATE, north)

# tie the dummy straps to the dummy plates
for r in dummy_rows:
    for c in range(0, columns - 1, 4):
        d.via(c * PITCH_X + MIM_X + (PITCH_X - MIM_X) / 2, sum(dummy_strap[r]) / 2, 5, 6)
for x in (west_dummy + SQUARE_HIGH_X - STRAP / 2, east_dummy + SQUARE_LOW + STRAP / 2):
    for r in range(-1, rows, 4):
        d.via(x, r * PITCH_Y + (MIM_Y + PITCH_Y) / 2, 5, 6)


def stack(x, y, lower, upper):
    """Cuts from metal lower to upper, with narrow pads on Metal2 and Metal3 to pass between tracks."""
    for level in range(lower, upper):
        d.square(["Via1", "Via2", "Via3", "Via4"][level - 1], x, y, CUT)
    for level in range(lower + 1, upper):
        name = f"Metal{level}"
        if level == 4:
            d.square(name, x, y, 0.39)
        else:
            d.box(name, x - NARROW_PAD[0] / 2, y - NARROW_PAD[1] / 2, x + NARROW_PAD[0] / 2, y + NARROW_PAD[1] / 2)


# lay out the buses below the south dummy row
names = [name for name, _ in counts]
bus_y = {name: -PITCH_Y - PLATE - 1.0 - index * BUS_PITCH for index, name in enumerate(names)}
edge = min(bus_y.values()) - 1.0
centre = ((columns - 1) * PITCH_X + MIM_X) / 2
exit_x = {name: centre + (index - (len(names) - 1) / 2) * EXIT_PITCH for index, name in enumerate(names)}
bus_span = {name: [exit_x[name], exit_x[name]] for name in names}

# run each plate's tracks under its own column to its bus
for c in range(columns):
    column = sorted((r, name) for (cc, r), name in owner.items() if cc == c)
    order = []
    for _, name in column:
        if name not in order:
            order.append(name)
    if len(order) > 6:
        d.fail(f"column {c} holds {len(order)} plates, more than its six tracks")
    for index, name in enumerate(order):
        x = round((c * PITCH_X + MIM_X / 2 + (index - (len(order) - 1) / 2) * TRACK_PITCH) * 200) / 200
        level = 3 if index % 2 == 0 else 2
        highest = max(r for r, owned in column if owned == name)
        d.box(f"Metal{level}", x - TRACK / 2, bus_y[name] - 0.15, x + TRACK / 2, highest * PITCH_Y + MIM_Y / 2 + 0.15)
        for r, owned in column:
            if owned == name:
                stack(x, r * PITCH_Y + MIM_Y / 2, level, 5)
        stack(x, bus_y[name], level, 4)
        bus_span[name] = [min(bus_span[name][0], x), max(bus_span[name][1], x)]

# guard the outer columns' trunks
# An outer column's trunk has no neighbouring trunk beyond it. Unguarded, its fringe reaches the
# straps' run to the spine, and the east column comes out about 17 aF a unit heavier than the
# rest. An avss track under each side bar stands in for that neighbour and is tied to the bar.
for x1, x2 in (west_bar, east_bar):
    x = (x1 + x2) / 2
    d.box("Metal3", x - TRACK / 2, -PITCH_Y, x + TRACK / 2, top_of_straps)
    stack(x, -PITCH_Y + MIM_Y / 2, 3, 5)

# draw the buses and their exits to the south edge
for name in names:
    y = bus_y[name]
    d.box("Metal4", bus_span[name][0] - 0.2, y - BUS / 2, bus_span[name][1] + 0.2, y + BUS / 2)
    d.via(exit_x[name], y, 4, 5)
    d.box("Metal5", exit_x[name] - EXIT / 2, edge, exit_x[name] + EXIT / 2, y + 0.15)
    d.label("Metal5", name, exit_x[name], edge + 0.2)

# carry the top plate and avss to the south edge
d.box("TopMetal1", east_spine[0], edge, east_spine[1], top_of_straps)
d.label("TopMetal1", "top", sum(east_spine) / 2, edge + 1.0)
d.box("Metal5", west_dummy - PLATE, edge, west_dummy + MIM_X + PLATE, -PITCH_Y)

# tie the substrate to avss under the avss bar
# Without a tie Magic leaves the substrate a floating node of its own, and every plate's
# capacitance to it would float with it in simulation.
for y in (edge + 2.0, edge + 4.0):
    x = west_dummy + MIM_X / 2
    d.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)
    d.via(x, y, 1, 5)
d.label("Metal5", "avss", west_dummy + MIM_X / 2, edge + 0.2)

d.write()
