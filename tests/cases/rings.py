# ============================================================================
# rings.py   synthetic guard-ring layouts for the ring check
# ============================================================================

"""Small top cells with child cells of transistors and guard rings. Run as a
script to write every named sample, or the ones named, as NAME.gds:

    python3 tests/cases/rings.py OUTDIR [NAME ...]
"""

import sys
from pathlib import Path

import klayout.db as db

from sg13layout.tech import tech

SIDES   = ("bottom", "top", "left", "right")
WIDTH   = 300     # ring band, dbu
CUT     = 160
WELL    = 300     # NWell beyond the ring band
INNER   = db.Box(-1000, -1000, 4000, 3200)
OUTSIDE = db.Box(10000, 0, 11000, 300)    # a Metal1 strip on no ring
STRAP   = 3000    # Activ strap length, left of the ring


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sample:
    """A top cell "top" with child cells of transistors and rings."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def draw(self, cell, name, shape, purpose="drawing"):
        cell.shapes(self.layout.layer(*tech().layer(name, purpose))).insert(shape)

    def child(self, name, *places):
        cell = self.layout.create_cell(name)
        for x, y in places or [(0, 0)]:
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return cell

    def transistors(self, cell, kind, count=2, x0=0):
        """Devices 2 um apart, a PMOS in its own NWell island that reaches 0.4 um past its Activ."""
        for index in range(count):
            x = x0 + 2000 * index
            active = db.Box(x, 0, x + 1000, 2000)
            self.draw(cell, "Activ", active)
            self.draw(cell, "GatPoly", db.Box(x + 400, -200, x + 600, 2200))
            if kind == "pmos":
                self.draw(cell, "pSD", active.enlarged(200, 200))
                self.draw(cell, "NWell", active.enlarged(400, 400))

    def ring(self, cell, diffusion, inner=INNER, active_gap=0, metal_gap=0, contacts=SIDES, well=None,
             well_reach=None):
        """A ring band of p+ or n+ Activ with Metal1, with NWell under an n+ ring unless well says otherwise.

        The NWell covers the whole inside, or with well_reach only a band reaching that far inside.
        """
        outer = inner.enlarged(WIDTH, WIDTH)
        band = db.Region(outer) - db.Region(inner)
        middle = (inner.left + inner.right) // 2
        for name, gap in (("Activ", active_gap), ("Metal1", metal_gap)):
            opening = db.Box(middle - gap // 2, inner.top, middle - gap // 2 + gap, outer.top)
            self.draw(cell, name, band - db.Region(opening) if gap else band)
        if diffusion == "p":
            self.draw(cell, "pSD", db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100)))

        # well
        if well is None:
            well = diffusion == "n"
        if well:
            cover = db.Region(outer.enlarged(WELL, WELL))
            if well_reach is not None:
                cover -= db.Region(inner.enlarged(-well_reach, -well_reach))
            self.draw(cell, "NWell", cover)

        # one cut at the middle of each side named, or in a named corner
        x_mid, y_mid = middle - CUT // 2, (inner.bottom + inner.top) // 2 - CUT // 2
        offset = (WIDTH - CUT) // 2
        places = {
            "bottom": (x_mid, outer.bottom + offset),
            "top": (x_mid, inner.top + offset),
            "left": (outer.left + offset, y_mid),
            "right": (inner.right + offset, y_mid),
            "bottom_left": (outer.left + offset, outer.bottom + offset),
            "top_right": (inner.right + offset, inner.top + offset),
        }
        for side in contacts:
            x, y = places[side]
            self.draw(cell, "Cont", db.Box(x, y, x + CUT, y + CUT))

    def strap(self, diffusion, same=False, inner=INNER):
        """An Activ strap in the top cell, butted to the left side of a ring of the diffusion and of
        the other diffusion unless same, with a contacted Metal1 pad at its far end; returns the pad."""
        outer = inner.enlarged(WIDTH, WIDTH)
        y = (inner.bottom + inner.top) // 2
        active = db.Box(outer.left - STRAP, y - 250, outer.left, y + 250)
        pad = db.Box(active.left, active.bottom, active.left + 600, active.top)
        self.draw(self.top, "Activ", active)
        if (diffusion == "p") == same:
            self.draw(self.top, "pSD", active.enlarged(0, 200))
        if diffusion == "n":
            self.draw(self.top, "NWell", active.enlarged(WELL, WELL))
        centre = pad.center()
        self.draw(self.top, "Cont", db.Box(centre.x - CUT // 2, centre.y - CUT // 2,
                                           centre.x + CUT // 2, centre.y + CUT // 2))
        self.metal(pad)
        return pad

    def metal(self, box, name="Metal1"):
        self.draw(self.top, name, box)

    def label(self, net, point, metal="Metal1"):
        self.draw(self.top, metal, db.Text(net, point.x, point.y), "text")

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


def ring_label_point(inner=INNER):
    return db.Point((inner.left + inner.right) // 2, inner.bottom - WIDTH // 2)


# ----------------------------------------------------------------------------
# Named samples
# ----------------------------------------------------------------------------

SAMPLES = {}


def sample(*rings):
    """Register a builder under its name with the rings to check on it."""
    def register(builder):
        SAMPLES[builder.__name__] = (builder, rings)
        return builder
    return register


@sample("pair:p:VSS")
def nmos_ring(**ring):
    """Two NMOS in cell pair, a p+ ring around them, VSS labelled on the ring."""
    drawn = Sample()
    pair = drawn.child("pair")
    drawn.transistors(pair, "nmos")
    drawn.ring(pair, "p", **ring)
    drawn.label("VSS", ring_label_point())
    return drawn


@sample("load:n:VDD")
def pmos_ring(**ring):
    """Two PMOS in cell load, an n+ ring around them, VDD labelled on the ring."""
    drawn = Sample()
    load = drawn.child("load")
    drawn.transistors(load, "pmos")
    drawn.ring(load, "n", **ring)
    drawn.label("VDD", ring_label_point())
    return drawn


@sample("load:n:VDD")
def pmos_ring_own_well():
    """The n+ ring on an NWell band of its own, which stops 0.3 um short of the PMOS wells."""
    return pmos_ring(well_reach=300)


@sample("load:n:VDD")
def pmos_ring_well_touching(well_reach=700):
    """The ring's NWell band reaching over the PMOS wells, which butt it at a reach of 600."""
    return pmos_ring(well_reach=well_reach)


