# Arran comparator core layout
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from draw import nearest  # noqa: E402

# devices: type, drain, gate, source, w (um), l (um), fingers, units
# w and l are those of cells/arran_bias.spice, arran_preamp.spice and arran_latch.spice, and so
# is the finger count except where noted. A device is drawn as `units` equal PCells of w/units
# and fingers/units, which LVS merges again.
DEVICES = {
    "bias.xp1": ("pmos", "nbias", "pg", "avdd", 4, 1, 1, 2),
    "bias.xp2": ("pmos", "pg", "pg", "avdd", 4, 1, 1, 2),
    "bias.xn1a": ("nmos", "nbias", "nbias", "n1", 8, 0.13, 2, 1),
    "bias.xn1b": ("nmos", "n1", "nbias", "avss", 8, 0.13, 2, 1),
    "bias.xn2a": ("nmos", "pg", "nbias", "n2", 32, 0.13, 8, 4),
    "bias.xn2b": ("nmos", "n2", "nbias", "rs", 32, 0.13, 8, 4),
    "bias.xsu_up": ("pmos", "vs", "pd", "avdd", 0.15, 4, 1, 1),
    "bias.xsu_dn": ("nmos", "vs", "nbias", "avss", 2, 0.5, 1, 1),
    "bias.xsu_pd": ("nmos", "vs", "pd", "avss", 0.3, 0.13, 1, 1),
    "bias.xsu": ("nmos", "pg", "vs", "nbias", 0.5, 0.13, 1, 1),
    "bias.xpd_p": ("pmos", "pg", "pd_b", "avdd", 0.5, 0.13, 1, 1),
    "bias.xpd_n": ("nmos", "nbias", "pd", "avss", 0.5, 0.13, 1, 1),
    "pre.xm1": ("nmos", "outn", "inp", "tail", 48, 0.5, 8, 4),
    "pre.xm2": ("nmos", "outp", "inn", "tail", 48, 0.5, 8, 4),
    "pre.dummy": ("nmos", "avss", "avss", "avss", 12, 0.5, 2, 2),
    "pre.xt1": ("nmos", "tail", "nbias", "ptm", 48, 0.13, 12, 1),
    "pre.xt2": ("nmos", "ptm", "nbias", "avss", 48, 0.13, 12, 1),
    "lat.xt1": ("nmos", "tl", "clk", "ltm", 4, 0.13, 1, 2),
    "lat.xt2": ("nmos", "ltm", "clk", "avss", 4, 0.13, 1, 2),
    # two fingers a unit, so that x1 and x2 each lie between strips of tl
    "lat.xi1": ("nmos", "x1", "outp", "tl", 2, 0.3, 4, 2),
    "lat.xi2": ("nmos", "x2", "outn", "tl", 2, 0.3, 4, 2),
    # dummies beside the input pair, so that no input gate sits next to the clocked tail
    "lat.dummy": ("nmos", "shield", "shield", "shield", 2, 0.3, 4, 2),
    "lat.xc1": ("nmos", "sp", "sn", "x1", 1, 0.13, 1, 1),
    "lat.xc2": ("nmos", "sn", "sp", "x2", 1, 0.13, 1, 1),
    "lat.xc3": ("pmos", "sp", "sn", "avdd", 1, 0.13, 1, 1),
    "lat.xc4": ("pmos", "sn", "sp", "avdd", 1, 0.13, 1, 1),
    "lat.xr1": ("pmos", "sp", "clk", "avdd", 0.5, 0.13, 1, 1),
    "lat.xr2": ("pmos", "sn", "clk", "avdd", 0.5, 0.13, 1, 1),
    "lat.xr3": ("pmos", "x1", "clk", "avdd", 0.5, 0.13, 1, 1),
    "lat.xr4": ("pmos", "x2", "clk", "avdd", 0.5, 0.13, 1, 1),
    "lat.xbs_p": ("pmos", "set", "sp", "avdd", 0.3, 0.13, 1, 1),
    "lat.xbs_n": ("nmos", "set", "sp", "avss", 0.15, 0.13, 1, 1),
    "lat.xbr_p": ("pmos", "rst", "sn", "avdd", 0.3, 0.13, 1, 1),
    "lat.xbr_n": ("nmos", "rst", "sn", "avss", 0.15, 0.13, 1, 1),
    "lat.xq_p1": ("pmos", "qp", "rst", "avdd", 0.6, 0.13, 1, 1),
    "lat.xq_p2": ("pmos", "q", "qb", "qp", 0.6, 0.13, 1, 1),
    "lat.xq_n1": ("nmos", "q", "rst", "avss", 0.15, 0.13, 1, 1),
    "lat.xq_n2": ("nmos", "q", "qb", "avss", 0.3, 0.13, 1, 1),
    "lat.xqb_p1": ("pmos", "qbp", "set", "avdd", 0.6, 0.13, 1, 1),
    "lat.xqb_p2": ("pmos", "qb", "q", "qbp", 0.6, 0.13, 1, 1),
    "lat.xqb_n1": ("nmos", "qb", "set", "avss", 0.15, 0.13, 1, 1),
    "lat.xqb_n2": ("nmos", "qb", "q", "avss", 0.15, 0.13, 1, 1),
    "lat.xo_p": ("pmos", "out", "qb", "avdd", 1, 0.13, 1, 1),
    "lat.xo_n": ("nmos", "out", "qb", "avss", 0.5, 0.13, 1, 1),
    "lat.xd_p": ("pmos", "qd", "q", "avdd", 1, 0.13, 1, 1),
    "lat.xd_n": ("nmos", "qd", "q", "avss", 0.5, 0.13, 1, 1),
}

