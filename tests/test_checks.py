# ============================================================================
# test_checks.py   guard-ring check on synthetic and built GDS
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sg13layout.checks import SIDES, main
from sg13layout.tech import tech

ROOT = Path(__file__).resolve().parents[1]
BUFFER_CORE = ROOT / "build" / "gds" / "buffer_core.gds"

WIDTH   = 300     # ring band, dbu
CUT     = 160
INNER   = db.Box(-1000, -1000, 4000, 3200)
OUTSIDE = db.Box(10000, 0, 11000, 300)    # a Metal1 strip on no ring


# ----------------------------------------------------------------------------
# Synthetic layouts
# ----------------------------------------------------------------------------

class Sample:
    """A top cell with child cells of transistors and rings, written to a GDS in tmp_path."""

    def __init__(self, tmp_path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.path = tmp_path / "sample.gds"

    def draw(self, cell, name, shape, purpose="drawing"):
        cell.shapes(self.layout.layer(*tech().layer(name, purpose))).insert(shape)

    def child(self, name, *places):
        cell = self.layout.create_cell(name)
        for x, y in places or [(0, 0)]:
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return cell

    def transistors(self, cell, kind, count=2, x0=0):
        for index in range(count):
            x = x0 + 2000 * index
            active = db.Box(x, 0, x + 1000, 2000)
            self.draw(cell, "Activ", active)
            self.draw(cell, "GatPoly", db.Box(x + 400, -200, x + 600, 2200))
            if kind == "pmos":
                self.draw(cell, "pSD", active.enlarged(200, 200))
                self.draw(cell, "NWell", active.enlarged(400, 400))

    def ring(self, cell, diffusion, inner=INNER, active_gap=0, metal_gap=0, contacts=SIDES, well=False):
        """A ring band of p+ or n+ Activ with Metal1; an n+ ring, or a p+ ring with well, sits in NWell."""
        outer = inner.enlarged(WIDTH, WIDTH)
        band = db.Region(outer) - db.Region(inner)
        middle = (inner.left + inner.right) // 2
        for name, gap in (("Activ", active_gap), ("Metal1", metal_gap)):
            opening = db.Box(middle - gap // 2, inner.top, middle - gap // 2 + gap, outer.top)
            self.draw(cell, name, band - db.Region(opening) if gap else band)
        if diffusion == "p":
            self.draw(cell, "pSD", db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100)))
        if diffusion == "n" or well:
            self.draw(cell, "NWell", outer.enlarged(300, 300))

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

    def metal(self, box, name="Metal1"):
        self.draw(self.top, name, box)

    def label(self, net, point, metal="Metal1"):
        self.draw(self.top, metal, db.Text(net, point.x, point.y), "text")

    def write(self):
        self.layout.write(str(self.path))
        return self.path


