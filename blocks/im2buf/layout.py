# ============================================================================
# layout.py   im2buf: buffer and dac5 side by side
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from sg13layout.primitives import Assembly
from sg13layout.route import RouteError
from sg13layout.tech import tech
from sg13layout.views import label_ports

PORTS = ["INP", "INN", "OUT", "IBIAS", "D0", "D1", "D2", "D3", "D4", "VDD", "VSS"]
BLOCKS = Path(__file__).resolve().parent.parent

# cell net -> block net; every other net stays inside its cell
BUFFER_NETS = {net: net for net in ("INP", "INN", "OUT", "IBIAS", "IREF", "IBDAC", "VDD", "VSS")}
DAC_NETS = {**{f"D{bit}": f"D{bit}" for bit in range(5)},
            "IOUT": "IREF", "IBIAS": "IBDAC", "VDD": "VDD", "VSS": "VSS"}

CELL_GAP = 2.0       # um between the two cells
SUPPLY_WIDTH = 2.0   # um of Metal5 for VDD and VSS
VIA_PITCH = 1.0      # um between the Via4 cuts onto a supply trunk
TRUNK_LENGTH = 10.0  # um, least length of a supply trunk or column to join
IREF_HEIGHT = 5.0    # um above the foot of the buffer's IREF column
RAIL_HEIGHT = 43.5   # um, the VDD rail over the upper rows, above the IREF column
RAIL_REACH = 10.0    # um, columns whose top lies this far below the rail are strapped up to it


def _cell_script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", BLOCKS / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Shapes of a placed cell
# ----------------------------------------------------------------------------

def _long(top, net, layer, inside):
    """Shapes of net on layer, longer than TRUNK_LENGTH, that lie within the box inside: the
    Metal4 trunks and Metal3 columns of a placed cell."""
    least = tech().dbu_of(TRUNK_LENGTH)
    return [box for box, owner in top.router.shapes.get(layer, []) if owner == net
            and max(box.width(), box.height()) > least and inside.contains(box.p1) and inside.contains(box.p2)]


def _column(block, net, trans):
    """The longest Metal3 column of a cell's net, placed."""
    columns = [box for layer, box in block.terminals.get(net, []) if layer == "Metal3"]
    if not columns:
        raise RouteError(f"net {net}: cell {block.name} has no Metal3 column for it")
    return max(columns, key=lambda box: box.height()).transformed(trans)


def _mim_metal5(top, cell, trans, name):
    """The MIM plates and tabs of a placed cell drawn by the kit's PCell, known to the router."""
    layer = top.layout.layer(*tech().layer("Metal5"))
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    for polygon in region.each():
        top.router.add("Metal5", polygon.bbox().transformed(trans), f"{name}/mim")


# ----------------------------------------------------------------------------
# Routes on Metal5
# ----------------------------------------------------------------------------

def _snap(value):
    return value - value % 5


