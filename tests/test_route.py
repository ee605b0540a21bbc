# ============================================================================
# test_route.py   router spacing and refusal tests
# ============================================================================

import klayout.db as db
import pytest

from sg13layout.route import RouteError, Router
from sg13layout.tech import tech

WIDTH  = 260                                 # Metal2 wire width, dbu
BLOCK  = db.Box(-1000, -130, 1000, 130)
FAR    = db.Box(-1000, 3000, 1000, 3260)
ORDERS = ["near-first", "near-last"]


def dbu(microns):
    return round(microns * 1000)


def space2():
    return dbu(tech().metal["Metal2"].space)


def shape_count(cell):
    layout = cell.layout()
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def add_in_order(router, order, layer, near, net="B"):
    boxes = [near, FAR] if order == "near-first" else [FAR, near]
    for box in boxes:
        router.draw(net, layer, box)


def wire_beside(router, side, gap, net="A"):
    # a wire of WIDTH beside BLOCK at the given gap
    if side in ("above", "below"):
        y = 130 + gap + WIDTH // 2
        y = y if side == "above" else -y
        return router.wire(net, "Metal2", (-1000, y), (1000, y), width=WIDTH)
    x = 1000 + gap + WIDTH // 2
    x = x if side == "right" else -x
    return router.wire(net, "Metal2", (x, -1000), (x, 1000), width=WIDTH)


@pytest.fixture
def router(cell):
    return Router(cell)


# ----------------------------------------------------------------------------
# Shorts and spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_short_names_net(router, order):
    add_in_order(router, order, "Metal2", BLOCK)

    with pytest.raises(RouteError, match=r"^net A: .*would short net B"):
        router.wire("A", "Metal2", (0, -1000), (0, 1000), width=WIDTH)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
def test_space_just_under_limit(router, side, order):
    add_in_order(router, order, "Metal2", BLOCK)

    with pytest.raises(RouteError, match=r"net A: .*within 0.205 um of net B"):
        wire_beside(router, side, space2() - 5)


@pytest.mark.parametrize("step", [0, 5])
@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
def test_space_at_or_over_limit(router, side, step):
    router.draw("B", "Metal2", BLOCK)

    wire_beside(router, side, space2() + step)
    assert len(router.shapes["Metal2"]) == 2


def test_wide_neighbour_space(router):
    # BLOCK grown to 0.52 um is wider than Mn_e_w = 0.39 um, so Mn_e = 0.24 um applies
    router.draw("B", "Metal2", BLOCK.enlarged(0, 130))

    with pytest.raises(RouteError, match=r"within 0.235 um of net B \(space 0.240 um\)"):
        router.wire("A", "Metal2", (-1000, 625), (1000, 625), width=WIDTH)
    router.wire("A", "Metal2", (-1000, 630), (1000, 630), width=WIDTH)


def test_wide_space_of_merged_line(router):
    router.draw("B", "Metal2", db.Box(-1000, -390, 1000, -130))
    router.draw("B", "Metal2", BLOCK)

    with pytest.raises(RouteError, match=r"net A: .*net B"):
        wire_beside(router, "above", space2() + 5)


# ----------------------------------------------------------------------------
# Layers, widths and grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["Metal9", "Poly2", "GatPoly"])
def test_unknown_layer(router, layer):
    with pytest.raises(RouteError, match=layer):
        router.wire("A", layer, (0, 0), (1000, 0))
    with pytest.raises(RouteError, match=layer):
        router.draw("A", layer, db.Box(0, 0, 1000, 260))


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_narrow_wire(router, layer):
    least = dbu(tech().metal[layer].width)

    with pytest.raises(RouteError, match=r"net A: .*narrower than"):
        router.wire("A", layer, (0, 0), (2000, 0), width=least - 10)
    router.wire("A", layer, (0, 2000), (2000, 2000), width=least)


def test_off_grid(router):
    with pytest.raises(RouteError, match=r"net A: .*off the 0.005 um grid"):
        router.wire("A", "Metal2", (0, 0), (1003, 0))
    with pytest.raises(RouteError, match=r"net A: .*off the 0.005 um grid"):
        router.draw("A", "Metal2", db.Box(0, 0, 1000, 262))
    with pytest.raises(RouteError, match=r"net B: .*off the 0.005 um grid"):
        router.add("Metal2", db.Box(1, 0, 1000, 260), "B")


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lower, upper", [("Metal1", "Metal3"), ("Metal2", "Metal1"), ("Metal2", "Metal2")])
def test_single_via_needs_adjacent_upward_layers(router, lower, upper):
    with pytest.raises(RouteError, match=f"no via joins {lower} and {upper}"):
        router.via_shapes(lower, upper, 0, 0)


