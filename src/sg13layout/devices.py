# ============================================================================
# devices.py   SG13_dev PCell placement with named terminals
# ============================================================================

import sys
from dataclasses import dataclass, field

import klayout.db as db

from .tech import KitError, RuleError, klayout_dir, tech

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAP_CELLS = ("ptap1", "ntap1")

_LIBRARY = None


def pcell_library():
    """The kit's SG13_dev PCell library, loaded once in plain Python."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    python_dir = klayout_dir() / "python"
    api_dir = python_dir / "pycell4klayout-api" / "source" / "python"
    for path in (python_dir / "sg13g2_pycell_lib", api_dir):
        if not path.is_dir():
            raise KitError(f"the kit's PCell code is missing ({path})")
    for path in (str(api_dir), str(python_dir)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    _LIBRARY = db.Library.library_by_name("SG13_dev")
    if _LIBRARY is None:
        raise KitError("the kit's PCell code ran but registered no SG13_dev library")
    return _LIBRARY


def _microns(text):
    text = str(text).strip()
    scale = {"u": 1.0, "n": 1e-3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def kit_limits(kind):
    """Least finger width and length of a device, from its PCell's declaration."""
    if kind not in MOS_MODELS:
        raise RuleError(f"unknown device '{kind}'; known devices are {', '.join(MOS_MODELS)}")
    declaration = pcell_library().layout().pcell_declaration(kind)
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    return _microns(defaults["Wmin"]), _microns(defaults["Lmin"])


# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

@dataclass
class Terminal:
    name: str
    layer: str
    boxes: list


@dataclass
class Mos:
    """One placed transistor: a PCell instance, its gate contact and its terminals."""

    kind: str
    w: float                 # finger width, um
    l: float
    nf: int
    instance: object
    active: db.Box           # in the parent's coordinates, dbu
    stripes: list            # Metal1 source and drain stripes, left to right
    fingers: list            # GatPoly fingers
    gate_bar: db.Box = None  # Metal1 over the gate contacts
    terminals: dict = field(default_factory=dict)

    @property
    def model(self):
        return MOS_MODELS[self.kind]

    @property
    def width_total(self):
        return self.w * self.nf

    def roles(self):
        """Source and drain of each stripe, starting from the left with a source."""
        return ["S" if index % 2 == 0 else "D" for index in range(len(self.stripes))]

    def stripes_of(self, terminal):
        return [box for box, role in zip(self.stripes, self.roles()) if role == terminal]

    def bbox(self):
        box = self.instance.bbox()
        if self.gate_bar is not None:
            box = box + self.gate_bar
        return box


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def check_mos(kind, w, l, nf):
    w_min, l_min = kit_limits(kind)
    kit = tech()
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise RuleError(f"{kind}: finger count {nf!r} must be a whole number of at least 1")
    if w < w_min - 1e-9:
        raise RuleError(f"{kind}: finger width {w} um is under the kit minimum of {w_min} um")
    if l < l_min - 1e-9:
        raise RuleError(f"{kind}: length {l} um is under the kit minimum of {l_min} um")
    kit.check_grid(f"{kind} finger width", w)
    kit.check_grid(f"{kind} length", l)
    # the PCell draws no source or drain contacts on such fingers
    if w < 0.3 and abs(w * 100 - round(w * 100)) > 1e-6:
        raise RuleError(f"{kind}: finger width {w} um under 0.3 um must be a multiple of 10 nm")


def _pcell_variant(layout, kind, params):
    pcell_library()
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        raise KitError(f"the kit's library has no PCell '{kind}'")
    return variant


def _shapes(layout, cell, name):
    layer = layout.layer(*tech().layer(name))
    boxes = []
    for shape in cell.shapes(layer).each():
        if shape.is_box():
            box = shape.box
        elif shape.is_polygon() or shape.is_path():
            box = shape.bbox()
        else:
            continue
        if box not in boxes:
            boxes.append(box)
    return boxes


def place_mos(cell, kind, w, l, nf, x, y):
    """Place a transistor with nf fingers of width w; (x, y) is its active's lower left corner, um."""
    check_mos(kind, w, l, nf)
    kit = tech()
    layout = cell.layout()
    params = {"w": f"{round(w * nf, 4)}u", "l": f"{l}u", "ng": nf}
    variant = _pcell_variant(layout, kind, params)

    trans = db.Trans(kit.dbu_of(x), kit.dbu_of(y))
    instance = cell.insert(db.CellInstArray(variant.cell_index(), trans))
    stripes = sorted({(b.left, b.bottom, b.right, b.top): b for b in _shapes(layout, variant, "Metal1")}.values(),
                     key=lambda b: b.left)
    fingers = sorted(_shapes(layout, variant, "GatPoly"), key=lambda b: b.left)
    actives = _shapes(layout, variant, "Activ")
    if len(stripes) != nf + 1 or len(fingers) != nf or not actives:
        raise KitError(f"{kind} PCell drew {len(stripes)} stripes and {len(fingers)} fingers for {nf} fingers")
    active = actives[0]
    for box in actives[1:]:
        active = active + box

    device = Mos(kind, w, l, nf, instance,
                 active=active.transformed(trans),
                 stripes=[b.transformed(trans) for b in stripes],
                 fingers=[b.transformed(trans) for b in fingers])
    _gate_contact(cell, device)
    device.terminals = {
        "S": Terminal("S", "Metal1", device.stripes_of("S")),
        "D": Terminal("D", "Metal1", device.stripes_of("D")),
        "G": Terminal("G", "Metal1", [device.gate_bar]),
        "B": Terminal("B", "NWell" if kind == "pmos" else "Activ", [device.active]),
    }
    return device