# resistors: first end, second end, w (um), l (um)
RESISTORS = {
    "bias.xrs": ("rs", "avss", 1, 28),
    "pre.xr1": ("avdd", "outn", 1, 60),
    "pre.xr2": ("outp", "avdd", 1, 60),
}

# rows from the bottom up: orientation, entries from left to right
# An "up" row has its gates above and its sources and drains below; a "down" row is flipped.
# An entry is a device (one unit each time it is named, "~" mirrors it), "|" for a wider gap,
# an x in um to start from, or (axis, entries) for a group centred on the axis.
LATCH_AXIS = 39.0
PREAMP_AXIS = 31.5
ROWS = {
    "bias_b": ("up", [
        "bias.xn2b", "bias.xn2b", "bias.xn1b", "bias.xn2b", "bias.xn2b", "|",
        "bias.xsu_dn", "bias.xsu_pd", "bias.xsu", "bias.xpd_n",
        (LATCH_AXIS, ["lat.xbs_n", "lat.xc1", "lat.xt2", "lat.xt1", "|",
                      "lat.dummy", "lat.xi1", "lat.xi2", "~lat.xi2", "~lat.xi1", "~lat.dummy", "|",
                      "~lat.xt1", "~lat.xt2", "~lat.xc2", "~lat.xbr_n"]),
        51.5, "lat.xq_n1", "lat.xq_n2", "lat.xqb_n1", "lat.xqb_n2", "lat.xo_n", "lat.xd_n"]),
    "bias_a": ("down", [
        "bias.xn2a", "bias.xn2a", "bias.xn1a", "bias.xn2a", "bias.xn2a"]),
    "pmos": ("down", [
        13.0, "bias.xp1", "bias.xp2", "~bias.xp2", "~bias.xp1", "|", "bias.xsu_up",
        "bias.xpd_p",
        (LATCH_AXIS, ["lat.xbs_p", "lat.xr3", "lat.xr1", "lat.xc3",
                      "~lat.xc4", "~lat.xr2", "~lat.xr4", "~lat.xbr_p"]),
        51.5, "lat.xq_p1", "lat.xq_p2", "lat.xqb_p1", "lat.xqb_p2", "lat.xo_p", "lat.xd_p"]),
    "tail": ("up", [(PREAMP_AXIS, ["pre.xt2", "pre.xt1"])]),
    "pair": ("down", [(PREAMP_AXIS, ["pre.dummy", "pre.xm1", "pre.xm2", "~pre.xm2", "~pre.xm1",
                                      "pre.xm1", "pre.xm2", "~pre.xm2", "~pre.xm1",
                                      "~pre.dummy"])]),
}

