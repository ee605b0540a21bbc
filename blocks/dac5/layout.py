# ============================================================================
# layout.py   dac5: unit array, switches, drivers and bias
# ============================================================================

import sys

import klayout.db as db

from sg13layout import arrays
from sg13layout.primitives import BLOCK_GAP, Assembly, matched_array, source_array
from sg13layout.views import label_ports

PORTS = ["D0", "D1", "D2", "D3", "D4", "IOUT", "IBIAS", "VDD", "VSS"]
BITS = 5
ROW_GAP = 3000   # dbu between the two rows

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# unit sink 1.5 um / 5 um, unit cascode 2 fingers of 1.5 um / 0.5 um
UNITS = dict(w=1.5, l=5.0, nf=1, cascode_w=1.5, cascode_l=0.5, cascode_nf=2)
# steering switches, 2 um / 0.13 um a unit, 2**k units a bit on each side
SWITCH = dict(w=2.0, l=0.13, nf=1)
# drivers
DRIVER_N = dict(w=0.3, l=0.13, nf=1)
DRIVER_P = dict(w=0.6, l=0.13, nf=1)
# bias: name -> (kind, finger width, length, fingers, {device: (units, D, G, S)})
BIAS = {
    "dac5_ref":    ("nmos", 1.43, 5.0,  1, {"BN": (7, "NB", "IBIAS", "VSS")}),
    "dac5_copy":   ("nmos", 1.5,  5.0,  1, {"BM": (1, "PB", "IBIAS", "VSS")}),
    "dac5_casc":   ("nmos", 1.5,  0.5,  1, {"BC": (13, "IBIAS", "VCN", "NB"), "CR": (2, "VCN", "VCN", "NC")}),
    "dac5_cbias":  ("nmos", 3.0,  0.3,  1, {"CB": (1, "NC", "NC", "VSS")}),
    "dac5_railb":  ("nmos", 0.6,  0.13, 1, {"SB": (4, "VX", "VX", "VSS")}),
    "dac5_pcopy":  ("pmos", 4.0,  0.5,  1, {"P0": (2, "PB", "PB", "VDD"), "P1": (2, "VCN", "PB", "VDD"),
                                            "P2": (8, "VSW", "PB", "VDD")}),
}
# the rail diode SR is four switch units and stands in the switch array
RAIL_UNITS = 4


def _row(units, style="interdigitated"):
    pattern = arrays.common_centroid(units) if style == "common_centroid" else arrays.interdigitated(units)
    return arrays.dummy_flanked(pattern, columns=1)


def _columns(nets, bulk):
    """Every net of the devices once, bulk last."""
    seen = []
    for device in nets.values():
        for net in (device["D"], device["G"], device["S"]):
            if net not in seen and net != bulk:
                seen.append(net)
    return seen + [bulk]


def _trans(top, block):
    return next(trans for placed, trans in top.placed if placed is block)


def _placed(top, block):
    return block.bbox().transformed(_trans(top, block))


def _terminals(top, block):
    trans = _trans(top, block)
    return [(layer, box.transformed(trans)) for terminals in block.terminals.values() for layer, box in terminals]


def _has_column(block, net):
    return any(layer == "Metal3" for layer, _ in block.terminals.get(net, []))


def _nets(top, lower, upper):
    """Nets with a column in any block, the ground last."""
    found = []
    for block in lower + upper:
        for net in block.terminals:
            if net not in found and _has_column(block, net):
                found.append(net)
    found.sort(key=lambda net: net == "VSS")
    return found


