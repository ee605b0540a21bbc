# ============================================================================
# test_buffer_benches.py   buffer benches on stand-in circuits
# ============================================================================

import math
from pathlib import Path

import pytest

import standins
from standins import wrapped

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CLOAD   = 1e-12      # the decks' load on OUT
CARRIER = 21e6       # reference frequency of the bandwidth


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

# Each stand-in is a case file placed by a cell named buffer, which the deck's
# instance xdut binds to.

PORTS = "inp inn out ibias iref ibdac vdd vss"


def standin(case, **values):
    return wrapped(case, "buffer", PORTS, **values)


def run_deck(tmp_path, deck, cells):
    ran = standins.run_deck(BENCHES / deck, tmp_path, [cells])
    return ran.figures, ran


def failed(ran):
    return ran.returncode != 0 or "Error" in ran.output or "failed" in ran.output


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

# 1 mA quiescent, 20 uA of IBIAS, 0.6 mA in the OUT divider, and I_DAC drawn
# from VDD through the reference. The falling variant returns 3 x I_DAC to VDD.
RISING  = standin("buffer_supply_standin", returned=0)
FALLING = standin("buffer_supply_standin", returned=3)


def test_op_idd_larger_at_full_scale(tmp_path):
    found, ran = run_deck(tmp_path, "buffer_op.sp", RISING)
    assert not failed(ran), ran.output
    assert found["idd_idac0_ma"] == pytest.approx(1.62, rel=1e-3)
    assert found["idd_idac93_ma"] == pytest.approx(1.713, rel=1e-3)
    assert found["idd_ma"] == pytest.approx(1.713, rel=1e-3)
    assert found["vout_idac0_v"] == pytest.approx(0.6, rel=1e-3)
    assert found["vout_idac93_v"] == pytest.approx(0.6, rel=1e-3)


def test_op_idd_larger_at_zero(tmp_path):
    found, ran = run_deck(tmp_path, "buffer_op.sp", FALLING)
    assert not failed(ran), ran.output
    assert found["idd_idac0_ma"] == pytest.approx(1.62, rel=1e-3)
    assert found["idd_idac93_ma"] == pytest.approx(1.434, rel=1e-3)
    assert found["idd_ma"] == pytest.approx(1.62, rel=1e-3)


def test_op_missing_cell_fails(tmp_path):
    found, ran = run_deck(tmp_path, "buffer_op.sp", "")
    assert failed(ran), ran.output
    assert "idd_ma" not in found


# ----------------------------------------------------------------------------
# Gain and bandwidth
# ----------------------------------------------------------------------------

# A transconductance into a resistor, with the deck's 1 pF, is one pole at
# 1/(2 pi R C). A conductance set by I_DAC (drop of 93 mV on rreference at full
# scale) moves the pole with the DAC current.
TRANSCONDUCTANCE = 8e-3
RLOAD            = 250.0
GEXTRA           = 4e-3

def pole(base=0, slope=0):
    """The extra conductance is GEXTRA x (base + slope x I_DAC / 93 uA)."""
    return standin("buffer_pole_standin", gm=TRANSCONDUCTANCE, rload=RLOAD, gextra=GEXTRA, base=base, slope=slope)


def expected(conductance):
    """Gain at 21 MHz and the frequency 3.000 dB below it, for one pole."""
    return standins.one_pole(TRANSCONDUCTANCE, conductance, CLOAD, CARRIER)


def test_ac_one_pole(tmp_path):
    found, ran = run_deck(tmp_path, "buffer_ac.sp", pole())
    assert not failed(ran), ran.output

    corner_mhz = 1 / (2 * math.pi * RLOAD * CLOAD) / 1e6
    gain_db, edge_mhz = expected(1 / RLOAD)
    assert found["bw_mhz"] == pytest.approx(corner_mhz, rel=0.02)
    assert found["bw_mhz"] == pytest.approx(edge_mhz, rel=0.002)
    assert found["gain_db"] == pytest.approx(gain_db, abs=0.02)


@pytest.mark.parametrize("base, slope, wider", [
    pytest.param(0,  1, "idac93", id="wider-at-full-scale"),
    pytest.param(1, -1, "idac0",  id="wider-at-zero"),
])
def test_ac_picks_the_lesser(tmp_path, base, slope, wider):
    found, ran = run_deck(tmp_path, "buffer_ac.sp", pole(base, slope))
    assert not failed(ran), ran.output

    narrower = "idac0" if wider == "idac93" else "idac93"
    gain_wide, edge_wide = expected(1 / RLOAD + GEXTRA)
    gain_narrow, edge_narrow = expected(1 / RLOAD)
    assert found[f"bw_{wider}_mhz"] == pytest.approx(edge_wide, rel=0.002)
    assert found[f"bw_{narrower}_mhz"] == pytest.approx(edge_narrow, rel=0.002)
    assert found["bw_mhz"] == pytest.approx(edge_narrow, rel=0.002)
    assert found["gain_db"] == pytest.approx(gain_wide, abs=0.02)


def test_ac_without_corner_fails(tmp_path):
    found, ran = run_deck(tmp_path, "buffer_ac.sp", standin("buffer_flat_standin"))
    assert failed(ran), ran.output
    assert "bw_mhz" not in found
    assert "bw_idac0_mhz" not in found
