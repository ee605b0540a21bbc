# ============================================================================
# primitives.py   matched arrays, differential pair, mirror, guard ring
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from . import arrays
from .arrays import DUMMY
from .devices import MOS_MODELS, check_mos, gate_contact_rows, place_cmim, place_mos, place_resistor
from .route import RouteError, Router
from .tech import RuleError, tech

UNIT_GAP = 0.30        # active to active between units, keeps implants and wells merged
RING_CLEARANCE = 0.80  # ring active to anything of the array
RING_WIDTH = 0.30      # ring active and Metal1


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class DeviceParams:
    model: str
    w: float      # total width, um
    l: float
    ng: int
    nets: dict    # D G S B

    def spice(self, name):
        n = self.nets
        return (f"X{name} {n['D']} {n['G']} {n['S']} {n['B']} {self.model} "
                f"w={self.w:g}u l={self.l:g}u ng={self.ng}")


@dataclass
class Ring:
    kind: str
    net: str
    inner: db.Box
    outer: db.Box
    sides: list


@dataclass
class Block:
    name: str
    cell: db.Cell
    router: Router
    terminals: dict = field(default_factory=dict)   # net -> [(layer, box)]
    devices: dict = field(default_factory=dict)     # name -> DeviceParams
    pattern: object = None
    ring: Ring = None

    def bbox(self):
        return self.cell.bbox()

    def column(self, net):
        for layer, box in self.terminals.get(net, []):
            if layer == "Metal3":
                return box
        raise RouteError(f"net {net}: block {self.name} has no Metal3 column for it")


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def _spread(low, high, size, pitch):
    """Start points of as many cuts of size at pitch as fit in [low, high], centred."""
    count = (high - low - size) // pitch + 1
    if count < 1:
        return []
    span = (count - 1) * pitch + size
    start = low + (high - low - span) // 2
    start -= start % 5
    return [start + index * pitch for index in range(count)]


def guard_ring(cell, router, inner, kind, net):
    """A closed ring of p+ (kind 'p', for NMOS) or n+ in NWell (kind 'n', for PMOS) active with
    contacts and Metal1, drawn around inner (dbu) and tied to net."""
    if kind not in ("p", "n"):
        raise RuleError(f"guard ring kind '{kind}' is neither 'p' nor 'n'")
    kit = tech()
    layout = cell.layout()
    layer = lambda name: layout.layer(*kit.layer(name))
    width = kit.dbu_of(RING_WIDTH)
    outer = inner.enlarged(width, width)
    band = db.Region(outer) - db.Region(inner)

    cell.shapes(layer("Activ")).insert(band)
    cell.shapes(layer("Metal1")).insert(band)
    if kind == "p":
        grow = kit.dbu_of(kit.rule("pSD_c"))
        implant = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
        cell.shapes(layer("pSD")).insert(implant)
    else:
        grow = kit.dbu_of(kit.rule("NW_e"))
        cell.shapes(layer("NWell")).insert(outer.enlarged(grow, grow))

    cut = kit.dbu_of(kit.rule("Cnt_a"))
    pitch = cut + kit.dbu_of(kit.rule("Cnt_b1"))
    margin = kit.dbu_of(kit.rule("Cnt_c"))
    offset = (width - cut) // 2
    contacts = layer("Cont")
    for y in (outer.bottom + offset, inner.top + offset):
        for x in _spread(outer.left + margin, outer.right - margin, cut, pitch):
            cell.shapes(contacts).insert(db.Box(x, y, x + cut, y + cut))
    corner_gap = kit.dbu_of(kit.rule("Cnt_b1"))
    for x in (outer.left + offset, inner.right + offset):
        low = outer.bottom + offset + cut + corner_gap
        high = outer.top - offset - cut - corner_gap
        for y in _spread(low, high, cut, pitch):
            cell.shapes(contacts).insert(db.Box(x, y, x + cut, y + cut))

    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
    ]
    router.reserve(net, "Metal1", sides)
    return Ring(kind, net, inner, outer, sides)


# ----------------------------------------------------------------------------
# Matched array
# ----------------------------------------------------------------------------

def _ordered(values):
    seen = []
    for value in values:
        if value not in seen:
            seen.append(value)
    return seen


def _floor(mos, below):
    """Origin of the source and drain tracks of a unit: its active's bottom, or with the
    tracks below the active, its lowest stripe, which the PCell lifts on the narrowest fingers."""
    if below:
        return min(box.bottom for box in mos.stripes)
    return mos.active.bottom


