# Arran strobe gate layout
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from smallcell import draw_cell  # noqa: E402

# rows of PCells from west to east: name, kind, total w (um), fingers, strip nets, gate nets
# Series devices share a PCell, its inner strips being their middle nodes, and so do the
# NAND's three PMOS on alternate strips. The NAND's NMOS stack keeps its order (clk next to
# avss, pd_n next to the output), a gate a finger.
NMOS = [
    ("xpb_n", "nmos", 0.15, 1, ["avss", "pd_n"], ["pd"]),
    ("xna_n", "nmos", 3.0, 3, ["avss", "na_2", "na_1", "strobe_n"],
     ["clk", "strobe_en", "pd_n"]),
    ("xst_n", "nmos", 1.0, 1, ["avss", "strobe"], ["strobe_n"]),
]
PMOS = [
    ("xpb_p", "pmos", 0.6, 2, ["avdd", "pb_m", "pd_n"], ["pd"]),
    ("xna_p", "pmos", 1.8, 3, ["avdd", "strobe_n", "avdd", "strobe_n"],
     ["clk", "strobe_en", "pd_n"]),
    ("xst_p", "pmos", 6.0, 4, ["avdd", "st_m", "strobe", "st_m", "avdd"], ["strobe_n"]),
]
PORTS = ["clk", "strobe_en", "pd", "strobe"]
GROUND, SUPPLY = "avss", "avdd"

draw_cell("arran_clkgate", NMOS, PMOS, PORTS, GROUND, SUPPLY)