# routing channels: one Metal3 track a line, from the bottom up
# Nets that share a line must not overlap. Pins take the first line of their net, and a
# feedthrough joins every line of its net. Shield lines are joined to the avss rails.
CHANNELS = {
    "bias_sd": [["n1", "ltm"], ["n2", "tl"], ["rs", "shield"], ["vs", "x1"], ["pg", "x2"],
                ["nbias", "shield"], ["set"], ["sp", "sn"], ["rst"], ["q"], ["qb"], ["out"],
                ["qd"]],
    "gates": [["nbias", "shield"], ["pd", "outp"], ["vs", "outn"], ["shield"], ["sp"], ["sn"],
              ["shield"], ["clk"], ["rst"], ["qb"], ["set"], ["q"]],
    "upper": [["nbias", "clk"], ["n1", "shield"], ["n2", "sp"], ["pg", "sn"], ["pd", "shield"],
              ["pd_b", "rst"], ["qb"], ["set"], ["q"]],
    "pmos_sd": [["nbias", "shield"], ["pg"], ["set"], ["sp", "sn"], ["rst"], ["vs", "shield"],
                ["x1"], ["x2"], ["shield"], ["qp"], ["q"], ["qbp"], ["qb"], ["out"], ["qd"]],
    "tail_sd": [["ptm"], ["tail"]],
    "pair_gates": [["avss"], ["nbias"], ["avss"], ["inp"], ["inn"], ["avss"]],
    "pair_sd": [["avss"], ["tail"], ["avss"], ["outn"], ["outp"], ["avss"], ["avdd"]],
}

# twin nets whose first lines are drawn as mirror images about an axis: nets, axis, channels
TWINS = [("sp", "sn", LATCH_AXIS, ["bias_sd", "gates", "upper", "pmos_sd"]),
         ("x1", "x2", LATCH_AXIS, ["bias_sd", "pmos_sd"]),
         ("set", "rst", LATCH_AXIS, ["bias_sd", "pmos_sd"]),
         ("outp", "outn", LATCH_AXIS, ["gates"]),
         ("inp", "inn", PREAMP_AXIS, ["pair_gates"]),
         ("outp", "outn", PREAMP_AXIS, ["pair_sd"])]

# the floorplan from the bottom up
STACK = [
    ("resistor", "bias.xrs"),
    ("rail", "rail_bottom"),
    ("channel", "bias_sd"),
    ("row", "bias_b"),
    ("channel", "gates"),
    ("row", "bias_a"),
    ("rail", "rail_middle"),
    ("channel", "upper"),
    ("row", "pmos"),
    ("channel", "pmos_sd"),
    ("rail", "rail_avdd"),
    ("rail", "rail_upper"),
    ("channel", "tail_sd"),
    ("row", "tail"),
    ("channel", "pair_gates"),
    ("row", "pair"),
    ("channel", "pair_sd"),
    ("resistor", "pre.xr1"),
    ("resistor", "pre.xr2"),
]
RAILS = {"rail_bottom": ("ptap1", "avss"), "rail_middle": ("ptap1", "avss"),
         "rail_avdd": ("ntap1", "avdd"), "rail_upper": ("ptap1", "avss")}

# Metal4 feedthroughs: net, x in um, and the lowest and highest channel or rail they join
# (every one of them where not given)
FEEDS = [
    ("avss", -1.0, "rail_bottom", "pair_sd"), ("avss", 63.5, "rail_bottom", "pair_sd"),
    ("avdd", -0.3, "rail_avdd", "pair_sd"), ("avdd", 62.8, "rail_avdd", "pair_sd"),
    ("shield", LATCH_AXIS - 9.5, "rail_bottom", "pmos_sd"),
    ("shield", LATCH_AXIS + 9.5, "rail_bottom", "pmos_sd"),
    ("nbias", 13.0), ("pg", 13.8), ("vs", 14.6), ("pd", 15.4), ("n1", 16.2), ("n2", 17.0),
    ("tail", PREAMP_AXIS, "tail_sd", "pair_sd"),
    ("clk", LATCH_AXIS), ("sp", LATCH_AXIS - 0.8), ("sn", LATCH_AXIS + 0.8),
    ("x1", LATCH_AXIS - 1.6), ("x2", LATCH_AXIS + 1.6),
    ("outp", LATCH_AXIS - 2.4), ("outn", LATCH_AXIS + 2.4),
    ("set", 56.0), ("rst", 56.8), ("q", 57.6), ("qb", 58.4), ("out", 59.2), ("qd", 60.0),
]

# port labels: net, channel or rail
PORTS = {"avdd": "rail_avdd", "avss": "rail_bottom", "inp": "pair_gates", "inn": "pair_gates",
         "clk": "gates", "pd": "gates", "pd_b": "upper", "out": "bias_sd"}

# inner nets named by a text label alone, so that benches can probe them under layout faults
NAMES = {"nbias": "gates"}

