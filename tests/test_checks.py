# ============================================================================
# test_checks.py   guard-ring check on synthetic and built GDS
# ============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sg13layout.checks import SIDES, main

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "gds"

CASES = Path(__file__).resolve().parent / "cases" / "rings.py"
cases = importlib.util.spec_from_file_location("ring_cases", CASES)
rings = importlib.util.module_from_spec(cases)
cases.loader.exec_module(rings)

Sample, ring_label_point = rings.Sample, rings.ring_label_point
WIDTH, INNER, OUTSIDE = rings.WIDTH, rings.INNER, rings.OUTSIDE


def written(sample, tmp_path):
    return sample.write(tmp_path / "sample.gds")


def run(capsys, path, *specs, top="top"):
    argv = ["rings", str(path), "--top", top]
    for ring in specs:
        argv += ["--ring", ring]
    code = main(argv)
    return code, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Rings that hold
# ----------------------------------------------------------------------------

def test_closed_p_ring_holds(tmp_path, capsys):
    code, out = run(capsys, written(rings.nmos_ring(), tmp_path), "pair:p:VSS")

    assert code == 0
    assert out == "ring pair:p:VSS holds: 2 transistors of pair inside a closed p+ ring tied to VSS\n"


def test_closed_n_ring_holds(tmp_path, capsys):
    code, out = run(capsys, written(rings.pmos_ring(), tmp_path), "load:n:VDD")

    assert code == 0
    assert out == "ring load:n:VDD holds: 2 transistors of load inside a closed n+ ring tied to VDD\n"


def test_two_rings_drawn_in_top_cell_hold(tmp_path, capsys):
    sample = Sample()
    pair = sample.child("pair")
    load = sample.child("load", (0, 8000))
    sample.transistors(pair, "nmos")
    sample.transistors(load, "pmos")
    sample.ring(sample.top, "p")
    sample.ring(sample.top, "n", inner=INNER.moved(0, 8000))
    sample.label("VSS", ring_label_point())
    sample.label("VDD", ring_label_point(INNER.moved(0, 8000)))

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS", "load:n:VDD")
    assert code == 0
    assert len(out.splitlines()) == 2 and out.count(" holds: ") == 2


def test_label_on_metal3_ties_through_vias(tmp_path, capsys):
    sample = Sample()
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p")
    stack = db.Box(0, INNER.bottom - WIDTH, 300, INNER.bottom)
    for name in ("Metal2", "Metal3"):
        sample.metal(stack.enlarged(200, 0), name)
    for name in ("Via1", "Via2"):
        sample.metal(db.Box(70, INNER.bottom - 230, 230, INNER.bottom - 70), name)
    sample.label("VSS", stack.center(), "Metal3")

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 0, out


@pytest.mark.parametrize("inner_contacts, outer_contacts", [(SIDES, ()), ((), SIDES)])
def test_nested_rings_hold_when_either_is_good(tmp_path, capsys, inner_contacts, outer_contacts):
    sample = Sample()
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p", contacts=inner_contacts)
    outer = INNER.enlarged(1000, 1000)
    sample.ring(pair, "p", inner=outer, contacts=outer_contacts)
    sample.metal(db.Box(0, outer.bottom, 300, INNER.bottom - WIDTH))
    sample.label("VSS", ring_label_point())

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 0, out


# ----------------------------------------------------------------------------
# Rings that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gaps, message", [
    (dict(active_gap=10), "no closed p+ ring"),
    (dict(metal_gap=10), "has no closed Metal1"),
    (dict(active_gap=1000, metal_gap=1000), "no closed p+ ring"),
])
def test_ring_with_gap_fails(tmp_path, capsys, gaps, message):
    code, out = run(capsys, written(rings.nmos_ring(**gaps), tmp_path), "pair:p:VSS")

    assert code == 1
    assert out.startswith("ring pair:p:VSS FAILS: ") and message in out


@pytest.mark.parametrize("kind, diffusion, well, checked", [
    ("nmos", "none", False, "p"),     # n+ Activ around NMOS
    ("nmos", "p", True, "p"),         # p+ in NWell
    ("pmos", "p", True, "n"),         # p+ around PMOS
])
def test_ring_of_wrong_diffusion_fails(tmp_path, capsys, kind, diffusion, well, checked):
    sample = Sample()
    cell = sample.child("cell")
    sample.transistors(cell, kind)
    sample.ring(cell, diffusion, well=well)
    sample.label("NET", ring_label_point())

    code, out = run(capsys, written(sample, tmp_path), f"cell:{checked}:NET")
    assert code == 1
    assert f"no closed {checked}+ ring surrounds the transistors of cell" in out


