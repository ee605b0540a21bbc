# ============================================================================
# devices.py   SG13_dev PCell placement with named terminals
# ============================================================================

import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

from .tech import KitError, RuleError, klayout_dir, si_value, tech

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
    # The kit writes preprocessed modules under fixed names in the temp folder and
    # deletes them, so two builds at once would race. Each load gets its own folder.
    private = tempfile.mkdtemp(prefix="sg13layout-")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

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

def _check_size(kind, width_name, w, w_min, l, l_min):
    """Width and length at least the kit's least values and on the grid."""
    kit = tech()
    if w < w_min - 1e-9:
        raise RuleError(f"{kind}: {width_name} {w} um is under the kit minimum of {w_min} um")
    if l < l_min - 1e-9:
        raise RuleError(f"{kind}: length {l} um is under the kit minimum of {l_min} um")
    kit.check_grid(f"{kind} {width_name}", w)
    kit.check_grid(f"{kind} length", l)


def check_mos(kind, w, l, nf):
    w_min, l_min = kit_limits(kind)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise RuleError(f"{kind}: finger count {nf!r} must be a whole number of at least 1")
    _check_size(kind, "finger width", w, w_min, l, l_min)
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


# ----------------------------------------------------------------------------
# Resistors and MIM capacitors
# ----------------------------------------------------------------------------

# model names as the kit's LVS extracts them
PASSIVE_MODELS = {"rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim"}
RESISTOR_KINDS = ("rppd", "rhigh")

# The cmim PCell spaces its Vmim cuts 0.84 um apart, a value held in its code and not in the rule table.
VMIM_GAP = 0.84
TOPVIA_COUNT = 2         # TopVia1 cuts a side on the top plate's landing


def _declared(kind, name):
    declaration = pcell_library().layout().pcell_declaration(kind)
    if declaration is None:
        raise KitError(f"the kit's library has no PCell '{kind}'")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    if name not in defaults:
        raise KitError(f"PCell {kind} declares no parameter {name}")
    return defaults[name]


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# values

def _sheet(kind):
    """Sheet resistance (ohm), width offset (um) and end resistance (ohm um) of a resistor."""
    if kind not in RESISTOR_KINDS:
        raise RuleError(f"unknown resistor '{kind}'; resistors are {', '.join(RESISTOR_KINDS)}")
    kit = tech()
    return (kit.value(f"{kind}G2_rspec"), kit.value(f"{kind}G2_lwd") * 1e6, kit.value(f"{kind}_rzspec") * 1e6)


def resistance(kind, w, l):
    """Resistance of a straight resistor at the typical corner, 27 C, ohm.

    R = rspec l / (w + 2 lwd) + 2 rzspec / w, as the kit's ngspice subcircuits rppd and rhigh
    simulate it. The subcircuit widens w by lwd and its r3_cmc card widens it again by xw, which
    equals lwd. The PCell's own CbResCalc adds lwd once, so its label reads low for rhigh (8% at
    0.5 um). The sheet, width and end values are the G2 entries of the kit's rule table, which
    equal the typical model values.
    """
    rspec, lwd, rzspec = _sheet(kind)
    return rspec * l / (w + 2 * lwd) + 2 * rzspec / w


def resistor_length(kind, r, w):
    """Body length on the grid nearest to a resistance r at width w, um (the formula above solved for l)."""
    rspec, lwd, rzspec = _sheet(kind)
    exact = (r - 2 * rzspec / w) * (w + 2 * lwd) / rspec
    grid = tech().grid
    length = round(round(exact / grid) * grid, 3)
    check_resistor(kind, w, length)
    return length


def _cap_specs():
    """Area (F/um2) and side (F/um) capacitance of a cmim."""
    kit = tech()
    return kit.value("cmim_caspec") * 1e-12, kit.value("cmim_cpspec") * 1e-6


def capacitance(w, l):
    """Capacitance of a cmim at the typical corner, F.

    C = caspec w l + 2 cpspec (w + l), the model cmim_core of the kit's ngspice capacitor models
    (CJ and CJSW). The PCell's CbCapCalc also widens both sides by lwd (0.01 um), which adds
    under 0.1% at 1 pF.
    """
    caspec, cpspec = _cap_specs()
    return caspec * w * l + 2 * cpspec * (w + l)


def cmim_length(c, w):
    """Length on the grid nearest to a capacitance c at width w, um."""
    caspec, cpspec = _cap_specs()
    exact = (c - 2 * cpspec * w) / (caspec * w + 2 * cpspec)
    grid = tech().grid
    length = round(round(exact / grid) * grid, 3)
    check_cmim(w, length)
    return length


