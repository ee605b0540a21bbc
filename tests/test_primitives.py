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


def test_fingers_too_narrow_for_a_contact(layout):
    with pytest.raises(RouteError, match=r"finger width of 0.29 um is under the 0.3 um that holds a contact"):
        diff_pair(layout, "pair", 0.29, L, NF, UNITS)
    assert layout.cell("pair") is None


def sd_trunks(block):
    """Metal2 trunks of the source and drain nets, as (net, box)."""
    nets = {"D1", "D2", "VSS"}
    return [(net, box) for box, net in block.router.shapes["Metal2"]
            if net in nets and box.width() > 2000]


def active_rows(block):
    return sorted({(box.bottom, box.top) for box in layer_boxes_deep(block.cell, "Activ")
                   if box.height() < 5000})


def layer_boxes_deep(cell, name):
    layout = cell.layout()
    shapes = cell.begin_shapes_rec(layout.layer(*tech().layer(name)))
    boxes = []
    while not shapes.at_end():
        boxes.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return boxes


@pytest.mark.parametrize("w, style", [
    (0.3, "interdigitated"),
    (0.5, "common_centroid_2d"),
    (1.0, "common_centroid"),
    (1.2, "common_centroid_2d"),
])
def test_narrow_fingers_take_their_trunks_below_the_active(layout, w, style):
    block = diff_pair(layout, "pair", w, 2.0, 1, UNITS, style=style)
    rows = [(bottom, top) for bottom, top in active_rows(block) if top - bottom == round(w * 1000)]

    trunks = sd_trunks(block)
    assert {net for net, _ in trunks} == {"D1", "D2", "VSS"}
    for net, box in trunks:
        assert any(box.top <= bottom for bottom, _ in rows), f"{net} trunk at {box} is not below a row"
        assert not any(box.top > bottom and box.bottom < top for bottom, top in rows)


@pytest.mark.parametrize("w", [0.3, 0.75, 1.3])
@pytest.mark.parametrize("l", [0.13, 10.0])
@pytest.mark.parametrize("nf", [1, 4])
def test_narrow_pairs_and_mirrors_draw(layout, w, l, nf):
    pair = diff_pair(layout, "pair", w, l, nf, UNITS, style="common_centroid_2d")
    mirror = load_mirror(layout, "mirror", w, l, nf, UNITS)

    assert pair.devices["A"].ng == nf * UNITS and mirror.devices["B"].ng == nf * UNITS


@pytest.mark.parametrize("w", [1.3, 1.4])
def test_wide_fingers_keep_their_trunks_over_the_active(layout, w):
    block = diff_pair(layout, "pair", w, L, NF, UNITS)
    rows = [(bottom, top) for bottom, top in active_rows(block) if top - bottom == round(w * 1000)]

    for net, box in sd_trunks(block):
        assert any(box.bottom >= bottom and box.top <= top for bottom, top in rows)


# ----------------------------------------------------------------------------
# Cascoded mirror
# ----------------------------------------------------------------------------

import importlib.util
import tomllib
from pathlib import Path

from sg13layout.primitives import Assembly, cascoded_mirror
from sg13layout.tech import RuleError
from standins import run_deck, wrapped

ROOT = Path(__file__).resolve().parents[1]
MIRROR = dict(w=4.0, l=0.5, nf=2)


@pytest.fixture(scope="module")
def mirror_2to1():
    layout = db.Layout()
    layout.dbu = 0.001
    return cascoded_mirror(layout, "mirror", **MIRROR, outputs={"OUT": 2})


def test_mirror_unit_counts(mirror_2to1):
    pattern = mirror_2to1.array.pattern
    counts = {device: pattern.count(device) for device in pattern.devices()}

    assert counts == {"MOUT": 4, "MR": 2, "MT": 2, "COUT": 4, "CR": 2, "CT": 2}
    assert [row.count(arrays.DUMMY) for row in pattern.rows] == [2, 2]
    assert pattern.rows[0][0] == pattern.rows[0][-1] == arrays.DUMMY