@pytest.mark.parametrize("lower, upper", [("Metal3", "Metal1"), ("Metal2", "Metal2")])
def test_via_stack_runs_upwards(router, lower, upper):
    with pytest.raises(RouteError, match=r"net A: a via runs upwards"):
        router.via("A", 0, 0, lower, upper)


def test_via_stack_draws_every_cut(router):
    shapes = router.via("A", 0, 0, "Metal1", "Metal3")

    assert [layer for layer, _ in shapes].count("Via1") == 1
    assert [layer for layer, _ in shapes].count("Via2") == 1
    assert all(box.center() == db.Point(0, 0) for _, box in shapes)


def test_cuts_of_one_trunk_at_space(router):
    # Via1 cuts of 0.19 um at a 0.41 um pitch leave exactly V1_b = 0.22 um
    router.trunk("A", "Metal2", 0, -1000, 1000, taps=[0, 410])
    assert len(router.shapes["Via1"]) == 2


def test_cuts_of_one_trunk_too_close(router):
    with pytest.raises(RouteError, match=r"net A: "):
        router.trunk("A", "Metal2", 0, -1000, 1000, taps=[0, 300])


# ----------------------------------------------------------------------------
# Refused routes draw nothing
# ----------------------------------------------------------------------------

REFUSED = [
    pytest.param("Metal2", db.Box(1000, -560, 1260, -300),
                 lambda r: r.wire("A", "Metal2", (0, 0), (3000, 3000), width=WIDTH), id="wire-first-leg"),
    pytest.param("Metal2", db.Box(3300, 2000, 3560, 2500),
                 lambda r: r.wire("A", "Metal2", (0, 0), (3000, 3000), width=WIDTH), id="wire-second-leg"),
    pytest.param("Metal1", db.Box(300, -500, 460, 500),
                 lambda r: r.via("A", 0, 0, "Metal1", "Metal3"), id="via-bottom"),
    pytest.param("Metal3", db.Box(300, -500, 560, 500),
                 lambda r: r.via("A", 0, 0, "Metal1", "Metal3"), id="via-top"),
]


@pytest.mark.parametrize("layer, blocker, route", REFUSED)
def test_refused_route_draws_nothing(router, cell, layer, blocker, route):
    router.draw("B", layer, blocker)
    before = shape_count(cell)

    with pytest.raises(RouteError, match=r"net A: .*net B"):
        route(router)
    assert shape_count(cell) == before
    assert {net for entries in router.shapes.values() for _, net in entries} == {"B"}


# ----------------------------------------------------------------------------
# Area and notch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length, legal", [(715, False), (720, True)])
def test_lone_piece_area(router, length, legal):
    # Mn_d is 0.144 um2, so a 0.2 um wide piece needs 0.72 um
    router.draw("A", "Metal2", db.Box(0, 0, 200, length))

    if legal:
        router.check_areas()
    else:
        with pytest.raises(RouteError, match=r"net A: a Metal2 piece .* under the least area of 0.144"):
            router.check_areas()


@pytest.mark.parametrize("order", ORDERS)
def test_small_piece_among_large(router, order):
    add_in_order(router, order, "Metal2", db.Box(0, 0, 260, 260), net="A")

    with pytest.raises(RouteError, match=r"net A: a Metal2 piece at \(0,0;260,260\)"):
        router.check_areas()


def test_touching_pieces_merge_for_area(router):
    router.draw("A", "Metal2", db.Box(0, 0, 200, 400))
    router.draw("A", "Metal2", db.Box(200, 0, 400, 400))
    router.check_areas()


@pytest.mark.parametrize("gap", [5, 205])
@pytest.mark.parametrize("order", ORDERS)
def test_same_net_notch(router, gap, order):
    add_in_order(router, order, "Metal2", BLOCK, net="A")

    with pytest.raises(RouteError, match=r"net A: .*notch"):
        wire_beside(router, "above", gap)


@pytest.mark.parametrize("gap", [0, 210])
def test_same_net_touching_or_spaced(router, gap):
    router.draw("A", "Metal2", BLOCK)
    wire_beside(router, "above", gap)
    assert len(router.shapes["Metal2"]) == 2


# ----------------------------------------------------------------------------
# Refusals name their net
# ----------------------------------------------------------------------------

NAMED = [
    pytest.param(lambda r: r.draw("A", "Metal9", db.Box(0, 0, 1000, 260)), id="draw-unknown-layer"),
    pytest.param(lambda r: r.wire("A", "Metal2", (0, 0), (1000, 0), width=190), id="narrow"),
    pytest.param(lambda r: r.via("A", 0, 0, "Metal2", "Metal1"), id="via-downward"),
    pytest.param(lambda r: r.wire("A", "Metal9", (0, 0), (1000, 0)), id="wire-unknown-layer"),
    pytest.param(lambda r: r.via("A", 0, 0, "Metal1", "Metal9"), id="via-unknown-layer"),
]


