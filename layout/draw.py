# Shared drawing primitives
import os
import sys

import pya

# GDS layer and datatype of each drawing layer; pins are datatype 2, net names 25
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, and the pad on the metal below and above each cut (um)
# Pads between two cuts are 0.39 um square, to meet the minimum metal area alone.
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42]
PAD_BELOW = [0.29, 0.29, 0.29, 0.29, 0.62]
PAD_ABOVE = [0.29, 0.29, 0.29, 0.29, 1.64]
PAD_BETWEEN = 0.39


def grid(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def nearest(stack, index, step, kind):
    """Name of the nearest entry of a kind ("rail", "channel") from stack[index] in one
    direction (step -1 below, +1 above), or None. Entries are (kind, name, ...) tuples."""
    index += step
    while 0 <= index < len(stack):
        if stack[index][0] == kind:
            return stack[index][1]
        index += step
    return None


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def fail(self, message):
        # KLayout exits with status 0 on SystemExit, so errors print and exit by hand.
        print(f"{self.name}: {message}", file=sys.stderr)
        sys.stderr.flush()
        os._exit(1)

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        key = (number, default if datatype is None else datatype)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*key)
        return self.layers[key]

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        self.top.shapes(self.layer(layer, datatype)).insert(
            pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        """A via stack from metal level lower to upper (1 is Metal1, 6 is TopMetal1)."""
        for level in range(lower, upper):
            self.square(CUTS[level - 1], x, y, CUT_SIZE[level - 1])
        for level in range(lower, upper + 1):
            if level == lower:
                size = PAD_BELOW[level - 1]
            elif level == upper:
                size = PAD_ABOVE[level - 2]
            else:
                size = max(PAD_BETWEEN, PAD_ABOVE[level - 2], PAD_BELOW[level - 1])
            self.square(METALS[level - 1], x, y, size)

    def label(self, layer, net, x, y):
        """A port: a pin shape and its text on the metal, in the top cell."""
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=2)
        self.top.shapes(self.layer(layer, 2)).insert(pya.Text(net, pya.Trans(grid(x), grid(y))))

    def name_net(self, layer, net, x, y):
        """A net name alone, so that benches can probe an inner net."""
        self.top.shapes(self.layer(layer, 25)).insert(pya.Text(net, pya.Trans(grid(x), grid(y))))

    def device(self, name, params):
        """A kit PCell variant, placed by place()."""
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, cell, x, y, rotation=pya.Trans.R0):
        trans = pya.Trans(rotation, grid(x), grid(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return trans

    def pcell(self, name, params, x, y, rotation=pya.Trans.R0):
        cell = self.device(name, params)
        return cell, self.place(cell, x, y, rotation)

    def mos(self, kind, w, l, ng, x, y, below=False):
        """A MOS PCell whose active has its bottom at (x, y), or its top when below is set.
        w is the total width in um. Returns its active, Metal1 strips and poly fingers."""
        cell = self.device(kind, {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng})
        height = max(b.top for b in self.shapes(cell, "Activ"))
        trans = self.place(cell, x, y - height if below else y)
        active = pya.DBox()
        for b in self.shapes(cell, "Activ", trans):
            active += b
        strips = sorted(self.shapes(cell, "Metal1", trans), key=lambda b: b.left)
        fingers = sorted(self.shapes(cell, "GatPoly", trans), key=lambda b: b.left)
        return {"active": active, "strips": strips, "fingers": fingers}

    def gate(self, device, above, joined=True):
        """Poly and a contact over each finger, beyond the active's edge, under Metal1.
        Joined fingers share one poly bar and one Metal1 bar. Returns the contact centres."""
        sign = 1 if above else -1
        fingers = device["fingers"]
        edge = device["active"].top if above else device["active"].bottom
        end = max(f.top for f in fingers) if above else min(f.bottom for f in fingers)
        row = edge + sign * 0.41
        centres = [(f.center().x, row) for f in fingers]
        groups = [centres] if joined else [[c] for c in centres]
        for group in groups:
            left, right = group[0][0] - 0.15, group[-1][0] + 0.15
            self.box("GatPoly", left, end, right, row + sign * 0.15)
            self.box("Metal1", left - 0.01, row - 0.15, right + 0.01, row + 0.15)
        for centre in centres:
            self.square("Cont", *centre, 0.16)
        return centres

    def pads(self, device, above, skip=()):
        """A Metal1 pad and a Via1 at the end of each strip not skipped (by index).
        Returns the via centres, None for a skipped strip."""
        sign = 1 if above else -1
        edge = device["active"].top if above else device["active"].bottom
        centres = []
        for index, strip in enumerate(device["strips"]):
            if index in skip:
                centres.append(None)
                continue
            x = strip.center().x
            self.box("Metal1", x - 0.145, edge - sign * 0.1, x + 0.145, edge + sign * 0.29)
            self.square("Via1", x, edge + sign * 0.145, 0.19)
            centres.append((x, edge + sign * 0.145))
        return centres

    def tap(self, kind, x1, x2, y):
        """A horizontal ptap1 or ntap1 from x1 to x2 above y. Returns its Metal1."""
        width = 0.78 if kind == "ptap1" else 1.0
        cell, trans = self.pcell(kind, {"w": f"{width}u", "l": f"{x2 - x1:.3f}u"}, x2, y,
                                 pya.Trans.R90)
        return self.shapes(cell, "Metal1", trans)[0]

    def shapes(self, cell, layer, trans=pya.Trans()):
        """Boxes of one layer of a cell, in um, after trans."""
        found = set()
        for shape in cell.shapes(self.layer(layer)).each():
            b = shape.bbox().transformed(trans)
            found.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        return [pya.DBox(*b) for b in sorted(found)]

    def write(self, folder="build/layout"):
        out = os.path.join(folder, f"{self.name}.gds")
        os.makedirs(folder, exist_ok=True)
        self.layout.write(out)
        bbox = self.top.dbbox()
        print(f"{self.name}: wrote {out}, {bbox.width():.2f} x {bbox.height():.2f} um")
        return out