def draw(layout):
    """Draw the cell into layout, unlabelled, and return its assembly."""
    bits = range(BITS)

    # ------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------

    source = source_array(layout, "dac5_units", BITS, **UNITS, gate="IBIAS", cascode="VCN")

    # switch pairs: IOUT side on the lower row, VDD side on the upper, largest bit first
    lower = tuple(f"W{k}" for k in reversed(bits) for _ in range(2 ** k)) + ("SR",) * (RAIL_UNITS // 2)
    upper = tuple(f"V{k}" for k in reversed(bits) for _ in range(2 ** k)) + ("SR",) * (RAIL_UNITS // 2)
    switch_pattern = arrays.dummy_flanked(arrays.Pattern((lower, upper)), columns=1)
    switch_nets = {**{f"W{k}": {"D": "IOUT", "G": f"DP{k}", "S": f"O{k}"} for k in bits},
                   **{f"V{k}": {"D": "VDD", "G": f"DN{k}", "S": f"O{k}"} for k in bits},
                   "SR": {"D": "VSW", "G": "VSW", "S": "VX"}}
    switches = matched_array(layout, "dac5_switches", "nmos", **SWITCH, pattern=switch_pattern,
                             nets=switch_nets, bulk="VSS", right=_columns(switch_nets, "VSS"))

    # drivers: the input inverter IA gives DN from D, the second inverter IB gives DP from DN
    driver_n = {**{f"IAN{k}": {"D": f"DN{k}", "G": f"D{k}", "S": "VSS"} for k in bits},
                **{f"IBN{k}": {"D": f"DP{k}", "G": f"DN{k}", "S": "VSS"} for k in bits}}
    driver_p = {**{f"IAP{k}": {"D": f"DN{k}", "G": f"D{k}", "S": "VDD"} for k in bits},
                **{f"IBP{k}": {"D": f"DP{k}", "G": f"DN{k}", "S": "VSW"} for k in bits}}
    drivers_n = matched_array(layout, "dac5_drivers_n", "nmos", **DRIVER_N,
                              pattern=_row({name: 1 for name in driver_n}), nets=driver_n, bulk="VSS",
                              right=_columns(driver_n, "VSS"))
    drivers_p = matched_array(layout, "dac5_drivers_p", "pmos", **DRIVER_P,
                              pattern=_row({name: 1 for name in driver_p}), nets=driver_p, bulk="VDD",
                              right=_columns(driver_p, "VDD"))

    bias = []
    for name, (kind, w, l, nf, devices) in BIAS.items():
        nets = {device: {"D": d, "G": g, "S": s} for device, (_, d, g, s) in devices.items()}
        bulk = "VSS" if kind == "nmos" else "VDD"
        units = {device: count for device, (count, *_) in devices.items()}
        bias.append(matched_array(layout, name, kind, w, l, nf, pattern=_row(units), nets=nets, bulk=bulk,
                                  right=_columns(nets, bulk)))

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    # The unit array, the switches and their drivers form the lower row, and the bias
    # the upper row, each with its rings bottom-aligned. Within a row the columns of the
    # shorter blocks are run up to the row's full height, so that its nets can join on
    # Metal4 at any height, and a net of both rows is joined by a Metal3 link.
    top = Assembly(layout, "dac5")
    gap = int(BLOCK_GAP * 1000)
    source.place(top)
    floor = source.sinks.ring.outer.bottom + _trans(top, source.sinks).disp.y
    x = _placed(top, source.cascodes).right + gap
    railb = bias.pop(list(BIAS).index("dac5_railb"))
    lower = [source.sinks, source.cascodes]
    for block in (switches, drivers_n, drivers_p, railb):
        box = block.bbox()
        trans = top.place(block, x - box.left, floor - block.ring.outer.bottom)
        x = box.transformed(trans).right + gap
        lower.append(block)

    # the bias stands over the unit array
    upper = bias
    y = max(_placed(top, block).top for block in lower) + ROW_GAP
    x = _placed(top, source.sinks).left
    floor = y + max(block.ring.outer.bottom - block.bbox().bottom for block in upper)
    for block in upper:
        box = block.bbox()
        trans = top.place(block, x - box.left, floor - block.ring.outer.bottom)
        x = box.transformed(trans).right + gap

    for row in (lower, upper):
        columns = [box for block in row for layer, box in _terminals(top, block) if layer == "Metal3"]
        bottom, ceiling = min(box.bottom for box in columns), max(box.top for box in columns)
        for block in row:
            top.stretch(block, bottom, ceiling)

    # ------------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------------

    span = _placed(top, source.sinks) + _placed(top, switches)
    for net in _nets(top, lower, upper):
        in_lower = [block for block in lower if _has_column(block, net)]
        in_upper = [block for block in upper if _has_column(block, net)]
        if in_lower and in_upper:
            trunks = [top.connect(net, blocks=in_lower), top.connect(net, blocks=in_upper)]
            near = trunks[1].center().x
            reach = lambda x: sum(max(0, trunk.left - x, x - trunk.right) for trunk in trunks)
            xs = [near] + sorted(range(span.left + 1000, span.right - 1000, 100), key=reach)
            top.link(net, trunks, xs)
        elif len(in_lower) > 1:
            top.connect(net, blocks=in_lower)
        elif len(in_upper) > 1:
            top.connect(net, blocks=in_upper)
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
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac5.gds")
