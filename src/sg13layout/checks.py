# ============================================================================
# checks.py   guard-ring check on a drawn GDS
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import KitError, RuleError, ROUTING_LAYERS, VIA_BELOW, tech

CONTACTS_PER_SIDE = 1                   # least contacts under the ring's Metal1, every side
GDS_HEADER        = b"\x00\x06\x00\x02"  # first record of every GDSII stream
DIFFUSION         = {"p": "p+", "n": "n+"}
SIDES             = ("bottom", "top", "left", "right")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class RingSpec:
    cell: str
    kind: str
    net: str

    def __str__(self):
        return f"{self.cell}:{self.kind}:{self.net}"


def ring_spec(text):
    parts = text.rsplit(":", 2)
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"ring '{text}' is not CELL:KIND:NET")
    cell, kind, net = parts
    if kind not in DIFFUSION:
        raise argparse.ArgumentTypeError(f"ring '{text}': kind '{kind}' is neither 'p' nor 'n'")
    return RingSpec(cell, kind, net)


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _box_um(box, dbu):
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}; {_um(box.right, dbu)}, {_um(box.top, dbu)}) um"


def _holes(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    """The flattened layers, nets and top-cell labels of one GDS top cell."""

    def __init__(self, path, top_name):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"GDS {path} does not exist")
        with open(path, "rb") as handle:
            if handle.read(len(GDS_HEADER)) != GDS_HEADER:
                raise CheckError(f"{path} is not a GDS file (no GDSII header record)")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"GDS {path} cannot be read: {error}") from None
        if not self.layout.has_cell(top_name):
            raise CheckError(f"GDS {path} has no cell {top_name}")
        self.top = self.layout.cell(top_name)
        self.dbu = self.layout.dbu
        try:
            self.tech = tech()
        except (KitError, RuleError) as error:
            raise CheckError(str(error)) from None
        self._flat = {}
        self._netlist = None

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*self.tech.layer(name, purpose))

    def region(self, name):
        if name not in self._flat:
            self._flat[name] = db.Region(self.top.begin_shapes_rec(self.layer(name))).merged()
        return self._flat[name]

    def diffusion(self, kind):
        # Activ under GatPoly is channel, never a conductor
        activ = self.region("Activ") - self.region("GatPoly")
        return activ & self.region("pSD") if kind == "p" else activ - self.region("pSD")

    def ring_diffusion(self, kind):
        if kind == "p":
            return self.diffusion("p") - self.region("NWell")
        return self.diffusion("n") & self.region("NWell")

    # ------------------------------------------------------------------------
    # Child cells
    # ------------------------------------------------------------------------

    def _placements(self, cell, target, trans):
        for instance in cell.each_inst():
            for element in instance.cell_inst.each_cplx_trans():
                placed = trans * element
                if instance.cell_index == target:
                    yield placed
                else:
                    yield from self._placements(instance.cell, target, placed)

    def placements(self, cell):
        if cell.cell_index() == self.top.cell_index():
            return [db.ICplxTrans()]
        return list(self._placements(self.top, cell.cell_index(), db.ICplxTrans()))

    def gates(self, cell, placements):
        """GatPoly over Activ of the cell and its subcells, in top coordinates, every placement."""
        own = (db.Region(cell.begin_shapes_rec(self.layer("GatPoly")))
               & db.Region(cell.begin_shapes_rec(self.layer("Activ"))))
        gates = db.Region()
        for trans in placements:
            gates.insert(own.transformed(trans))
        return gates.merged()

    # ------------------------------------------------------------------------
    # Nets and labels
    # ------------------------------------------------------------------------

    def _extract(self):
        # flat db.LayoutToNetlist over Activ-Cont-Metal1-Via1-...-Metal5, GatPoly on Cont too
        # p+ and n+ Activ are separate conductors, each joined to Cont only, so that a butted
        # p+/n+ junction never ties a ring to a net.
        netlist = db.LayoutToNetlist(self.top.name, self.dbu)
        self._conductors = {"pActiv": self.diffusion("p"), "nActiv": self.diffusion("n")}
        for name in ("GatPoly", "Cont") + ROUTING_LAYERS + tuple(VIA_BELOW.values()):
            self._conductors[name] = self.region(name)
        for name, region in self._conductors.items():
            netlist.register(region, name)
        for name in ("pActiv", "nActiv", "GatPoly") + ROUTING_LAYERS:
            netlist.connect(self._conductors[name])
        for name in ("pActiv", "nActiv", "GatPoly"):
            netlist.connect(self._conductors[name], self._conductors["Cont"])
        netlist.connect(self._conductors["Cont"], self._conductors["Metal1"])
        for metal, via in VIA_BELOW.items():
            below = ROUTING_LAYERS[ROUTING_LAYERS.index(metal) - 1]
            netlist.connect(self._conductors[below], self._conductors[via])
            netlist.connect(self._conductors[via], self._conductors[metal])
        netlist.extract_netlist()
        self._netlist = netlist

    def net_at(self, metal, point):
        """Identity of the net under a point of a metal, or None where there is no metal."""
        if self._netlist is None:
            self._extract()
        net = self._netlist.probe_net(self._conductors[metal], point)
        return None if net is None else net.cluster_id

    def labels(self):
        """Top-cell texts on the label layers of the routing metals, as (text, metal, point)."""
        found = []
        for metal in ROUTING_LAYERS:
            for shape in self.top.shapes(self.layer(metal, "text")).each():
                if shape.is_text():
                    text = shape.text
                    found.append((text.string, metal, db.Point(text.x, text.y)))
        return found