GAP = 0.6
WIDE_GAP = 1.0
PITCH = 0.56
# Wires are as wide as the via pads, so that no short wire leaves a notch between two pads.
WIRE = 0.29
LEFT = 2.5
RIGHT = 62.5

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("arran_comparator")

LAYER = {name: layout.layer(number, datatype) for name, number, datatype in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("Metal1", 8, 0), ("Via1", 19, 0),
    ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0), ("Via3", 49, 0), ("Metal4", 50, 0),
    ("NWell", 31, 0), ("pSD", 14, 0), ("Metal1.pin", 8, 2), ("Metal3.pin", 30, 2),
    ("Metal3.text", 30, 25)]}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]


# KLayout exits with status 0 on SystemExit, so errors print and exit by hand.
def fail(message):
    print(f"comparator: {message}", file=sys.stderr)
    sys.exit(1)


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                            grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lower, upper):
    # Pads between two cuts are 0.39 um square, to meet the minimum metal area alone.
    for level in range(lower, upper):
        square(CUTS[level - 1], x, y, 0.19)
    for level in range(lower, upper + 1):
        square(METALS[level - 1], x, y, 0.29 if level in (lower, upper) else 0.39)


def label(layer, net, x, y):
    square(layer + ".pin", x, y, 0.2)
    top.shapes(LAYER[layer + ".pin"]).insert(pya.Text(net, pya.Trans(grid(x), grid(y))))


