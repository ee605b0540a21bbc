# ============================================================================
# test_buffer_benches.py   buffer benches on stand-in circuits
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

CLOAD    = 1e-12      # the decks' load on OUT
CARRIER  = 21e6       # reference frequency of the bandwidth
FIGURE   = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$")


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

# Each stand-in is a subcircuit named buffer with the cell's ports, appended to
# an unchanged copy of the deck, so its instance xdut binds to the stand-in and
# the deck's own measurement lines are the ones under test.

PORTS = ".subckt buffer inp inn out ibias iref vdd vss"


def run_deck(tmp_path, deck, standin):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    text = (BENCHES / deck).read_text()
    lines = text.rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{deck} does not end with .end"
    bench = tmp_path / deck
    bench.write_text("\n".join(lines[:-1] + [standin.strip(), ".end"]) + "\n")

    result = subprocess.run([ngspice, "-b", bench.name], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    return figures(output), output


def figures(output):
    """Numeric "name = number" lines; an empty or garbled value is left out."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return found


def failed(output):
    return "Error" in output or "failed" in output


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

# 1 mA quiescent, 20 uA of IBIAS, 0.6 mA in the OUT divider, and I_DAC drawn
# from VDD through the reference. The falling variant returns 3 x I_DAC to VDD.
SUPPLY_STANDIN = PORTS + """
iquiescent vdd   vss   1m
ribias     ibias vss   10k
rupper     vdd   out   1k
rlower     out   vss   1k
vsense     vdd   sense 0
rreference sense iref  1k
{extra}
.ends
"""

RISING  = SUPPLY_STANDIN.format(extra="")
FALLING = SUPPLY_STANDIN.format(extra="freturn vss vdd vsense 3")


def test_op_idd_larger_at_full_scale(tmp_path):
    found, output = run_deck(tmp_path, "buffer_op.sp", RISING)
    assert not failed(output), output
    assert found["idd_idac0_ma"] == pytest.approx(1.62, rel=1e-3)
    assert found["idd_idac93_ma"] == pytest.approx(1.713, rel=1e-3)
    assert found["idd_ma"] == pytest.approx(1.713, rel=1e-3)
    assert found["vout_idac0_v"] == pytest.approx(0.6, rel=1e-3)
    assert found["vout_idac93_v"] == pytest.approx(0.6, rel=1e-3)


def test_op_idd_larger_at_zero(tmp_path):
    found, output = run_deck(tmp_path, "buffer_op.sp", FALLING)
    assert not failed(output), output
    assert found["idd_idac0_ma"] == pytest.approx(1.62, rel=1e-3)
    assert found["idd_idac93_ma"] == pytest.approx(1.434, rel=1e-3)
    assert found["idd_ma"] == pytest.approx(1.62, rel=1e-3)


def test_op_missing_cell_fails(tmp_path):
    found, output = run_deck(tmp_path, "buffer_op.sp", "")
    assert failed(output), output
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

POLE_STANDIN = PORTS + """
gdrive     vss   out   inp  inn  {gm}
rload      out   vss   {rload}
ribias     ibias vss   10k
rreference vdd   iref  1k
bextra     out   vss   i = v(out)*{gextra}*({scale})
.ends
"""


def pole(scale):
    return POLE_STANDIN.format(gm=TRANSCONDUCTANCE, rload=RLOAD, gextra=GEXTRA, scale=scale)


def expected(conductance):
    """Gain at 21 MHz and the frequency 3.000 dB below it, for one pole."""
    corner = conductance / (2 * math.pi * CLOAD)
    gain = TRANSCONDUCTANCE / conductance / math.sqrt(1 + (CARRIER / corner) ** 2)
    drop = 10 ** 0.3
    edge = corner * math.sqrt(drop * (1 + (CARRIER / corner) ** 2) - 1)
    return 20 * math.log10(gain), edge / 1e6


def test_ac_one_pole(tmp_path):
    found, output = run_deck(tmp_path, "buffer_ac.sp", pole("0"))
    assert not failed(output), output

    corner_mhz = 1 / (2 * math.pi * RLOAD * CLOAD) / 1e6
    gain_db, edge_mhz = expected(1 / RLOAD)
    assert found["bw_mhz"] == pytest.approx(corner_mhz, rel=0.02)
    assert found["bw_mhz"] == pytest.approx(edge_mhz, rel=0.002)
    assert found["gain_db"] == pytest.approx(gain_db, abs=0.02)


@pytest.mark.parametrize("scale, wider", [
    ("(v(vdd)-v(iref))/0.093",     "idac93"),
    ("1 - (v(vdd)-v(iref))/0.093", "idac0"),
])
def test_ac_picks_the_lesser(tmp_path, scale, wider):
    found, output = run_deck(tmp_path, "buffer_ac.sp", pole(scale))
    assert not failed(output), output

    narrower = "idac0" if wider == "idac93" else "idac93"
    gain_wide, edge_wide = expected(1 / RLOAD + GEXTRA)
    gain_narrow, edge_narrow = expected(1 / RLOAD)
    assert found[f"bw_{wider}_mhz"] == pytest.approx(edge_wide, rel=0.002)
    assert found[f"bw_{narrower}_mhz"] == pytest.approx(edge_narrow, rel=0.002)
    assert found["bw_mhz"] == pytest.approx(edge_narrow, rel=0.002)
    assert found["gain_db"] == pytest.approx(gain_wide, abs=0.02)


def test_ac_without_corner_fails(tmp_path):
    flat = PORTS + """
edrive     out   vss   inp  inn  1
ribias     ibias vss   10k
rreference vdd   iref  1k
.ends
"""
    found, output = run_deck(tmp_path, "buffer_ac.sp", flat)
    assert failed(output), output
    assert "bw_mhz" not in found
    assert "bw_idac0_mhz" not in found
