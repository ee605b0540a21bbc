# ============================================================================
# test_dac5_bench.py   dac5 DNL bench on stand-in cells
# ============================================================================

import re
import tomllib
from pathlib import Path
from typing import NamedTuple

import pytest

from sg13layout import dnl
from standins import run_deck, wrapped

ROOT = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "dac5_dnl.sp"
POINTS = ROOT / "analysis" / "dac5_dnl_points.sp"


# ----------------------------------------------------------------------------
# Stand-in cells and hand figures
# ----------------------------------------------------------------------------

# Bit k of the stand-in dac5 sinks 2^k units (the MSB msb units) and rout from
# IOUT to VSS adds V(IOUT) / rout. The stand-in buffer ties IREF to VDD through
# RREF, so a code of weight W units draws
#   I = (UNIT W rout + VDD) / (rout + RREF)
# Holding IOUT MARGIN below IREF takes MARGIN / (rout + RREF) from code 31, so
#   drop = 100 MARGIN / (UNIT W_31 rout + VDD) %
# The current is affine in W, so the end-point DNL is that of the weights, and
# an MSB of 16 + e units reads (1 + e) 31 / (31 + e) - 1 at code 16.
VDD    = 1.2       # V
MARGIN = 0.05      # V
UNIT   = 3e-6      # A
RREF   = 5e3       # ohm

# The code stand-in is given 10^k units of SPELLED_UNIT for bit k, so code 22
# (bits 1, 2 and 4) draws 10110 nA.
SPELLED_UNIT = 1e-9                                                  # A
SPELLED      = {0: 0, 1: 1, 2: 10, 5: 101, 8: 1000, 15: 1111, 16: 10000, 22: 10110, 31: 11111}


class Case(NamedTuple):
    msb:        float    # units
    rout:       float    # ohm
    currents:   dict     # uA by code
    iout_min_v: float
    drop_pct:   float
    compliant:  bool     # drop within the dac5_compliance limit
    dnl_16:     float    # LSB, signed
    lsb_ua:     float
    monotonic:  int


# msb-short     MSB half a unit short, rout 620k (625k with RREF)
#   I_0   = 1.2 / 625k                       =  1.92 uA
#   I_31  = (3u x 30.5 x 620k + 1.2) / 625k  = 92.688 uA, IOUT at 1.2 - 0.46344 V
#   drop  = 5 / 57.93                        =  0.086311 %
#   DNL   = 0.5 x 31 / 30.5 - 1              = -0.491803
# msb-long      MSB half a unit long, rout 470k, drop past the 0.1 % limit
#   I_0   = 1.2 / 475k                       =  2.526316 uA
#   I_31  = (3u x 31.5 x 470k + 1.2) / 475k  = 96.031579 uA, IOUT at 1.2 - 0.480158 V
#   drop  = 5 / 45.615                       =  0.109613 %
#   DNL   = 1.5 x 31 / 31.5 - 1              =  0.476190
# msb-reversed  MSB returns half a unit, so code 15 draws the most and IOUT is
# lowest there and not at code 31
#   I_15  = (3u x 15 x 620k + 1.2) / 625k    = 46.56 uA, IOUT at 1.2 - 0.2328 V
#   I_31  = 28.17 / 625k                     = 45.072 uA
#   drop  = 5 / 28.17                        =  0.177494 %
#   LSB   = (45.072 - 1.92) / 31             =  1.392 uA
#   DNL   = (0.432 - 46.56) / 1.392 - 1      = -34.137931
BENCHES = {
    "msb-short":    Case(15.5, 620e3, {0: 1.92, 15: 46.56, 16: 48.048, 31: 92.688},
                         0.73656, 0.086311, True, -15 / 30.5, 2.928, 1),
    "msb-long":     Case(16.5, 470e3, {0: 2.526316, 15: 47.052632, 16: 51.505263, 31: 96.031579},
                         0.719842, 0.109613, False, 15 / 31.5, 3.016299, 1),
    "msb-reversed": Case(-0.5, 620e3, {0: 1.92, 15: 46.56, 16: 0.432, 31: 45.072},
                         0.9672, 0.177494, False, -46.128 / 1.392 - 1, 1.392, 0),
}


def weight(code, msb):
    return sum(size for bit, size in enumerate([1, 2, 4, 8, msb]) if code >> bit & 1)


def current(code, case):
    return (UNIT * weight(code, case.msb) * case.rout + VDD) / (case.rout + RREF)


def dac5(**values):
    return wrapped("dac5_standin", "dac5", "d0 d1 d2 d3 d4 iout ibias vdd vss", **values)


def buffer():
    return wrapped("buffer_iref_standin", "buffer", "inp inn out ibias iref ibdac vdd vss", rref=RREF)


def diverging_dac5():
    return wrapped("dac5_diverge_standin", "dac5", "d0 d1 d2 d3 d4 iout ibias vdd vss")


def spelling_dac5():
    weights = {f"w{bit}": SPELLED_UNIT * 10 ** bit for bit in range(5)}
    return wrapped("dac5_code_standin", "dac5", "d0 d1 d2 d3 d4 iout ibias vdd vss", **weights)


