# ============================================================================
# layout.py   buffer_core: input pair, load mirror, guard rings
# ============================================================================

import sys

import klayout.db as db

from sg13layout.primitives import Assembly, diff_pair, load_mirror
from sg13layout.views import label_ports

PORTS = ["INP", "INN", "D1", "OUT", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# M1, M2: 8 um / 0.25 um in 4 fingers, as 2 units of 2 fingers each
PAIR = dict(w=2.0, l=0.25, nf=2, units=2)
# M3, M4: 16 um / 0.25 um in 8 fingers, as 4 units of 2 fingers each
LOAD = dict(w=2.0, l=0.25, nf=2, units=4)
BLOCK_GAP = 1.5  # um between the two rings


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001

    pair = diff_pair(layout, "buffer_core_pair", **PAIR, style="common_centroid",
                     drains=("D1", "OUT"), gates=("INP", "INN"), source="VSS", bulk="VSS")
    load = load_mirror(layout, "buffer_core_load", **LOAD, style="common_centroid",
                       reference="D1", output="OUT", supply="VDD")

    # right-align the rings so that the D1 and OUT columns line up
    top = Assembly(layout, "buffer_core")
    pair_ring, load_ring = pair.ring.outer, load.ring.outer
    top.place(pair, 0, 0)
    gap = int(BLOCK_GAP * 1000)
    top.place(load, pair_ring.right - load_ring.right, pair_ring.top + gap - load_ring.bottom)
    for net in ("D1", "OUT"):
        top.join_columns(net)
    top.router.check_areas()

    label_ports(top.cell, PORTS, top.terminals)
    layout.write(path)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/buffer_core.gds")