# ----------------------------------------------------------------------------
# Ring check
# ----------------------------------------------------------------------------

def _side_counts(contacts, inner):
    # A corner cut is on no side, so two cuts in opposite corners do not pass for four sides.
    counts = dict.fromkeys(SIDES, 0)
    for contact in contacts.each():
        box = contact.bbox()
        centre = box.center()
        along_x = inner.left <= centre.x <= inner.right
        along_y = inner.bottom <= centre.y <= inner.top
        counts["bottom"] += along_x and box.top <= inner.bottom
        counts["top"] += along_x and box.bottom >= inner.top
        counts["left"] += along_y and box.right <= inner.left
        counts["right"] += along_y and box.left >= inner.right
    return counts


def _net_labels(drawing, spec):
    """Net of the spec's label, and the names of every label by net."""
    by_net = {}
    nets = set()
    for text, metal, point in drawing.labels():
        net = drawing.net_at(metal, point)
        if text == spec.net:
            if net is None:
                raise CheckError(f"label {text} at ({_um(point.x, drawing.dbu)}, {_um(point.y, drawing.dbu)}) um "
                                 f"is not on {metal}")
            nets.add(net)
        if net is not None:
            by_net.setdefault(net, set()).add(text)
    if not nets:
        raise CheckError(f"the top cell {drawing.top.name} has no label {spec.net}")
    if len(nets) > 1:
        raise CheckError(f"the labels {spec.net} of {drawing.top.name} sit on {len(nets)} separate nets")
    return nets.pop(), by_net