def gate_contact_rows():
    """Offsets above the active of the gate poly strap, its contacts and its Metal1 bar, dbu."""
    kit = tech()
    cont = kit.rule("Cnt_a")
    cont_bottom = max(kit.rule("Cnt_e"), kit.rule("M1_b") + kit.rule("M1_c1"))
    cont_top = cont_bottom + cont
    strap = (kit.rule("Gat_d") + 0.03, cont_top + kit.rule("Cnt_d"))
    bar = (cont_bottom - kit.rule("M1_c1"), cont_top + kit.rule("M1_c1"))
    return {
        "strap": tuple(kit.dbu_of(v) for v in strap),
        "contact": (kit.dbu_of(cont_bottom), kit.dbu_of(cont_top)),
        "bar": tuple(kit.dbu_of(v) for v in bar),
    }


def _gate_contact(cell, device):
    """Poly strap over the fingers' top ends, a row of contacts and a Metal1 bar."""
    kit = tech()
    layout = cell.layout()
    rows = gate_contact_rows()
    top = device.active.top
    cont = kit.dbu_of(kit.rule("Cnt_a"))
    cont_pitch = cont + kit.dbu_of(kit.rule("Cnt_b1"))
    enclosure = kit.dbu_of(kit.rule("Cnt_d"))

    left = device.fingers[0].left
    right = device.fingers[-1].right
    least = cont + 2 * enclosure
    if right - left < least:
        middle = (left + right) // 2
        left, right = middle - least // 2, middle - least // 2 + least
    strap = db.Box(left, top + rows["strap"][0], right, top + rows["strap"][1])
    cell.shapes(layout.layer(*kit.layer("GatPoly"))).insert(strap)

    count = max(1, (right - left - 2 * enclosure + cont_pitch - cont) // cont_pitch)
    span = count * cont_pitch - (cont_pitch - cont)
    start = left + (right - left - span) // 2
    start -= start % 5
    contact_layer = layout.layer(*kit.layer("Cont"))
    for index in range(count):
        x0 = start + index * cont_pitch
        cell.shapes(contact_layer).insert(db.Box(x0, top + rows["contact"][0], x0 + cont, top + rows["contact"][1]))

    bar = db.Box(left, top + rows["bar"][0], right, top + rows["bar"][1])
    area = kit.rule("M1_d") / (kit.dbu ** 2)
    if bar.width() * bar.height() < area:
        grow = int(area / bar.height()) + 1 - bar.width()
        grow = -(-grow // 10) * 10
        bar = db.Box(bar.left - grow // 2, bar.bottom, bar.right + grow // 2, bar.top)
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(bar)
    device.gate_bar = bar


@dataclass
class Tap:
    kind: str
    instance: object
    terminals: dict


# an ntap1 under 1 um draws an nBuLay narrower than NBL.a
TAP_LEAST_WIDTH = {"ptap1": 0.78, "ntap1": 1.0}


def place_tap(cell, kind, x, y, w=None, l=None):
    """Place a ptap1 or ntap1 PCell with its lower left at (x, y), um; its terminal B is its Metal1."""
    if kind not in TAP_CELLS:
        raise RuleError(f"unknown device '{kind}'; taps are {', '.join(TAP_CELLS)}")
    kit = tech()
    w = TAP_LEAST_WIDTH[kind] if w is None else w
    l = TAP_LEAST_WIDTH[kind] if l is None else l
    for what, value in (("width", w), ("length", l)):
        if value < TAP_LEAST_WIDTH[kind] - 1e-9:
            raise RuleError(f"{kind}: {what} {value} um is under {TAP_LEAST_WIDTH[kind]} um")
        kit.check_grid(f"{kind} {what}", value)
    layout = cell.layout()
    variant = _pcell_variant(layout, kind, {"w": f"{w}u", "l": f"{l}u"})
    trans = db.Trans(kit.dbu_of(x), kit.dbu_of(y))
    instance = cell.insert(db.CellInstArray(variant.cell_index(), trans))
    metal = _shapes(layout, variant, "Metal1")
    box = metal[0]
    for other in metal[1:]:
        box = box + other
    return Tap(kind, instance, {"B": Terminal("B", "Metal1", [box.transformed(trans)])})