@pytest.mark.parametrize("labels, message", [
    ([("VSS", OUTSIDE.center())], "is not tied to VSS (labels on its net: none)"),
    ([("VSS", OUTSIDE.center()), ("GND", ring_label_point())], "is not tied to VSS (labels on its net: GND)"),
    ([], "has no label VSS"),
    ([("VSS", ring_label_point()), ("VSS", OUTSIDE.center())], "labels VSS of top sit on 2 separate nets"),
    ([("VSS", ring_label_point()), ("VDD", ring_label_point())], "is tied to VSS and also to VDD"),
    ([("VSS", db.Point(20000, 0))], "label VSS at (20.000, 0.000) um is not on Metal1"),
])
def test_ring_not_tied_fails(tmp_path, capsys, labels, message):
    sample = Sample()
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p")
    sample.metal(OUTSIDE)
    for net, point in labels:
        sample.label(net, point)

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 1
    assert message in out


def test_no_ring_fails(tmp_path, capsys):
    sample = Sample()
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.metal(OUTSIDE)
    sample.label("VSS", OUTSIDE.center())

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 1
    assert "no closed p+ ring surrounds the transistors of pair" in out


@pytest.mark.parametrize("missing", SIDES)
def test_ring_missing_contacts_on_one_side_fails(tmp_path, capsys, missing):
    contacts = [side for side in SIDES if side != missing]
    code, out = run(capsys, written(rings.nmos_ring(contacts=contacts), tmp_path), "pair:p:VSS")

    assert code == 1
    assert f"{missing} 0" in out and "too few contacts" in out


def test_ring_without_contacts_fails(tmp_path, capsys):
    code, out = run(capsys, written(rings.nmos_ring(contacts=()), tmp_path), "pair:p:VSS")

    assert code == 1
    assert "too few contacts (bottom 0, top 0, left 0, right 0; at least 1 a side)" in out


def test_ring_with_contacts_in_corners_only_fails(tmp_path, capsys):
    sample = rings.nmos_ring(contacts=("bottom_left", "top_right"))

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 1
    assert "too few contacts (bottom 0, top 0, left 0, right 0;" in out


def test_ring_crossed_by_poly_fails(tmp_path, capsys):
    sample = rings.nmos_ring()
    sample.draw(sample.top, "GatPoly", db.Box(1000, INNER.top - 100, 1200, INNER.top + WIDTH + 100))

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 1
    assert "no closed p+ ring" in out


def test_ring_around_part_of_the_devices_fails(tmp_path, capsys):
    sample = Sample()
    pair = sample.child("pair")
    sample.transistors(pair, "nmos", count=1)
    sample.transistors(pair, "nmos", count=1, x0=6000)
    sample.ring(pair, "p", inner=db.Box(-1000, -1000, 2000, 3200))
    sample.label("VSS", ring_label_point(db.Box(-1000, -1000, 2000, 3200)))

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 1
    assert "1 of 2 transistors of pair lie outside every good p+ ring" in out


def test_ring_around_one_placement_of_two_fails(tmp_path, capsys):
    sample = Sample()
    pair = sample.child("pair", (0, 0), (0, 20000))
    sample.transistors(pair, "nmos")
    sample.ring(sample.top, "p")
    sample.label("VSS", ring_label_point())

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == 1
    assert "2 of 4 transistors" in out


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.gds", "pair:p:VSS")

    assert code == 1
    assert out.startswith("rings FAIL: GDS ") and "does not exist" in out


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, b"\x00\x06\x00\x02" + b"\xff" * 64])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)

    code, out = run(capsys, path, "pair:p:VSS")
    assert code == 1
    assert out.startswith("rings FAIL: ")


def test_missing_top_cell_fails(tmp_path, capsys):
    code, out = run(capsys, written(rings.nmos_ring(), tmp_path), "pair:p:VSS", top="nothing")

    assert code == 1
    assert "has no cell nothing" in out


def test_missing_child_fails(tmp_path, capsys):
    code, out = run(capsys, written(rings.nmos_ring(), tmp_path), "pair:p:VSS", "load:n:VDD")

    assert code == 1
    assert out.splitlines()[1] == "ring load:n:VDD FAILS: the GDS has no cell load"


def test_child_not_placed_fails(tmp_path, capsys):
    sample = rings.nmos_ring()
    sample.transistors(sample.layout.create_cell("spare"), "nmos")

    code, out = run(capsys, written(sample, tmp_path), "spare:p:VSS")
    assert code == 1
    assert "cell spare is not placed in top" in out


def test_child_without_transistors_fails(tmp_path, capsys):
    sample = rings.nmos_ring()
    empty = sample.child("empty", (20000, 0))
    sample.draw(empty, "Activ", db.Box(0, 0, 1000, 1000))

    code, out = run(capsys, written(sample, tmp_path), "empty:p:VSS")
    assert code == 1
    assert "cell empty has no transistors" in out


