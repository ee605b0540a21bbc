# ============================================================================
# test_dnl.py   DNL and INL of synthetic dac5 code sweeps
# ============================================================================

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sg13layout import dnl

ROOT = Path(__file__).resolve().parents[1]
SRC  = ROOT / "src"

CASES = ROOT / "tests" / "cases" / "dnl_sweeps.py"
cases = importlib.util.spec_from_file_location("dnl_sweeps", CASES)
sweeps = importlib.util.module_from_spec(cases)
cases.loader.exec_module(sweeps)

staircase, write = sweeps.staircase, sweeps.write


def limit(row):
    config = tomllib.loads((ROOT / "signoff" / "im2buf.limits.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


# ----------------------------------------------------------------------------
# Figures against the hand calculation
# ----------------------------------------------------------------------------

def test_ideal_staircase(tmp_path):
    result = dnl.linearity(dnl.read_codes(write(tmp_path / "dnl.txt", staircase())))

    assert result["dnl_lsb"] < 1e-9 and result["inl_lsb"] < 1e-9
    assert result["monotonic"] == 1
    assert result["lsb_ua"] == pytest.approx(3)
    assert result["offset_ua"] == pytest.approx(2)
    assert result["full_scale_ua"] == pytest.approx(95)
    assert result["dnl"].shape == (31,) and result["inl"].shape == (32,)


# The other 30 steps share what the short one lacks, so the end-point LSB stays one
# unit and the short step reads exactly -e LSB.
@pytest.mark.parametrize("code", [1, 16, 31], ids=["first", "msb", "last"])
@pytest.mark.parametrize("short, passes", [(0.6, False), (0.4, True)])
def test_step_short_by_end_point_lsb(code, short, passes):
    others = (31 - (1 - short)) / 30
    sizes = {step: others for step in range(1, 32)}
    sizes[code] = 1 - short
    result = dnl.linearity(staircase(sizes))

    assert result["lsb_ua"] == pytest.approx(3)
    assert result["dnl_lsb"] == pytest.approx(short, abs=1e-9)
    assert result["dnl_code"] == code
    assert (result["dnl_lsb"] <= limit("dnl")) == passes


# One step of 1 - e units among 30 of one unit. The end-point LSB is (31 - e) / 31
# units, so that step reads (1 - e) * 31 / (31 - e) - 1 = -30 e / (31 - e) LSB:
#   e = 0.6   -18 / 30.4  = -0.592105...
#   e = 0.4   -12 / 30.6  = -0.392157...
# Every other step reads e / (31 - e), below 0.02 LSB.
@pytest.mark.parametrize("code", [1, 16, 31], ids=["first", "msb", "last"])
@pytest.mark.parametrize("short, expected, passes", [(0.6, 18 / 30.4, False), (0.4, 12 / 30.6, True)])
def test_one_short_step(code, short, expected, passes):
    result = dnl.linearity(staircase({code: 1 - short}))

    assert 30 * short / (31 - short) == pytest.approx(expected, abs=1e-12)
    assert result["dnl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["dnl"][code - 1] == pytest.approx(-expected, abs=1e-9)
    assert result["dnl_code"] == code
    assert (result["dnl_lsb"] <= limit("dnl")) == passes
    assert result["monotonic"] == 1


# A step 0.3 short and another 0.45 long make 31.15 units, so the LSB is 31.15 / 31 units:
#   short   0.7 * 31 / 31.15 - 1  = -9.45 / 31.15  = -0.303371
#   long    1.45 * 31 / 31.15 - 1 = 13.8 / 31.15   =  0.443018
@pytest.mark.parametrize("short_code, long_code", [(5, 20), (20, 5)], ids=["short-first", "long-first"])
def test_larger_of_two_errors(short_code, long_code):
    result = dnl.linearity(staircase({short_code: 0.7, long_code: 1.45}))

    assert result["dnl_lsb"] == pytest.approx(13.8 / 31.15, abs=1e-9)
    assert result["dnl_code"] == long_code
    assert result["dnl"][short_code - 1] == pytest.approx(-9.45 / 31.15, abs=1e-9)


# A step 0.45 short and another 0.3 long make 30.85 units, so the LSB is 30.85 / 31 units:
#   short   0.55 * 31 / 30.85 - 1  = -13.8 / 30.85  = -0.447326
#   long    1.3 * 31 / 30.85 - 1   =  9.45 / 30.85  =  0.306321
@pytest.mark.parametrize("short_code, long_code", [(5, 20), (20, 5)], ids=["short-first", "long-first"])
def test_larger_of_two_errors_is_short(short_code, long_code):
    result = dnl.linearity(staircase({short_code: 0.55, long_code: 1.3}))

    assert result["dnl_lsb"] == pytest.approx(13.8 / 30.85, abs=1e-9)
    assert result["dnl_code"] == short_code
    assert result["dnl"][long_code - 1] == pytest.approx(9.45 / 30.85, abs=1e-9)


@pytest.mark.parametrize("size", [-0.2, 0.0], ids=["falling", "flat"])
def test_step_that_does_not_rise(size):
    result = dnl.linearity(staircase({10: size}))

    assert result["monotonic"] == 0
    assert result["lsb_ua"] > 0
    assert result["dnl_code"] == 10


# I_k = 2 + 3 k + 0.01 k^2 uA. The LSB is (93 + 9.61) / 31 = 3.31 uA, and the INL is
# 0.01 k (k - 31) / 3.31, whose largest magnitude is 2.4 / 3.31 = 0.725076 LSB. It is
# equal at codes 15 and 16, so either can be reported.
def test_bowed_staircase():
    result = dnl.linearity(sweeps.bowed())

    assert result["lsb_ua"] == pytest.approx(3.31)
    assert result["inl_lsb"] == pytest.approx(2.4 / 3.31, abs=1e-9)
    assert result["inl_code"] in (15, 16)
    assert result["inl"][15] == pytest.approx(-2.4 / 3.31, abs=1e-9)
    assert result["inl"][16] == pytest.approx(-2.4 / 3.31, abs=1e-9)
    assert abs(result["inl"][0]) < 1e-12 and abs(result["inl"][31]) < 1e-12


# Codes 0 and 31 are left alone, so the LSB stays 3 uA and each code reads its
# own error. The two errors differ in size, and every order and sign is run.
@pytest.mark.parametrize("errors, inl_lsb, inl_code", [
    pytest.param({7: 0.3, 22: -0.5},  0.5, 22, id="positive-then-larger-negative"),
    pytest.param({7: -0.5, 22: 0.3},  0.5, 7,  id="larger-negative-then-positive"),
    pytest.param({7: -0.3, 22: 0.5},  0.5, 22, id="negative-then-larger-positive"),
    pytest.param({7: 0.5, 22: -0.3},  0.5, 7,  id="larger-positive-then-negative"),
])
def test_larger_of_two_inl_errors(errors, inl_lsb, inl_code):
    result = dnl.linearity(sweeps.with_inl(errors))

    assert result["lsb_ua"] == pytest.approx(3)
    assert result["inl_lsb"] == pytest.approx(inl_lsb, abs=1e-9)
    assert result["inl_code"] == inl_code
    assert result["inl"][7] == pytest.approx(errors[7], abs=1e-9)
    assert result["inl"][22] == pytest.approx(errors[22], abs=1e-9)


# Printed currents  I_0 = 4.1e-09, I_30 = 9.0312e-05, I_31 = 9.3297e-05 A
#   LSB     = (93.297 - 0.0041) / 31 = 3.0094484 uA
#   DNL_31  = (93.297 - 90.312) / 3.0094484 - 1 = -0.0081239
# The codes are written in float notation (3.000000e+00), which is read as whole numbers.
def test_dnl_against_printed_currents(tmp_path):
    path = tmp_path / "dnl.txt"
    path.write_text("code iout_a\n" + "".join(f"{code:e} {current:g}\n"
                                              for code, current in enumerate(sweeps.printed())))

    by_hand = (93.297 - 90.312) / ((93.297 - 0.0041) / 31) - 1
    result = dnl.linearity(dnl.read_codes(path))

    assert by_hand == pytest.approx(-0.0081239, abs=1e-7)
    assert result["dnl"][30] == pytest.approx(by_hand, abs=1e-9)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def swapped(lines):
    return lines[:5] + [lines[6], lines[5]] + lines[7:]


BROKEN = [
    pytest.param(lambda lines: lines[:-1], "31 of 32 codes, with no line for code 31", id="31-codes"),
    pytest.param(lambda lines: lines + ["32 9.8e-05"], "33 codes", id="33-codes"),
    pytest.param(lambda lines: lines[:9] + ["8 abc"] + lines[10:], "line 10: current 'abc' does not parse",
                 id="not-a-number"),
    pytest.param(lambda lines: lines[:9] + ["8 nan"] + lines[10:], "line 10: current of code 8 is nan", id="nan"),
    pytest.param(lambda lines: [], "is empty", id="empty"),
    pytest.param(lambda lines: lines[:1], "no codes", id="header-only"),
    pytest.param(lambda lines: lines[1:], "no header", id="no-header"),
    pytest.param(lambda lines: ["code iout"] + lines[1:], "not 'code iout_a'", id="wrong-header"),
    pytest.param(swapped, "line 6 holds code 5 where code 4", id="out-of-order"),
    pytest.param(lambda lines: lines[:8] + ["6 2.0e-05"] + lines[9:], "repeats code 6 on lines 8 and 9",
                 id="repeated"),
    pytest.param(lambda lines: lines[:9] + ["8.5 2.6e-05"] + lines[10:], "code '8.5' is not an integer",
                 id="fractional-code"),
    pytest.param(lambda lines: lines[:9] + [lines[9] + " 1"] + lines[10:], "line 10 has 3 fields", id="fields"),
]


@pytest.mark.parametrize("damage, message", BROKEN)
def test_broken_sweep_refused(tmp_path, damage, message):
    good = write(tmp_path / "good.txt", staircase()).read_text().splitlines()
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(damage(good)) + "\n")

    with pytest.raises(ValueError, match=message):
        dnl.read_codes(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        dnl.read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("currents, message", [
    pytest.param(sweeps.flat(), "end-point LSB is 0 uA", id="flat"),
    pytest.param(sweeps.falling(), "end-point LSB is -3 uA", id="falling"),
    pytest.param(staircase()[:31], "shape", id="31-values"),
    pytest.param(np.where(np.arange(32) == 3, np.nan, staircase()), "NaN", id="nan"),
])
def test_bad_sweep_refused(currents, message):
    with pytest.raises(ValueError, match=message):
        dnl.linearity(currents)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*arguments):
    path = os.pathsep.join(filter(None, [str(SRC), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, *map(str, arguments)], capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PYTHONPATH=path))


@pytest.mark.parametrize("command", [["-m", "sg13layout.dnl"], [SRC / "sg13layout" / "dnl.py"]],
                         ids=["module", "script"])
def test_command_line_prints_the_figures(tmp_path, command):
    result = run(*command, write(tmp_path / "dnl.txt", staircase({16: 0.6})))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    assert list(figures) == list(dnl.FIGURES)
    assert float(figures["dnl_lsb"]) == pytest.approx(12 / 30.6, abs=1e-5)
    assert figures["dnl_code"] == "16" and figures["monotonic"] == "1"


def test_sweep_script_writes_the_sweeps(tmp_path):
    result = run(CASES, tmp_path)
    assert result.returncode == 0, result.stderr

    written = sorted(path.stem for path in tmp_path.glob("*.txt"))
    assert written == sorted(sweeps.named())
    assert dnl.read_codes(tmp_path / "inl_pair.txt") == pytest.approx(sweeps.with_inl({7: 0.3, 22: -0.5}), rel=1e-12)
    assert dnl.figures(tmp_path / "msb_short.txt")["dnl_code"] == 16


def test_command_line_failures(tmp_path):
    falling = run("-m", "sg13layout.dnl", write(tmp_path / "falling.txt", staircase({10: -0.2})))
    assert falling.returncode == 0, falling.stderr
    assert "monotonic = 0" in falling.stdout.splitlines()

    flat = write(tmp_path / "flat.txt", sweeps.flat())
    for path in (tmp_path / "absent.txt", flat):
        result = run("-m", "sg13layout.dnl", path)
        assert result.returncode != 0
        assert " = " not in result.stdout
        assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("dnl: ")