def test_mirror_rows_share_the_centre(mirror_2to1):
    pattern = mirror_2to1.array.pattern
    centre = pattern.centre()

    for device in pattern.devices():
        column, row = pattern.centroid(device)
        assert column == centre[0], device
        assert row == (0 if device.startswith("M") else 1), device
    for below, above in zip(*pattern.rows):
        assert above == (below if below == arrays.DUMMY else "C" + below[1:])


def test_mirror_device_params(mirror_2to1):
    devices = mirror_2to1.devices

    assert devices["MR"].spice("MR") == "XMR NR REF VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4"
    assert devices["MOUT"].spice("MOUT") == "XMOUT NOUT REF VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8"
    assert devices["CR"].nets == {"D": "REF", "G": "VC", "S": "NR", "B": "VDD"}
    assert devices["CT"].nets == {"D": "NB", "G": "VC", "S": "NT", "B": "VDD"}
    assert devices["MB"].spice("MB") == "XMB VC VC VDD VDD sg13_lv_pmos w=3.2u l=0.5u ng=2"
    assert devices["Na"].nets == {"D": "NB", "G": "NB", "S": "VSS", "B": "VSS"}
    assert devices["Nb"].nets == {"D": "VC", "G": "NB", "S": "VSS", "B": "VSS"}


@pytest.mark.parametrize("ratio", [0, -1, 1.5, 2.0, True])
def test_mirror_refuses_bad_ratio(layout, ratio):
    with pytest.raises(RuleError, match=r"^output OUT: ratio"):
        cascoded_mirror(layout, "mirror", **MIRROR, outputs={"OUT": ratio})


def test_mirror_refuses_bad_ratio_of_second_output(layout):
    with pytest.raises(RuleError, match=r"^output OUT2: ratio 0 "):
        cascoded_mirror(layout, "mirror", **MIRROR, outputs={"OUT1": 1, "OUT2": 0})


def test_mirror_refuses_no_outputs(layout):
    with pytest.raises(RuleError, match="at least one output"):
        cascoded_mirror(layout, "mirror", **MIRROR, outputs={})


def test_mirror_refuses_odd_reference(layout):
    with pytest.raises(RuleError, match="odd"):
        cascoded_mirror(layout, "mirror", **MIRROR, outputs={"OUT": 1}, units=1)