@sample("load:n:VDD")
def pmos_ring_well_part(joined=0):
    """The ring's own NWell band joined by a finger to the island of PMOS number joined only."""
    drawn = pmos_ring(well_reach=300)
    load = drawn.layout.cell("load")
    if joined == 0:
        finger = db.Box(INNER.left + 200, 0, -300, 2000)
    else:
        finger = db.Box(3300, 0, INNER.right - 200, 2000)
    drawn.draw(load, "NWell", finger)
    return drawn


@sample("pair:p:VSS")
def nmos_ring_in_well(side_only=False):
    """The p+ ring in an NWell over the whole ring, or with side_only over its top side."""
    drawn = nmos_ring()
    cover = INNER.enlarged(WIDTH + WELL, WIDTH + WELL)
    if side_only:
        cover = db.Box(cover.left, INNER.top - WELL, cover.right, cover.top)
    drawn.draw(drawn.layout.cell("pair"), "NWell", cover)
    return drawn


@sample("mixed:p:VSS")
def mixed_ring(pmos_first=True):
    """One PMOS in its NWell island and one NMOS in cell mixed, under one p+ ring."""
    drawn = Sample()
    mixed = drawn.child("mixed")
    kinds = ("pmos", "nmos") if pmos_first else ("nmos", "pmos")
    for index, kind in enumerate(kinds):
        drawn.transistors(mixed, kind, count=1, x0=2000 * index)
    drawn.ring(mixed, "p")
    drawn.label("VSS", ring_label_point())
    return drawn


@sample("pair:p:VSS")
def nmos_ring_strap_tie(same=False, metal_path=False):
    """The p+ ring unlabelled, its only way to VSS a strap butted to it, n+ unless same, or with
    metal_path also a Metal1 strip from the strap's labelled pad to the ring."""
    return _strap_tie("pair", "nmos", "p", "VSS", same, metal_path)


@sample("load:n:VDD")
def pmos_ring_strap_tie(same=False, metal_path=False):
    """The n+ ring unlabelled, its only way to VDD a strap butted to it, p+ unless same, or with
    metal_path also a Metal1 strip from the strap's labelled pad to the ring."""
    return _strap_tie("load", "pmos", "n", "VDD", same, metal_path)


@sample("pair:p:VSS")
def nmos_ring_metal_tie():
    """The n+ strap of nmos_ring_strap_tie, and a Metal1 strip from its labelled pad to the ring."""
    return nmos_ring_strap_tie(metal_path=True)


def _strap_tie(name, kind, diffusion, net, same, metal_path):
    drawn = Sample()
    cell = drawn.child(name)
    drawn.transistors(cell, kind)
    drawn.ring(cell, diffusion)
    pad = drawn.strap(diffusion, same)
    drawn.label(net, pad.center())
    if metal_path:
        drawn.metal(db.Box(pad.right - 100, pad.bottom + 100, INNER.left - WIDTH + 100, pad.top - 100))
    return drawn


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if not argv:
        raise SystemExit("usage: python3 tests/cases/rings.py OUTDIR [NAME ...]")
    folder = Path(argv[0])
    names = argv[1:] or list(SAMPLES)
    unknown = [name for name in names if name not in SAMPLES]
    if unknown:
        raise SystemExit(f"rings: no sample {', '.join(unknown)}; samples are {', '.join(SAMPLES)}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        builder, rings = SAMPLES[name]
        path = builder().write(folder / f"{name}.gds")
        print(f"{path} --top top" + "".join(f" --ring {ring}" for ring in rings))


if __name__ == "__main__":
    main(sys.argv[1:])