def ring_label_point(inner=INNER):
    return db.Point((inner.left + inner.right) // 2, inner.bottom - WIDTH // 2)


def nmos_sample(tmp_path, **ring):
    """Two NMOS in cell pair, a p+ ring around them, VSS labelled on the ring."""
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p", **ring)
    sample.label("VSS", ring_label_point())
    return sample


def run(capsys, path, *rings, top="top"):
    argv = ["rings", str(path), "--top", top]
    for ring in rings:
        argv += ["--ring", ring]
    code = main(argv)
    return code, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Rings that hold
# ----------------------------------------------------------------------------

def test_closed_p_ring_holds(tmp_path, capsys):
    code, out = run(capsys, nmos_sample(tmp_path).write(), "pair:p:VSS")

    assert code == 0
    assert out == "ring pair:p:VSS holds: 2 transistors of pair inside a closed p+ ring tied to VSS\n"


def test_closed_n_ring_holds(tmp_path, capsys):
    sample = Sample(tmp_path)
    load = sample.child("load")
    sample.transistors(load, "pmos")
    sample.ring(load, "n")
    sample.label("VDD", ring_label_point())

    code, out = run(capsys, sample.write(), "load:n:VDD")
    assert code == 0
    assert "closed n+ ring tied to VDD" in out


def test_two_rings_drawn_in_top_cell_hold(tmp_path, capsys):
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    load = sample.child("load", (0, 8000))
    sample.transistors(pair, "nmos")
    sample.transistors(load, "pmos")
    sample.ring(sample.top, "p")
    sample.ring(sample.top, "n", inner=INNER.moved(0, 8000))
    sample.label("VSS", ring_label_point())
    sample.label("VDD", ring_label_point(INNER.moved(0, 8000)))

    code, out = run(capsys, sample.write(), "pair:p:VSS", "load:n:VDD")
    assert code == 0
    assert len(out.splitlines()) == 2 and out.count(" holds: ") == 2


def test_label_on_metal3_ties_through_vias(tmp_path, capsys):
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p")
    stack = db.Box(0, INNER.bottom - WIDTH, 300, INNER.bottom)
    for name in ("Metal2", "Metal3"):
        sample.metal(stack.enlarged(200, 0), name)
    for name in ("Via1", "Via2"):
        sample.metal(db.Box(70, INNER.bottom - 230, 230, INNER.bottom - 70), name)
    sample.label("VSS", stack.center(), "Metal3")

    code, out = run(capsys, sample.write(), "pair:p:VSS")
    assert code == 0, out


@pytest.mark.parametrize("inner_contacts, outer_contacts", [(SIDES, ()), ((), SIDES)])
def test_nested_rings_hold_when_either_is_good(tmp_path, capsys, inner_contacts, outer_contacts):
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p", contacts=inner_contacts)
    outer = INNER.enlarged(1000, 1000)
    sample.ring(pair, "p", inner=outer, contacts=outer_contacts)
    sample.metal(db.Box(0, outer.bottom, 300, INNER.bottom - WIDTH))
    sample.label("VSS", ring_label_point())

    code, out = run(capsys, sample.write(), "pair:p:VSS")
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
    code, out = run(capsys, nmos_sample(tmp_path, **gaps).write(), "pair:p:VSS")

    assert code == 1
    assert out.startswith("ring pair:p:VSS FAILS: ") and message in out


@pytest.mark.parametrize("kind, diffusion, well, checked", [
    ("nmos", "none", False, "p"),     # n+ Activ around NMOS
    ("nmos", "p", True, "p"),         # p+ in NWell
    ("pmos", "p", True, "n"),         # p+ around PMOS
])
def test_ring_of_wrong_diffusion_fails(tmp_path, capsys, kind, diffusion, well, checked):
    sample = Sample(tmp_path)
    cell = sample.child("cell")
    sample.transistors(cell, kind)
    sample.ring(cell, diffusion, well=well)
    sample.label("NET", ring_label_point())

    code, out = run(capsys, sample.write(), f"cell:{checked}:NET")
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
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.ring(pair, "p")
    sample.metal(OUTSIDE)
    for net, point in labels:
        sample.label(net, point)

    code, out = run(capsys, sample.write(), "pair:p:VSS")
    assert code == 1
    assert message in out


def test_no_ring_fails(tmp_path, capsys):
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    sample.transistors(pair, "nmos")
    sample.metal(OUTSIDE)
    sample.label("VSS", OUTSIDE.center())

    code, out = run(capsys, sample.write(), "pair:p:VSS")
    assert code == 1
    assert "no closed p+ ring surrounds the transistors of pair" in out


@pytest.mark.parametrize("missing", SIDES)
def test_ring_missing_contacts_on_one_side_fails(tmp_path, capsys, missing):
    contacts = [side for side in SIDES if side != missing]
    code, out = run(capsys, nmos_sample(tmp_path, contacts=contacts).write(), "pair:p:VSS")

    assert code == 1
    assert f"{missing} 0" in out and "too few contacts" in out


def test_ring_without_contacts_fails(tmp_path, capsys):
    code, out = run(capsys, nmos_sample(tmp_path, contacts=()).write(), "pair:p:VSS")

    assert code == 1
    assert "too few contacts (bottom 0, top 0, left 0, right 0; at least 1 a side)" in out


def test_ring_with_contacts_in_corners_only_fails(tmp_path, capsys):
    sample = nmos_sample(tmp_path, contacts=("bottom_left", "top_right"))

    code, out = run(capsys, sample.write(), "pair:p:VSS")
    assert code == 1
    assert "too few contacts (bottom 0, top 0, left 0, right 0;" in out


def test_ring_crossed_by_poly_fails(tmp_path, capsys):
    sample = nmos_sample(tmp_path)
    sample.draw(sample.top, "GatPoly", db.Box(1000, INNER.top - 100, 1200, INNER.top + WIDTH + 100))

    code, out = run(capsys, sample.write(), "pair:p:VSS")
    assert code == 1
    assert "no closed p+ ring" in out


def test_ring_around_part_of_the_devices_fails(tmp_path, capsys):
    sample = Sample(tmp_path)
    pair = sample.child("pair")
    sample.transistors(pair, "nmos", count=1)
    sample.transistors(pair, "nmos", count=1, x0=6000)
    sample.ring(pair, "p", inner=db.Box(-1000, -1000, 2000, 3200))
    sample.label("VSS", ring_label_point(db.Box(-1000, -1000, 2000, 3200)))

    code, out = run(capsys, sample.write(), "pair:p:VSS")
    assert code == 1
    assert "1 of 2 transistors of pair lie outside every good p+ ring" in out


def test_ring_around_one_placement_of_two_fails(tmp_path, capsys):
    sample = Sample(tmp_path)
    pair = sample.child("pair", (0, 0), (0, 20000))
    sample.transistors(pair, "nmos")
    sample.ring(sample.top, "p")
    sample.label("VSS", ring_label_point())

    code, out = run(capsys, sample.write(), "pair:p:VSS")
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
    code, out = run(capsys, nmos_sample(tmp_path).write(), "pair:p:VSS", top="nothing")

    assert code == 1
    assert "has no cell nothing" in out


def test_missing_child_fails(tmp_path, capsys):
    code, out = run(capsys, nmos_sample(tmp_path).write(), "pair:p:VSS", "load:n:VDD")

    assert code == 1
    assert out.splitlines()[1] == "ring load:n:VDD FAILS: the GDS has no cell load"


def test_child_not_placed_fails(tmp_path, capsys):
    sample = nmos_sample(tmp_path)
    sample.transistors(sample.layout.create_cell("spare"), "nmos")

    code, out = run(capsys, sample.write(), "spare:p:VSS")
    assert code == 1
    assert "cell spare is not placed in top" in out


def test_child_without_transistors_fails(tmp_path, capsys):
    sample = nmos_sample(tmp_path)
    empty = sample.child("empty", (20000, 0))
    sample.draw(empty, "Activ", db.Box(0, 0, 1000, 1000))

    code, out = run(capsys, sample.write(), "empty:p:VSS")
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
# Built buffer_core
# ----------------------------------------------------------------------------

def test_buffer_core_rings_hold():
    if not BUFFER_CORE.is_file():
        subprocess.run(["make", "-C", str(ROOT), "layouts"], check=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(
        [sys.executable, "-m", "sg13layout.checks", "rings", str(BUFFER_CORE), "--top", "buffer_core",
         "--ring", "buffer_core_pair:p:VSS", "--ring", "buffer_core_load:n:VDD"],
        capture_output=True, text=True, env=environment)

    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "ring buffer_core_pair:p:VSS holds: 12 transistors of buffer_core_pair inside a closed p+ ring tied to VSS",
        "ring buffer_core_load:n:VDD holds: 20 transistors of buffer_core_load inside a closed n+ ring tied to VDD",
    ]
