# ============================================================================
# test_devices.py   kit lookup, MOS checks and placed geometry
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sg13layout import devices
from sg13layout.tech import KIT, KitError, RuleError, Tech, kit_root, tech

GRID_DBU = 5

# finger width, length, fingers, origin and stripe roles of the placed transistors
PLACED = {
    "nf4": (1.0, 0.13, 4, 0.5, 1.25, "S D S D S"),
    "nf1": (0.5, 0.13, 1, 5.0, 1.25, "S D"),
}


def limits():
    return devices.kit_limits("nmos")


# ----------------------------------------------------------------------------
# Kit lookup
# ----------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")
    with pytest.raises(KitError, match="nokit"):
        Tech("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Tech()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(KitError, match=f"'{KIT}' is not installed"):
        Tech()


# ----------------------------------------------------------------------------
# Device checks
# ----------------------------------------------------------------------------

def test_limits_themselves_pass():
    w_min, l_min = limits()
    devices.check_mos("nmos", w_min, l_min, 1)
    devices.check_mos("pmos", w_min, l_min, 1)


BAD_MOS = [
    pytest.param("nmos", lambda w, l, g: (w - g, 1.0, 2), r"finger width .* under the kit minimum", id="narrow"),
    pytest.param("pmos", lambda w, l, g: (w - g, 1.0, 2), r"finger width .* under the kit minimum", id="narrow-pmos"),
    pytest.param("nmos", lambda w, l, g: (1.0, l - g, 2), r"length .* under the kit minimum", id="short"),
    pytest.param("nmos", lambda w, l, g: (1.003, l, 2), r"finger width = 1.003 um is off the", id="off-grid-width"),
    pytest.param("nmos", lambda w, l, g: (1.0, l + 0.003, 2), r"length = .* off the", id="off-grid-length"),
    pytest.param("nmos", lambda w, l, g: (0.155, l, 2), r"multiple of 10 nm", id="narrow-5nm-step"),
    pytest.param("nmos", lambda w, l, g: (1.0, l, 2.5), r"finger count 2.5 must be a whole number", id="nf-2.5"),
    pytest.param("nmos", lambda w, l, g: (1.0, l, 0), r"finger count 0 must be a whole number", id="nf-0"),
    pytest.param("xmos", lambda w, l, g: (1.0, l, 2), r"unknown device 'xmos'", id="unknown"),
]


@pytest.mark.parametrize("kind, size, message", BAD_MOS)
def test_bad_mos_refused(cell, kind, size, message):
    w_min, l_min = limits()
    w, l, nf = size(w_min, l_min, tech().grid)

    with pytest.raises(RuleError, match=message):
        devices.place_mos(cell, kind, w, l, nf, 0, 0)
    assert cell.is_empty() and cell.child_instances() == 0


# ----------------------------------------------------------------------------
# Placed transistor
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def placed():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    mos = {}
    for name, (w, l, nf, x, y, _) in PLACED.items():
        mos[name] = devices.place_mos(top, "nmos", w, l, nf, x, y)
    return layout, top, mos


@pytest.mark.parametrize("name", PLACED)
def test_stripes_and_terminals(placed, name):
    _, _, mos = placed
    device = mos[name]
    w, _, nf, x, y, roles = PLACED[name]

    assert device.active.p1 == db.Point(round(x * 1000), round(y * 1000))
    assert device.active.height() == round(w * 1000)
    assert len(device.stripes) == nf + 1
    assert device.roles() == roles.split()
    assert [b.left for b in device.stripes] == sorted(b.left for b in device.stripes)
    assert set(device.terminals) == {"S", "D", "G", "B"}
    assert device.terminals["S"].boxes == device.stripes[0::2]
    assert device.terminals["D"].boxes == device.stripes[1::2]
    assert device.terminals["G"].boxes == [device.gate_bar]
    assert device.terminals["B"].layer == "Activ"


@pytest.mark.parametrize("name", PLACED)
def test_gate_bar_above_active(placed, name):
    _, _, mos = placed
    device = mos[name]
    bar = device.gate_bar
    least_area = round(tech().rule("M1_d") * 1e6)

    assert bar.bottom > device.active.top
    assert bar.left <= device.fingers[0].left and bar.right >= device.fingers[-1].right
    assert bar.width() * bar.height() >= least_area


@pytest.mark.parametrize("name", PLACED)
def test_gate_bar_space_to_stripes(placed, name):
    layout, _, mos = placed
    device = mos[name]
    space = round(tech().rule("M1_b") * 1000)
    metal = db.Region(device.stripes) + db.Region(device.gate_bar)

    assert metal.merged().count() == device.nf + 2
    assert metal.space_check(space).is_empty()
    assert device.gate_bar.bottom - max(b.top for b in device.stripes) >= space


def test_every_shape_on_grid(placed):
    layout, top, _ = placed
    off_grid = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                points = [shape.text.transformed(shapes.trans()).trans.disp]
            else:
                points = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
            off_grid += [(layout.get_info(index), p) for p in points if p.x % GRID_DBU or p.y % GRID_DBU]
            shapes.next()

    assert top.bbox().width() > 0
    assert off_grid == []


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def test_tap_terminal(cell):
    tap = devices.place_tap(cell, "ptap1", 1.0, 2.0)

    metal = tap.terminals["B"].boxes[0]
    assert tap.terminals["B"].layer == "Metal1"
    assert metal.left >= 1000 and metal.bottom >= 2000


@pytest.mark.parametrize("kind, width, message", [
    ("ntap1", 0.99, "under 1.0 um"),
    ("ptap1", 0.775, "under 0.78 um"),
    ("ptap1", 0.783, "off the 0.005 um grid"),
    ("ntap2", 1.0, "unknown device 'ntap2'"),
])
def test_bad_tap_refused(cell, kind, width, message):
    with pytest.raises(RuleError, match=message):
        devices.place_tap(cell, kind, 0, 0, w=width)


# ----------------------------------------------------------------------------
# Kit loading
# ----------------------------------------------------------------------------

def test_kit_loads_beside_another_build(tmp_path):
    # A folder under the name that the kit gives one of its preprocessed modules
    # stands for a second build that holds that name at the same moment.
    (tmp_path / "via_stack_code_pre.py").mkdir()
    source = Path(__file__).resolve().parents[1] / "src"
    run = subprocess.run([sys.executable, "-c", "from sg13layout.devices import pcell_library; pcell_library()"],
                         capture_output=True, text=True, timeout=120,
                         env={**os.environ, "TMPDIR": str(tmp_path), "PYTHONPATH": str(source)})

    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]
