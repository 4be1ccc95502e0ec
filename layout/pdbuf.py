# Arran power-down buffer layout
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from smallcell import draw_cell  # noqa: E402

# rows of PCells from west to east: name, kind, total w (um), fingers, strip nets, gate nets
# A series pair with one gate is drawn as one PCell whose middle strip is the inner node.
NMOS = [
    ("xb_n", "nmos", 0.5, 1, ["avss", "pd_b"], ["pd"]),
    ("xa_n", "nmos", 2.0, 2, ["avss", "a_m", "pd_a"], ["pd_b"]),
]
PMOS = [
    ("xb_p", "pmos", 2.0, 2, ["avdd", "b_m", "pd_b"], ["pd"]),
    ("xa_p", "pmos", 1.5, 1, ["avdd", "pd_a"], ["pd_b"]),
]
PORTS = ["pd", "pd_a", "pd_b"]
GROUND, SUPPLY = "avss", "avdd"

draw_cell("arran_pdbuf", NMOS, PMOS, PORTS, GROUND, SUPPLY)
