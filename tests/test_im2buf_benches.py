# ============================================================================
# test_im2buf_benches.py   im2buf benches on stand-in cells
# ============================================================================

import importlib.util
import math
import re
from pathlib import Path

import pytest

import standins
from standins import wrapped

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
POINTS  = ROOT / "analysis" / "im2buf_op_points.sp"
BLOCK   = ROOT / "blocks" / "im2buf" / "im2buf.spice"
CLOAD   = 1e-12      # the decks' load on OUT
CARRIER = 21e6       # reference frequency of the bandwidth

BUFFER_PORTS = "inp inn out ibias iref ibdac vdd vss"
DAC_PORTS    = "d0 d1 d2 d3 d4 iout ibias vdd vss"


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

# The decks place im2buf, so each run takes the block's own schematic with a
# stand-in buffer and a stand-in dac5 under it.

def buffer(case, **values):
    return wrapped(case, "buffer", BUFFER_PORTS, **values)


def dac5(weights_ua=None, case="dac5_code_standin"):
    values = {f"w{bit}": f"{weight}u" for bit, weight in enumerate(weights_ua or ())}
    return wrapped(case, "dac5", DAC_PORTS, **values)


def run_deck(tmp_path, deck, *cells):
    return standins.run_deck(BENCHES / deck, tmp_path, [BLOCK.read_text(), *cells])


def failed(ran):
    return ran.returncode != 0 or "Error" in ran.output or "failed" in ran.output