def _judge(drawing, spec, polygon, gates, label_net, by_net):
    """Why one closed ring around some of the gates does not qualify, or None when it does."""
    dbu = drawing.dbu
    ring = db.Region(polygon)
    holes = _holes(polygon)
    inside = gates.inside(holes)
    where = f"the {DIFFUSION[spec.kind]} ring at {_box_um(polygon.bbox(), dbu)}"

    # devices in the ring's own body
    wells = drawing.region("NWell")
    if spec.kind == "n":
        apart = inside.not_inside(wells.interacting(ring))
        if not apart.is_empty():
            return (f"{where} does not share its NWell with {apart.count()} of the {inside.count()} "
                    f"transistors inside it")
    else:
        apart = inside.overlapping(wells)
        if not apart.is_empty():
            return (f"{where} has {apart.count()} of the {inside.count()} transistors inside it in NWell, "
                    f"off its substrate")

    # Metal1 closed over the ring
    loops = db.Region()
    for piece in (drawing.region("Metal1") & ring).each():
        if piece.holes() and inside.not_inside(_holes(piece)).is_empty():
            loops.insert(piece)
    if loops.is_empty():
        return f"{where} has no closed Metal1 over it"

    # contacts under that Metal1, every side
    contacts = drawing.region("Cont").inside(loops & ring)
    counts = _side_counts(contacts, holes.bbox())
    if min(counts.values()) < CONTACTS_PER_SIDE:
        listed = ", ".join(f"{side} {counts[side]}" for side in SIDES)
        return f"{where} has too few contacts ({listed}; at least {CONTACTS_PER_SIDE} a side)"

    # tie to the net
    probe = min((contact.bbox().center() for contact in contacts.each()), key=lambda p: (p.x, p.y))
    net = drawing.net_at("Metal1", probe)
    if net != label_net:
        others = ", ".join(sorted(by_net.get(net, ()))) or "none"
        return f"{where} is not tied to {spec.net} (labels on its net: {others})"
    extra = sorted(by_net.get(net, set()) - {spec.net})
    if extra:
        return f"{where} is tied to {spec.net} and also to {', '.join(extra)}"
    return None


def check_ring(drawing, spec):
    """One line on a ring, and whether it holds."""
    head = f"ring {spec}"
    try:
        if not drawing.layout.has_cell(spec.cell):
            raise CheckError(f"the GDS has no cell {spec.cell}")
        cell = drawing.layout.cell(spec.cell)
        placements = drawing.placements(cell)
        if not placements:
            raise CheckError(f"cell {spec.cell} is not placed in {drawing.top.name}")
        gates = drawing.gates(cell, placements)
        if gates.is_empty():
            raise CheckError(f"cell {spec.cell} has no transistors (no GatPoly over Activ)")
        label_net, by_net = _net_labels(drawing, spec)

        # closed rings of the kind, each judged
        diffusion = DIFFUSION[spec.kind]
        held = db.Region()
        faults = []
        candidates = sorted(drawing.ring_diffusion(spec.kind).each(), key=lambda p: p.area())
        for polygon in candidates:
            if not polygon.holes() or gates.inside(_holes(polygon)).is_empty():
                continue
            fault = _judge(drawing, spec, polygon, gates, label_net, by_net)
            if fault:
                faults.append(fault)
            else:
                held.insert(_holes(polygon))

        total = gates.count()
        outside = gates.not_inside(held).count()
        if outside == total and not faults:
            raise CheckError(f"no closed {diffusion} ring surrounds the transistors of {spec.cell}")
        if outside:
            reason = f"{outside} of {total} transistors of {spec.cell} lie outside every good {diffusion} ring"
            raise CheckError("; ".join([reason] + faults))
    except CheckError as error:
        return False, f"{head} FAILS: {error}"
    return True, (f"{head} holds: {total} transistors of {spec.cell} inside a closed {diffusion} ring "
                  f"tied to {spec.net}")


def check_rings(path, top, specs):
    """Lines for every ring and the overall verdict; an unreadable input is one failing line."""
    if not specs:
        return False, ["rings FAIL: no ring to check"]
    try:
        drawing = Drawing(path, top)
    except CheckError as error:
        return False, [f"rings FAIL: {error}"]
    results = [check_ring(drawing, spec) for spec in specs]
    return all(ok for ok, _ in results), [line for _, line in results]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13layout.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    rings = commands.add_parser("rings", help="guard rings around the transistors of child cells")
    rings.add_argument("gds")
    rings.add_argument("--top", required=True, help="top cell name")
    rings.add_argument("--ring", type=ring_spec, action="append", required=True, metavar="CELL:KIND:NET",
                       help="child cell, ring kind p or n, and the net the ring is tied to")
    args = parser.parse_args(argv)

    ok, lines = check_rings(args.gds, args.top, args.ring)
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
