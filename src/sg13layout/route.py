# ============================================================================
# route.py   track-grid router with spacing by net
# ============================================================================

import math

import klayout.db as db

from .tech import ROUTING_LAYERS, VIA_BELOW, tech


class RouteError(Exception):
    pass


def _distance(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    if dx and dy:
        return math.hypot(dx, dy)
    return max(dx, dy)


class Router:
    """Draws Manhattan wires and vias on Metal1 to Metal5 into one cell.

    Every shape is checked against the shapes already known, by net, before it is
    drawn; a route that cannot be made legally raises RouteError naming its net.
    """

    def __init__(self, cell, width=None, wide=None):
        self.cell = cell
        self.tech = tech()
        self.layout = cell.layout()
        self.shapes = {}      # layer name -> list of (box, net)
        self.width = {}
        for name in ROUTING_LAYERS:
            rules = self.tech.metal[name]
            default = 0.26 if name != "Metal1" else rules.width
            self.width[name] = self.tech.dbu_of((width or {}).get(name, default))
        # nets that carry the large currents, wider on Metal2 and up
        self.wide = {}
        for net, microns in (wide or {}).items():
            self.tech.check_grid(f"width of net {net}", microns / 2)
            self.wide[net] = self.tech.dbu_of(microns)

    # ------------------------------------------------------------------------
    # Layers and tracks
    # ------------------------------------------------------------------------

    def _metal(self, layer, net=None):
        if layer not in ROUTING_LAYERS:
            owner = f"net {net}: " if net else ""
            raise RouteError(f"{owner}layer '{layer}' is not a routing layer; "
                             f"the router uses {', '.join(ROUTING_LAYERS)}")
        return self.tech.metal[layer]

    def pitch(self, layer):
        rules = self._metal(layer)
        return self.width[layer] + self.tech.dbu_of(rules.space)

    def width_of(self, layer, net):
        """Wire width of net on a layer, dbu: the layer's width, or the net's own where wider."""
        self._metal(layer, net)
        if layer == "Metal1":
            return self.width[layer]
        return max(self.width[layer], self.wide.get(net, 0))

    def space_between(self, layer, first, second):
        """Space between two parallel wires of these widths, dbu, wide space beside a wide one."""
        rules = self._metal(layer)
        wide = max(first, second) > self.tech.dbu_of(rules.wide_width)
        return self.tech.dbu_of(rules.wide_space if wide else rules.space)

    def track(self, layer, index, origin=0):
        """Centre of track index on a layer, counted from origin, dbu."""
        return origin + index * self.pitch(layer)

    # ------------------------------------------------------------------------
    # Known shapes
    # ------------------------------------------------------------------------

    def add(self, layer, box, net):
        """Record a shape drawn elsewhere (a device stripe or a ring) as belonging to net."""
        if not net:
            raise RouteError(f"a {layer} shape at {box} was given no net")
        self._check_grid(net, box)
        self.shapes.setdefault(layer, []).append((db.Box(box), net))

    def import_from(self, other, trans, rename=None):
        """Take the shapes of another router, moved by trans. rename maps a net's name there to
        its name here, so that a placed cell's own nets keep apart from equal names elsewhere."""
        for layer, entries in other.shapes.items():
            for box, net in entries:
                self.add(layer, box.transformed(trans), rename(net) if rename else net)

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------

    def _check_grid(self, net, box):
        grid = self.tech.dbu_of(self.tech.grid)
        for value in (box.left, box.bottom, box.right, box.top):
            if value % grid:
                raise RouteError(f"net {net}: the shape {box} is off the {self.tech.grid} um grid")

    def _wide(self, layer, net, box, known):
        """True where the merged piece of net that holds box is wider than the wide-line width."""
        half = self.tech.dbu_of(self.tech.metal[layer].wide_width) // 2
        region = db.Region([other for other, other_net in known if other_net == net] + [box]).merged()
        piece = region.interacting(db.Region(box))
        return not piece.sized(-half).is_empty()

    def _check_metal(self, net, layer, box, pending=()):
        rules = self._metal(layer, net)
        self._check_grid(net, box)
        if min(box.width(), box.height()) < self.tech.dbu_of(rules.width):
            raise RouteError(f"net {net}: {layer} shape {box} is narrower than {rules.width} um")
        known = self.shapes.get(layer, []) + [(b, n) for l, b, n in pending if l == layer]
        reach = self.tech.dbu_of(rules.wide_space)
        near = [(other, other_net) for other, other_net in known if _distance(box, other) < reach]
        if not near:
            return
        box_wide = self._wide(layer, net, box, known)
        for other, other_net in near:
            gap = _distance(box, other)
            if other_net == net and gap == 0:
                continue
            either_wide = box_wide or self._wide(layer, other_net, other, known)
            space = self.tech.dbu_of(rules.wide_space if either_wide else rules.space)
            if other_net != net and gap < space:
                what = "would short" if gap == 0 else f"would come within {gap / 1000:.3f} um of"
                raise RouteError(f"net {net}: {layer} shape {box} {what} net {other_net} "
                                 f"(space {space / 1000:.3f} um)")
            if other_net == net and gap < space:
                raise RouteError(f"net {net}: {layer} shape {box} leaves a notch of {gap / 1000:.3f} um "
                                 f"to its own net (space {space / 1000:.3f} um)")

    def _check_cut(self, net, layer, box, pending=()):
        rules = self.tech.via[layer]
        self._check_grid(net, box)
        space = self.tech.dbu_of(rules.space)
        known = self.shapes.get(layer, []) + [(b, n) for l, b, n in pending if l == layer]
        for other, other_net in known:
            gap = _distance(box, other)
            if gap < space:
                raise RouteError(f"net {net}: {layer} cut {box} would come within {gap / 1000:.3f} um "
                                 f"of a cut of net {other_net} (space {space / 1000:.3f} um)")

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def _insert(self, layer, box, net):
        self.cell.shapes(self.layout.layer(*self.tech.layer(layer))).insert(box)
        self.add(layer, box, net)

    def draw(self, net, layer, box):
        """Draw one metal rectangle after checking it against every known shape."""
        self.draw_all(net, [(layer, box)])
        return box

    def reserve(self, net, layer, boxes):
        """Check metal drawn elsewhere (a guard ring) like a route, then record it as net's."""
        pending = []
        for box in boxes:
            self._check_metal(net, layer, box, pending)
            pending.append((layer, box, net))
        for box in boxes:
            self.add(layer, box, net)

    def draw_all(self, net, shapes):
        """Check a group of shapes first and draw them only if all are legal."""
        pending = []
        for layer, box in shapes:
            if layer in self.tech.via:
                if (box, net) in self.shapes.get(layer, []) or (layer, box, net) in pending:
                    continue
                self._check_cut(net, layer, box, pending)
            else:
                self._check_metal(net, layer, box, pending)
            pending.append((layer, box, net))
        for layer, box, _ in pending:
            self._insert(layer, box, net)

    def wire(self, net, layer, start, end, width=None):
        """A straight wire, or an L with its corner at (end x, start y); points in dbu."""
        self._metal(layer, net)
        width = width or self.width[layer]
        half = width // 2
        (x0, y0), (x1, y1) = start, end
        shapes = []
        if y0 == y1 or x0 == x1:
            shapes.append(db.Box(min(x0, x1) - half, min(y0, y1) - half,
                                 max(x0, x1) - half + width, max(y0, y1) - half + width))
        else:
            shapes.append(db.Box(min(x0, x1) - half, y0 - half, max(x0, x1) - half + width, y0 - half + width))
            shapes.append(db.Box(x1 - half, min(y0, y1) - half, x1 - half + width, max(y0, y1) - half + width))
        self.draw_all(net, [(layer, box) for box in shapes])
        return shapes

    def via_shapes(self, lower, upper, x, y, lower_pad=None, upper_pad=None):
        """Cut and pads of one via between two adjacent metals, centred on (x, y)."""
        self._metal(lower)
        self._metal(upper)
        if VIA_BELOW.get(upper) is None or ROUTING_LAYERS.index(upper) != ROUTING_LAYERS.index(lower) + 1:
            raise RouteError(f"no via joins {lower} and {upper}")
        cut_layer = VIA_BELOW[upper]
        rules = self.tech.via[cut_layer]
        cut = self.tech.dbu_of(rules.size)
        ends = {
            lower: (self.tech.dbu_of(rules.lower), self.tech.dbu_of(rules.lower_end)),
            upper: (self.tech.dbu_of(rules.upper), self.tech.dbu_of(rules.upper_end)),
        }
        half = cut // 2
        cut_box = db.Box(x - half, y - half, x - half + cut, y - half + cut)
        shapes = [(cut_layer, cut_box)]
        for metal, pad in ((lower, lower_pad), (upper, upper_pad)):
            side, end = ends[metal]
            least = max(self.tech.dbu_of(self.tech.metal[metal].width), cut + 2 * side)
            # long in x by default, so a pad on a vertical stripe keeps its space to the next one
            orient = pad or "x"
            long_size = cut + 2 * end
            short_size = least
            if orient == "x":
                w, h = long_size, short_size
            else:
                w, h = short_size, long_size
            w += w % 10
            h += h % 10
            shapes.append((metal, db.Box(x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)))
        return shapes

    def cut_array(self, lower, upper, box):
        """Cuts between two adjacent metals filling box, where both metals already cover box
        (a wide trunk over a wide column). Arrays keep the larger space of big arrays, which
        also holds for small ones. A box too small for an array gets one via with its pads."""
        if VIA_BELOW.get(upper) is None or ROUTING_LAYERS.index(upper) != ROUTING_LAYERS.index(lower) + 1:
            raise RouteError(f"no via joins {lower} and {upper}")
        cut_layer = VIA_BELOW[upper]
        rules = self.tech.via[cut_layer]
        cut = self.tech.dbu_of(rules.size)
        array_space = self.tech.rule("V1_b1" if cut_layer == "Via1" else "Vn_b1")
        pitch = cut + self.tech.dbu_of(max(rules.space, array_space))
        margin = self.tech.dbu_of(max(rules.lower_end, rules.upper_end))
        inner = box.enlarged(-margin, -margin)
        grid = self.tech.dbu_of(self.tech.grid)
        counts = []
        for size in (inner.width(), inner.height()):
            counts.append(max(0, (size - cut) // pitch + 1) if size >= cut else 0)
        if min(counts) == 0 or counts[0] * counts[1] == 1:
            centre = box.center()
            along = "y" if box.height() >= box.width() else "x"
            return self.via_shapes(lower, upper, centre.x - centre.x % grid, centre.y - centre.y % grid,
                                   along, along)
        x0 = inner.left + (inner.width() - (counts[0] - 1) * pitch - cut) // 2
        y0 = inner.bottom + (inner.height() - (counts[1] - 1) * pitch - cut) // 2
        x0 -= x0 % grid
        y0 -= y0 % grid
        shapes = [(lower, db.Box(box)), (upper, db.Box(box))]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = x0 + i * pitch, y0 + j * pitch
                shapes.append((cut_layer, db.Box(x, y, x + cut, y + cut)))
        return shapes

    def via(self, net, x, y, lower, upper, lower_pad=None, upper_pad=None):
        """A stack of vias from lower to upper metal at (x, y), dbu."""
        self._metal(lower, net)
        self._metal(upper, net)
        start = ROUTING_LAYERS.index(lower)
        stop = ROUTING_LAYERS.index(upper)
        if stop <= start:
            raise RouteError(f"net {net}: a via runs upwards, not from {lower} to {upper}")
        shapes = []
        for index in range(start, stop):
            pads = self.via_shapes(ROUTING_LAYERS[index], ROUTING_LAYERS[index + 1], x, y,
                                   lower_pad if index == start else None,
                                   upper_pad if index == stop - 1 else None)
            shapes.extend(pads)
        self.draw_all(net, shapes)
        return shapes

    # ------------------------------------------------------------------------
    # Array wiring
    # ------------------------------------------------------------------------

    def trunk(self, net, layer, y, x0, x1, taps=(), tap_layer="Metal1", width=None):
        """A horizontal trunk from x0 to x1 at y with a via stack down to tap_layer at each tap.

        A tap is an x, or (x, "x" or "y") to choose the long side of its lowest pad, or
        (x, "y", width) for a column of that width one metal below, joined by a cut array.
        """
        width = width or self.width_of(layer, net)
        shapes = []
        half = width // 2
        trunk = db.Box(min(x0, x1), y - half, max(x0, x1), y - half + width)
        shapes.append((layer, trunk))
        lower = ROUTING_LAYERS.index(tap_layer)
        upper = ROUTING_LAYERS.index(layer)
        for tap in taps:
            x, pad = tap[:2] if isinstance(tap, tuple) else (tap, "y")
            if not trunk.left <= x <= trunk.right:
                raise RouteError(f"net {net}: tap at x = {x / 1000} um lies off the trunk")
            if isinstance(tap, tuple) and len(tap) == 3 and upper - lower == 1:
                side = tap[2] // 2
                overlap = db.Box(x - side, trunk.bottom, x - side + tap[2], trunk.top)
                shapes.extend(self.cut_array(tap_layer, layer, overlap))
                continue
            for index in range(lower, upper):
                shapes.extend(self.via_shapes(ROUTING_LAYERS[index], ROUTING_LAYERS[index + 1], x, y,
                                              pad if index == lower else None))
        shapes = [(l, b) for l, b in shapes if not (l == layer and b != trunk and trunk.contains(b.p1) and trunk.contains(b.p2))]
        self.draw_all(net, shapes)
        return trunk

    def strap(self, net, layer, x, y0, y1, taps=(), tap_layer="Metal2", width=None):
        """A vertical strap at x from y0 to y1 with via stacks down to tap_layer at each tap y,
        or a cut array for a tap (y, width) on a trunk of that width one metal below."""
        width = width or self.width_of(layer, net)
        half = width // 2
        strap = db.Box(x - half, min(y0, y1), x - half + width, max(y0, y1))
        shapes = [(layer, strap)]
        lower = ROUTING_LAYERS.index(tap_layer)
        upper = ROUTING_LAYERS.index(layer)
        for tap in taps:
            y = tap[0] if isinstance(tap, tuple) else tap
            if not strap.bottom <= y <= strap.top:
                raise RouteError(f"net {net}: tap at y = {y / 1000} um lies off the strap")
            if isinstance(tap, tuple) and upper - lower == 1:
                side = tap[1] // 2
                overlap = db.Box(strap.left, y - side, strap.right, y - side + tap[1])
                shapes.extend(self.cut_array(tap_layer, layer, overlap))
                continue
            for index in range(lower, upper):
                shapes.extend(self.via_shapes(ROUTING_LAYERS[index], ROUTING_LAYERS[index + 1], x, y,
                                              None, "y" if index == upper - 1 else None))
        shapes = [(l, b) for l, b in shapes if not (l == layer and b != strap and strap.contains(b.p1) and strap.contains(b.p2))]
        self.draw_all(net, shapes)
        return strap

    # ------------------------------------------------------------------------
    # Final check
    # ------------------------------------------------------------------------

    def check_areas(self):
        """Every merged metal piece that the router drew on meets the layer's least area."""
        for layer in ROUTING_LAYERS:
            entries = self.shapes.get(layer, [])
            if not entries:
                continue
            least = self.tech.metal[layer].min_area / (self.tech.dbu ** 2)
            by_net = {}
            for box, net in entries:
                by_net.setdefault(net, db.Region()).insert(box)
            for net, region in by_net.items():
                for polygon in region.merged().each():
                    if polygon.area() < least:
                        raise RouteError(f"net {net}: a {layer} piece at {polygon.bbox()} is under "
                                         f"the least area of {self.tech.metal[layer].min_area} um2")
