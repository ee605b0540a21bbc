# ============================================================================
# test_passives.py   resistor and MIM placement, values and refusals
# ============================================================================

import re

import klayout.db as db
import pytest

from sg13layout import devices
from sg13layout.tech import KitError, RuleError, ViaRules, kit_root, si_value, tech

GRID_DBU = 5

# kind, width, length, origin of the placed resistors
RESISTORS = {
    "rppd": (1.0, 7.51, 2.0, 3.0),
    "rhigh": (0.5, 15.34, 6.0, 3.0),
}
CMIM_SIDE = 25.765


def dbu(microns):
    return round(microns * 1000)


def merged(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech().layer(layer)))).merged()


def inside(box, outer, margin):
    return (box.left >= outer.left + margin and box.bottom >= outer.bottom + margin
            and box.right <= outer.right - margin and box.top <= outer.top - margin)


def boxes(cell, layer):
    layout = cell.layout()
    return [shape.bbox() for shape in cell.shapes(layout.layer(*tech().layer(layer))).each()]


# ----------------------------------------------------------------------------
# Placed devices
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def placed():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    found = {kind: devices.place_resistor(top, kind, w, l, x, y) for kind, (w, l, x, y) in RESISTORS.items()}
    found["cmim"] = devices.place_cmim(top, CMIM_SIDE, CMIM_SIDE, 20.0, 0.0)
    return layout, top, found


@pytest.mark.parametrize("kind", RESISTORS)
def test_resistor_terminals(placed, kind):
    _, _, found = placed
    device = found[kind]
    w, l, x, y = RESISTORS[kind]
    plus = device.terminals["PLUS"]
    minus = device.terminals["MINUS"]

    assert device.body == db.Box(dbu(x), dbu(y), dbu(x + w), dbu(y + l))
    assert set(device.terminals) == {"PLUS", "MINUS"}
    assert plus.layer == minus.layer == "Metal1"
    assert plus.boxes[0].top < device.body.bottom
    assert minus.boxes[0].bottom > device.body.top
    assert plus.boxes[0].left >= device.body.left - dbu(0.2) and plus.boxes[0].right <= device.body.right + dbu(0.2)


@pytest.mark.parametrize("kind, line", [
    ("rppd", "XR1 A B VSS rppd w=1u l=7.51u"),
    ("rhigh", "XR1 A B VSS rhigh w=0.5u l=15.34u"),
])
def test_resistor_parameters(placed, kind, line):
    _, _, found = placed
    device = found[kind]

    assert device.model == kind
    assert device.pins == ("PLUS", "MINUS", "B")
    assert device.spice("R1", {"PLUS": "A", "MINUS": "B", "B": "VSS"}) == line


def test_cmim_terminals_and_parameters(placed):
    _, _, found = placed
    cap = found["cmim"]
    plus = cap.terminals["PLUS"].boxes[0]
    minus = cap.terminals["MINUS"].boxes[0]

    assert cap.body == db.Box(dbu(20.0), 0, dbu(20.0 + CMIM_SIDE), dbu(CMIM_SIDE))
    assert cap.terminals["PLUS"].layer == cap.terminals["MINUS"].layer == "Metal4"
    assert plus.left > cap.body.right and minus.right < cap.body.left
    assert cap.plates["PLUS"][0] == "TopMetal1" and cap.plates["MINUS"][0] == "Metal5"
    assert cap.model == "cap_cmim"
    assert cap.spice("C1", {"PLUS": "T", "MINUS": "B"}) == "XC1 T B cap_cmim w=25.765u l=25.765u"
    assert cap.bbox().contains(plus.p1) and cap.bbox().contains(minus.p1)


