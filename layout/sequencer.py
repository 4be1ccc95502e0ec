# Arran hold sequencer layout
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from switchbank import draw_rows  # noqa: E402

# rows by stage: top switch path below, VIN gate and enable paths above
ROWS = {
    "n1": ["hb_n", "es_n1", "es_n2", "esb_n", "tp_n1", "tp_n2", "tp_n3", "tb_n1", "tb_n2", "to_n",
           "tx_n1", "tx_n2"],
    "n2": ["sp_n1", "sp_n2", "sp_n3", "sb_n1", "sb_n2", "sa_n", "ep_n1", "ep_n2", "ep_n3", "eb_n1",
           "eb_n2", "en_n"],
    "p1": ["hb_p", "es_p", "esb_p1", "esb_p2", "tp_p1", "tp_p2", "tp_p3", "tb_p", "to_p1", "to_p2",
           "tx_p1", "tx_p2"],
    "p2": ["sp_p1", "sp_p2", "sp_p3", "sb_p", "sa_p1", "sa_p2", "ep_p1", "ep_p2", "ep_p3", "eb_p",
           "en_p1", "en_p2"],
}

draw_rows("arran_sequencer", "cells/arran_sequencer.spice", [ROWS])