@pytest.mark.parametrize("route", NAMED)
def test_refusal_names_net(router, route):
    with pytest.raises(RouteError, match=r"net A\b"):
        route(router)


# ----------------------------------------------------------------------------
# Wide nets and cut arrays
# ----------------------------------------------------------------------------

def cuts(router, layer, net="A"):
    return [box for box, owner in router.shapes.get(layer, []) if owner == net]


def test_wide_net_width_by_layer(cell):
    router = Router(cell, wide={"A": 1.0})

    assert router.width_of("Metal2", "A") == 1000
    assert router.width_of("Metal4", "A") == 1000
    assert router.width_of("Metal1", "A") == router.width["Metal1"]
    assert router.width_of("Metal2", "B") == router.width["Metal2"]


def test_wide_net_not_narrower_than_the_layer(cell):
    router = Router(cell, width={"Metal3": 0.5}, wide={"A": 0.3})

    assert router.width_of("Metal3", "A") == 500
    assert router.width_of("Metal2", "A") == 300


@pytest.mark.parametrize("microns", [1.005, 0.333])
def test_wide_net_off_grid_is_refused(cell, microns):
    with pytest.raises(Exception, match=r"width of net A"):
        Router(cell, wide={"A": microns})


def test_space_between_wide_and_narrow(router):
    narrow, space, wide_space = 260, space2(), dbu(tech().metal["Metal2"].wide_space)

    assert router.space_between("Metal2", narrow, narrow) == space
    assert router.space_between("Metal2", narrow, 1000) == wide_space
    assert router.space_between("Metal2", 1000, narrow) == wide_space


def test_cut_array_fills_a_square(router):
    box = db.Box(0, 0, 1000, 1000)
    router.draw_all("A", router.cut_array("Metal3", "Metal4", box))

    placed = cuts(router, "Via3")
    rules = tech().via["Via3"]
    margin = dbu(max(rules.lower_end, rules.upper_end))
    assert len(placed) == 4
    assert all(box.enlarged(-margin, -margin).contains(c.p1) and box.enlarged(-margin, -margin).contains(c.p2)
               for c in placed)
    gaps = {max(b.left - a.right, b.bottom - a.top) for a in placed for b in placed if a != b}
    assert min(gap for gap in gaps if gap > 0) >= dbu(tech().rule("Vn_b1"))


def test_cut_array_on_a_long_overlap(router):
    # 1 um by 3 um: two cuts across, six along
    router.draw_all("A", router.cut_array("Metal2", "Metal3", db.Box(0, 0, 1000, 3000)))

    xs = {c.left for c in cuts(router, "Via2")}
    ys = {c.bottom for c in cuts(router, "Via2")}
    assert (len(xs), len(ys)) == (2, 6)


@pytest.mark.parametrize("box, along", [
    (db.Box(0, 0, 260, 1000), "y"),
    (db.Box(0, 0, 1000, 260), "x"),
])
def test_cut_array_too_narrow_takes_one_via_along_the_overlap(router, box, along):
    router.draw_all("A", router.cut_array("Metal3", "Metal4", box))

    assert len(cuts(router, "Via3")) == 1
    pad = max((b for b in cuts(router, "Metal3")), key=lambda b: b.area())
    assert (pad.height() > pad.width()) == (along == "y")


def test_cut_array_refuses_layers_without_a_via(router):
    with pytest.raises(RouteError, match=r"no via joins Metal2 and Metal4"):
        router.cut_array("Metal2", "Metal4", db.Box(0, 0, 1000, 1000))


def test_wide_trunk_over_a_wide_column(cell):
    router = Router(cell, wide={"A": 1.0})
    router.draw("A", "Metal3", db.Box(-500, -3000, 500, 3000))

    trunk = router.trunk("A", "Metal4", 0, -3000, 3000, taps=[(0, "y", 1000)], tap_layer="Metal3")

    assert trunk.height() == 1000
    assert len(cuts(router, "Via3")) == 4


def test_wide_strap_over_a_wide_trunk(cell):
    router = Router(cell, wide={"A": 1.0})
    router.draw("A", "Metal2", db.Box(-3000, -500, 3000, 500))

    strap = router.strap("A", "Metal3", 0, -3000, 3000, taps=[(0, 1000)])

    assert strap.width() == 1000
    assert len(cuts(router, "Via2")) == 4


def test_wide_trunk_keeps_its_space_to_another_net(cell):
    router = Router(cell, wide={"A": 1.0})
    router.draw("B", "Metal2", db.Box(-1000, 600, 1000, 860))

    # 0.1 um from the top edge of a 1 um trunk at y = 0
    with pytest.raises(RouteError, match=r"net A: .*net B"):
        router.trunk("A", "Metal2", 0, -1000, 1000)
