# ============================================================================
# layout.py   primitive gallery of the library sign-off
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

from sg13layout.primitives import Assembly, cascoded_mirror, diff_pair, load_mirror, source_array
from sg13layout.views import label_ports

PORTS = ["D1", "D2", "G1", "G2", "VSS"]
MIRROR_PORTS = ["REF", "OUT", "VDD", "VSS"]
LOAD_PORTS = ["D1", "OUT", "VDD"]

# name: finger width, length, fingers per unit, units per device, pattern
PAIRS = {
    "pair_small": dict(w=1.5, l=0.13, nf=1, units=2, style="interdigitated"),
    "pair_large": dict(w=2.0, l=0.5,  nf=2, units=4, style="common_centroid_2d"),
    "pair_w05":   dict(w=0.5, l=2.0,  nf=1, units=4, style="common_centroid_2d"),
    "pair_w10":   dict(w=1.0, l=0.5,  nf=2, units=4, style="common_centroid"),
}

# Narrow fingers, whose source and drain trunks run below the active
# name: finger width, length, fingers per unit, units per device, pattern
LOADS = {
    "load_w05": dict(w=0.5, l=1.0, nf=2, units=2, style="common_centroid"),
    "load_w10": dict(w=1.0, l=0.5, nf=3, units=2, style="interdigitated"),
}

# The mirrors carry 10 to 90 uA per unit of ratio. Units of 2 fingers of 4 um at
# 0.5 um make the reference 16 um / 0.5 um, which keeps it near moderate inversion
# over that range, so the wide-swing bias leaves the output cascode saturated at
# 0.6 V in every corner. The 0.5 um length gives the cascodes a gm ro of about 85.
# name: finger width, length, fingers per unit, output ratios
MIRRORS = {
    "mirror_1to1": dict(w=4.0, l=0.5, nf=2, outputs={"OUT": 1}),
    "mirror_2to1": dict(w=4.0, l=0.5, nf=2, outputs={"OUT": 2}),
}


# Binary-weighted cascoded NMOS sink arrays of 3 and 5 bits with the unit of dac5:
# sink 1.5 um / 5 um, cascode two fingers of 1.5 um / 0.5 um
# name: bits, sink finger width, length, fingers, cascode finger width, length, fingers
SOURCES = {
    "dac3_array": dict(bits=3, w=1.5, l=5.0, nf=1, cascode_w=1.5, cascode_l=0.5, cascode_nf=2),
    "dac5_array": dict(bits=5, w=1.5, l=5.0, nf=1, cascode_w=1.5, cascode_l=0.5, cascode_nf=2),
}


def source_ports(bits):
    return ["VBN", "VCN", *(f"O{k}" for k in range(bits)), "VSS"]


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = {}
    for draw, cells, ports in ((diff_pair, PAIRS, PORTS), (load_mirror, LOADS, LOAD_PORTS)):
        for name, size in cells.items():
            layout = db.Layout()
            layout.dbu = 0.001
            block = draw(layout, name, **size)
            label_ports(block.cell, ports, lambda net, b=block: b.terminals.get(net, []))
            layout.write(str(folder / f"{name}.gds"))
            blocks[name] = block
    for draw, cells, ports in ((cascoded_mirror, MIRRORS, lambda size: MIRROR_PORTS),
                               (source_array, SOURCES, lambda size: source_ports(size["bits"]))):
        for name, size in cells.items():
            layout = db.Layout()
            layout.dbu = 0.001
            top = Assembly(layout, name)
            draw(layout, name, **size).place(top)
            label_ports(top.cell, ports(size), top.terminals)
            layout.write(str(folder / f"{name}.gds"))
            blocks[name] = top
    return blocks


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