def dac_current(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


# ----------------------------------------------------------------------------
# Supply current over the code sweep
# ----------------------------------------------------------------------------

# buffer_supply_standin draws 1 mA quiescent, 0.6 mA in the OUT divider and
# the DAC current through its reference, and the deck adds its 20 uA of IBIAS.
# The stand-in dac5 sinks its bit weights, so
#   I_DD(code) = 1.62 mA + sum of the weights of the set bits
# Each weight exceeds the sum of those below it, so every code has its own
# current, and a swapped, inverted or short bit moves it by 1 uA or more. A
# reading taken inside an edge would be off by half a weight or more.
BASE_MA = 1.62
WEIGHTS = (1, 3, 7, 17, 41)      # uA
CODE    = re.compile(r"^code (\S+) idd (\S+) mA\s*$", re.M)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


op_compare = load("op_compare", ROOT / "analysis" / "op_compare.py")


def supply_ma(code, weights):
    return BASE_MA + dac_current(code, weights) / 1000


def sweep(folder):
    """VDD current in mA of each code, from the deck's idd.txt."""
    return [1000 * current for current in op_compare.read_currents(folder / "idd.txt")]


def run_points(tmp_path, *cells):
    return standins.run_deck(POINTS, tmp_path, [BLOCK.read_text(), *cells])


# The stand-in dac5_diverge_standin has no working point once D4 is set. With
# D4 inverted in front of it, code 0 has none either.
def inverted_diverging_dac5():
    return ((standins.CASES / "dac5_diverge_standin.spice").read_text()
            + f".subckt dac5 {DAC_PORTS}\n"
            + "binvert d4n vss v = v(vdd,vss) - v(d4,vss)\n"
            + "xstandin d0 d1 d2 d3 d4n iout ibias vdd vss dac5_diverge_standin\n"
            + ".ends dac5\n")


# last-code-high   every weight draws, 1.62 + 69 uA = 1.689 mA at code 31
# first-code-high  every weight returns, 1.62 mA at code 0, 1.551 mA at 31
# inner-code-high  D1 and D3 return, 1.62 + 49 uA = 1.669 mA at code 21
@pytest.mark.parametrize("weights, peak_code, peak_ma", [
    pytest.param((1, 3, 7, 17, 41),      31, 1.689, id="last-code-high"),
    pytest.param((-1, -3, -7, -17, -41),  0, 1.620, id="first-code-high"),
    pytest.param((1, -3, 7, -17, 41),    21, 1.669, id="inner-code-high"),
])
def test_op_picks_the_largest_code(tmp_path, weights, peak_code, peak_ma):
    ran = run_deck(tmp_path, "im2buf_op.sp", buffer("buffer_supply_standin"), dac5(weights))
    assert not failed(ran), ran.output

    by_hand = max(range(32), key=lambda code: supply_ma(code, weights))
    assert by_hand == peak_code
    assert ran.figures["idd_ma"] == pytest.approx(peak_ma, abs=2e-5)
    assert ran.figures["idd_ma"] == pytest.approx(supply_ma(peak_code, weights), abs=2e-5)
    assert ran.figures["idd_code"] == peak_code


def test_op_sweep_sets_the_bits_of_every_code(tmp_path):
    ran = run_deck(tmp_path, "im2buf_op.sp", buffer("buffer_supply_standin"), dac5(WEIGHTS))
    assert not failed(ran), ran.output

    for code, idd in enumerate(sweep(tmp_path)):
        assert idd == pytest.approx(supply_ma(code, WEIGHTS), abs=2e-5), f"code {code}"


def test_op_missing_cell_fails(tmp_path):
    ran = run_deck(tmp_path, "im2buf_op.sp", buffer("buffer_supply_standin"))
    assert failed(ran), ran.output
    assert "idd_ma" not in ran.figures
    assert "idd_code" not in ran.figures
    assert not (tmp_path / "idd.txt").exists()


# The transient stops in the edge to code 16, between 16 and 16.0025 code
# periods of 2 us, and the 16 codes before it must not give a figure.
def test_op_stopped_transient_fails(tmp_path):
    ran = run_deck(tmp_path, "im2buf_op.sp", buffer("buffer_supply_standin"),
                   dac5(case="dac5_diverge_standin"))
    assert ran.returncode != 0, ran.output
    stopped = re.search(r"Error: the transient stopped at (\S+) s, before the end of code 31", ran.output)
    assert stopped, ran.output
    assert 32e-6 <= float(stopped.group(1)) < 32.005e-6
    assert not ran.figures
    assert not (tmp_path / "idd.txt").exists()


# With no operating point at code 0 the transient never starts.
def test_op_code_without_operating_point_fails(tmp_path):
    ran = run_deck(tmp_path, "im2buf_op.sp", buffer("buffer_supply_standin"), inverted_diverging_dac5())
    assert ran.returncode != 0, ran.output
    assert "Error: the transient stopped at 0 s, before the end of code 31" in ran.output
    assert not ran.figures
    assert not (tmp_path / "idd.txt").exists()


# The two guards below can't be reached from a stand-in cell. Each is checked
# on a copy of the deck with one line changed, a deliberate test bug that the
# product never carries: a linearize of a source that does not exist, and
# code 5 made not a number after the linearize.
@pytest.mark.parametrize("line, change, message", [
    pytest.param("linearize i(vsupply)\n", "linearize i(vmissing)\n",
                 "Error: the code grid holds 0 readings of the VDD current, not 33", id="no-grid"),
    pytest.param("linearize i(vsupply)\n",
                 "linearize i(vsupply)\nlet huge = 1e308*10\nlet vsupply#branch[6] = huge - huge\n",
                 "Error: only 31 of the 32 codes have a reading", id="not-a-number"),
])
def test_op_code_without_reading_fails(tmp_path, line, change, message):
    text = (BENCHES / "im2buf_op.sp").read_text()
    assert text.count(line) == 1
    (tmp_path / "changed").mkdir()
    deck = tmp_path / "changed" / "im2buf_op.sp"
    deck.write_text(text.replace(line, change))

    ran = standins.run_deck(deck, tmp_path, [BLOCK.read_text(), buffer("buffer_supply_standin"), dac5(WEIGHTS)])
    assert ran.returncode != 0, ran.output
    assert message in ran.output
    assert not ran.figures


# ----------------------------------------------------------------------------
# Study deck of one operating point per code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weights", [
    pytest.param(WEIGHTS, id="last-code-high"),
    pytest.param((1, -3, 7, -17, 41), id="inner-code-high"),
])
def test_points_deck_matches_the_sweep(tmp_path, weights):
    (tmp_path / "sweep").mkdir()
    (tmp_path / "points").mkdir()
    ran = run_deck(tmp_path / "sweep", "im2buf_op.sp", buffer("buffer_supply_standin"), dac5(weights))
    points = run_points(tmp_path / "points", buffer("buffer_supply_standin"), dac5(weights))
    assert not failed(ran), ran.output
    assert not failed(points), points.output

    assert sweep(tmp_path / "points") == pytest.approx(sweep(tmp_path / "sweep"), abs=2e-5)
    assert [float(idd) for _, idd in CODE.findall(points.output)] == pytest.approx(sweep(tmp_path / "points"), abs=2e-5)
    assert points.figures["idd_ma"] == pytest.approx(ran.figures["idd_ma"], abs=2e-5)
    assert points.figures["idd_code"] == ran.figures["idd_code"]


