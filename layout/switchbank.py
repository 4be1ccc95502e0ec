# Arran switch bank layout
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from draw import Drawing, nearest  # noqa: E402

GAP = 0.24
SLICE_GAP = 0.6
PITCH = 0.56
WIRE = 0.29
FEED_PITCH = 0.7
RAIL_NETS = {"ptap1": "avss", "ntap1": "avdd"}

# floorplan from the bottom up: rows face their S/D channel and the rail beyond it
# An "up" row has its sources and drains below and its gates above; a "down" row is flipped.
STACK = [
    ("rail", "rail_n", "ptap1"),
    ("channel", "n1_sd", None),
    ("row", "n1", "up"),
    ("channel", "n1_gates", None),
    ("channel", "n2_gates", None),
    ("row", "n2", "down"),
    ("channel", "n2_sd", None),
    ("rail", "rail_mid", "ptap1"),
    ("rail", "rail_pmid", "ntap1"),
    ("channel", "p1_sd", None),
    ("row", "p1", "up"),
    ("channel", "p1_gates", None),
    ("channel", "p2_gates", None),
    ("row", "p2", "down"),
    ("channel", "p2_sd", None),
    ("rail", "rail_top", "ntap1"),
]

# rows of each switch, stacks kept in order so their inner nodes stay short
SWITCH_ROWS = {
    "n1": ["sn", "nor_n1", "nor_n2", "nor_n3", "nor_n4", "fbp_n"],
    "n2": ["nand_n4", "nand_n3", "nand_n2", "nand_n1", "fbn_n2", "fbn_n1"],
    "p1": ["nor_p1", "nor_p2", "nor_p3", "nor_p4", "fbp_p1", "fbp_p2"],
    "p2": ["sp", "nand_p1", "nand_p2", "nand_p3", "nand_p4", "fbn_p"],
}
SHARED_ROWS = {"n1": ["ien_n2", "ien_n1"], "n2": ["ipd_n"], "p1": ["ipd_p1", "ipd_p2"],
               "p2": ["ien_p"]}
PLATES = ["p9", "p8", "p7", "p6", "p5", "p4", "p3", "p2", "p1", "p0", "pt"]


def read_subckt(path, name):
    """Ports and MOS of one subcircuit: name -> kind, drain, gate, source, w, l, ng."""
    lines = []
    for raw in open(path):
        raw = raw.split("*")[0].rstrip() if not raw.startswith("*") else ""
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip():
            lines.append(raw.strip())
    ports, devices, inside = [], {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0].lower().startswith("x"):
            params = dict(word.split("=") for word in words[6:])
            value = {key: float(params.get(key, "1").rstrip("u")) for key in ("w", "l", "ng")}
            kind = "pmos" if "pmos" in words[5] else "nmos"
            devices[words[0][1:]] = (kind, words[1], words[2], words[3],
                                     value["w"], value["l"], int(value["ng"]))
    return ports, devices