def test_mirror_small_copy_sits_in_the_middle(layout):
    mirror = cascoded_mirror(layout, "mirror", **MIRROR, outputs={"OUT": 1}, units=4, copy_units=1,
                             bias_ratio=2.5, bias_nf=1)
    row = mirror.array.pattern.rows[0]
    assert row.count("MT") == 1 and row.count("MR") == 4 and row.count("MOUT") == 4
    assert row[len(row) // 2] == "MT"
    assert mirror.devices["MT"].ng == mirror.devices["MR"].ng // 4


@pytest.mark.parametrize("copy_units", [0, -1, 1.0, True])
def test_mirror_refuses_bad_copy_count(layout, copy_units):
    with pytest.raises(RuleError, match="copy unit count"):
        cascoded_mirror(layout, "mirror", **MIRROR, outputs={"OUT": 1}, units=4, copy_units=copy_units)


# ----------------------------------------------------------------------------
# Metal4 connection of columns
# ----------------------------------------------------------------------------

def two_pairs(layout, rise):
    """Two pairs side by side, the second raised by rise (dbu)."""
    top = Assembly(layout, "TOP")
    first = diff_pair(layout, "first", W, L, NF, UNITS)
    second = diff_pair(layout, "second", W, L, NF, UNITS)
    top.place(first, 0, 0)
    top.place(second, first.bbox().right + 2000 - second.bbox().left, rise)
    return top


def metal4_of(top, net):
    return [box for box, owner in top.router.shapes.get("Metal4", []) if owner == net]


def test_connect_draws_one_trunk(layout):
    top = two_pairs(layout, 0)

    trunk = top.connect("D1")

    columns = [box for layer, box in top.terminals("D1") if layer == "Metal3"]
    assert metal4_of(top, "D1") == [trunk]
    cuts = [box for box, owner in top.router.shapes["Via3"] if owner == "D1"]
    assert sorted(cut.center().x for cut in cuts) == sorted(column.center().x for column in columns)
    assert all(trunk.bottom <= cut.bottom and cut.top <= trunk.top for cut in cuts)


def test_connect_refuses_columns_without_common_height(layout):
    top = two_pairs(layout, 40000)

    with pytest.raises(RouteError, match=r"^net D1: its Metal3 columns share no height"):
        top.connect("D1")
    assert metal4_of(top, "D1") == []


def test_connect_refuses_a_blocked_route(layout):
    top = two_pairs(layout, 0)
    box = top.cell.bbox()
    top.router.draw("BLOCK", "Metal4", db.Box(box.left, box.bottom, box.right, box.top))

    with pytest.raises(RouteError, match=r"^net D1: no legal Metal4 trunk .* would short net BLOCK"):
        top.connect("D1")
    assert metal4_of(top, "D1") == []
    assert "Via3" not in top.router.shapes


# ----------------------------------------------------------------------------
# Whole cells placed beside each other
# ----------------------------------------------------------------------------

def test_placed_cells_keep_unlisted_nets_apart(layout):
    left, right = two_pairs(layout, 0), Assembly(layout, "OTHER")
    right.place(diff_pair(layout, "third", W, L, NF, UNITS), 0, 0)
    top = Assembly(layout, "BLOCK")

    top.place(left.as_block(), 0, 0, nets={"D1": "A"})
    top.place(right.as_block(), left.cell.bbox().right + 2000, 0, nets={"D1": "B", "D2": "A"})

    owners = {owner for entries in top.router.shapes.values() for _, owner in entries}
    assert {"A", "B", "TOP/D2"} <= owners
    assert not {"D1", "D2", "OTHER/D1", "OTHER/D2", "TOP/D1"} & owners
    assert len(top.terminals("A")) == len(left.as_block().terminals["D1"]) + len(right.as_block().terminals["D2"])
    assert top.terminals("B") and not top.terminals("D1")


def test_placed_cells_join_only_through_a_listed_net(layout):
    left, right = two_pairs(layout, 0), two_pairs(layout, 0)
    top = Assembly(layout, "BLOCK")
    top.place(left.as_block(), 0, 0, nets={"D1": "D1"})
    trans = top.place(right.as_block(), left.cell.bbox().right + 2000, 0, nets={})
    column = right.as_block().terminals["D1"][0][1].transformed(trans)
    mine = left.as_block().terminals["D1"][0][1]

    top.router.draw("D1", "Metal3", mine)
    with pytest.raises(RouteError, match=r"would short net TOP\$1/D1"):
        top.router.draw("D1", "Metal3", column)


def test_connect_refuses_a_height_off_the_columns(layout):
    top = two_pairs(layout, 0)

    with pytest.raises(RouteError, match=r"^net D1: y = .* lies outside"):
        top.connect("D1", y=top.cell.bbox().top + 1000)


def test_connect_keeps_trunks_of_two_nets_apart(layout):
    top = two_pairs(layout, 0)

    first = top.connect("D1")
    second = top.connect("D2")

    assert second.bottom - first.top >= tech().dbu_of(tech().metal["Metal4"].space)


def test_connect_in_chosen_blocks_and_link_across_rows(layout):
    top = two_pairs(layout, 40000)
    first, second = (block for block, _ in top.placed)

    low = top.connect("D1", blocks=[first])
    high = top.connect("D1", blocks=[second])
    least = tech().metal["Metal4"].min_area / tech().dbu ** 2
    assert low.area() >= least and high.area() >= least

    span = first.bbox()
    x = top.link("D1", [low, high], range(span.left + 1000, span.right, 100))
    straps = [box for box, owner in top.router.shapes["Metal3"]
              if owner == "D1" and box.left < x < box.right and box.bottom <= low.center().y
              and box.top >= high.center().y]
    assert straps
    cuts = [box for box, owner in top.router.shapes["Via3"] if owner == "D1" and box.left < x < box.right]
    assert len(cuts) == 2


def test_connect_refuses_blocks_without_the_net(layout):
    top = two_pairs(layout, 0)
    first, _ = (block for block, _ in top.placed)

    with pytest.raises(RouteError, match=r"^net NOPE: no Metal3 column in the blocks given"):
        top.connect("NOPE", blocks=[first])


def test_link_refuses_one_trunk_and_a_blocked_strap(layout):
    top = two_pairs(layout, 40000)
    first, second = (block for block, _ in top.placed)
    low = top.connect("D1", blocks=[first])
    high = top.connect("D1", blocks=[second])

    with pytest.raises(RouteError, match="at least two trunks"):
        top.link("D1", [low], [low.center().x])

    box = top.cell.bbox()
    gap = first.bbox().top + 1000
    top.router.draw("BLOCK", "Metal3", db.Box(box.left, gap, box.right, gap + 500))
    with pytest.raises(RouteError, match=r"^net D1: no legal Metal3 link between its trunks"):
        top.link("D1", [low, high], range(box.left, box.right, 500))
    assert not [b for b, owner in top.router.shapes["Metal3"] if owner == "D1" and b.height() > 30000]


# ----------------------------------------------------------------------------
# Gallery mirrors
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gallery(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("gallery_layout", ROOT / "gallery" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("gallery")
    return folder, module.build(folder)


def test_gallery_mirrors_build(gallery):
    folder, built = gallery

    for name in ("mirror_1to1", "mirror_2to1"):
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        top = layout.top_cell()
        labels = set()
        for metal in ("Metal1", "Metal3"):
            index = layout.layer(*tech().label_layer(metal))
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
        assert top.name == name
        assert labels == {"REF", "OUT", "VDD", "VSS"}
        assert {owner for _, owner in built[name].router.shapes["Metal4"]} == {"VDD", "VC", "NB"}


@pytest.mark.parametrize("name, ports", [
    ("pair_w05", {"D1", "D2", "G1", "G2", "VSS"}),
    ("pair_w10", {"D1", "D2", "G1", "G2", "VSS"}),
    ("load_w05", {"D1", "OUT", "VDD"}),
    ("load_w10", {"D1", "OUT", "VDD"}),
])
def test_gallery_narrow_cells_match_their_schematics(gallery, name, ports):
    folder, built = gallery

    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    index = layout.layer(*tech().label_layer("Metal3"))
    labels = {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    index = layout.layer(*tech().label_layer("Metal1"))
    labels |= {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == ports
    schematic = " ".join((ROOT / "gallery" / f"{name}.spice").read_text().split())
    for device, params in built[name].devices.items():
        assert params.spice(device) in schematic


# ----------------------------------------------------------------------------
# Mirror ratio bench, on ideal stand-ins for the cells
# ----------------------------------------------------------------------------

def stand_in(name, ratio, error_low, error_high):
    """A cell whose output is ratio x the reference, off by error_low % at 10 uA and
    error_high % at 90 uA, and in proportion between."""
    return wrapped("mirror_standin", name, "REF OUT VDD VSS", ratio=ratio, low=error_low, high=error_high)


def run_bench(tmp_path, cells, bench="mirror_ratio"):
    ran = run_deck(ROOT / "benches" / f"{bench}.sp", tmp_path, cells)
    figures = {name: value for name, value in ran.figures.items() if name.endswith(("_pct", "_mv"))}
    return ran, figures


def at_40u(error_low, error_high):
    return error_low + (error_high - error_low) * 30 / 80


def limit(row):
    config = tomllib.loads((ROOT / "signoff" / "library.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


@pytest.mark.parametrize("first, second", [(0.4, -0.5), (-0.5, 0.4)])
def test_bench_reads_ratio_errors(tmp_path, first, second):
    _, figures = run_bench(tmp_path, [stand_in("mirror_1to1", 1, first, first),
                                      stand_in("mirror_2to1", 2, second, second)])

    assert figures["err_1to1_pct"] == pytest.approx(first, abs=1e-4)
    assert figures["err_2to1_pct"] == pytest.approx(second, abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("errors, worst", [
    ((0.8, -0.3, 0.1, 0.2), 0.8),     # 1to1 at 10 uA
    ((-0.3, 0.8, 0.1, 0.2), 0.8),     # 1to1 at 90 uA
    ((0.1, 0.2, -0.9, 0.3), 0.9),     # 2to1 at 10 uA
    ((0.1, 0.2, 0.3, -0.9), 0.9),     # 2to1 at 90 uA
])
def test_bench_tracking_takes_the_worst(tmp_path, errors, worst):
    _, figures = run_bench(tmp_path, [stand_in("mirror_1to1", 1, *errors[:2]),
                                      stand_in("mirror_2to1", 2, *errors[2:])])

    assert figures["tracking_pct"] == pytest.approx(worst, abs=1e-4)
    expected = max(abs(at_40u(*errors[:2])), abs(at_40u(*errors[2:])))
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=1e-4)


def test_bench_just_past_the_ratio_limit(tmp_path):
    past = limit("mirror_ratio_error") + 0.01
    _, figures = run_bench(tmp_path, [stand_in("mirror_1to1", 1, 0, 0),
                                      stand_in("mirror_2to1", 2, -past, -past)])

    assert figures["ratio_error_pct"] > limit("mirror_ratio_error")


def test_bench_just_past_the_tracking_limit(tmp_path):
    past = limit("mirror_tracking") + 0.01
    _, figures = run_bench(tmp_path, [stand_in("mirror_1to1", 1, 0, past),
                                      stand_in("mirror_2to1", 2, 0, 0)])

    assert figures["tracking_pct"] > limit("mirror_tracking")


@pytest.mark.parametrize("ratio_1to1, ratio_2to1, error", [(0.5, 2, 50), (1, 4, 100)])
def test_bench_catches_halved_and_doubled_outputs(tmp_path, ratio_1to1, ratio_2to1, error):
    _, figures = run_bench(tmp_path, [stand_in("mirror_1to1", ratio_1to1, 0, 0),
                                      stand_in("mirror_2to1", ratio_2to1, 0, 0)])

    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-3)
    assert figures["tracking_pct"] == pytest.approx(error, abs=1e-3)


def test_bench_without_a_cell_prints_no_figure(tmp_path):
    run, figures = run_bench(tmp_path, [stand_in("mirror_1to1", 1, 0, 0)])

    assert run.returncode != 0
    assert "ratio_error_pct" not in figures and "tracking_pct" not in figures


# ----------------------------------------------------------------------------
# Narrow-finger benches, on ideal stand-ins for the cells
# ----------------------------------------------------------------------------

def pair_stand_in(name, offset_mv):
    """Two linear 1 mS devices, of which A needs offset_mv more gate drive."""
    return wrapped("pair_standin", name, "D1 D2 G1 G2 VSS", offset_mv=offset_mv)


def load_stand_in(name, ratio):
    """A mirror whose output is ratio x its reference, with the reference 0.6 V below VDD."""
    return wrapped("load_standin", name, "D1 OUT VDD", ratio=ratio)


@pytest.mark.parametrize("first, second", [(3.0, -1.5), (-1.5, 3.0)])
def test_narrow_offset_bench_reads_each_pair(tmp_path, first, second):
    _, figures = run_bench(tmp_path, [pair_stand_in("pair_w05", first), pair_stand_in("pair_w10", second)],
                           bench="narrow_offset")

    assert figures["vos_w05_mv"] == pytest.approx(first, abs=1e-3)
    assert figures["vos_w10_mv"] == pytest.approx(second, abs=1e-3)


def test_narrow_offset_bench_just_past_the_limit(tmp_path):
    past = limit("offset_w05") + 0.01
    _, figures = run_bench(tmp_path, [pair_stand_in("pair_w05", past), pair_stand_in("pair_w10", 0)],
                           bench="narrow_offset")

    assert figures["vos_w05_mv"] > limit("offset_w05")


@pytest.mark.parametrize("first, second", [(1.02, 0.97), (0.97, 1.02)])
def test_narrow_load_bench_reads_each_mirror(tmp_path, first, second):
    _, figures = run_bench(tmp_path, [load_stand_in("load_w05", first), load_stand_in("load_w10", second)],
                           bench="narrow_load")

    assert figures["err_w05_pct"] == pytest.approx(100 * (first - 1), abs=1e-4)
    assert figures["err_w10_pct"] == pytest.approx(100 * (second - 1), abs=1e-4)


@pytest.mark.parametrize("ratio, error", [(0.5, -50), (2, 100)])
def test_narrow_load_bench_catches_halved_and_doubled_outputs(tmp_path, ratio, error):
    _, figures = run_bench(tmp_path, [load_stand_in("load_w05", 1), load_stand_in("load_w10", ratio)],
                           bench="narrow_load")

    assert figures["err_w05_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["err_w10_pct"] == pytest.approx(error, abs=1e-3)


def test_narrow_load_bench_just_past_the_limit(tmp_path):
    past = 1 + (limit("load_error_w10") + 0.01) / 100
    _, figures = run_bench(tmp_path, [load_stand_in("load_w05", 1), load_stand_in("load_w10", past)],
                           bench="narrow_load")

    assert figures["err_w10_pct"] > limit("load_error_w10")


@pytest.mark.parametrize("bench, cell", [("narrow_offset", pair_stand_in("pair_w05", 0)),
                                         ("narrow_load", load_stand_in("load_w05", 1))])
def test_narrow_bench_without_a_cell_prints_no_figure(tmp_path, bench, cell):
    run, figures = run_bench(tmp_path, [cell], bench=bench)

    assert run.returncode != 0
    assert not figures


# ----------------------------------------------------------------------------
# Passive blocks
# ----------------------------------------------------------------------------

def test_passive_block_brings_each_end_to_a_column(layout):
    from sg13layout.primitives import passive_block
    block = passive_block(layout, "divider", [
        dict(kind="rppd", w=1.0, l=7.5, x=0, y=0, nets={"PLUS": "VDD", "MINUS": "OUT"}),
        dict(kind="rppd", w=1.0, l=7.5, x=5.0, y=0, nets={"PLUS": "OUT", "MINUS": "VSS"}),
    ])
    columns = {net: [box for layer, box in boxes if layer == "Metal3"] for net, boxes in block.terminals.items()}
    assert sorted(columns) == ["OUT", "VDD", "VSS"]
    assert len(columns["OUT"]) == 2 and len(columns["VDD"]) == 1
    assert len(block.devices) == 2
    extent = block.cell.bbox()
    for boxes in columns.values():
        for box in boxes:
            assert box.height() >= tech().dbu_of(7.5)
            assert extent.bottom <= box.bottom and box.top <= extent.top


def test_passive_block_capacitor_columns_run_through_its_pads(layout):
    from sg13layout.primitives import passive_block
    block = passive_block(layout, "caps", [
        dict(kind="cmim", w=10.0, l=10.0, x=0, y=0, nets={"PLUS": "G", "MINUS": "IN"}),
    ])
    (_, plus), = block.terminals["G"]
    (_, minus), = block.terminals["IN"]
    assert minus.right < plus.left
    assert plus.height() >= tech().dbu_of(10.0)


@pytest.mark.parametrize("nets", [{"PLUS": "A"}, {"PLUS": "A", "MINUS": ""}, {}])
def test_passive_block_refuses_a_missing_net(layout, nets):
    from sg13layout.primitives import passive_block
    with pytest.raises(RuleError, match="needs nets for PLUS and MINUS"):
        passive_block(layout, "bad", [dict(kind="rhigh", w=0.5, l=15.4, x=0, y=0, nets=nets)])


def test_passive_block_refuses_an_unknown_kind(layout):
    from sg13layout.primitives import passive_block
    with pytest.raises(RuleError, match="unknown resistor 'nokit'"):
        passive_block(layout, "bad", [dict(kind="nokit", w=1.0, l=5.0, x=0, y=0,
                                           nets={"PLUS": "A", "MINUS": "B"})])


# ----------------------------------------------------------------------------
# Binary-weighted source array
# ----------------------------------------------------------------------------

from sg13layout.primitives import source_array  # noqa: E402

SOURCE = dict(w=1.5, l=5.0, nf=1, cascode_w=1.5, cascode_l=0.5, cascode_nf=2)


@pytest.fixture(scope="module")
def source_3bit():
    layout = db.Layout()
    layout.dbu = 0.001
    return source_array(layout, "source", 3, **SOURCE)


def test_source_groups_share_the_centre(source_3bit):
    for block, prefix in ((source_3bit.sinks, "S"), (source_3bit.cascodes, "C")):
        pattern = block.pattern
        assert {device: pattern.count(device) for device in pattern.devices()} == \
            {f"{prefix}0": 1, f"{prefix}1": 2, f"{prefix}2": 4}
        for device in pattern.devices():
            assert pattern.centroid(device) == pattern.centre(), device
        # a ring of dummies around a 3 x 3 core with two inner dummies
        assert (len(pattern.rows), pattern.columns) == (5, 5)
        assert pattern.dummies() == 25 - 7
        assert all(slot == arrays.DUMMY for slot in pattern.rows[0] + pattern.rows[-1])
    assert [[slot[1:] for slot in row] for row in source_3bit.sinks.pattern.rows] == \
        [[slot[1:] for slot in row] for row in source_3bit.cascodes.pattern.rows]


def test_source_device_params(source_3bit):
    devices = source_3bit.devices

    assert devices["S2"].spice("S2") == "XS2 N2 VBN VSS VSS sg13_lv_nmos w=6u l=5u ng=4"
    assert devices["C2"].spice("C2") == "XC2 O2 VCN N2 VSS sg13_lv_nmos w=12u l=0.5u ng=8"
    assert devices["C0"].nets == {"D": "O0", "G": "VCN", "S": "N0", "B": "VSS"}
    assert source_3bit.nets["outputs"] == ["O0", "O1", "O2"]


def test_source_places_and_joins(layout):
    source = source_array(layout, "source", 2, **SOURCE)
    top = Assembly(layout, "top")
    source.place(top)

    sinks = [trans for block, trans in top.placed if block is source.sinks][0]
    cascodes = [trans for block, trans in top.placed if block is source.cascodes][0]
    assert source.sinks.bbox().transformed(sinks).right < source.cascodes.bbox().transformed(cascodes).left
    for net in ("N0", "N1", "VSS"):
        assert any(owner == net for _, owner in top.router.shapes.get("Metal4", [])), net


@pytest.mark.parametrize("bits, dummies, gate, message", [
    (0, 1, "VBN", "at least 1 bit"),
    (3, 0, "VBN", "dummy ring of at least 1"),
    (3, 1, "O1", "collide"),
])
def test_source_refused(layout, bits, dummies, gate, message):
    with pytest.raises(RuleError, match=message):
        source_array(layout, "source", bits, **SOURCE, dummies=dummies, gate=gate)


def test_stretched_columns_meet_a_taller_block(layout):
    tall = source_array(layout, "tall", 2, **SOURCE)
    short = diff_pair(layout, "short", w=1.0, l=0.13, nf=1, units=2, style="interdigitated")
    top = Assembly(layout, "top")
    tall.place(top)
    right = max(block.bbox().transformed(trans).right for block, trans in top.placed)
    floor = min(box.bottom for layer, box in top.terminals("VSS") if layer == "Metal3")
    ceiling = max(box.top for layer, box in top.terminals("VSS") if layer == "Metal3")
    trans = top.place(short, right + 2000 - short.bbox().left, floor - short.bbox().bottom)

    top.stretch(short, floor, ceiling)

    columns = [box for layer, box in top.terminals("VSS") if layer == "Metal3"]
    assert all(box.bottom == floor and box.top == ceiling for box in columns
               if short.bbox().transformed(trans).left <= box.left)
    top.connect("VSS")
    with pytest.raises(RouteError, match="already runs past"):
        top.stretch(short, floor + 1000, ceiling)


# ----------------------------------------------------------------------------
# Wide nets
# ----------------------------------------------------------------------------

WIDE = {"VSS": 2.0, "D1": 1.0}


def wide_pair(layout, name, w, wide=WIDE, gate="split"):
    gates = ("G1", "G2") if gate == "split" else ("D1", "D1")
    pattern = arrays.dummy_flanked(arrays.common_centroid({"A": 2, "B": 2}), columns=1)
    return matched_array(layout, name, "nmos", w, 0.5, 2, pattern, nets={
        "A": {"D": "D1", "G": gates[0], "S": "VSS"},
        "B": {"D": "D2", "G": gates[1], "S": "VSS"},
    }, bulk="VSS", right=["D1", "D2", "VSS"], left=[] if gate != "split" else ["G1", "G2"], wide=wide)


def metal_of(block, layer, net):
    return [box for box, owner in block.router.shapes.get(layer, []) if owner == net]


def trunk_heights(block, net):
    # horizontal Metal2 pieces longer than 5 um: the trunks
    return sorted({box.height() for box in metal_of(block, "Metal2", net) if box.width() > 5000})


@pytest.mark.parametrize("w", [0.5, 5.0])
def test_wide_nets_take_wide_trunks_and_columns(layout, w):
    block = wide_pair(layout, "pair", w)

    assert trunk_heights(block, "VSS") == [2000]
    assert trunk_heights(block, "D1") == [1000]
    assert trunk_heights(block, "D2") == [260]
    columns = {net: box for net, shapes in block.terminals.items() for layer, box in shapes if layer == "Metal3"}
    assert (columns["VSS"].width(), columns["D1"].width(), columns["D2"].width()) == (2000, 1000, 260)
    assert columns["D1"].right < columns["D2"].left < columns["D2"].right < columns["VSS"].left
    assert columns["D2"].left - columns["D1"].right >= round(tech().metal["Metal3"].wide_space * 1000)


@pytest.mark.parametrize("w", [0.5, 5.0])
def test_wide_trunks_keep_their_space(layout, w):
    block = wide_pair(layout, "pair", w)

    trunks = [(net, box) for net in ("VSS", "D1", "D2") for box in metal_of(block, "Metal2", net) if box.width() > 5000]
    wide_space = round(tech().metal["Metal2"].wide_space * 1000)
    for net, box in trunks:
        for other, other_box in trunks:
            if other != net and other_box.left < box.right and box.left < other_box.right:
                gap = max(other_box.bottom - box.top, box.bottom - other_box.top)
                assert gap >= wide_space, (net, other, gap)


def test_wide_column_joins_its_trunks_by_cut_arrays(layout):
    block = wide_pair(layout, "pair", 0.5)

    column = next(box for layer, box in block.terminals["VSS"] if layer == "Metal3")
    under = [box for box, owner in block.router.shapes["Via2"] if owner == "VSS" and column.contains(box.p1)]
    assert len(under) >= 4


def test_wide_net_on_a_gate_keeps_a_narrow_gate_trunk(layout):
    block = wide_pair(layout, "mirror", 5.0, gate="drain")

    assert trunk_heights(block, "D1") == [260, 1000]


def test_without_wide_nets_every_trunk_is_narrow(layout):
    block = wide_pair(layout, "pair", 0.5, wide=None)

    for net in ("VSS", "D1", "D2"):
        assert trunk_heights(block, net) == [260]


def test_connect_and_link_wide_columns(layout):
    top = Assembly(layout, "TOP", wide={"D1": 1.0})
    first = wide_pair(layout, "first", 0.5)
    second = wide_pair(layout, "second", 0.5)
    top.place(first, 0, 0)
    top.place(second, first.bbox().right + 3000 - second.bbox().left, 40000)

    low = top.connect("D1", blocks=[first])
    high = top.connect("D1", blocks=[second])
    assert low.height() == high.height() == 1000
    span = first.bbox()
    x = top.link("D1", [low, high], range(span.left + 1000, span.right, 100))

    trunk_cuts = [box for box, owner in top.router.shapes["Via3"] if owner == "D1"]
    at_link = [box for box in trunk_cuts if x - 500 <= box.left and box.right <= x + 500]
    assert len(trunk_cuts) - len(at_link) >= 8
    assert len(at_link) >= 8