def test_points_missing_cell_fails(tmp_path):
    ran = run_points(tmp_path, buffer("buffer_supply_standin"))
    assert failed(ran), ran.output
    assert "idd_ma" not in ran.figures
    assert "idd_code" not in ran.figures


# Codes 16 to 31 have no operating point, and the 16 codes before them must
# not give a figure. idd.txt then holds those 16 codes only.
def test_points_code_without_operating_point_fails(tmp_path):
    ran = run_points(tmp_path, buffer("buffer_supply_standin"), dac5(case="dac5_diverge_standin"))
    assert failed(ran), ran.output
    assert "only 16 of the 32 codes have an operating point" in ran.output
    assert "idd_ma" not in ran.figures
    assert "idd_code" not in ran.figures
    assert [float(code) for code, _ in CODE.findall(ran.output)] == list(range(16))
    with pytest.raises(op_compare.CompareError, match="holds 16 of 32 codes"):
        op_compare.read_currents(tmp_path / "idd.txt")


# ----------------------------------------------------------------------------
# Gain and bandwidth at codes 0, 16 and 31
# ----------------------------------------------------------------------------

# buffer_pole_standin is a transconductance into RLOAD, one pole with the
# deck's 1 pF. Its extra conductance is GEXTRA x (base + slope x I_DAC / 93 uA),
# with I_DAC set here by the stand-in dac5's weights.
TRANSCONDUCTANCE = 8e-3
RLOAD            = 250.0
GEXTRA           = 4e-3
BINARY           = (3, 6, 12, 24, 48)       # uA, 93 uA at code 31
CODES            = (0, 16, 31)


def pole(base=0, slope=0, gextra=GEXTRA):
    return buffer("buffer_pole_standin", gm=TRANSCONDUCTANCE, rload=RLOAD, gextra=gextra, base=base, slope=slope)


def conductance(code, weights, base, slope, gextra=GEXTRA):
    return 1 / RLOAD + gextra * (base + slope * dac_current(code, weights) / 93)


def expected(conductance):
    """Gain at 21 MHz and the frequency 3.000 dB below it, for one pole."""
    return standins.one_pole(TRANSCONDUCTANCE, conductance, CLOAD, CARRIER)


# With no extra conductance every code has the pole at 1/(2 pi 250 ohm 1 pF)
# = 636.6 MHz, and the edge measured from 21 MHz lies 0.1 % above it.
def test_ac_one_pole(tmp_path):
    ran = run_deck(tmp_path, "im2buf_ac.sp", pole(), dac5(BINARY))
    assert not failed(ran), ran.output

    corner_mhz = 1 / (2 * math.pi * RLOAD * CLOAD) / 1e6
    gain_db, edge_mhz = expected(1 / RLOAD)
    assert corner_mhz == pytest.approx(636.62, abs=0.01)
    for code in CODES:
        assert ran.figures[f"bw_code{code}_mhz"] == pytest.approx(edge_mhz, rel=0.002)
    assert ran.figures["bw_mhz"] == pytest.approx(corner_mhz, rel=0.002)
    assert ran.figures["bw_mhz"] == pytest.approx(edge_mhz, rel=0.002)
    assert ran.figures["gain_db"] == pytest.approx(gain_db, abs=0.02)


