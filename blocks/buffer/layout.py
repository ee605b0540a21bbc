# ============================================================================
# layout.py   buffer: core, floating-current mirror, bias and passives
# ============================================================================

import sys

import klayout.db as db

from sg13layout import arrays
from sg13layout.primitives import Assembly, cascoded_mirror, matched_array, passive_block
from sg13layout.views import label_ports

PORTS = ["INP", "INN", "OUT", "IBIAS", "IREF", "IBDAC", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# M1, M2: 16 um / 1.2 um as 4 units of 2 fingers; replica MR: one unit
PAIR = dict(w=2.0, l=1.2, nf=2)
PAIR_UNITS = {"M1": 4, "M2": 4, "MR": 1}
# M3, M4: 60 um / 0.5 um as 6 units of 2 fingers
LOAD = dict(w=5.0, l=0.5, nf=2)
LOAD_UNITS = {"M3": 6, "M4": 6}
# floating-current sources: reference 4 units, D1 8, OUT 4, copy 1
MIRROR = dict(w=8.0, l=0.5, nf=2, units=4, copy_units=1, bias_ratio=64 / 6.5,
              bias_l=2.0, bias_nf=1, sink_w=2.0, sink_l=2.0, sink_nf=1, sink_units=2)
# fixed pull of about 2.5 uA on VC from the IBIAS diode
PULL = dict(w=1.0, l=5.0, nf=1)
# IBIAS diode N0 and its copy N1, 4 um / 2 um each as 2 units
NBIAS = dict(w=2.0, l=2.0, nf=1)
NBIAS_UNITS = {"N0": 2, "N1": 2}
# replica feed P0 : P1 = 1 : 5 and the dac5 feed P2, 6 um / 2 um a unit
PBIAS = dict(w=6.0, l=2.0, nf=1)
PBIAS_UNITS = {"P0": 1, "P1": 5, "P2": 1}
# passives
CMIM_SIDE = 25.8
RHIGH = dict(w=0.5, l=15.4)
RPPD_UP = dict(w=1.0, l=6.75)
RPPD_DOWN = dict(w=1.0, l=8.25)

# The pair and load currents run on these nets. On the 0.26 um routing their
# wires dropped up to 36 mV and cost 6 dB of IM3 at ss_hot.
WIDE = {"VSS": 2.0, "VDD": 2.0, "D1": 1.0, "OUT": 1.0}

BLOCK_GAP = 2.0  # um between neighbouring blocks
ROW_GAP = 3000   # dbu between the two rows


def _row(units, style="common_centroid"):
    pattern = arrays.common_centroid(units) if style == "common_centroid" else arrays.interdigitated(units)
    return arrays.dummy_flanked(pattern, columns=1)


def _placed_box(top, block):
    for placed, trans in top.placed:
        if placed is block:
            return placed.bbox().transformed(trans)
    raise ValueError(f"block {block.name} is not placed")


def draw(layout):
    """Draw the cell into layout, unlabelled, and return its assembly."""

    # ------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------

    caps = passive_block(layout, "buffer_caps", [
        dict(kind="cmim", w=CMIM_SIDE, l=CMIM_SIDE, x=0, y=0, nets={"PLUS": "GP", "MINUS": "INP"}),
        dict(kind="cmim", w=CMIM_SIDE, l=CMIM_SIDE, x=1.5, y=CMIM_SIDE + 6.0, nets={"PLUS": "GN", "MINUS": "INN"}),
    ])
    gate_bias = passive_block(layout, "buffer_gate_bias", [
        dict(kind="rhigh", **RHIGH, x=0, y=0, nets={"PLUS": "GP", "MINUS": "VB"}),
        dict(kind="rhigh", **RHIGH, x=4.0, y=0, nets={"PLUS": "GN", "MINUS": "VB"}),
    ])
    pair = matched_array(layout, "buffer_pair", "nmos", **PAIR, pattern=_row(PAIR_UNITS), nets={
        "M1": {"D": "D1", "G": "GP", "S": "VSS"},
        "M2": {"D": "OUT", "G": "GN", "S": "VSS"},
        "MR": {"D": "VB", "G": "VB", "S": "VSS"},
    }, bulk="VSS", right=["D1", "OUT", "VB", "VSS"], left=["GP", "GN"], wide=WIDE)
    load = matched_array(layout, "buffer_load", "pmos", **LOAD, pattern=_row(LOAD_UNITS), nets={
        "M3": {"D": "D1", "G": "D1", "S": "VDD"},
        "M4": {"D": "OUT", "G": "D1", "S": "VDD"},
    }, bulk="VDD", right=["D1", "OUT", "VDD"], wide=WIDE)
    mirror = cascoded_mirror(layout, "buffer_fc", **MIRROR, outputs={"D1": 2, "OUT": 1}, reference="IREF")
    pull = matched_array(layout, "buffer_vc_pull", "nmos", **PULL, pattern=_row({"NC": 1}), nets={
        "NC": {"D": "VC", "G": "IBIAS", "S": "VSS"},
    }, bulk="VSS", right=["VC", "VSS"], left=["IBIAS"])
    nbias = matched_array(layout, "buffer_nbias", "nmos", **NBIAS, pattern=_row(NBIAS_UNITS), nets={
        "N0": {"D": "IBIAS", "G": "IBIAS", "S": "VSS"},
        "N1": {"D": "PB", "G": "IBIAS", "S": "VSS"},
    }, bulk="VSS", right=["IBIAS", "PB", "VSS"])
    pbias = matched_array(layout, "buffer_pbias", "pmos", **PBIAS, pattern=_row(PBIAS_UNITS, "interdigitated"), nets={
        "P0": {"D": "PB", "G": "PB", "S": "VDD"},
        "P1": {"D": "VB", "G": "PB", "S": "VDD"},
        "P2": {"D": "IBDAC", "G": "PB", "S": "VDD"},
    }, bulk="VDD", right=["PB", "VB", "IBDAC", "VDD"])
    load_divider = passive_block(layout, "buffer_divider", [
        dict(kind="rppd", **RPPD_UP, x=0, y=0, nets={"PLUS": "VDD", "MINUS": "OUT"}),
        dict(kind="rppd", **RPPD_DOWN, x=5.0, y=0, nets={"PLUS": "OUT", "MINUS": "VSS"}),
    ])

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    # The capacitors stand at the left over the full height. The core, the gate
    # bias, the divider and the replica feed form the lower row, and the mirror
    # and the NMOS bias blocks the upper row, each row with its bottoms aligned.
    top = Assembly(layout, "buffer", wide=WIDE)
    gap = int(BLOCK_GAP * 1000)
    lower = [caps, gate_bias, pair, load, load_divider, pbias]
    upper = [*mirror.blocks(), pull, nbias]

    x = 0
    for block in lower:
        box = block.bbox()
        trans = top.place(block, x - box.left, -box.bottom)
        x = box.transformed(trans).right + gap
    row_top = max(block.bbox().height() for block in lower[1:])
    x = caps.bbox().width() + gap
    for block in upper:
        box = block.bbox()
        trans = top.place(block, x - box.left, row_top + ROW_GAP - box.bottom)
        x = box.transformed(trans).right + gap

    # ------------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------------

    for net in ("GP", "GN", "VB"):
        top.connect(net)
    for net in ("VC", "NB", "IBIAS"):
        top.connect(net, blocks=upper)

    # Nets in both rows get one trunk a row, joined by a strap through a lone
    # upper column where there is one, or else over the lower row where the
    # trunks need the least lengthening.
    span = _placed_box(top, pair) + _placed_box(top, load) + _placed_box(top, load_divider) + _placed_box(top, pbias)
    for net, lower_blocks, upper_blocks in (
        ("D1", [pair, load], [mirror.array]),
        ("OUT", [pair, load, load_divider], [mirror.array]),
        ("PB", [pbias], [nbias]),
        ("VDD", [load, load_divider, pbias], [mirror.array, mirror.bias]),
        ("VSS", [pair, load_divider], [mirror.sink, pull, nbias]),
    ):
        trunks = [top.connect(net, blocks=lower_blocks), top.connect(net, blocks=upper_blocks)]
        near = trunks[1].center().x
        reach = lambda x: sum(max(0, trunk.left - x, x - trunk.right) for trunk in trunks)
        xs = [near] + sorted(range(span.left + 1000, span.right - 1000, 100), key=reach)
        top.link(net, trunks, xs)
    top.router.check_areas()

    return top


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    label_ports(top.cell, PORTS, top.terminals)
    layout.write(path)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/buffer.gds")
