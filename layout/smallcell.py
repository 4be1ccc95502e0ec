# Two-row small-cell drawing
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from draw import Drawing  # noqa: E402

LENGTH = 0.13
GAP = 0.7
PITCH = 0.56
WIRE = 0.29


def draw_cell(name, nmos, pmos, ports, ground, supply):
    """NMOS over a ground tie, a shared gate channel, PMOS under a supply tie.

    Each row lists PCells from west to east: name, kind, total w (um), fingers, strip nets and
    gate nets. A series pair with one gate is one PCell whose middle strip is the inner node.
    """
    d = Drawing(name)

    # nets on one strip alone and on no gate need no wire
    uses = {}
    for device in nmos + pmos:
        for net in device[4] + device[5]:
            uses[net] = uses.get(net, 0) + 1
    routed = {net for net, count in uses.items() if count > 1 or net in ports} - {ground, supply}

    def nets_of(row, key):
        found = []
        for device in row:
            found += [net for net in device[key] if net in routed and net not in found]
        return found

    # channels from the bottom up, one Metal3 line a net
    gate_nets = nets_of(nmos, 5)
    gate_nets += [net for net in nets_of(pmos, 5) if net not in gate_nets]
    channels = {"n_sd": nets_of(nmos, 4), "gate": gate_nets, "p_sd": nets_of(pmos, 4)}
    tracks = {}

    def channel(name, y):
        tracks[name] = {net: y + index * PITCH for index, net in enumerate(channels[name])}
        return y + max(len(channels[name]) - 1, 0) * PITCH

    def place_row(row, y):
        placed, x = [], 0.6
        for name, kind, w, ng, strips, gates in row:
            device = d.mos(kind, w, LENGTH, ng, x, y)
            if len(device["strips"]) != len(strips):
                d.fail(f"{name} has {len(device['strips'])} strips, not {len(strips)}")
            placed.append((device, strips, gates))
            x = device["active"].right + GAP
        return placed

    segments = {}

    def drop(channel_name, net, x, y):
        ty = tracks[channel_name][net]
        d.box("Metal2", x - WIRE / 2, y, x + WIRE / 2, ty)
        d.square("Metal2", x, y, WIRE)
        d.via(x, ty, 2, 3)
        segments.setdefault((channel_name, net), []).append(x)

    # PMOS gates come down to the shared gate channel on Metal4, clear of the NMOS gates' Metal2
    def rise(net, x, y):
        ty = tracks["gate"][net]
        for cut in ("Via1", "Via2", "Via3"):
            d.square(cut, x, y, 0.19)
        for metal in ("Metal2", "Metal3"):
            d.box(metal, x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)
        d.box("Metal4", x - WIRE / 2, ty, x + WIRE / 2, y + 0.25)
        d.via(x, ty, 3, 4)
        segments.setdefault(("gate", net), []).append(x)

    # floorplan from the bottom up: ground tie, NMOS, gate channel, PMOS, supply tie
    n_sd_top = channel("n_sd", 1.1)
    n_rows = place_row(nmos, n_sd_top + 0.7)
    n_top = max(device["active"].top for device, _, _ in n_rows)
    gate_top = channel("gate", n_top + 1.06)
    p_rows = place_row(pmos, gate_top + 1.06)
    p_top = max(device["active"].top for device, _, _ in p_rows)
    p_sd_top = channel("p_sd", p_top + 0.7)
    supply_y = p_sd_top + 0.3
    print(f"{d.name}: placed {len(n_rows) + len(p_rows)} PCells")

    # strips to their rail or channel, gates to the middle channel
    for rows, above, sd_name, rail in ((n_rows, True, "n_sd", ground),
                                        (p_rows, False, "p_sd", supply)):
        for device, strips, gates in rows:
            skip = [i for i, net in enumerate(strips) if net not in routed]
            for centre, net in zip(d.pads(device, not above, skip), strips):
                if centre:
                    drop(sd_name, net, *centre)
            # Pad the inner strips too, since a narrow finger's strip alone is under the Metal1 area.
            for i, strip in enumerate(device["strips"]):
                x = strip.center().x
                edge = strip.bottom + 0.1 if above else strip.top - 0.1
                if strips[i] == rail:
                    far = 0.39 if above else supply_y + 0.5
                    d.box("Metal1", x - WIRE / 2, far, x + WIRE / 2, edge)
                elif strips[i] not in routed:
                    end = edge - 0.39 if above else edge + 0.39
                    d.box("Metal1", x - WIRE / 2, edge, x + WIRE / 2, end)
            contacts = d.gate(device, above, joined=len(gates) == 1)
            if len(gates) == 1:
                contacts = [contacts[len(contacts) // 2]]
            for (x, y), net in zip(contacts, gates):
                if above:
                    d.square("Via1", x, y, 0.19)
                    drop("gate", net, x, y)
                else:
                    rise(net, x, y)

    # nets on more than one channel join on Metal4 east of the rows
    east = max(device["active"].right for device, _, _ in n_rows + p_rows) + 0.8
    for net in sorted(routed):
        lines = [(name, tracks[name][net]) for name in tracks if net in tracks[name]]
        if len(lines) > 1:
            for name, ty in lines:
                d.via(east, ty, 3, 4)
                segments[(name, net)].append(east)
            d.box("Metal4", east - WIRE / 2, min(y for _, y in lines), east + WIRE / 2,
                  max(y for _, y in lines))
            east += 0.7

    # Metal3 lines, each at least 1 um long for the minimum area
    for (name, net), xs in segments.items():
        ty = tracks[name][net]
        d.box("Metal3", min(xs) - WIRE / 2, ty - WIRE / 2, max(max(xs), min(xs) + 1.0) + WIRE / 2,
              ty + WIRE / 2)

    # ties, the PMOS well and the ports
    width = east + 0.3
    ground_metal = d.tap("ptap1", 0.0, width, 0.0)
    supply_metal = d.tap("ntap1", 0.0, width, supply_y)
    p_bottom = min(device["active"].bottom for device, _, _ in p_rows)
    d.box("NWell", -0.31, p_bottom - 0.31, width + 0.31, supply_y + 1.24)
    d.label("Metal1", ground, 0.4, ground_metal.center().y)
    d.label("Metal1", supply, 0.4, supply_metal.center().y)
    for net in ports:
        name = next(name for name in tracks if net in tracks[name])
        d.label("Metal3", net, min(segments[(name, net)]), tracks[name][net])

    d.write()