# narrowest-at-0   conductance 4, 6.06 and 8 mS at codes 0, 16 and 31
# narrowest-at-31  8, 5.94 and 4 mS
# narrowest-at-16  8, 5.94 and 6.11 mS, as D0 to D3 return 1 uA each
@pytest.mark.parametrize("weights, base, slope, narrowest, lowest_gain", [
    pytest.param(BINARY,               0,  1,  0, 31, id="narrowest-at-0"),
    pytest.param(BINARY,               1, -1, 31,  0, id="narrowest-at-31"),
    pytest.param((-1, -1, -1, -1, 48), 1, -1, 16,  0, id="narrowest-at-16"),
])
def test_ac_picks_the_least(tmp_path, weights, base, slope, narrowest, lowest_gain):
    ran = run_deck(tmp_path, "im2buf_ac.sp", pole(base, slope), dac5(weights))
    assert not failed(ran), ran.output

    by_hand = {code: expected(conductance(code, weights, base, slope)) for code in CODES}
    assert min(CODES, key=lambda code: by_hand[code][1]) == narrowest
    assert min(CODES, key=lambda code: by_hand[code][0]) == lowest_gain
    for code in CODES:
        assert ran.figures[f"bw_code{code}_mhz"] == pytest.approx(by_hand[code][1], rel=0.002), f"code {code}"
        assert ran.figures[f"gain_code{code}_db"] == pytest.approx(by_hand[code][0], abs=0.02), f"code {code}"
    assert ran.figures["bw_mhz"] == pytest.approx(by_hand[narrowest][1], rel=0.002)
    assert ran.figures["gain_db"] == pytest.approx(by_hand[lowest_gain][0], abs=0.02)


# The trap of buffer_notch_standin (100 uH, 10.132 pF and 100 ohm in series,
# 5 MHz) pulls OUT 10.9 dB below its gain at 21 MHz.
# The edge must still be the one above 21 MHz, found here on the impedance of
# the network by bisection.
TRAP = {"ltrap": 100e-6, "ctrap": 10.132e-12, "rtrap": 100.0}


def trap_gain(frequency):
    omega = 2 * math.pi * frequency
    trap = TRAP["rtrap"] + 1j * omega * TRAP["ltrap"] + 1 / (1j * omega * TRAP["ctrap"])
    admittance = 1 / RLOAD + 1j * omega * CLOAD + 1 / trap
    return TRANSCONDUCTANCE * abs(1 / admittance)


def trap_edge(low, high):
    target = trap_gain(CARRIER) * 10 ** (-3 / 20)
    for _ in range(100):
        middle = math.sqrt(low * high)
        if trap_gain(middle) > target:
            low = middle
        else:
            high = middle
    return low


def test_ac_dip_below_the_carrier_is_not_the_edge(tmp_path):
    ran = run_deck(tmp_path, "im2buf_ac.sp", buffer("buffer_notch_standin", **TRAP), dac5(BINARY))
    assert not failed(ran), ran.output

    gain_db = 20 * math.log10(trap_gain(CARRIER))
    assert 20 * math.log10(trap_gain(5e6)) < gain_db - 3
    edge_mhz = trap_edge(CARRIER, 1e11) / 1e6
    assert trap_edge(1e5, 5e6) / 1e6 < 5
    for code in CODES:
        assert ran.figures[f"bw_code{code}_mhz"] == pytest.approx(edge_mhz, rel=0.002), f"code {code}"
    assert ran.figures["bw_mhz"] == pytest.approx(edge_mhz, rel=0.002)
    assert ran.figures["gain_db"] == pytest.approx(gain_db, abs=0.02)


# A conductance above 0.63 S puts the pole past the 100 GHz end of the sweep,
# so the edge measure fails at that code.
#   at-first  1 S x (1 - I_DAC / 93 uA): 1.004 S at code 0, 0.488 S (77.7 GHz) at 16
#   at-last   2 S x I_DAC / 93 uA, D4 idle: 0.972 S at code 31, 4 mS at 0 and 16
@pytest.mark.parametrize("cell, weights, kept", [
    pytest.param(buffer("buffer_flat_standin"), BINARY,            (),      id="every-code"),
    pytest.param(pole(1, -1, gextra=1),         BINARY,            (16, 31), id="at-first"),
    pytest.param(pole(0, 1, gextra=2),          (3, 6, 12, 24, 0), (0, 16),  id="at-last"),
])
def test_ac_failed_measure_voids_the_run(tmp_path, cell, weights, kept):
    ran = run_deck(tmp_path, "im2buf_ac.sp", cell, dac5(weights))
    assert failed(ran), ran.output
    assert "bw_mhz" not in ran.figures

    for code in CODES:
        assert (f"bw_code{code}_mhz" in ran.figures) == (code in kept), f"code {code}"


def test_ac_missing_cell_fails(tmp_path):
    ran = run_deck(tmp_path, "im2buf_ac.sp", pole())
    assert failed(ran), ran.output
    assert "bw_mhz" not in ran.figures
    assert "gain_db" not in ran.figures