@pytest.mark.parametrize("ring", ["pair", "pair:p", "pair:x:VSS", ":p:VSS", "pair:p:", "pair:pn:VSS"])
def test_bad_ring_argument_fails(tmp_path, capsys, ring):
    with pytest.raises(SystemExit) as stop:
        main(["rings", str(tmp_path / "any.gds"), "--top", "top", "--ring", ring])
    assert stop.value.code == 2
    assert "ring" in capsys.readouterr().err


def test_no_ring_argument_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["rings", str(tmp_path / "any.gds"), "--top", "top"])
    assert stop.value.code == 2


# ----------------------------------------------------------------------------
# Ring and device wells
# ----------------------------------------------------------------------------

def test_n_ring_on_a_well_of_its_own_fails(tmp_path, capsys):
    code, out = run(capsys, written(rings.pmos_ring_own_well(), tmp_path), "load:n:VDD")

    assert code == 1
    assert out == ("ring load:n:VDD FAILS: 2 of 2 transistors of load lie outside every good n+ ring; "
                   "the n+ ring at (-1.300, -1.300; 4.300, 3.500) um does not share its NWell with "
                   "2 of the 2 transistors inside it\n")


@pytest.mark.parametrize("reach, good", [(700, True), (600, True), (590, False)])
def test_n_ring_well_reaching_the_device_wells(tmp_path, capsys, reach, good):
    # the PMOS wells end 0.6 um inside the ring, so a reach of 600 butts them and 590 leaves 10 nm
    code, out = run(capsys, written(rings.pmos_ring_well_touching(reach), tmp_path), "load:n:VDD")

    assert code == (0 if good else 1), out
    assert good or "does not share its NWell with 2 of the 2 transistors" in out


@pytest.mark.parametrize("joined", [0, 1])
def test_n_ring_well_holding_one_device_of_two_fails(tmp_path, capsys, joined):
    code, out = run(capsys, written(rings.pmos_ring_well_part(joined), tmp_path), "load:n:VDD")

    assert code == 1
    assert "does not share its NWell with 1 of the 2 transistors inside it" in out


@pytest.mark.parametrize("side_only", [False, True])
def test_p_ring_in_nwell_fails(tmp_path, capsys, side_only):
    code, out = run(capsys, written(rings.nmos_ring_in_well(side_only), tmp_path), "pair:p:VSS")

    assert code == 1
    assert out == "ring pair:p:VSS FAILS: no closed p+ ring surrounds the transistors of pair\n"


@pytest.mark.parametrize("pmos_first", [True, False])
def test_p_ring_around_a_pmos_well_fails(tmp_path, capsys, pmos_first):
    code, out = run(capsys, written(rings.mixed_ring(pmos_first), tmp_path), "mixed:p:VSS")

    assert code == 1
    assert "has 1 of the 2 transistors inside it in NWell, off its substrate" in out


@pytest.mark.parametrize("reach, good", [(400, True), (410, False)])
def test_p_ring_with_nwell_at_a_gate_edge(tmp_path, capsys, reach, good):
    # the first gate starts at x = 400, so an NWell to 400 butts it and one to 410 overlaps it
    sample = rings.nmos_ring()
    sample.draw(sample.layout.cell("pair"), "NWell", db.Box(-900, 500, reach, 1500))

    code, out = run(capsys, written(sample, tmp_path), "pair:p:VSS")
    assert code == (0 if good else 1), out
    assert good or "has 1 of the 2 transistors inside it in NWell" in out


# ----------------------------------------------------------------------------
# Ties through diffusion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("builder, ring, net", [
    (rings.nmos_ring_strap_tie, "pair:p:VSS", "VSS"),
    (rings.pmos_ring_strap_tie, "load:n:VDD", "VDD"),
])
def test_ring_tied_only_through_a_butted_junction_fails(tmp_path, capsys, builder, ring, net):
    code, out = run(capsys, written(builder(), tmp_path), ring)

    assert code == 1
    assert f"is not tied to {net} (labels on its net: none)" in out


@pytest.mark.parametrize("same, metal_path", [(False, True), (True, False)])
@pytest.mark.parametrize("builder, ring", [
    (rings.nmos_ring_strap_tie, "pair:p:VSS"),
    (rings.pmos_ring_strap_tie, "load:n:VDD"),
])
def test_ring_tied_through_metal_or_its_own_diffusion_holds(tmp_path, capsys, builder, ring, same, metal_path):
    code, out = run(capsys, written(builder(same=same, metal_path=metal_path), tmp_path), ring)

    assert code == 0, out