def _stack(top, x, y):
    """Via shapes from Metal3 up to Metal5 at (x, y), the Metal3 pad long along its column and
    the Metal4 landing grown along it to the layer's least area."""
    kit = tech()
    shapes = top.router.via_shapes("Metal3", "Metal4", x, y, lower_pad="y")
    shapes += top.router.via_shapes("Metal4", "Metal5", x, y)
    landing = [box for layer, box in shapes if layer == "Metal4"]
    width = max(box.width() for box in landing)
    length = -(-round(kit.metal["Metal4"].min_area / kit.dbu ** 2) // width)
    length += (-length) % 10
    shapes.append(("Metal4", db.Box(x - width // 2, y - length // 2, x - width // 2 + width, y - length // 2 + length)))
    return shapes


def _join(top, net, source, sink, heights):
    """Join two Metal3 columns by a straight Metal5 wire at the first height, dbu, where both via
    stacks and the wire are legal."""
    width = top.router.width["Metal5"]
    half = width // 2
    x0, x1 = _snap(source.center().x), _snap(sink.center().x)
    margin = 300
    refusal = None
    for y in heights:
        y = _snap(y)
        if not all(column.bottom + margin <= y <= column.top - margin for column in (source, sink)):
            continue
        wire = db.Box(min(x0, x1) - half, y - half, max(x0, x1) - half + width, y - half + width)
        try:
            top.router.draw_all(net, _stack(top, x0, y) + _stack(top, x1, y) + [("Metal5", wire)])
            return wire
        except RouteError as error:
            refusal = error
    raise RouteError(f"net {net}: no Metal5 wire joins its columns at x = {x0 / 1000} and {x1 / 1000} um; "
                     f"last refusal: {refusal}")


def _supply_taps(top, net, trunk, left, right, y):
    """Via4 cuts every VIA_PITCH along a Metal4 trunk of net under a Metal5 supply wire."""
    kit = tech()
    pitch = kit.dbu_of(VIA_PITCH)
    start = max(trunk.left, left) + pitch // 2
    stop = min(trunk.right, right) - pitch // 2
    taps = 0
    for x in range(_snap(start), stop, pitch):
        try:
            top.router.draw_all(net, top.router.via_shapes("Metal4", "Metal5", _snap(x), y))
            taps += 1
        except RouteError:
            continue
    if not taps:
        raise RouteError(f"net {net}: no Via4 fits along its trunk at y = {y / 1000} um")
    return taps


def _supply(top, net, lower, upper, y_wire):
    """Join two Metal4 trunks of a supply with a wide Metal5 wire at y_wire and, where the
    trunks lie at other heights, a wide Metal5 strap down to each."""
    kit = tech()
    width = kit.dbu_of(SUPPLY_WIDTH)
    half = width // 2
    shapes = []
    ends = []
    for trunk in (lower, upper):
        y = _snap(trunk.center().y)
        x = _snap(trunk.right - width if trunk is lower else trunk.left + width)
        ends.append(x)
        if abs(y - y_wire) > half:
            shapes.append(("Metal5", db.Box(x - half, min(y, y_wire) - half, x + half, max(y, y_wire) + half)))
    shapes.append(("Metal5", db.Box(ends[0] - half, y_wire - half, ends[1] + half, y_wire + half)))
    top.router.draw_all(net, shapes)
    for trunk, x in zip((lower, upper), ends):
        y = _snap(trunk.center().y)
        _supply_taps(top, net, trunk, x - half, x + half, y)
    return shapes[-1][1]


def _strap(top, net, wire, trunk, x):
    """A wide Metal5 strap at x from a supply wire to a Metal4 trunk of the same net, with the
    wire lengthened to x where it stops short, and Via4 cuts along the trunk under the strap."""
    kit = tech()
    width = kit.dbu_of(SUPPLY_WIDTH)
    half = width // 2
    x = _snap(x)
    y = _snap(trunk.center().y)
    shapes = [("Metal5", db.Box(x - half, min(y, wire.bottom), x + half, max(y + half, wire.top)))]
    if not wire.left <= x <= wire.right:
        shapes.append(("Metal5", db.Box(min(x - half, wire.left), wire.bottom, max(x + half, wire.right), wire.top)))
    top.router.draw_all(net, shapes)
    _supply_taps(top, net, trunk, x - half, x + half, y)


def _rail(top, net, columns, y):
    """A wide Metal5 rail at y over Metal3 columns of net, each joined to it by a via stack at
    the rail where the column crosses it, or else by a strap down to a stack near its top."""
    kit = tech()
    width = kit.dbu_of(SUPPLY_WIDTH)
    half = width // 2
    xs = [_snap(column.center().x) for column in columns]
    rail = db.Box(min(xs) - half, y - half, max(xs) + half, y + half)
    top.router.draw_all(net, [("Metal5", rail)])
    for column, x in zip(columns, xs):
        if column.bottom + 300 <= y <= column.top - 300:
            top.router.draw_all(net, _stack(top, x, y))
            continue
        refusal = None
        for stop in range(column.top - 300, column.bottom + 300, -250):
            stop = _snap(stop)
            strap = db.Box(x - half, min(stop, y) - half, x + half, max(stop, y) + half)
            try:
                top.router.draw_all(net, _stack(top, x, stop) + [("Metal5", strap)])
                break
            except RouteError as error:
                refusal = error
        else:
            raise RouteError(f"net {net}: the column at x = {x / 1000} um does not reach the rail; "
                             f"last refusal: {refusal}")
    return rail


def draw(layout):
    """Draw the block into layout, unlabelled. Returns its assembly and a function that gives the
    metal to label for each port."""
    buffer_script = _cell_script("buffer")
    dac_script = _cell_script("dac5")
    buffer = buffer_script.draw(layout).as_block()
    dac = dac_script.draw(layout).as_block()

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    top = Assembly(layout, "im2buf")
    left = buffer.bbox()
    right = dac.bbox()
    buffer_trans = top.place(buffer, -left.left, -left.bottom, nets=BUFFER_NETS)
    x = buffer_trans.disp.x + left.right + tech().dbu_of(CELL_GAP) - right.left
    dac_trans = top.place(dac, x, -right.bottom, nets=DAC_NETS)
    _mim_metal5(top, buffer.cell, buffer_trans, buffer.name)
    buffer_box = left.transformed(buffer_trans)
    dac_box = right.transformed(dac_trans)

    # ------------------------------------------------------------------------
    # Nets between the cells
    # ------------------------------------------------------------------------

    # supplies first, on the lowest trunks of both cells
    wires = {}
    for net in ("VDD", "VSS"):
        lower = min(_long(top, net, "Metal4", buffer_box), key=lambda box: (box.bottom, -box.width()))
        upper = min(_long(top, net, "Metal4", dac_box), key=lambda box: (box.bottom, -box.width()))
        height = lower.center().y if net == "VDD" else upper.center().y
        wires[net] = _supply(top, net, lower, upper, _snap(height))

    # dac5's bias from the buffer's third PMOS output, low across the gap
    source = _column(buffer, "IBDAC", buffer_trans)
    sink = _column(dac, "IBIAS", dac_trans)
    _join(top, "IBDAC", source, sink, range(source.bottom, source.top, 50))

    # the DAC output into IREF, across the middle of both cells
    source = _column(buffer, "IREF", buffer_trans)
    sink = _column(dac, "IOUT", dac_trans)
    _join(top, "IREF", source, sink, range(source.bottom + tech().dbu_of(IREF_HEIGHT), source.bottom, -250))

    # The wiring of each cell between its supply trunks and its devices adds tens of ohms, so
    # the supplies are tapped again next to the pair, under the upper row of the buffer, and on
    # a VDD rail over the floating-current mirror and the DAC.
    width = tech().dbu_of(SUPPLY_WIDTH)
    trunks = sorted(_long(top, "VSS", "Metal4", buffer_box), key=lambda box: box.bottom)
    _strap(top, "VSS", wires["VSS"], trunks[0], trunks[0].left + width)
    _strap(top, "VSS", wires["VSS"], trunks[-1], trunks[-1].right - width)
    columns = [box for box in _long(top, "VDD", "Metal3", buffer_box) + _long(top, "VDD", "Metal3", dac_box)
               if box.top > tech().dbu_of(RAIL_HEIGHT - RAIL_REACH)]
    _rail(top, "VDD", columns, tech().dbu_of(RAIL_HEIGHT))
    top.router.check_areas()

    # the supplies are labelled on their Metal5 wires in the top cell
    def terminals(net):
        if net in wires:
            return [("Metal5", wires[net])]
        return top.terminals(net)

    return top, terminals


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, terminals = draw(layout)
    label_ports(top.cell, PORTS, terminals)
    layout.write(path)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/im2buf.gds")