def limit(row):
    config = tomllib.loads((ROOT / "signoff" / "im2buf.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


# ----------------------------------------------------------------------------
# Running the deck
# ----------------------------------------------------------------------------

def run_bench(folder, cells, deck=DECK):
    ran = run_deck(deck, folder, cells)
    ran.sweep = folder / "dnl.txt"
    return ran


@pytest.fixture(scope="module", params=list(BENCHES))
def bench(request, tmp_path_factory):
    case = BENCHES[request.param]
    ran = run_bench(tmp_path_factory.mktemp(request.param), [dac5(msb=case.msb, rout=case.rout), buffer()])
    ran.case = case
    return ran


def ran_clean(ran):
    return ran.returncode == 0 and "Error" not in ran.output


# ----------------------------------------------------------------------------
# Code inputs of the sweep
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def spelled(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("spelled"), [spelling_dac5(), buffer()])


def test_sweep_sets_the_bits_of_every_code(spelled):
    assert ran_clean(spelled), spelled.output
    units = dnl.read_codes(spelled.sweep) / SPELLED_UNIT

    for code, by_hand in SPELLED.items():
        assert units[code] == pytest.approx(by_hand, abs=1e-3), f"code {code}"
    for code in range(32):
        assert units[code] == pytest.approx(int(format(code, "b")), abs=1e-3), f"code {code}"


def test_sweep_lowest_iout_is_at_code_31(spelled):
    assert ran_clean(spelled), spelled.output
    assert spelled.figures["iout_min_v"] == pytest.approx(VDD - RREF * 11111 * SPELLED_UNIT, rel=1e-5)
    assert spelled.figures["iout_drop_pct"] == pytest.approx(0, abs=1e-6)


# ----------------------------------------------------------------------------
# Figures against the hand calculation
# ----------------------------------------------------------------------------

def test_current_of_every_code(bench):
    assert ran_clean(bench), bench.output
    currents = dnl.read_codes(bench.sweep)

    for code, by_hand in bench.case.currents.items():
        assert currents[code] * 1e6 == pytest.approx(by_hand, rel=1e-5), f"code {code}"
    for code in range(32):
        assert currents[code] == pytest.approx(current(code, bench.case), rel=1e-5), f"code {code}"


def test_compliance(bench):
    assert ran_clean(bench), bench.output
    case = bench.case
    lowest = VDD - RREF * max(current(code, case) for code in range(32))
    drop = 100 * MARGIN / (UNIT * weight(31, case.msb) * case.rout + VDD)

    assert bench.figures["iout_min_v"] == pytest.approx(case.iout_min_v, rel=1e-5)
    assert bench.figures["iout_min_v"] == pytest.approx(lowest, rel=1e-5)
    assert bench.figures["iout_drop_pct"] == pytest.approx(case.drop_pct, rel=1e-5)
    assert bench.figures["iout_drop_pct"] == pytest.approx(drop, rel=1e-5)
    assert (bench.figures["iout_drop_pct"] <= limit("dac5_compliance")) == case.compliant


def test_dnl_at_the_planted_bit(bench):
    assert ran_clean(bench), bench.output
    found = dnl.figures(bench.sweep)

    assert found["dnl_code"] == 16
    assert found["dnl_lsb"] == pytest.approx(abs(bench.case.dnl_16), abs=1e-4)
    assert dnl.linearity(dnl.read_codes(bench.sweep))["dnl"][15] == pytest.approx(bench.case.dnl_16, abs=1e-4)
    assert found["lsb_ua"] == pytest.approx(bench.case.lsb_ua, rel=1e-5)
    assert found["monotonic"] == bench.case.monotonic


# ----------------------------------------------------------------------------
# Study deck of one operating point per code
# ----------------------------------------------------------------------------

# The study deck prints the code 31 current to six digits before it takes the
# drop, so the drops are compared to 1e-3 of themselves.
@pytest.mark.parametrize("cells", [
    pytest.param(lambda: [spelling_dac5(), buffer()], id="spelled"),
    pytest.param(lambda: [dac5(msb=15.5, rout=620e3), buffer()], id="msb-short"),
])
def test_points_deck_matches_the_sweep(tmp_path, cells):
    (tmp_path / "sweep").mkdir()
    (tmp_path / "points").mkdir()
    sweep = run_bench(tmp_path / "sweep", cells())
    points = run_bench(tmp_path / "points", cells(), POINTS)
    assert ran_clean(sweep), sweep.output
    assert ran_clean(points), points.output

    assert dnl.read_codes(points.sweep) == pytest.approx(dnl.read_codes(sweep.sweep), rel=1e-5, abs=1e-15)
    assert points.figures["iout_min_v"] == pytest.approx(sweep.figures["iout_min_v"], rel=1e-5)
    assert points.figures["iout_drop_pct"] == pytest.approx(sweep.figures["iout_drop_pct"], rel=1e-3, abs=1e-9)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["dac5", "buffer"])
def test_missing_cell_fails(tmp_path, missing):
    cells = {"dac5": dac5(msb=16, rout=620e3), "buffer": buffer()}
    del cells[missing]
    ran = run_bench(tmp_path, list(cells.values()))

    assert ran.returncode != 0 and "Error" in ran.output, ran.output
    assert "iout_min_v" not in ran.figures and "iout_drop_pct" not in ran.figures
    with pytest.raises(dnl.DnlError, match="cannot read"):
        dnl.figures(ran.sweep)


# The stand-in has no working point once D4 is set, so the transient stops in
# the edge to code 16, between 16 and 16.0025 code periods of 2 us.
def test_stopped_transient_fails(tmp_path):
    ran = run_bench(tmp_path, [diverging_dac5(), buffer()])

    assert ran.returncode != 0, ran.output
    stopped = re.search(r"Error: the transient stopped at (\S+) s, before the end of code 31", ran.output)
    assert stopped, ran.output
    assert 32e-6 <= float(stopped.group(1)) < 32.005e-6
    assert not ran.figures
    with pytest.raises(dnl.DnlError, match="cannot read"):
        dnl.figures(ran.sweep)