def draw_rows(name, schematic, slices, top_ports=(), bottom_ports=(), west_ports=(),
              both_ends=(), wide=None, probes=()):
    """Place every slice's rows left to right, route them through channels, label the ports."""
    drawing = Drawing(name)
    ports, devices = read_subckt(schematic, name)
    wide = wide or {}
    kinds = {entry[1]: entry for entry in STACK}
    order = [entry[1] for entry in STACK]
    probe_cells = {}

    def params(device):
        kind, drain, gate, source, w, l, ng = devices[device]
        return kind, {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng}

    def probe(device):
        kind, values = params(device)
        key = (kind, tuple(sorted(values.items())))
        if key not in probe_cells:
            cell = drawing.device(kind, values)
            strips = drawing.shapes(cell, "Metal1")
            fingers = drawing.shapes(cell, "GatPoly")
            width = max(a.right for a in drawing.shapes(cell, "Activ"))
            height = max(max(s.top for s in strips), 0.31) + 0.55
            probe_cells[key] = (cell, strips, fingers, width, height)
        return probe_cells[key]

    # check the schematic against the rows
    placed = [d for slice_rows in slices for row in slice_rows.values() for d in row]
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        drawing.fail(f"rows and schematic differ: missing {sorted(missing)}")

    # find each row's channels and rail
    row_of = {}
    for index, (kind, row, orientation) in enumerate(STACK):
        if kind == "row":
            step = -1 if orientation == "up" else 1
            row_of[row] = dict(sd=nearest(STACK, index, step, "channel"),
                               gates=nearest(STACK, index, -step, "channel"),
                               rail=nearest(STACK, index, step, "rail"), orientation=orientation)

    # count the feeds of each slice, to leave room for them
    first, reach = {}, {}
    for number, slice_rows in enumerate(slices):
        for row, entries in slice_rows.items():
            info = row_of[row]
            rail_net = RAIL_NETS[kinds[info["rail"]][2]]
            for device in entries:
                drain, gate, source = devices[device][1:4]
                for net, channel in ((drain, info["sd"]), (source, info["sd"]),
                                     (gate, info["gates"])):
                    if net != rail_net or channel == info["gates"]:
                        first.setdefault(net, number)
                        reach.setdefault(net, set()).add(channel)
    need = [0] * len(slices)
    for net, channels in reach.items():
        if len(channels) > 1 or net in RAIL_NETS.values() or net in top_ports + bottom_ports:
            need[first[net]] += 1

    # place devices along x, slice by slice
    units, pins, slice_span, owner = [], {}, [], {}
    x0 = 0.0
    for number, slice_rows in enumerate(slices):
        right = x0
        for row, entries in slice_rows.items():
            x = x0
            for device in entries:
                cell, strips, fingers, width, height = probe(device)
                units.append(dict(device=device, row=row, x=x))
                kind, drain, gate, source = devices[device][:4]
                rail_net = RAIL_NETS[kinds[row_of[row]["rail"]][2]]
                for index, strip in enumerate(strips):
                    net = source if index % 2 == 0 else drain
                    if net != rail_net:
                        owner.setdefault(net, number)
                        pins.setdefault(row_of[row]["sd"], []).append((net, x + strip.center().x))
                middle = (min(f.left for f in fingers) + max(f.right for f in fingers)) / 2
                pins.setdefault(row_of[row]["gates"], []).append((gate, x + middle))
                owner.setdefault(gate, number)
                x += width + GAP
            right = max(right, x - GAP, x0 + 0.2 + need[number] * FEED_PITCH)
        slice_span.append((x0, right))
        x0 = right + SLICE_GAP
    left, right = -1.6, x0 - SLICE_GAP + 1.6

    # one Metal4 feed a net that spans channels, in the slice that first uses it
    channels_of = {}
    for channel, channel_pins in pins.items():
        for net, x in channel_pins:
            channels_of.setdefault(net, set()).add(channel)
    feeds, taken = {}, set()
    for net in sorted(channels_of, key=lambda n: -len(channels_of[n])):
        rail_line = net in RAIL_NETS.values()
        if len(channels_of[net]) < 2 and not rail_line and net not in top_ports + bottom_ports:
            continue
        low, high = slice_span[owner[net]]
        xs = [x for channel in channels_of[net] for n, x in pins[channel] if n == net]
        centre = sum(xs) / len(xs)
        steps = int((high - low - 0.2) / FEED_PITCH) + 1
        grid = [low + 0.2 + k * FEED_PITCH for k in range(steps)]
        free = [g for g in grid if round(g, 3) not in taken]
        if not free:
            drawing.fail(f"no room for the feed of {net} in slice {owner[net]}")
        best = min(free, key=lambda g: abs(g - centre))
        taken.add(round(best, 3))
        feeds[net] = best

    # join the rails at both ends
    end_feeds = [("avss", left + 0.2), ("avdd", left + 0.9), ("avss", right - 0.2),
                 ("avdd", right - 0.9)]

    # assign lines in each channel, left edge first
    lines = {}
    for kind, channel, _ in STACK:
        if kind != "channel":
            continue
        spans = {}
        for net, x in pins.get(channel, []):
            spans.setdefault(net, []).append(x)
        for net in list(spans):
            if net in feeds:
                spans[net].append(feeds[net])
            if net in RAIL_NETS.values():
                continue
            if net in west_ports or net in both_ends:
                spans[net].append(left + 0.2)
            if net in both_ends:
                spans[net].append(right - 0.2)
        segments = sorted((min(xs), max(max(xs), min(xs) + 0.6), net) for net, xs in spans.items())
        tracks = []
        for x1, x2, net in segments:
            for track in tracks:
                if track[-1][1] + 0.6 <= x1 and net not in wide and track[-1][2] not in wide:
                    track.append((x1, x2, net))
                    break
            else:
                tracks.append([(x1, x2, net)])
        lines[channel] = tracks

    # stack rails, channels and rows upward
    y, previous = 0.0, None
    rail_y, line_y, row_edge = {}, {}, {}
    for kind, item, option in STACK:
        if kind == "rail":
            y += 0.8 if previous == "rail" else 0.6
            if option == "ntap1":
                y += 0.9 if previous == "rail" else 0.3
            width = 0.78 if option == "ptap1" else 1.0
            length = f"{right - left + 3.2:.3f}u"
            cell, trans = drawing.pcell(option, {"w": f"{width}u", "l": length}, right + 1.6, y,
                                        pya.Trans.R90)
            metal = drawing.shapes(cell, "Metal1", trans)[0]
            rail_y[item] = (RAIL_NETS[option], metal.center().y, metal)
            y += width + (0.3 if option == "ntap1" else 0.0)
        elif kind == "channel":
            y += 0.3
            line_y[item] = {}
            position = y + 0.3
            for index, track in enumerate(lines[item]):
                size = max(wide.get(net, WIRE) for _, _, net in track)
                if index:
                    position += size / 2 - WIRE / 2
                for x1, x2, net in track:
                    line_y[item].setdefault(net, []).append((position, x1, x2, size))
                position += PITCH + size / 2 - WIRE / 2
            y = position - PITCH + 0.3
        else:
            height = max(probe(u["device"])[4] for u in units if u["row"] == item)
            row_edge[item] = y if option == "up" else y + height
            y += height
        previous = kind
    top_edge = y + 0.6

    # draw the devices, their gate contacts and their strips
    def line_near(channel, net, x):
        for position, x1, x2, size in line_y.get(channel, {}).get(net, []):
            if x1 - 0.01 <= x <= x2 + 0.01:
                return position
        return None

    def line_at(channel, net, x):
        position = line_near(channel, net, x)
        if position is None:
            drawing.fail(f"{net} has no line at {x:.2f} in {channel}")
        return position

    drops = []
    for unit in units:
        row = unit["row"]
        info = row_of[row]
        sign = 1 if info["orientation"] == "up" else -1
        yr = row_edge[row]
        kind, values = params(unit["device"])
        cell, trans = drawing.pcell(kind, values, unit["x"], yr,
                                    pya.Trans.R0 if sign > 0 else pya.Trans.M0)
        strips = drawing.shapes(cell, "Metal1", trans)
        fingers = drawing.shapes(cell, "GatPoly", trans)
        drain, gate, source = devices[unit["device"]][1:4]

        # gate bar, contact and via to the gate channel
        strip_end = max(t.top - yr if sign > 0 else yr - t.bottom for t in strips)
        poly_end = max(f.top - yr if sign > 0 else yr - f.bottom for f in fingers)
        pad = max(strip_end, 0.31) + 0.25
        x1, x2 = min(f.left for f in fingers), max(f.right for f in fingers)
        xc = (x1 + x2) / 2
        drawing.box("GatPoly", min(x1, xc - 0.15), yr + sign * poly_end,
                    max(x2, xc + 0.15), yr + sign * (pad + 0.3))
        drawing.square("Cont", xc, yr + sign * (pad + 0.15), 0.16)
        drawing.box("Metal1", xc - 0.16, yr + sign * pad, xc + 0.16, yr + sign * (pad + 0.3))
        drawing.via(xc, yr + sign * (pad + 0.15), 1, 2)
        drops.append((info["gates"], gate, xc, yr + sign * (pad + 0.15)))

        # sources and drains: Metal1 to the rail of their net, else a via to the channel
        rail_net, rail_centre, _ = rail_y[info["rail"]]
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            xs = strip.center().x
            edge = strip.bottom if sign > 0 else strip.top
            if net == rail_net:
                drawing.box("Metal1", xs - 0.08, edge, xs + 0.08, rail_centre)
                continue
            drawing.box("Metal1", xs - 0.145, edge + sign * 0.1, xs + 0.145, edge - sign * 0.29)
            drawing.via(xs, edge - sign * 0.145, 1, 2)
            drops.append((info["sd"], net, xs, edge - sign * 0.145))

    # pins down to their lines on Metal2
    for channel, net, x, y in drops:
        yl = line_at(channel, net, x)
        # Run short drops on past the line, to give them the minimum Metal2 area.
        reach = yl + (0.22 if yl > y else -0.22) if abs(yl - y) < 0.22 else yl
        drawing.box("Metal2", x - WIRE / 2, y, x + WIRE / 2, reach)
        drawing.via(x, yl, 2, 3)
    print(f"{name}: placed {len(units)} devices in {len(slices)} slices, {len(drops)} pins")

    # feeds: every line and rail of the net between their ends, ports out to the edges
    for net, x in list(feeds.items()) + end_feeds:
        ys = []
        for item in order:
            yl = line_near(item, net, x)
            if yl is not None:
                drawing.via(x, yl, 3, 4)
                ys.append(yl)
            elif item in rail_y and rail_y[item][0] == net:
                drawing.via(x, rail_y[item][1], 1, 4)
                ys.append(rail_y[item][1])
        if net in top_ports:
            ys.append(top_edge)
            drawing.label("Metal4", net, x, top_edge - 0.2)
        if net in bottom_ports:
            ys.append(-0.6)
            drawing.label("Metal4", net, x, -0.4)
        drawing.box("Metal4", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))

    # Metal3 lines
    for channel, nets in line_y.items():
        for net, segments in nets.items():
            for position, x1, x2, size in segments:
                drawing.box("Metal3", x1 - 0.145, position - size / 2, x2 + 0.145,
                            position + size / 2)

    # wells and implants over the PMOS rows
    well_low = rail_y["rail_pmid"][2].bottom - 0.5
    drawing.box("NWell", left - 2.0, well_low, right + 2.0, rail_y["rail_top"][2].top + 0.5)
    for row in ("p1", "p2"):
        members = [u for u in units if u["row"] == row]
        reach = max(probe(u["device"])[4] for u in members) - 0.55
        sign = 1 if row_of[row]["orientation"] == "up" else -1
        low, high = sorted((row_edge[row], row_edge[row] + sign * reach))
        x1 = min(u["x"] for u in members)
        x2 = max(u["x"] + probe(u["device"])[3] for u in members)
        drawing.box("pSD", x1 - 0.3, low - 0.3, x2 + 0.3, high + 0.3)

    # port labels and probe names
    for net in ports:
        if net in top_ports or net in bottom_ports:
            continue
        rails = [item for item in order if item in rail_y and rail_y[item][0] == net]
        if rails:
            drawing.label("Metal1", net, left, rail_y[rails[0]][1])
            if net in both_ends:
                drawing.label("Metal1", net, right, rail_y[rails[0]][1])
            continue
        channel = next(item for item in order if item in line_y and net in line_y[item])
        position, x1, x2, size = line_y[channel][net][0]
        drawing.label("Metal3", net, x1, position)
        if net in both_ends:
            drawing.label("Metal3", net, x2, position)
    for net in probes:
        channel = next(item for item in order if item in line_y and net in line_y[item])
        position, x1, x2, size = line_y[channel][net][0]
        drawing.name_net("Metal3", net, x1, position)

    print(f"{name}: {len(feeds)} feeds, {sum(len(t) for t in lines.values())} lines")
    return drawing.write(os.environ.get("ARRAN_LAYOUT_DIR", "build/layout"))


def main():
    slices = [SHARED_ROWS] + [{row: [f"{plate}_{d}" for d in entries]
                               for row, entries in SWITCH_ROWS.items()} for plate in PLATES]
    bits = [f"bit{k}" for k in range(9, -1, -1)]
    # VREF runs 1 um wide on Metal3 from both ends, for the MSB's 0.3 mA peak.
    draw_rows("arran_switchbank", "cells/arran_switchbank.spice", slices,
              top_ports=tuple(PLATES), bottom_ports=tuple(bits), west_ports=("en", "pd"),
              both_ends=("vref", "avss"), wide={"vref": 1.0},
              probes=("p9_gate_p", "p9_gate_n", "p8_gate_n"))


if __name__ == "__main__":
    main()
