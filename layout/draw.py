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