def test_cmim_stack_connects_each_plate_alone(placed):
    _, top, found = placed
    cap = found["cmim"]
    plus = cap.terminals["PLUS"].boxes[0]
    minus = cap.terminals["MINUS"].boxes[0]
    bottom_plate = cap.plates["MINUS"][1]
    metal5 = merged(top, "Metal5")
    topmetal = merged(top, "TopMetal1")

    # Metal5: the plate with the left pad, and the right island on its own
    assert metal5.count() == 2
    plate_piece = metal5.interacting(db.Region(bottom_plate))
    assert plate_piece.count() == 1 and plate_piece.interacting(db.Region(minus)).count() == 1
    assert plate_piece.interacting(db.Region(plus)).is_empty()
    assert metal5.space_check(dbu(tech().upper_metal["Metal5"].wide_space)).is_empty()

    # TopMetal1: one piece over the top plate and the right island
    assert topmetal.count() == 1
    assert topmetal.interacting(db.Region(plus)).count() == 1
    assert topmetal.width_check(dbu(tech().upper_metal["TopMetal1"].width)).is_empty()


def test_cmim_cuts_enclosed(placed):
    _, top, found = placed
    cap = found["cmim"]
    kit = tech()
    pads = [cap.terminals[name].boxes[0] for name in ("PLUS", "MINUS")]
    via4 = boxes(top, "Via4")
    topvia = boxes(top, "TopVia1")
    cover = merged(top, "TopMetal1")
    enclosure = dbu(kit.upper_via["TopVia1"].upper)

    assert len(via4) == 18 and len(topvia) == 4
    assert all(b.width() == dbu(kit.upper_via["Via4"].size) for b in via4)
    assert all(b.width() == b.height() == dbu(kit.upper_via["TopVia1"].size) for b in topvia)
    assert all(any(inside(b, pad, dbu(0.05)) for pad in pads) for b in via4)
    assert all(inside(b, pads[0], dbu(0.1)) for b in topvia)
    assert all((db.Region(b.enlarged(enclosure, enclosure)) - cover).is_empty() for b in topvia)
    assert min(max(b.left - cap.body.right, cap.body.left - b.right) for b in via4) >= dbu(0.81)


def test_every_shape_on_grid(placed):
    _, top, _ = placed
    layout = top.layout()
    off_grid = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                points = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
                off_grid += [(layout.get_info(index), p) for p in points if p.x % GRID_DBU or p.y % GRID_DBU]
            shapes.next()

    assert off_grid == []


def test_spice_without_a_net_refused(placed):
    _, _, found = placed

    with pytest.raises(RuleError, match="no net for B"):
        found["rppd"].spice("R1", {"PLUS": "A", "MINUS": "B"})
    with pytest.raises(RuleError, match="no net for MINUS"):
        found["cmim"].spice("C1", {"PLUS": "T", "MINUS": ""})


# ----------------------------------------------------------------------------
# Values against the kit's sheet values
# ----------------------------------------------------------------------------

# rppd: 260 ohm/sq, w + 2 x 0.006 um, 35 ohm um at each end
# rhigh: 1360 ohm/sq, w - 2 x 0.04 um, 80 ohm um at each end
# cmim: 1.5 fF/um2 and 0.04 fF/um
HAND = {
    "rppd 2k": (lambda: devices.resistance("rppd", 1.0, 7.51), 260 * 7.51 / 1.012 + 2 * 35 / 1.0),
    "rhigh 50k": (lambda: devices.resistance("rhigh", 0.5, 15.34), 1360 * 15.34 / 0.42 + 2 * 80 / 0.5),
    "cmim 1p": (lambda: devices.capacitance(CMIM_SIDE, CMIM_SIDE),
                (1.5 * CMIM_SIDE ** 2 + 0.04 * 4 * CMIM_SIDE) * 1e-15),
}


@pytest.mark.parametrize("name", HAND)
def test_value_matches_hand_calculation(name):
    computed, hand = HAND[name]

    assert computed() == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("name, target", [("rppd 2k", 2000), ("rhigh 50k", 50e3), ("cmim 1p", 1e-12)])
def test_value_near_target(name, target):
    computed, _ = HAND[name]

    assert computed() == pytest.approx(target, rel=2e-3)


