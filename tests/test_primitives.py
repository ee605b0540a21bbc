# ============================================================================
# test_primitives.py   pair, mirror, guard ring and array refusals
# ============================================================================

import klayout.db as db
import pytest

from sg13layout import arrays
from sg13layout.primitives import diff_pair, load_mirror, matched_array
from sg13layout.route import RouteError
from sg13layout.tech import tech

W, L, NF, UNITS = 1.5, 0.13, 2, 2      # 6 um total per device, 4 gates


@pytest.fixture(scope="module")
def blocks():
    layout = db.Layout()
    layout.dbu = 0.001
    built = {style: diff_pair(layout, f"pair_{style}", W, L, NF, UNITS, style=style)
             for style in ("interdigitated", "common_centroid", "common_centroid_2d")}
    built["mirror"] = load_mirror(layout, "mirror", W, L, NF, UNITS)
    return built


def region(cell, name, depth):
    """Activ or another layer of a cell, its own shapes (depth 0) or its subcells' (depth 1)."""
    layout = cell.layout()
    shapes = cell.begin_shapes_rec(layout.layer(*tech().layer(name)))
    shapes.min_depth = depth
    shapes.max_depth = depth
    return db.Region(shapes)


def layer_boxes(cell, name):
    layout = cell.layout()
    return [shape.bbox() for shape in cell.shapes(layout.layer(*tech().layer(name))).each()]


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("style", ["interdigitated", "common_centroid", "common_centroid_2d"])
def test_pair_device_params(blocks, style):
    block = blocks[style]
    first, second = block.devices["A"], block.devices["B"]

    assert (first.model, first.w, first.l, first.ng) == ("sg13_lv_nmos", 6.0, 0.13, 4)
    assert (second.model, second.w, second.l, second.ng) == ("sg13_lv_nmos", 6.0, 0.13, 4)
    assert first.nets == {"D": "D1", "G": "G1", "S": "VSS", "B": "VSS"}
    assert second.nets == {"D": "D2", "G": "G2", "S": "VSS", "B": "VSS"}
    assert first.spice("M1") == "XM1 D1 G1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4"


def test_pair_pattern(blocks):
    assert blocks["common_centroid"].pattern.text() == "dummy A B B A dummy"
    assert blocks["common_centroid_2d"].pattern.text() == "dummy B A dummy\ndummy A B dummy"


@pytest.mark.parametrize("style", ["interdigitated", "common_centroid", "common_centroid_2d"])
def test_pair_columns(blocks, style):
    block = blocks[style]
    for net in ("D1", "D2", "G1", "G2"):
        assert block.column(net).height() > 0
    assert block.terminals["VSS"][0][0] == "Metal1"


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["common_centroid", "common_centroid_2d", "mirror"])
def test_ring_encloses_every_active(blocks, name):
    block = blocks[name]
    ring = region(block.cell, "Activ", 0).merged()
    transistors = region(block.cell, "Activ", 1).merged()

    assert ring.count() == 1
    polygon = next(iter(ring.each()))
    assert polygon.holes() == 1

    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    assert transistors.count() == len(block.pattern.slots())
    assert (transistors - hole).is_empty()
    assert (transistors & ring).is_empty()


def test_ring_kinds(blocks):
    assert blocks["common_centroid"].ring.kind == "p"
    assert blocks["mirror"].ring.kind == "n"
    assert blocks["mirror"].ring.net == "VDD"


# ----------------------------------------------------------------------------
# Load mirror
# ----------------------------------------------------------------------------

def test_mirror_nets(blocks):
    block = blocks["mirror"]
    reference, output = block.devices["A"], block.devices["B"]

    assert reference.nets == {"D": "D1", "G": "D1", "S": "VDD", "B": "VDD"}
    assert output.nets == {"D": "OUT", "G": "D1", "S": "VDD", "B": "VDD"}
    assert reference.spice("M3") == "XM3 D1 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4"


def test_mirror_reference_column_takes_drain_and_gate(blocks):
    # one row, so D1 has one drain trunk and one gate trunk, OUT one drain trunk
    block = blocks["mirror"]
    cuts = layer_boxes(block.cell, "Via2")

    for net, trunks in (("D1", 2), ("OUT", 1)):
        column = block.column(net)
        assert sum(1 for cut in cuts if column.contains(cut.center())) == trunks


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

PAIR_NETS = {
    "A": {"D": "D1", "G": "G1", "S": "VSS"},
    "B": {"D": "D2", "G": "G2", "S": "VSS"},
}


@pytest.mark.parametrize("left, ring, missing", [
    (["G1"], True, "G2"),
    (["G1", "G2"], False, "VSS"),
])
def test_net_without_column(layout, left, ring, missing):
    pattern = arrays.interdigitated({"A": 1, "B": 1})

    with pytest.raises(RouteError, match=rf"^net {missing}: no column"):
        matched_array(layout, "array", "nmos", W, L, NF, pattern, PAIR_NETS, "VSS",
                      right=["D1", "D2"], left=left, ring=ring)


def test_fingers_too_narrow_for_trunks(layout):
    with pytest.raises(RouteError, match=r"finger width of 1.0 um leaves no room for 3 source and drain trunks"):
        diff_pair(layout, "pair", 1.0, L, NF, UNITS)