def pcell(name, params, x, y, rotation=pya.Trans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.Trans(rotation, grid(x), grid(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_um(cell, layer, trans=pya.Trans()):
    found = set()
    for shape in cell.shapes(layout.layer(*layer)).each():
        b = shape.bbox().transformed(trans)
        found.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return [pya.DBox(*b) for b in sorted(found)]


pins = {}


def add_pin(channel, net, x, y):
    pins.setdefault(channel, []).append((net, x, y))


def unit_params(name):
    kind, drain, gate, source, w, l, ng, units = DEVICES[name.lstrip("~")]
    return kind, {"w": f"{w / units:.3f}u", "l": f"{l:.3f}u", "ng": max(ng // units, 1)}


def unit_extent(name):
    kind, params = unit_params(name)
    probe = layout.create_cell(kind, "SG13_dev", params)
    active = shapes_um(probe, (1, 0))
    strips = shapes_um(probe, (8, 0))
    return max(a.right for a in active), max(max(s.top for s in strips), 0.31) + 0.55


def devices_in(entries):
    for entry in entries:
        if isinstance(entry, tuple):
            yield from devices_in(entry[1])
        elif isinstance(entry, str) and entry != "|":
            yield entry


def row_height(name):
    return max(unit_extent(e)[1] for e in devices_in(ROWS[name][1]))


def group_width(entries):
    return sum(unit_extent(e)[0] + GAP if e != "|" else WIDE_GAP for e in entries) - GAP


# place a row of units; y is the edge of the actives that faces the sources and drains
def place_row(name, y):
    orientation, entries = ROWS[name]
    sign = 1 if orientation == "up" else -1
    units = []

    def place(entries, x):
        for entry in entries:
            if entry == "|":
                x += WIDE_GAP - GAP
            elif isinstance(entry, tuple):
                x = place(entry[1], entry[0] - group_width(entry[1]) / 2)
            elif not isinstance(entry, str):
                x = entry
            else:
                mirrored = entry.startswith("~")
                width = unit_extent(entry)[0]
                kind, params = unit_params(entry)
                rotation = [[pya.Trans.R0, pya.Trans.M0], [pya.Trans.M90, pya.Trans.R180]]
                cell, trans = pcell(kind, params, x + width if mirrored else x, y,
                                    rotation[mirrored][sign < 0])
                strips = shapes_um(cell, (8, 0), trans)
                units.append(dict(name=entry, nets=DEVICES[entry.lstrip("~")][1:4], sign=sign,
                                  y=y, strips=strips[::-1] if mirrored else strips,
                                  fingers=shapes_um(cell, (5, 0), trans)))
                x += width + GAP
        return x

    place(entries, LEFT)
    return units


# gate bar across the fingers, one contact, and a via to the gate channel
def draw_gate(unit, channel):
    s, y = unit["sign"], unit["y"]
    strip_end = max(t.top - y if s > 0 else y - t.bottom for t in unit["strips"])
    poly_end = max(f.top - y if s > 0 else y - f.bottom for f in unit["fingers"])
    pad = max(strip_end, 0.31) + 0.25
    left = min(f.left for f in unit["fingers"])
    right = max(f.right for f in unit["fingers"])
    xc = (left + right) / 2
    box("GatPoly", min(left, xc - 0.15), y + s * poly_end,
        max(right, xc + 0.15), y + s * (pad + 0.3))
    square("Cont", xc, y + s * (pad + 0.15), 0.16)
    box("Metal1", xc - 0.16, y + s * pad, xc + 0.16, y + s * (pad + 0.3))
    via(xc, y + s * (pad + 0.15), 1, 2)
    add_pin(channel, unit["nets"][1], xc, y + s * (pad + 0.15))


# source and drain strips: Metal1 to a rail of their own net, or a via to the channel
def draw_strips(unit, channel, rail=None):
    s = unit["sign"]
    drain, gate, source = unit["nets"]
    for index, strip in enumerate(unit["strips"]):
        net = source if index % 2 == 0 else drain
        xc = strip.center().x
        edge = strip.bottom if s > 0 else strip.top
        if rail is not None and net == rail[0]:
            box("Metal1", xc - 0.08, edge, xc + 0.08, rail[1])
            continue
        # Extend the pad past the strip end, to give short strips the minimum Metal1 area.
        box("Metal1", xc - 0.145, edge - s * 0.1, xc + 0.145, edge + s * 0.29)
        via(xc, edge + s * 0.145, 1, 2)
        add_pin(channel, net, xc, edge + s * 0.145)


# horizontal substrate or well tie, its Metal1 the rail
def draw_rail(name, y):
    kind, net = RAILS[name]
    width = 0.78 if kind == "ptap1" else 1.0
    x1, x2 = -1.6, RIGHT + 1.6
    cell, trans = pcell(kind, {"w": f"{width}u", "l": f"{x2 - x1:.3f}u"}, x2, y, pya.Trans.R90)
    metal = shapes_um(cell, (8, 0), trans)[0]
    return net, metal.center().y, width


# horizontal rppd; returns its two Metal1 ends, left first
def draw_resistor(name, x, y):
    cell, trans = pcell("rppd", {"w": f"{RESISTORS[name][2]}u", "l": f"{RESISTORS[name][3]}u",
                                 "b": 0}, x, y, pya.Trans.R270)
    return shapes_um(cell, (8, 0), trans)


# walk the floorplan upward
track_y = {}
rail_y = {}
row_units = {}
row_edge = {}
resistor_ends = {}
y = 0.0
previous = None
for kind, name in STACK:
    if kind == "resistor":
        y += 0.8 if previous == "channel" else 0.0
        resistor_ends[name] = draw_resistor(name, 1.6, y + 1.0)
        y += 2.0
    elif kind == "rail":
        y += 0.6 if previous in ("row", "channel") else 0.8
        if RAILS[name][0] == "ntap1":
            y += 0.3
        rail_y[name] = draw_rail(name, y)
        y += rail_y[name][2] + (0.3 if RAILS[name][0] == "ntap1" else 0.0)
    elif kind == "channel":
        y += 0.3
        track_y[name] = {}
        for index, line in enumerate(CHANNELS[name]):
            for net in line:
                track_y[name].setdefault(net, []).append(y + 0.3 + index * PITCH)
        y += 0.6 + (len(CHANNELS[name]) - 1) * PITCH
    else:
        height = row_height(name)
        if ROWS[name][0] == "up":
            row_units[name] = place_row(name, y)
            row_edge[name] = y
        else:
            row_units[name] = place_row(name, y + height)
            row_edge[name] = y + height
        y += height
    previous = kind
print(f"comparator: placed {sum(len(u) for u in row_units.values())} transistor units in "
      f"{len(row_units)} rows and {len(resistor_ends)} resistors")


# connect each row to the nearest channels, and its sources to the nearest rail of their net
for index, (kind, name) in enumerate(STACK):
    if kind != "row":
        continue
    step = -1 if ROWS[name][0] == "up" else 1
    rail = nearest(STACK, index, step, "rail")
    for unit in row_units[name]:
        draw_strips(unit, nearest(STACK, index, step, "channel"),
                    rail_y[rail][:2] if rail else None)
        draw_gate(unit, nearest(STACK, index, -step, "channel"))

# NWell over the PMOS row, its channel and the avdd tie; pSD over the whole PMOS row
pmos_units = row_units["pmos"]
pmos_bottom = min(t.bottom for u in pmos_units for t in u["strips"])
box("NWell", -2.0, pmos_bottom - 0.7, RIGHT + 2.0, rail_y["rail_avdd"][1] + 1.0)
box("pSD", min(t.left for u in pmos_units for t in u["strips"]) - 0.3, pmos_bottom - 0.35,
    max(t.right for u in pmos_units for t in u["strips"]) + 0.3, row_edge["pmos"] + 0.3)

# resistor ends: the bias resistor's ground end straight to the bottom rail
rs_left, rs_right = resistor_ends["bias.xrs"]
via(rs_left.center().x, rs_left.center().y, 1, 2)
add_pin("bias_sd", "rs", rs_left.center().x, rs_left.center().y)
box("Metal1", rs_right.left, rs_right.bottom, rs_right.right, rail_y["rail_bottom"][1])

# load resistors: the upper one's ends step outward so both reach the channel below
for name, step in (("pre.xr1", 0.0), ("pre.xr2", 1.0)):
    for end, net, direction in zip(resistor_ends[name], RESISTORS[name][:2], (-1, 1)):
        x = end.center().x + direction * step
        if step:
            box("Metal1", end.center().x, end.bottom, x + 0.16 * direction, end.top)
        via(x, end.center().y, 1, 2)
        add_pin("pair_sd", net, x, end.center().y)

# pins to the first line of their net on Metal2
span = {}
for channel, channel_pins in pins.items():
    for net, x, y in channel_pins:
        if net not in track_y[channel]:
            fail(f"net {net} has no track in channel {channel}")
        yt = track_y[channel][net][0]
        box("Metal2", x - WIRE / 2, y, x + WIRE / 2, yt)
        via(x, yt, 2, 3)
        span.setdefault((channel, yt), {}).setdefault(net, []).append(x)

# feedthroughs: every line and rail of the net between their two ends
order = [name for kind, name in STACK]
for feed in FEEDS:
    net, x, first, last = feed if len(feed) == 4 else feed + (order[0], order[-1])
    ys = []
    for name in order[order.index(first):order.index(last) + 1]:
        if name in track_y:
            for yt in track_y[name].get(net, []):
                via(x, yt, 3, 4)
                span.setdefault((name, yt), {}).setdefault(net, []).append(x)
                ys.append(yt)
        elif name in rail_y and rail_y[name][0] == net.replace("shield", "avss"):
            via(x, rail_y[name][1], 1, 4)
            ys.append(rail_y[name][1])
    box("Metal4", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))

# mirror the twins' spans, then draw the Metal3 lines
for first, second, axis, channels in TWINS:
    for channel in channels:
        a = span[(channel, track_y[channel][first][0])][first]
        b = span[(channel, track_y[channel][second][0])][second]
        low, high = min(min(a), 2 * axis - max(b)), max(max(a), 2 * axis - min(b))
        a += [low, high]
        b += [2 * axis - high, 2 * axis - low]
for (channel, yt), nets in span.items():
    segments = sorted((min(xs), max(max(xs), min(xs) + 1.0), net) for net, xs in nets.items())
    for (a1, a2, an), (b1, b2, bn) in zip(segments, segments[1:]):
        if b1 - a2 < 0.6:
            fail(f"{an} and {bn} overlap in channel {channel}")
    for x1, x2, net in segments:
        box("Metal3", x1 - 0.145, yt - WIRE / 2, x2 + 0.145, yt + WIRE / 2)

print(f"comparator: routed {sum(len(p) for p in pins.values())} pins, {len(FEEDS)} feedthroughs")

# port labels
for net, place in PORTS.items():
    if place in rail_y:
        label("Metal1", net, 0.0, rail_y[place][1])
    else:
        yt = track_y[place][net][0]
        label("Metal3", net, min(span[(place, yt)][net]), yt)

for net, place in NAMES.items():
    yt = track_y[place][net][0]
    x = min(span[(place, yt)][net])
    top.shapes(LAYER["Metal3.text"]).insert(pya.Text(net, pya.Trans(grid(x), grid(yt))))

out = os.environ.get("ARRAN_GDS", "build/layout/arran_comparator.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
bbox = top.dbbox()
print(f"comparator: wrote {out}, {bbox.width():.2f} x {bbox.height():.2f} um")