# ----------------------------------------------------------------------------
# Bias copy of the buffer schematic at tt
# ----------------------------------------------------------------------------

# XN0 to XN1 and XP0 to XP2 are both 1:1, so IBDAC is IBIAS to first order.
# What is left is channel-length modulation, (gds / Id) times the difference
# in drain voltage at each copy. In the run at tt, XN1 has 0.24 /V and sits
# 21 mV below XN0, and XP2 has 0.03 /V and sits 10 mV below XP0, which takes
# 0.54 % off the copy. Moving IBDAC from 0.42 to 0.50 V moved the copy by a
# further 0.24 %. The tolerance of 2 % covers that error almost four times
# over, and still fails a copy that is a quarter out, let alone 0.5 or 5.
COPY_CONFIG = "tests/cases/bias_copy.toml"
COPY_TOL    = 0.02
POINT       = re.compile(r"^working point: (x\w+) (\S+) (\S+) (\S+)\s*$", re.M)


def parse_copy(text):
    """Figures and the mirror working points, device -> (ids uA, vds V, gds/ids 1/V)."""
    figures = standins.figures(text)
    for name in ("copy_ratio", "copy_ratio_low", "copy_ratio_high"):
        if name not in figures:
            raise AssertionError(f"the run log holds no {name}")
    points = {device: tuple(float(value) for value in values) for device, *values in POINT.findall(text)}
    for device in ("xn0", "xn1", "xp0", "xp2"):
        if device not in points:
            raise AssertionError(f"the run log has no working point of {device}")
    return figures, points


def one_to_one(ratio):
    return abs(ratio - 1) <= COPY_TOL


def copy_by_hand(points):
    """First-order copy of each 1:1 mirror, from the copy's slope and the drain voltages."""
    ratio = 1.0
    for reference, copy in (("xn0", "xn1"), ("xp0", "xp2")):
        slope = points[copy][2]
        ratio *= 1 + slope * (points[copy][1] - points[reference][1])
    return ratio


@pytest.fixture(scope="module")
def bias_copy():
    result, log = standins.schematic_run(COPY_CONFIG, "bias_copy", "bias_copy")
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_copy(log.read_text())


def test_bias_copy_is_one_to_one(bias_copy):
    figures, _ = bias_copy
    for name in ("copy_ratio", "copy_ratio_low", "copy_ratio_high"):
        assert one_to_one(figures[name]), f"{name} = {figures[name]}"


# The hand value follows the sign of each drain difference, which here is
# 1 % from the value with both signs swapped.
def test_bias_copy_matches_the_mirrors_by_hand(bias_copy):
    figures, points = bias_copy
    assert points["xn0"][0] == pytest.approx(20.0, rel=1e-4)
    assert figures["copy_ratio"] == pytest.approx(copy_by_hand(points), abs=2e-4)
    assert figures["copy_ratio"] == pytest.approx(points["xp2"][0] / points["xn0"][0], abs=1e-5)


@pytest.mark.parametrize("ratio, within", [
    pytest.param(1.0 + COPY_TOL * 1.01, False, id="just-above"),
    pytest.param(1.0 - COPY_TOL * 1.01, False, id="just-below"),
    pytest.param(1.0 - COPY_TOL * 0.99, True,  id="just-inside"),
    pytest.param(0.5,                   False, id="half"),
    pytest.param(5.0,                   False, id="five"),
])
def test_bias_copy_tolerance(ratio, within):
    assert one_to_one(ratio) == within


def test_bias_copy_log_without_a_ratio_fails():
    with pytest.raises(AssertionError, match="no copy_ratio_high"):
        parse_copy("copy_ratio = 0.99\ncopy_ratio_low = 0.99\nworking point: xn0 20 0.4 0.2\n")


def test_bias_copy_log_without_a_device_fails():
    text = "copy_ratio = 0.99\ncopy_ratio_low = 0.99\ncopy_ratio_high = 0.99\nworking point: xn0 20 0.4 0.2\n"
    with pytest.raises(AssertionError, match="no working point of xn1"):
        parse_copy(text)


def test_bias_copy_garbled_ratio_fails():
    text = "copy_ratio = \ncopy_ratio_low = 0.99\ncopy_ratio_high = 0.99\n"
    with pytest.raises(AssertionError, match="no copy_ratio$"):
        parse_copy(text)