def test_inverse_lengths():
    assert devices.resistor_length("rppd", 2000, 1.0) == 7.51
    assert devices.resistor_length("rhigh", 50e3, 0.5) == 15.34
    assert devices.cmim_side(1e-12) == CMIM_SIDE
    # (1000 - 2 x 0.04 x 20) / (1.5 x 20 + 2 x 0.04) = 33.191 um
    assert devices.cmim_length(1e-12, 20.0) == pytest.approx(33.19)
    assert devices.capacitance(20.0, devices.cmim_length(1e-12, 20.0)) == pytest.approx(1e-12, rel=1e-3)


def test_inverse_under_the_least_length_refused():
    with pytest.raises(RuleError, match="under the kit minimum"):
        devices.resistor_length("rppd", 100, 1.0)
    with pytest.raises(RuleError, match="under 2.4 um"):
        devices.cmim_side(5e-15)


def read_lib_section(path, section):
    text = path.read_text()
    found = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    assert found, f"section {section} is missing from {path.name}"
    return found.group(1)


def param(text, name):
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    assert found, f"{name} is not set"
    return float(found.group(1))


def subckt(text, name):
    found = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    assert found, f"subcircuit {name} is missing"
    return found.group(1)


def test_rule_table_equals_typical_models():
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    kit = tech()
    resistors = (models / "resistors_mod.lib").read_text()
    typical = read_lib_section(models / "cornerRES.lib", "res_typ")

    for kind in devices.RESISTOR_KINDS:
        body = subckt(resistors, kind)
        offset = re.search(r"\+weff=w([-+][0-9.e-]+)", body)
        card = re.search(r"\+xw=([-0-9.]+)", body)
        assert offset and card, f"{kind}: width offsets not found"
        assert param(typical, f"rsh_{kind}") == pytest.approx(kit.value(f"{kind}G2_rspec"))
        assert float(offset.group(1)) == pytest.approx(kit.value(f"{kind}G2_lwd"))
        assert float(card.group(1)) * 1e-6 == pytest.approx(kit.value(f"{kind}G2_lwd"))
        assert param(body, "rzspec") == pytest.approx(kit.value(f"{kind}_rzspec"))

    capacitors = (models / "capacitors_mod.lib").read_text()
    # the model reads w and l in um as metres, so CJ is F/um2 and CJSW F/um
    cap_typical = read_lib_section(models / "cornerCAP.lib", "cap_typ")
    assert param(cap_typical, "cap_carea") == pytest.approx(kit.value("cmim_caspec") * 1e-12)
    assert param(subckt(capacitors, "cap_cmim") + capacitors, "CJSW") == pytest.approx(kit.value("cmim_cpspec") * 1e-6)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_least_sizes_themselves_pass(cell):
    devices.place_resistor(cell, "rppd", 0.5, 0.5, 0, 0)
    devices.place_resistor(cell, "rhigh", 0.5, 0.96, 5, 0)
    devices.place_cmim(cell, 2.4, 2.4, 10, 0)

    assert devices.cmim_least_side() == 2.4


BAD_RESISTORS = [
    pytest.param("rppd", 0.495, 1.0, r"width 0.495 um is under the kit minimum of 0.5", id="rppd-narrow"),
    pytest.param("rppd", 1.0, 0.495, r"length 0.495 um is under the kit minimum of 0.5", id="rppd-short"),
    pytest.param("rhigh", 0.495, 2.0, r"width 0.495 um is under the kit minimum of 0.5", id="rhigh-narrow"),
    pytest.param("rhigh", 1.0, 0.955, r"length 0.955 um is under the kit minimum of 0.96", id="rhigh-short"),
    pytest.param("rppd", 1.003, 7.5, r"rppd width = 1.003 um is off the", id="off-grid-width"),
    pytest.param("rhigh", 1.0, 7.502, r"rhigh length = 7.502 um is off the", id="off-grid-length"),
    pytest.param("rsil", 1.0, 7.5, r"unknown resistor 'rsil'", id="unknown"),
    pytest.param("cmim", 1.0, 7.5, r"unknown resistor 'cmim'", id="cmim-as-resistor"),
]


@pytest.mark.parametrize("kind, w, l, message", BAD_RESISTORS)
def test_bad_resistor_refused(cell, kind, w, l, message):
    with pytest.raises(RuleError, match=message):
        devices.place_resistor(cell, kind, w, l, 0, 0)
    assert cell.is_empty() and cell.child_instances() == 0


