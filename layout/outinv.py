# Arran output inverter layout
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from smallcell import draw_cell  # noqa: E402

# rows of PCells from west to east: name, kind, total w (um), fingers, strip nets, gate nets
NMOS = [("xn", "nmos", 0.74, 1, ["dvss", "y"], ["a"])]
PMOS = [("xp", "pmos", 1.12, 1, ["dvdd", "y"], ["a"])]
PORTS = ["a", "y"]
GROUND, SUPPLY = "dvss", "dvdd"

draw_cell("arran_outinv", NMOS, PMOS, PORTS, GROUND, SUPPLY)
