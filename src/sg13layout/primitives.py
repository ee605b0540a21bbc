# ============================================================================
# primitives.py   matched arrays, differential pair, mirror, guard ring
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from . import arrays
from .arrays import DUMMY
from .devices import MOS_MODELS, gate_contact_rows, place_mos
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


def matched_array(layout, name, kind, w, l, nf, pattern, nets, bulk, right=(), left=(), ring=True):
    """Units of nf fingers placed by pattern, wired by Metal2 trunks to Metal3 columns.

    nets maps each device of the pattern to its D, G and S nets; dummies are tied to bulk.
    right and left list the nets that get a Metal3 column on each side of the array.
    """
    kit = tech()
    if kind not in MOS_MODELS:
        raise RuleError(f"unknown device '{kind}'; known devices are {', '.join(MOS_MODELS)}")
    for device in pattern.devices():
        if device not in nets or any(t not in nets[device] for t in "DGS"):
            raise RuleError(f"device '{device}' of the pattern has no D, G and S nets")
    nets = dict(nets)
    nets[DUMMY] = {"D": bulk, "G": bulk, "S": bulk}
    cell = layout.create_cell(name)
    router = Router(cell)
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
    row_pitch = height + gate_region + row_space

    gap = kit.dbu_of(UNIT_GAP)
    units = []
    unit_pitch = 0
    for r, row in enumerate(pattern.rows):
        for c, device in enumerate(row):
            mos = place_mos(cell, kind, w, l, nf, c * unit_pitch / 1000, r * row_pitch / 1000)
            unit_pitch = unit_pitch or mos.active.width() + gap
            units.append((r, c, device, mos))
            for box, role in zip(mos.stripes, mos.roles()):
                router.add("Metal1", box, nets[device][role])
            router.add("Metal1", mos.gate_bar, nets[device]["G"])

    # dummies: gate, source and drain tied in Metal1
    for r, c, device, mos in units:
        if device != DUMMY:
            continue
        plate = db.Box(mos.stripes[0].left, mos.active.top - kit.dbu_of(0.3),
                       mos.stripes[-1].right, mos.gate_bar.top)
        router.draw(bulk, "Metal1", plate)

    # source and drain tracks over the active, gate tracks above it
    low = pad_half
    high = min(height - pad_half,
               height + gate_track0 - router.width["Metal2"] - kit.dbu_of(kit.rule("Mn_b")))
    span = (len(sd_nets) - 1) * pitch2
    if high - low < span:
        raise RouteError(f"net {sd_nets[-1]}: a finger width of {w} um leaves no room for "
                         f"{len(sd_nets)} source and drain trunks")
    first = low + (high - low - span) // 2
    first -= first % 5
    sd_track = {net: first + index * pitch2 for index, net in enumerate(sd_nets)}
    gate_track = {net: gate_track0 + index * pitch2 for index, net in enumerate(gate_nets)}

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
    array_box += db.Box(array_box.left, array_box.bottom,
                        array_box.right, (len(pattern.rows) - 1) * row_pitch + height + gate_region)
    if ring:
        clearance = kit.dbu_of(RING_CLEARANCE)
        inner = array_box.enlarged(clearance, clearance)
        inner = db.Box(*(v - v % 10 for v in (inner.left, inner.bottom)), *(v + (-v) % 10 for v in (inner.right, inner.top)))
        block.ring = guard_ring(cell, router, inner, "p" if kind == "nmos" else "n", bulk)
        edge = block.ring.outer
    else:
        edge = array_box

    # columns
    pitch3 = router.pitch("Metal3")
    space3 = kit.dbu_of(0.5)
    column_x = {}
    for index, net in enumerate(right):
        x = edge.right + space3 + router.width["Metal3"] // 2 + index * pitch3
        column_x[net] = x - x % 5
    for index, net in enumerate(left):
        x = edge.left - space3 - router.width["Metal3"] // 2 - index * pitch3
        column_x[net] = x - x % 5
    wired = set(column_x) | ({bulk} if ring else set())
    for net in set(sd_nets) | set(gate_nets):
        if net not in wired:
            raise RouteError(f"net {net}: no column and no ring reaches it; list it in right or left")

    # trunks, row by row
    taps_by_net = {}
    for r in range(len(pattern.rows)):
        base = r * row_pitch
        row_units = [u for u in units if u[0] == r]
        for net in sd_nets:
            taps = []
            for _, _, device, mos in row_units:
                for box, role in zip(mos.stripes, mos.roles()):
                    if nets[device][role] == net:
                        x = box.center().x
                        taps.append((x - x % 5, "y"))
            if taps:
                taps_by_net.setdefault(net, []).append((base + sd_track[net], taps))
        for net in gate_nets:
            taps = []
            for _, _, device, mos in row_units:
                if device != DUMMY and nets[device]["G"] == net:
                    x = mos.gate_bar.center().x
                    x -= x % 5
                    taps.append((x, "x" if gate_track[net] == gate_track0 else "y"))
            if taps:
                taps_by_net.setdefault(net, []).append((base + height + gate_track[net], taps))

    for net, trunks in taps_by_net.items():
        for y, taps in trunks:
            xs = [x for x, _ in taps]
            x0, x1 = min(xs), max(xs)
            if ring and net == bulk:
                for side in (block.ring.sides[2], block.ring.sides[3]):
                    x = side.center().x
                    taps.append((x - x % 5, "y"))
                xs = [x for x, _ in taps]
                x0, x1 = min(xs), max(xs)
            if net in column_x:
                x0, x1 = min(x0, column_x[net]), max(x1, column_x[net])
            router.trunk(net, "Metal2", y, x0 - pad_half, x1 + pad_half, taps=taps)

    top = edge.top
    bottom = edge.bottom
    for net, x in column_x.items():
        ys = [y for y, _ in taps_by_net.get(net, [])]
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
# Assembly of blocks in a top cell
# ----------------------------------------------------------------------------

class Assembly:
    """A top cell that holds blocks as instances and joins their columns on Metal3."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.router = Router(self.cell)
        self.placed = []    # (block, trans)

    def place(self, block, x, y):
        trans = db.Trans(x - x % 5, y - y % 5)
        self.cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
        self.router.import_from(block.router, trans)
        self.placed.append((block, trans))
        return trans

    def terminals(self, net):
        found = []
        for block, trans in self.placed:
            for layer, box in block.terminals.get(net, []):
                found.append((layer, box.transformed(trans)))
        return found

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
