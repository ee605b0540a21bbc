# ============================================================================
# layout.py   primitive gallery of the library sign-off
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

from sg13layout.primitives import diff_pair
from sg13layout.views import label_ports

PORTS = ["D1", "D2", "G1", "G2", "VSS"]

# name: finger width, length, fingers per unit, units per device, pattern
PAIRS = {
    "pair_small": dict(w=1.5, l=0.13, nf=1, units=2, style="interdigitated"),
    "pair_large": dict(w=2.0, l=0.5,  nf=2, units=4, style="common_centroid_2d"),
}


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = {}
    for name, size in PAIRS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        block = diff_pair(layout, name, **size)
        label_ports(block.cell, PORTS, lambda net, b=block: b.terminals.get(net, []))
        layout.write(str(folder / f"{name}.gds"))
        blocks[name] = block
    return blocks


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