def matched_array(layout, name, kind, w, l, nf, pattern, nets, bulk, right=(), left=(), ring=True,
                  wide=None):
    """Units of nf fingers placed by pattern, wired by Metal2 trunks to Metal3 columns.

    nets maps each device of the pattern to its D, G and S nets; dummies are tied to bulk.
    right and left list the nets that get a Metal3 column on each side of the array.
    Source and drain trunks run across the active where the finger width holds them all,
    and otherwise below each row, reached by Metal1 extensions of the stripes. wide maps a net
    to the width, um, of its Metal2 trunks and Metal3 column, for nets that carry much current.
    """
    kit = tech()
    if kind not in MOS_MODELS:
        raise RuleError(f"unknown device '{kind}'; known devices are {', '.join(MOS_MODELS)}")
    check_mos(kind, w, l, nf)
    least = round(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), 6)
    if w < least - 1e-9:
        raise RouteError(f"a finger width of {w} um is under the {least:g} um that holds a contact in "
                         f"the active; the PCell widens such fingers at their contacts, where the gate "
                         f"contact row would meet the stripes")
    for device in pattern.devices():
        if device not in nets or any(t not in nets[device] for t in "DGS"):
            raise RuleError(f"device '{device}' of the pattern has no D, G and S nets")
    nets = dict(nets)
    nets[DUMMY] = {"D": bulk, "G": bulk, "S": bulk}
    cell = layout.create_cell(name)
    router = Router(cell, wide=wide)
    block = Block(name, cell, router, pattern=pattern)

    # units
    rows_geometry = gate_contact_rows()
    gate_nets = _ordered(nets[d]["G"] for d in pattern.devices())
    sd_nets = _ordered([nets[d]["D"] for d in pattern.devices()])
    sources = _ordered([nets[d]["S"] for d in pattern.devices()] + ([bulk] if pattern.dummies() else []))
    sources = [n for n in sources if n not in sd_nets]
    middle = len(sd_nets) // 2
    sd_nets = sd_nets[:middle] + sources + sd_nets[middle:]

    pitch2 = router.pitch("Metal2")
    pad_half = (kit.dbu_of(kit.via["Via1"].size) + 2 * kit.dbu_of(kit.via["Via1"].lower_end)) // 2
    gate_track0 = (rows_geometry["bar"][0] + rows_geometry["bar"][1]) // 2
    gate_region = gate_track0 + (len(gate_nets) - 1) * pitch2 + pad_half
    row_space = kit.dbu_of(kit.rule("M1_e")) + kit.dbu_of(0.2)
    height = kit.dbu_of(w)

    # source and drain tracks, over the active or below it
    widths = [router.width_of("Metal2", net) for net in sd_nets]
    offsets = [0]
    for before, after in zip(widths, widths[1:]):
        offsets.append(offsets[-1] + before // 2 + router.space_between("Metal2", before, after) + after // 2)
    first_half = max(pad_half, widths[0] // 2)
    last_half = max(pad_half, widths[-1] // 2)
    default2 = router.width["Metal2"]
    low = first_half
    high = min(height - last_half,
               height + gate_track0 - widths[-1] // 2 - default2 // 2
               - router.space_between("Metal2", widths[-1], default2))
    span = offsets[-1]
    if high - low >= span:
        first = low + (high - low - span) // 2
        first -= first % 5
        sd_track = {net: first + offset for net, offset in zip(sd_nets, offsets)}
        below = 0
    else:
        sd_track = {net: -first_half - offset for net, offset in zip(sd_nets, offsets)}
        below = span + first_half + last_half
    gate_track = {net: gate_track0 + index * pitch2 for index, net in enumerate(gate_nets)}
    row_pitch = below + height + gate_region + row_space

    gap = kit.dbu_of(UNIT_GAP)
    units = []
    unit_pitch = 0
    for r, row in enumerate(pattern.rows):
        for c, device in enumerate(row):
            mos = place_mos(cell, kind, w, l, nf, c * unit_pitch / 1000, (r * row_pitch + below) / 1000)
            unit_pitch = unit_pitch or mos.active.width() + gap
            units.append((r, c, device, mos))
            for box, role in zip(mos.stripes, mos.roles()):
                router.add("Metal1", box, nets[device][role])
            router.add("Metal1", mos.gate_bar, nets[device]["G"])

    # dummies: gate, source and drain tied in Metal1
    notch = kit.dbu_of(kit.metal["Metal1"].wide_space)
    for r, c, device, mos in units:
        if device != DUMMY:
            continue
        bottom = mos.active.top - kit.dbu_of(0.3)
        # A bulk pad just under the plate would leave a notch, so the plate reaches down to it.
        pad_top = _floor(mos, below) + sd_track[bulk] + pad_half
        if 0 < bottom - pad_top < notch:
            bottom = pad_top
        plate = db.Box(mos.stripes[0].left, bottom, mos.stripes[-1].right, mos.gate_bar.top)
        router.draw(bulk, "Metal1", plate)

    # stripe extensions down to tracks below the active
    if below:
        for r, c, device, mos in units:
            # A dummy's extension runs up into its plate, since a gap under the plate
            # would be a notch of the merged net.
            top = mos.active.top - kit.dbu_of(0.3) if device == DUMMY else 0
            for box, role in zip(mos.stripes, mos.roles()):
                net = nets[device][role]
                bottom = _floor(mos, below) + sd_track[net] - pad_half
                router.draw(net, "Metal1", db.Box(box.left, bottom, box.right, max(box.bottom, top)))

    # stubs from gate bars up to their tracks
    for r, c, device, mos in units:
        if device == DUMMY:
            continue
        track = gate_track[nets[device]["G"]]
        if track != gate_track0:
            x = mos.gate_bar.center().x
            x -= x % 5
            half = kit.dbu_of(kit.metal["Metal1"].width) // 2
            stub = db.Box(x - half, mos.gate_bar.bottom, x - half + 2 * half,
                          mos.active.top + track)
            router.draw(nets[device]["G"], "Metal1", stub)

    # ring
    array_box = db.Box()
    for r, c, device, mos in units:
        array_box += mos.bbox()
    for box, _ in router.shapes.get("Metal1", []):
        array_box += box
    array_box += db.Box(array_box.left, 0,
                        array_box.right, (len(pattern.rows) - 1) * row_pitch + below + height + gate_region)
    if ring:
        clearance = kit.dbu_of(RING_CLEARANCE)
        inner = array_box.enlarged(clearance, clearance)
        inner = db.Box(*(v - v % 10 for v in (inner.left, inner.bottom)), *(v + (-v) % 10 for v in (inner.right, inner.top)))
        block.ring = guard_ring(cell, router, inner, "p" if kind == "nmos" else "n", bulk)
        edge = block.ring.outer
    else:
        edge = array_box

    # columns, outwards from the ring, an empty slot where a side lists None
    space3 = kit.dbu_of(0.5)
    column_x = {}
    for side, nets_of_side in ((1, right), (-1, left)):
        reach = space3
        previous = None
        for net in nets_of_side:
            width3 = router.width_of("Metal3", net) if net else router.width["Metal3"]
            if previous is not None:
                reach += router.space_between("Metal3", previous, width3)
            centre = reach + width3 // 2
            reach += width3
            previous = width3
            if net is None:
                continue
            x = edge.right + centre if side > 0 else edge.left - centre
            column_x[net] = x - x % 5
    wired = set(column_x) | ({bulk} if ring else set())
    for net in set(sd_nets) | set(gate_nets):
        if net not in wired:
            raise RouteError(f"net {net}: no column and no ring reaches it; list it in right or left")

    # trunks, row by row
    taps_by_net = {}
    for r in range(len(pattern.rows)):
        base = r * row_pitch + below
        row_units = [u for u in units if u[0] == r]
        floor = min(_floor(mos, below) for _, _, _, mos in row_units)
        for net in sd_nets:
            taps = []
            for _, _, device, mos in row_units:
                for box, role in zip(mos.stripes, mos.roles()):
                    if nets[device][role] == net:
                        x = box.center().x
                        taps.append((x - x % 5, "y"))
            if taps:
                taps_by_net.setdefault(net, []).append((floor + sd_track[net], taps, router.width_of("Metal2", net)))
        for net in gate_nets:
            taps = []
            for _, _, device, mos in row_units:
                if device != DUMMY and nets[device]["G"] == net:
                    x = mos.gate_bar.center().x
                    x -= x % 5
                    taps.append((x, "x" if gate_track[net] == gate_track0 else "y"))
            if taps:
                taps_by_net.setdefault(net, []).append((base + height + gate_track[net], taps, router.width["Metal2"]))

    # gate trunks keep the narrow width, since the gate tracks sit at the narrow pitch
    for net, trunks in taps_by_net.items():
        for y, taps, width2 in trunks:
            xs = [x for x, _ in taps]
            x0, x1 = min(xs), max(xs)
            if ring and net == bulk:
                for side in (block.ring.sides[2], block.ring.sides[3]):
                    x = side.center().x
                    taps.append((x - x % 5, "y"))
                xs = [x for x, _ in taps]
                x0, x1 = min(xs), max(xs)
            end = pad_half
            if net in column_x:
                x0, x1 = min(x0, column_x[net]), max(x1, column_x[net])
                if net in router.wide:
                    end = max(pad_half, router.width_of("Metal3", net) // 2)
            router.trunk(net, "Metal2", y, x0 - end, x1 + end, taps=taps, width=width2)

    top = edge.top
    bottom = edge.bottom
    for net, x in column_x.items():
        ys = [y for y, _, _ in taps_by_net.get(net, [])]
        if net in router.wide:
            ys = [(y, width2) for y, _, width2 in taps_by_net.get(net, [])]
        strap = router.strap(net, "Metal3", x, bottom, top, taps=ys)
        block.terminals.setdefault(net, []).append(("Metal3", strap))
    if ring:
        block.terminals.setdefault(bulk, []).extend(("Metal1", side) for side in block.ring.sides)

    # netlist parameters
    for device in pattern.devices():
        count = pattern.count(device)
        block.devices[device] = DeviceParams(MOS_MODELS[kind], round(w * nf * count, 6), l, nf * count,
                                             {**nets[device], "B": bulk})
    router.check_areas()
    return block


# ----------------------------------------------------------------------------
# Differential pair and mirror
# ----------------------------------------------------------------------------

PATTERNS = ("interdigitated", "common_centroid", "common_centroid_2d")


def _pattern(style, units, dummies):
    if style == "interdigitated":
        pattern = arrays.interdigitated(units)
    elif style == "common_centroid":
        pattern = arrays.common_centroid(units)
    elif style == "common_centroid_2d":
        pattern = arrays.common_centroid_2d(units)
    else:
        raise RuleError(f"unknown pattern '{style}'; patterns are {', '.join(PATTERNS)}")
    return arrays.dummy_flanked(pattern, columns=dummies)


def diff_pair(layout, name, w, l, nf, units, kind="nmos", style="common_centroid", dummies=1,
              drains=("D1", "D2"), gates=("G1", "G2"), source="VSS", bulk="VSS", ring=True):
    """Two matched devices A and B with units of nf fingers each; returns a Block."""
    pattern = _pattern(style, {"A": units, "B": units}, dummies)
    nets = {
        "A": {"D": drains[0], "G": gates[0], "S": source},
        "B": {"D": drains[1], "G": gates[1], "S": source},
    }
    right = list(drains) + ([source] if source != bulk else [])
    return matched_array(layout, name, kind, w, l, nf, pattern, nets, bulk,
                         right=right, left=list(gates), ring=ring)


def load_mirror(layout, name, w, l, nf, units, kind="pmos", style="common_centroid", dummies=1,
                reference="D1", output="OUT", supply="VDD", ring=True):
    """A diode-connected reference and its matched output, units of nf fingers each."""
    pattern = _pattern(style, {"A": units, "B": units}, dummies)
    nets = {
        "A": {"D": reference, "G": reference, "S": supply},
        "B": {"D": output, "G": reference, "S": supply},
    }
    return matched_array(layout, name, kind, w, l, nf, pattern, nets, supply,
                         right=[reference, output], ring=ring)


# ----------------------------------------------------------------------------
# Passive devices with Metal3 columns
# ----------------------------------------------------------------------------

COLUMN_CLEARANCE = 0.6  # um from a resistor body or MIM pad to its column


def passive_block(layout, name, parts):
    """Resistors and MIM capacitors placed in one cell, each terminal brought to a Metal3 column
    that runs the full height of the block, so that Assembly.connect can reach it.

    parts lists dicts with kind ('rppd', 'rhigh' or 'cmim'), w, l, x, y (um, the body's lower
    left corner) and nets {'PLUS': net, 'MINUS': net}. A resistor's PLUS column lies left of its
    body and MINUS right of it; a capacitor's columns run through its two Metal4 pads.
    """
    kit = tech()
    cell = layout.create_cell(name)
    router = Router(cell)
    block = Block(name, cell, router)

    placed = []
    for index, part in enumerate(parts):
        kind = part["kind"]
        nets = part.get("nets", {})
        if any(not nets.get(pin) for pin in ("PLUS", "MINUS")):
            raise RuleError(f"{name}: part {index} ({kind}) needs nets for PLUS and MINUS")
        if kind == "cmim":
            device = place_cmim(cell, part["w"], part["l"], part["x"], part["y"])
        else:
            device = place_resistor(cell, kind, part["w"], part["l"], part["x"], part["y"])
        for pin, terminal in device.terminals.items():
            for box in terminal.boxes:
                router.add(terminal.layer, box, nets[pin])
        placed.append((kind, device, nets))

    extent = db.Box()
    for _, device, _ in placed:
        extent += device.bbox()
    half3 = router.width["Metal3"] // 2
    clearance = kit.dbu_of(COLUMN_CLEARANCE)

    for kind, device, nets in placed:
        for pin in ("PLUS", "MINUS"):
            net = nets[pin]
            terminal = device.terminals[pin]
            pad = terminal.boxes[0]
            if kind == "cmim":
                x = pad.center().x
                x -= x % 5
                y = pad.center().y
                y -= y % 5
                router.via(net, x, y, "Metal3", "Metal4")
                strap = router.strap(net, "Metal3", x, extent.bottom, extent.top)
            else:
                if pin == "PLUS":
                    x = device.body.left - clearance - half3
                else:
                    x = device.body.right + clearance + half3
                x -= x % 5
                y = pad.center().y
                y -= y % 5
                start = pad.center().x
                start -= start % 5
                router.via(net, start, y, "Metal1", "Metal2")
                router.wire(net, "Metal2", (start, y), (x, y))
                strap = router.strap(net, "Metal3", x, extent.bottom, extent.top, taps=[y])
            block.terminals.setdefault(net, []).append(("Metal3", strap))
        block.devices[f"{kind}{len(block.devices)}"] = (device, dict(nets))   # placed part and its nets
    router.check_areas()
    return block


# ----------------------------------------------------------------------------
# Assembly of blocks in a top cell
# ----------------------------------------------------------------------------

class Assembly:
    """A top cell that holds blocks as instances and joins their columns on Metal3 or Metal4."""

    def __init__(self, layout, name, wide=None):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.router = Router(self.cell, wide=wide)
        self.placed = []    # (block, trans)
        self.renamed = {}   # id(block) -> {net inside: net here}

    def place(self, block, x, y, nets=None):
        """Place block with its lower left origin near (x, y), dbu. With nets, a dict from the
        block's net names to names here, every net of the block that it does not list is kept
        apart as BLOCK/NET, so that a whole cell can be placed beside another."""
        trans = db.Trans(x - x % 5, y - y % 5)
        self.cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
        rename = None
        if nets is not None:
            self.renamed[id(block)] = dict(nets)
            rename = lambda net: self._outer(block, net)
        self.router.import_from(block.router, trans, rename)
        self.placed.append((block, trans))
        return trans

    def _outer(self, block, net):
        nets = self.renamed.get(id(block))
        if nets is None:
            return net
        return nets.get(net, f"{block.name}/{net}")

    def terminals(self, net):
        found = []
        for block, trans in self.placed:
            for inner, shapes in block.terminals.items():
                if self._outer(block, inner) == net:
                    found.extend((layer, box.transformed(trans)) for layer, box in shapes)
        return found

    def as_block(self):
        """This assembly as a block for a level above, its terminals under the names used here."""
        terminals = {}
        for block, trans in self.placed:
            for inner, shapes in block.terminals.items():
                terminals.setdefault(self._outer(block, inner), []).extend(
                    (layer, box.transformed(trans)) for layer, box in shapes)
        return Block(self.cell.name, self.cell, self.router, terminals)

    def stretch(self, block, bottom, top):
        """Lengthen every Metal3 column of a placed block to run from bottom to top (dbu, in the
        assembly), so that a short block shares heights with its taller neighbours for connect."""
        trans = next((trans for placed, trans in self.placed if placed is block), None)
        if trans is None:
            raise RouteError(f"block {block.name} is not placed")
        back = trans.inverted()
        for net, terminals in block.terminals.items():
            for index, (layer, box) in enumerate(terminals):
                if layer != "Metal3":
                    continue
                placed = box.transformed(trans)
                if placed.bottom < bottom or placed.top > top:
                    raise RouteError(f"net {net}: the column of block {block.name} already runs past "
                                     f"{bottom / 1000} to {top / 1000} um")
                longer = db.Box(placed.left, bottom, placed.right, top)
                if longer != placed:
                    self.router.draw(net, "Metal3", longer)
                terminals[index] = (layer, longer.transformed(back))

    def join_columns(self, net):
        """Join every Metal3 column of net that shares an x by a strap across the gaps."""
        columns = sorted((box for layer, box in self.terminals(net) if layer == "Metal3"),
                         key=lambda b: (b.left, b.bottom))
        if len(columns) < 2:
            raise RouteError(f"net {net}: fewer than two Metal3 columns to join")
        for lower, upper in zip(columns, columns[1:]):
            if (lower.left, lower.right) != (upper.left, upper.right):
                raise RouteError(f"net {net}: columns at x = {lower.center().x / 1000} and "
                                 f"{upper.center().x / 1000} um are not aligned")
            if upper.bottom > lower.top:
                self.router.draw(net, "Metal3", db.Box(lower.left, lower.top, lower.right, upper.bottom))

    def connect(self, net, y=None, blocks=None):
        """Join net's Metal3 columns, in any blocks or in the blocks listed, by one Metal4 trunk
        with a Via3 at each column.

        Without y, the lowest legal height that every column reaches is taken. A trunk that the
        router refuses at every height raises RouteError, and nothing is drawn. With blocks, a
        single column is enough, and gets a short trunk for link() to reach.
        """
        kit = tech()
        if blocks is None:
            columns = [box for layer, box in self.terminals(net) if layer == "Metal3"]
            if len(columns) < 2:
                raise RouteError(f"net {net}: fewer than two Metal3 columns to connect")
        else:
            chosen = [id(block) for block in blocks]
            columns = [box.transformed(trans) for block, trans in self.placed if id(block) in chosen
                       for inner, shapes in block.terminals.items() if self._outer(block, inner) == net
                       for layer, box in shapes if layer == "Metal3"]
            if not columns:
                raise RouteError(f"net {net}: no Metal3 column in the blocks given")
        rules = kit.via["Via3"]
        reach = (kit.dbu_of(rules.size) + 2 * kit.dbu_of(rules.lower_end)) // 2
        reach += reach % 5
        width = self.router.width_of("Metal4", net)
        wide = net in self.router.wide
        if wide:
            reach = max(reach, width // 2)
        low = max(box.bottom for box in columns) + reach
        high = min(box.top for box in columns) - reach
        low += (-low) % 5
        high -= high % 5
        if low > high:
            raise RouteError(f"net {net}: its Metal3 columns share no height for a Metal4 trunk")
        if y is not None and not low <= y <= high:
            raise RouteError(f"net {net}: y = {y / 1000} um lies outside {low / 1000} to {high / 1000} um, "
                             f"the height that every column reaches")

        xs = sorted({box.center().x for box in columns})
        taps = [(x, "y") for x in xs]
        left, right = xs[0] - reach, xs[-1] + reach
        if wide:
            widths = {box.center().x: box.width() for box in columns}
            taps = [(x, "y", widths[x]) for x in xs]
            left = min(left, xs[0] - widths[xs[0]] // 2)
            right = max(right, xs[-1] + widths[xs[-1]] - widths[xs[-1]] // 2)
        least = -(-round(kit.metal["Metal4"].min_area / kit.dbu ** 2) // width)
        if right - left < least:
            grow = (least - (right - left) + 1) // 2
            grow += (-grow) % 5
            left, right = left - grow, right + grow
        candidates = [y] if y is not None else range(low, high + 1, 50)
        refusal = None
        for height in candidates:
            try:
                return self.router.trunk(net, "Metal4", height, left, right,
                                         taps=taps, tap_layer="Metal3")
            except RouteError as error:
                refusal = error
        raise RouteError(f"net {net}: no legal Metal4 trunk joins its columns between y = {low / 1000} "
                         f"and {high / 1000} um; last refusal: {refusal}")

    def link(self, net, trunks, xs):
        """Join Metal4 trunks of net by one Metal3 strap at the first x of xs (dbu) that the router
        accepts, each trunk lengthened to that x if needed. Nothing is drawn if no x works."""
        if len(trunks) < 2:
            raise RouteError(f"net {net}: a link needs at least two trunks")
        width = self.router.width_of("Metal3", net)
        half = width // 2
        wide = net in self.router.wide
        refusal = None
        for x in xs:
            x -= x % 5
            shapes = []
            ys = []
            for trunk in trunks:
                if x < trunk.left or x > trunk.right:
                    shapes.append(("Metal4", db.Box(min(x, trunk.left), trunk.bottom,
                                                    max(x, trunk.right), trunk.top)))
                y = trunk.center().y
                y -= y % 5
                if wide:
                    overlap = db.Box(x - half, trunk.bottom, x - half + width, trunk.top)
                    shapes.extend(self.router.cut_array("Metal3", "Metal4", overlap))
                else:
                    shapes.extend(self.router.via_shapes("Metal3", "Metal4", x, y, "y"))
                ys.append(y)
            shapes.append(("Metal3", db.Box(x - half, min(ys), x - half + 2 * half, max(ys))))
            try:
                self.router.draw_all(net, shapes)
                return x
            except RouteError as error:
                refusal = error
        raise RouteError(f"net {net}: no legal Metal3 link between its trunks; last refusal: {refusal}")


# ----------------------------------------------------------------------------
# Cascoded mirror with wide-swing cascode bias
# ----------------------------------------------------------------------------

BLOCK_GAP = 1.5   # um between neighbouring blocks


def place_row(assembly, blocks, x=0, y=0, gap=BLOCK_GAP):
    """Blocks left to right from (x, y), dbu, the first block's lower left there, gap um apart,
    with their rings bottom-aligned. Returns the right end of the row."""
    spacing = tech().dbu_of(gap)
    floor = y + blocks[0].ring.outer.bottom - blocks[0].bbox().bottom
    right = x
    for block in blocks:
        box = block.bbox()
        trans = assembly.place(block, right - box.left, floor - block.ring.outer.bottom)
        right = box.transformed(trans).right + spacing
    return right - spacing


@dataclass
class CascodedMirror:
    """The three blocks of a cascoded PMOS mirror, ready to be placed in an Assembly."""

    name: str
    array: Block
    bias: Block
    sink: Block
    nets: dict                                    # role -> net
    ratios: dict                                  # output net -> ratio
    devices: dict = field(default_factory=dict)   # name -> DeviceParams

    def blocks(self):
        return [self.array, self.bias, self.sink]

    def place(self, assembly, x=0, y=0, gap=BLOCK_GAP):
        """Array with its lower left at (x, y), dbu; bias and sink blocks to its right, rings
        bottom-aligned; the cascode bias, the copy branch and the supply joined on Metal4."""
        place_row(assembly, self.blocks(), x, y, gap)
        for net in (self.nets["supply"], self.nets["cascode"], self.nets["bias"]):
            assembly.connect(net)
        assembly.router.check_areas()


def _check_ratios(outputs):
    if not isinstance(outputs, dict) or not outputs:
        raise RuleError("a cascoded mirror needs at least one output, given as {net: ratio}")
    for net, ratio in outputs.items():
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise RuleError(f"output {net}: ratio {ratio!r} must be a whole number of at least 1")


def cascoded_mirror(layout, name, w, l, nf, outputs, reference="REF", units=2, copy_units=None,
                    bias_ratio=5, bias_l=None, bias_nf=None, sink_w=None, sink_l=None, sink_nf=None,
                    sink_units=2, supply="VDD", ground="VSS", cascode="VC", bias="NB", dummies=1):
    """A ratioed PMOS mirror under a row of cascodes, with a bias branch that tracks the reference.

    The reference has units of nf fingers of width w, each output ratio times as many, and a copy
    T of copy_units (as many as the reference unless given). The copy current sets the cascode
    gate VC through the NMOS mirror Na, Nb and the diode MB, whose W/L is the copy's divided by
    bias_ratio.
    """
    kit = tech()
    _check_ratios(outputs)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise RuleError(f"reference unit count {units!r} must be a whole number of at least 1")
    copy_units = units if copy_units is None else copy_units
    if isinstance(copy_units, bool) or not isinstance(copy_units, int) or copy_units < 1:
        raise RuleError(f"copy unit count {copy_units!r} must be a whole number of at least 1")
    if units % 2 and copy_units % 2:
        raise RuleError(f"reference and copy unit counts {units} and {copy_units} are both odd, so MR "
                        f"and MT would both need the middle of the common-centroid row")
    if isinstance(bias_ratio, bool) or not isinstance(bias_ratio, (int, float)) or bias_ratio <= 1:
        raise RuleError(f"bias ratio {bias_ratio!r} must be a number above 1")

    # nets and device names
    inner = {net: f"N{net}" for net in outputs}
    mirror_names = {"MR": "NR", "MT": "NT", **{f"M{net}": inner[net] for net in outputs}}
    cascode_names = {"CR": reference, "CT": bias, **{f"C{net}": net for net in outputs}}
    all_nets = [reference, supply, ground, cascode, bias, "NR", "NT", *outputs, *inner.values()]
    if len(set(all_nets)) != len(all_nets):
        raise RuleError(f"nets of the mirror {name} collide: {', '.join(all_nets)}")
    device_names = list(mirror_names) + list(cascode_names) + ["MB", "Na", "Nb"]
    if len(set(device_names)) != len(device_names):
        raise RuleError(f"device names of the mirror {name} collide: {', '.join(device_names)}")

    # pattern: mirror row 0, cascode row 1 in the same order
    counts = {"MR": units, "MT": copy_units, **{f"M{net}": units * ratio for net, ratio in outputs.items()}}
    try:
        row = arrays.common_centroid(counts).rows[0]
    except arrays.PatternError as error:
        raise RuleError(f"mirror {name}: {error}") from error
    above = {f"M{net}": f"C{net}" for net in outputs} | {"MR": "CR", "MT": "CT"}
    pattern = arrays.dummy_flanked(arrays.Pattern((row, tuple(above[d] for d in row))), columns=dummies)

    nets = {}
    for device, drain in mirror_names.items():
        nets[device] = {"D": drain, "G": reference, "S": supply}
    for device, drain in cascode_names.items():
        nets[device] = {"D": drain, "G": cascode, "S": mirror_names["M" + device[1:]]}
    left = [reference, "NR", *inner.values()]
    right = [*outputs, "NT", bias, cascode, supply]
    array = matched_array(layout, f"{name}_array", "pmos", w, l, nf, pattern, nets, supply,
                          right=right, left=left)

    # bias diode MB
    # MB carries the whole copy current, so its W/L is divided from the copy's and not from one
    # unit's. That sets its current density to bias_ratio times the copy's.
    bias_l = l if bias_l is None else bias_l
    bias_nf = nf if bias_nf is None else bias_nf
    grid = kit.grid
    bias_w = round(w * nf * copy_units / l / bias_ratio * bias_l / bias_nf / grid) * grid
    bias_w = round(bias_w, 6)
    diode = arrays.dummy_flanked(arrays.Pattern((("MB",),)), columns=dummies)
    bias_block = matched_array(layout, f"{name}_bias", "pmos", bias_w, bias_l, bias_nf, diode,
                               {"MB": {"D": cascode, "G": cascode, "S": supply}}, supply,
                               right=[cascode, supply])

    # NMOS sink Na, Nb
    sink_w = round(round(w / 2 / grid) * grid, 6) if sink_w is None else sink_w
    sink_l = l if sink_l is None else sink_l
    sink_nf = nf if sink_nf is None else sink_nf
    try:
        sink_row = arrays.common_centroid({"Na": sink_units, "Nb": sink_units})
    except arrays.PatternError as error:
        raise RuleError(f"mirror {name}: sink units {sink_units!r}: {error}") from error
    sink_block = matched_array(layout, f"{name}_sink", "nmos", sink_w, sink_l, sink_nf,
                               arrays.dummy_flanked(sink_row, columns=dummies),
                               {"Na": {"D": bias, "G": bias, "S": ground},
                                "Nb": {"D": cascode, "G": bias, "S": ground}}, ground,
                               right=[bias, cascode, ground])

    roles = {"reference": reference, "supply": supply, "ground": ground, "cascode": cascode, "bias": bias}
    mirror = CascodedMirror(name, array, bias_block, sink_block, roles, dict(outputs))
    for block in mirror.blocks():
        mirror.devices.update(block.devices)
    return mirror


# ----------------------------------------------------------------------------
# Binary-weighted current-source array
# ----------------------------------------------------------------------------

@dataclass
class SourceArray:
    """The sink and cascode arrays of a binary-weighted current source, ready to be placed."""

    name: str
    bits: int
    sinks: Block
    cascodes: Block
    nets: dict                                    # role -> net, and "inner" / "outputs" -> [nets]
    devices: dict = field(default_factory=dict)   # name -> DeviceParams

    def blocks(self):
        return [self.sinks, self.cascodes]

    def place(self, assembly, x=0, y=0, gap=BLOCK_GAP):
        """Sinks with their lower left at (x, y), dbu, and the cascodes to their right with the
        rings bottom-aligned; the sink drains and the ground joined on Metal4."""
        place_row(assembly, self.blocks(), x, y, gap)
        for net in [*self.nets["inner"], self.nets["ground"]]:
            assembly.connect(net, blocks=self.blocks())
        assembly.router.check_areas()


def source_array(layout, name, bits, w, l, nf, cascode_w, cascode_l, cascode_nf=1, rows=None,
                 gate="VBN", cascode="VCN", ground="VSS", inner="N", output="O", dummies=1):
    """NMOS cascoded unit sinks of a binary-weighted DAC, group k holding 2**k units.

    The sinks (w, l, nf a unit) and their cascodes stand in two arrays of the same
    binary_centroid pattern, each with a ring of dummies and a guard ring, so every group
    shares the centre of each array. Group k's sinks drain into inner + k, which joins the
    sources of its cascodes, and its cascodes drain into output + k, which leaves the
    cascode array on its own Metal3 column.
    """
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise RuleError(f"a source array needs a dummy ring of at least 1, not {dummies!r}")
    try:
        units = arrays.binary_centroid(bits, rows=rows, prefix="S")
    except arrays.PatternError as error:
        raise RuleError(f"source array {name}: {error}") from error
    groups = range(bits)
    inners = [f"{inner}{k}" for k in groups]
    outputs = [f"{output}{k}" for k in groups]
    all_nets = [gate, cascode, ground, *inners, *outputs]
    if len(set(all_nets)) != len(all_nets):
        raise RuleError(f"nets of the source array {name} collide: {', '.join(all_nets)}")

    # same pattern in both arrays, cascodes named C k
    sink_pattern = arrays.dummy_flanked(units, columns=dummies, rows=dummies)
    cascode_pattern = arrays.Pattern(tuple(tuple(DUMMY if slot == DUMMY else "C" + slot[1:] for slot in row)
                                           for row in sink_pattern.rows))
    sink_nets = {f"S{k}": {"D": inners[k], "G": gate, "S": ground} for k in groups}
    cascode_nets = {f"C{k}": {"D": outputs[k], "G": cascode, "S": inners[k]} for k in groups}

    sinks = matched_array(layout, f"{name}_sinks", "nmos", w, l, nf, sink_pattern, sink_nets, ground,
                          right=[*inners, ground], left=[gate])
    cascodes = matched_array(layout, f"{name}_cascodes", "nmos", cascode_w, cascode_l, cascode_nf,
                             cascode_pattern, cascode_nets, ground,
                             right=[*outputs, cascode], left=[*inners, ground])

    roles = {"gate": gate, "cascode": cascode, "ground": ground, "inner": inners, "outputs": outputs}
    source = SourceArray(name, bits, sinks, cascodes, roles)
    for block in source.blocks():
        source.devices.update(block.devices)
    return source