BAD_CMIM = [
    pytest.param(2.395, 10.0, r"width 2.395 um is under 2.4 um", id="narrow"),
    pytest.param(10.0, 2.395, r"length 2.395 um is under 2.4 um", id="short"),
    pytest.param(1.14, 1.14, r"under 2.4 um", id="pcell-minimum"),
    pytest.param(10.002, 10.0, r"cmim width = 10.002 um is off the", id="off-grid-width"),
    pytest.param(10.0, 10.003, r"cmim length = 10.003 um is off the", id="off-grid-length"),
    pytest.param(75.0, 75.005, r"over the MIM.g maximum", id="over-area"),
    pytest.param(75.005, 75.0, r"over the MIM.g maximum", id="over-area-swapped"),
    pytest.param(73.0, 73.0, r"over the kit maximum of 8 pF", id="over-8p"),
]


@pytest.mark.parametrize("w, l, message", BAD_CMIM)
def test_bad_cmim_refused(cell, w, l, message):
    with pytest.raises(RuleError, match=message):
        devices.place_cmim(cell, w, l, 0, 0)
    assert cell.is_empty() and cell.child_instances() == 0


@pytest.mark.parametrize("w, l", [(73.0, 72.95), (72.95, 73.0)])
def test_largest_cmim_passes(w, l):
    devices.check_cmim(w, l)

    assert devices.capacitance(w, l) == pytest.approx(8e-12, rel=1e-3)


@pytest.mark.parametrize("lower, upper", [(0.05, 0.1), (0.1, 0.05)], ids=["upper-larger", "lower-larger"])
def test_cut_array_keeps_the_larger_enclosure(lower, upper):
    rules = ViaRules(0.19, 0.22, lower, lower, upper, upper)
    pad = db.Box(0, 0, 1200, 1200)

    cuts = devices._cut_array("Via4", rules, pad, max(rules.lower_end, rules.upper_end))

    assert len(cuts) == 4
    assert all(pad.enlarged(-100, -100).contains(b.p1) and pad.enlarged(-100, -100).contains(b.p2) for b in cuts)


def test_cut_array_too_many_refused():
    with pytest.raises(RuleError, match="3 cuts a side do not fit"):
        devices._cut_array("TopVia1", tech().upper_via["TopVia1"], db.Box(0, 0, 1460, 1460), 0.1, 3)


# ----------------------------------------------------------------------------
# Rules of the upper stack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["Via4", "TopVia1"])
def test_upper_via_rules_read(name):
    rules = tech().upper_via[name]

    for value in (rules.size, rules.space, rules.lower, rules.upper):
        assert value > 0 and tech().on_grid(value)


def test_upper_rules_values():
    kit = tech()

    assert kit.upper_via["TopVia1"].size == 0.42
    assert kit.upper_via["TopVia1"].upper == 0.42
    assert kit.upper_metal["TopMetal1"].width == 1.64
    assert kit.upper_metal["Metal5"].width > 0
    assert kit.mim.metal5_enclosure == 0.6 and kit.mim.via_enclosure == 0.36
    assert kit.layer("Metal5") == (67, 0) and kit.layer("TopMetal1") == (126, 0)
    assert kit.layer("Via4") == (66, 0) and kit.layer("TopVia1") == (125, 0)


def test_existing_tables_unchanged():
    kit = tech()

    assert set(kit.metal) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}
    assert set(kit.via) == {"Via1", "Via2", "Via3", "Via4"}


@pytest.mark.parametrize("text, value", [("0.02u", 2e-8), ("1.5m", 1.5e-3), ("35e-6", 35e-6), ("40p", 4e-11),
                                         ("1360.0", 1360.0)])
def test_si_value(text, value):
    assert si_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.5x", "abc"])
def test_garbled_value_refused(text):
    with pytest.raises(KitError, match="is not a number"):
        si_value(text)


def test_missing_parameter_refused():
    with pytest.raises(KitError, match="parameter nokit_rspec is not in"):
        tech().value("nokit_rspec")