def cmim_side(c):
    """Side on the grid of a square cmim nearest to a capacitance c, um."""
    caspec, cpspec = _cap_specs()
    ratio = cpspec / caspec
    exact = -2 * ratio + (4 * ratio ** 2 + c / caspec) ** 0.5
    grid = tech().grid
    side = round(round(exact / grid) * grid, 3)
    check_cmim(side, side)
    return side


# checks

def check_resistor(kind, w, l):
    if kind not in RESISTOR_KINDS:
        raise RuleError(f"unknown resistor '{kind}'; resistors are {', '.join(RESISTOR_KINDS)}")
    w_min = _microns(_declared(kind, "Wmin"))
    l_min = _microns(_declared(kind, "Lmin"))
    _check_size(kind, "width", w, w_min, l, l_min)


def cmim_least_side():
    """Least cmim side whose PCell top plate is as wide as TM1.a, um.

    The PCell draws TopMetal1 only over its Vmim cuts, one cut across for a side under 2.4 um,
    which leaves a plate narrower than TM1.a and raises no error.
    """
    kit = tech()
    pitch = kit.upper_via["TopVia1"].size + VMIM_GAP
    cuts = -(-kit.upper_metal["TopMetal1"].width // pitch)
    side = cuts * pitch - VMIM_GAP + 2 * kit.mim.via_enclosure
    return round(max(side, _microns(_declared("cmim", "Wmin"))), 3)


def check_cmim(w, l):
    kit = tech()
    least = cmim_least_side()
    for what, value in (("width", w), ("length", l)):
        if value < least - 1e-9:
            raise RuleError(f"cmim: {what} {value} um is under {least} um, "
                            f"where the PCell's TopMetal1 would break TM1.a")
        kit.check_grid(f"cmim {what}", value)
    if w * l > kit.mim.max_area + 1e-9:
        raise RuleError(f"cmim: area {w * l:.1f} um2 is over the MIM.g maximum of {kit.mim.max_area} um2")
    c_max = si_value(_declared("cmim", "Cmax"))
    if capacitance(w, l) > c_max:
        raise RuleError(f"cmim: {capacitance(w, l) * 1e12:.3f} pF is over the kit maximum of {c_max * 1e12:g} pF")


# placement

@dataclass
class Passive:
    """One placed resistor or MIM capacitor with its terminals."""

    kind: str
    w: float                 # um
    l: float
    instance: object
    body: db.Box             # PolyRes or MIM, in the parent's coordinates, dbu
    terminals: dict = field(default_factory=dict)
    plates: dict = field(default_factory=dict)   # cmim: PLUS on TopMetal1, MINUS on Metal5

    @property
    def model(self):
        return PASSIVE_MODELS[self.kind]

    @property
    def pins(self):
        return ("PLUS", "MINUS", "B") if self.kind in RESISTOR_KINDS else ("PLUS", "MINUS")

    @property
    def value(self):
        """Resistance in ohm or capacitance in F."""
        if self.kind in RESISTOR_KINDS:
            return resistance(self.kind, self.w, self.l)
        return capacitance(self.w, self.l)

    def spice(self, name, nets):
        """Instance line; nets maps PLUS, MINUS and for a resistor B (the substrate) to net names."""
        missing = [pin for pin in self.pins if not nets.get(pin)]
        if missing:
            raise RuleError(f"{name}: no net for {', '.join(missing)}")
        nodes = " ".join(nets[pin] for pin in self.pins)
        return f"X{name} {nodes} {self.model} w={_um(self.w)} l={_um(self.l)}"

    def bbox(self):
        box = self.instance.bbox()
        for terminal in self.terminals.values():
            for shape in terminal.boxes:
                box = box + shape
        return box


def place_resistor(cell, kind, w, l, x, y):
    """Place a straight rppd or rhigh; (x, y) is the body's lower left corner, um.

    PLUS is the Metal1 over the lower end contact and MINUS the one over the upper end.
    """
    check_resistor(kind, w, l)
    kit = tech()
    layout = cell.layout()
    variant = _pcell_variant(layout, kind, {"w": _um(w), "l": _um(l), "b": 0})
    trans = db.Trans(kit.dbu_of(x), kit.dbu_of(y))
    instance = cell.insert(db.CellInstArray(variant.cell_index(), trans))

    ends = sorted(_shapes(layout, variant, "Metal1"), key=lambda box: box.bottom)
    bodies = _shapes(layout, variant, "PolyRes")
    if len(ends) != 2 or len(bodies) != 1:
        raise KitError(f"{kind} PCell drew {len(ends)} Metal1 ends and {len(bodies)} bodies for a straight resistor")
    return Passive(kind, w, l, instance, body=bodies[0].transformed(trans), terminals={
        "PLUS": Terminal("PLUS", "Metal1", [ends[0].transformed(trans)]),
        "MINUS": Terminal("MINUS", "Metal1", [ends[1].transformed(trans)]),
    })


def _cut_array(layer, rules, box, enclosure, count=None):
    """Cuts centred in box, enclosure (um) from its sides; the most that fit unless count is given."""
    kit = tech()
    size = kit.dbu_of(rules.size)
    pitch = size + kit.dbu_of(rules.space)
    room = min(box.width(), box.height()) - 2 * kit.dbu_of(enclosure)
    fits = (room + pitch - size) // pitch
    count = fits if count is None else count
    if count < 1 or count > fits:
        raise RuleError(f"{layer}: {count} cuts a side do not fit in {box}")
    span = count * pitch - (pitch - size)
    grid = kit.dbu_of(kit.grid)
    left = box.left + (box.width() - span) // 2 // grid * grid
    bottom = box.bottom + (box.height() - span) // 2 // grid * grid
    return [db.Box(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for i in range(count) for j in range(count)]


def place_cmim(cell, w, l, x, y):
    """Place a cmim with both plates brought down to Metal4 pads; (x, y) is the MIM's lower left corner, um.

    The bottom plate (MINUS) is reached through a Metal5 tab and Via4 on the left, the top plate
    (PLUS) through a TopMetal1 tab, TopVia1, a Metal5 island and Via4 on the right.
    """
    check_cmim(w, l)
    kit = tech()
    layout = cell.layout()
    variant = _pcell_variant(layout, "cmim", {"w": _um(w), "l": _um(l)})
    trans = db.Trans(kit.dbu_of(x), kit.dbu_of(y))

    mims = _shapes(layout, variant, "MIM")
    bottoms = _shapes(layout, variant, "Metal5")
    tops = _shapes(layout, variant, "TopMetal1")
    if len(mims) != 1 or len(bottoms) != 1 or len(tops) != 1:
        raise KitError(f"cmim PCell drew {len(mims)} MIM, {len(bottoms)} Metal5 and {len(tops)} TopMetal1 shapes")
    mim, bottom, top = (shapes[0].transformed(trans) for shapes in (mims, bottoms, tops))
    if min(top.width(), top.height()) < kit.dbu_of(kit.upper_metal["TopMetal1"].width):
        raise KitError(f"cmim PCell drew a top plate {top} narrower than TM1.a")
    instance = cell.insert(db.CellInstArray(variant.cell_index(), trans))

    # landing sizes
    topvia = kit.upper_via["TopVia1"]
    cut = kit.dbu_of(topvia.size)
    span = TOPVIA_COUNT * cut + (TOPVIA_COUNT - 1) * kit.dbu_of(topvia.space)
    island = span + 2 * kit.dbu_of(topvia.lower)
    landing = span + 2 * kit.dbu_of(topvia.upper)
    gap = kit.dbu_of(kit.upper_metal["Metal5"].wide_space)
    grid = kit.dbu_of(kit.grid)
    centre = (mim.bottom + mim.top) // 2 // grid * grid
    low = centre - island // 2 // grid * grid

    # Both Via4 arrays stand a Metal5 space plus the plate's margin away from the MIM, beyond
    # the 0.81 um that Magic's SG13G2 rules (MIM.i) keep between Via4 and a MIM.
    right_pad = db.Box(bottom.right + gap, low, bottom.right + gap + island, low + island)
    left_pad = db.Box(bottom.left - gap - island, low, bottom.left - gap, low + island)

    shapes = []
    shapes.append(("Metal5", db.Box(left_pad.left, low, bottom.left, low + island)))
    via4 = kit.upper_via["Via4"]
    for pad in (left_pad, right_pad):
        shapes.append(("Metal4", pad))
        shapes += [("Via4", box) for box in _cut_array("Via4", via4, pad, max(via4.lower_end, via4.upper_end))]
    shapes.append(("Metal5", right_pad))
    shapes += [("TopVia1", box) for box in _cut_array("TopVia1", topvia, right_pad, topvia.lower, TOPVIA_COUNT)]

    # TopMetal1 tab from inside the plate over the island, one TM1.a square into the plate
    lift = (landing - island) // 2
    tab = db.Box(top.right - kit.dbu_of(kit.upper_metal["TopMetal1"].width), low - lift,
                 right_pad.right + lift, low + island + lift)
    shapes.append(("TopMetal1", tab))

    for layer, box in shapes:
        cell.shapes(layout.layer(*kit.layer(layer))).insert(box)

    return Passive("cmim", w, l, instance, body=mim, terminals={
        "PLUS": Terminal("PLUS", "Metal4", [right_pad]),
        "MINUS": Terminal("MINUS", "Metal4", [left_pad]),
    }, plates={"PLUS": ("TopMetal1", top), "MINUS": ("Metal5", bottom)})