# ----------------------------------------------------------------------------
# Sample script
# ----------------------------------------------------------------------------

def test_sample_script_writes_every_named_sample(tmp_path):
    result = subprocess.run([sys.executable, str(CASES), str(tmp_path)], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))

    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(rings.SAMPLES)
    assert len(result.stdout.splitlines()) == len(rings.SAMPLES)


def test_sample_script_refuses_an_unknown_name(tmp_path):
    result = subprocess.run([sys.executable, str(CASES), str(tmp_path), "no_such_ring"],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))

    assert result.returncode != 0
    assert "no sample no_such_ring" in result.stderr
    assert not list(tmp_path.glob("*.gds"))


# ----------------------------------------------------------------------------
# Built layouts
# ----------------------------------------------------------------------------

def gds(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        subprocess.run(["make", "-C", str(ROOT), "layouts"], check=True)
    return path


def built(name, *specs):
    """Exit code and output of the ring check on a GDS of build/gds, top cell of the same name."""
    command = [sys.executable, "-m", "sg13layout.checks", "rings", str(gds(name)), "--top", name]
    for ring in specs:
        command += ["--ring", ring]
    result = subprocess.run(command, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    return result.returncode, result.stdout + result.stderr


def holds(ring, count, diffusion, net):
    cell = ring.split(":")[0]
    return f"ring {ring} holds: {count} transistors of {cell} inside a closed {diffusion} ring tied to {net}"


@pytest.mark.parametrize("name, pair, load", [("buffer_core", 12, 20), ("buffer", 22, 28)])
def test_buffer_rings_hold(name, pair, load):
    code, out = built(name, f"{name}_pair:p:VSS", f"{name}_load:n:VDD")

    assert code == 0, out
    assert out.splitlines() == [holds(f"{name}_pair:p:VSS", pair, "p+", "VSS"),
                                holds(f"{name}_load:n:VDD", load, "n+", "VDD")]


# every ringed child of dac5 with its transistor count, ring kind and net
DAC5_RINGS = [
    ("dac5_units_sinks:p:VSS",    63,  "p+", "VSS"),
    ("dac5_units_cascodes:p:VSS", 126, "p+", "VSS"),
    ("dac5_switches:p:VSS",       70,  "p+", "VSS"),
    ("dac5_drivers_n:p:VSS",      12,  "p+", "VSS"),
    ("dac5_drivers_p:n:VDD",      12,  "n+", "VDD"),
    ("dac5_ref:p:VSS",            9,   "p+", "VSS"),
    ("dac5_copy:p:VSS",           3,   "p+", "VSS"),
    ("dac5_casc:p:VSS",           17,  "p+", "VSS"),
    ("dac5_cbias:p:VSS",          3,   "p+", "VSS"),
    ("dac5_railb:p:VSS",          6,   "p+", "VSS"),
    ("dac5_pcopy:n:VDD",          14,  "n+", "VDD"),
]


def test_dac5_rings_hold():
    code, out = built("dac5", *(ring for ring, *_ in DAC5_RINGS))

    assert code == 0, out
    assert out.splitlines() == [holds(*row) for row in DAC5_RINGS]


def test_im2buf_rings_hold():
    buffer_rings = [("buffer_pair:p:VSS", 22, "p+", "VSS"), ("buffer_load:n:VDD", 28, "n+", "VDD")]
    rings = buffer_rings + DAC5_RINGS

    code, out = built("im2buf", *(ring for ring, *_ in rings))

    assert code == 0, out
    assert out.splitlines() == [holds(*row) for row in rings]


def test_dac5_rings_cover_every_child_cell():
    layout = db.Layout()
    layout.read(str(gds("dac5")))
    children = {layout.cell(index).name for index in layout.cell("dac5").each_child_cell()}

    assert {ring.split(":")[0] for ring, *_ in DAC5_RINGS} == children


def rings_in_make(top):
    """The --ring arguments that `make rings` passes for one top cell, as make expands them."""
    ran = subprocess.run(["make", "-n", "rings"], cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    lines = [line for line in ran.stdout.splitlines() if f"--top {top} " in line + " "]
    assert len(lines) == 1, ran.stdout
    words = lines[0].split()
    return [words[index + 1] for index, word in enumerate(words) if word == "--ring"]


def test_make_rings_checks_the_dac5_rings():
    assert sorted(rings_in_make("dac5")) == sorted(ring for ring, *_ in DAC5_RINGS)


def test_make_rings_checks_every_ring_of_im2buf():
    expected = ["buffer_pair:p:VSS", "buffer_load:n:VDD"] + [ring for ring, *_ in DAC5_RINGS]

    assert sorted(rings_in_make("im2buf")) == sorted(expected)
