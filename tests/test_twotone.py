# ============================================================================
# test_twotone.py   two-tone FFT on synthetic wrdata records
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sg13layout import twotone

SRC = Path(__file__).resolve().parents[1] / "src"
POINTS = 2048
STEP = 1e-6 / POINTS
COSINE, SINE = 0.0, -math.pi / 2

# y = a1 x + a2 x^2 + a3 x^3, two tones of amplitude A at the input
AMPLITUDE = 1.5 * 25e-3
LINEAR = 1.5
CUBIC = -0.5
SQUARES = (0.005, -0.02, 0.1, -0.4)    # IM2 from about -78 to -40 dBc


def buffer_output(times, square, phase=COSINE, offset=0.0):
    x = (AMPLITUDE * np.cos(2 * np.pi * 21e6 * times + phase)
         + AMPLITUDE * np.cos(2 * np.pi * 22e6 * times + phase + offset))
    return LINEAR * x + square * x ** 2 + CUBIC * x ** 3


def hand(square):
    """Fundamental, 1 MHz product and each IM3 product, all at the output."""
    tone = LINEAR * AMPLITUDE + 9 / 4 * CUBIC * AMPLITUDE ** 3
    return tone, square * AMPLITUDE ** 2, 3 / 4 * abs(CUBIC) * AMPLITUDE ** 3


def sample_times(settle=twotone.SETTLE, count=POINTS + 1):
    return settle + STEP * np.arange(count)


def wrdata_lines(times, columns):
    """Lines as ngspice wrdata writes them with wr_singlescale, wr_vecnames and numdgt unset."""
    header = "".join(f" {name:<15}" for name in ["time", *columns])
    rows = np.column_stack([times, *columns.values()])
    return [header] + ["".join(f"{value: .8e} " for value in row) for row in rows]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def output_record(path, square=0.1, phase=COSINE, offset=0.0, settle=twotone.SETTLE, count=POINTS + 1):
    times = sample_times(settle, count)
    return write(path, wrdata_lines(times, {"v(out)": buffer_output(times, square, phase, offset)}))


# ----------------------------------------------------------------------------
# Figures against the hand calculation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 0.7], ids=["in-phase", "offset-0.7"])
@pytest.mark.parametrize("settle", [0.3e-6, 0.5125e-6], ids=["0.3us", "0.5125us"])
@pytest.mark.parametrize("phase", [COSINE, SINE], ids=["cosine", "sine"])
@pytest.mark.parametrize("square", SQUARES)
def test_figures_match_hand_calculation(tmp_path, square, phase, settle, offset):
    path = output_record(tmp_path / "out.txt", square, phase, offset, settle)
    tone, im2, im3 = hand(square)

    times, columns = twotone.read_record(path, settle=settle)
    result = twotone.analyse(columns["v(out)"])

    assert len(times) == POINTS and times[0] == pytest.approx(settle, abs=1e-15)
    assert result["im2_dbc"] == pytest.approx(20 * math.log10(abs(im2) / tone), abs=0.01)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(im3 / tone), abs=0.01)
    assert result["im2_signed"] == pytest.approx(im2 / tone, rel=1e-5)
    assert np.sign(result["im2_signed"]) == np.sign(square)
    assert abs(result["quadrature"]) < 1e-9
    assert result["tone_v"] == pytest.approx(tone, rel=1e-6)


# Sine sources put the product 90 degrees off the plain ratio X1/X21, and so does a
# start of 0.5125 us. Both together cancel, so that case is not among these.
@pytest.mark.parametrize("phase, settle, offset, plain_sign", [
    pytest.param(SINE, 0.3e-6, 0.0, 0, id="sine-0.3us-zero"),
    pytest.param(COSINE, 0.5125e-6, 0.0, 0, id="cosine-0.5125us-zero"),
    pytest.param(SINE, 0.3e-6, 0.7, -1, id="sine-0.3us-offset-wrong-sign"),
])
@pytest.mark.parametrize("square", [0.1, -0.1])
def test_signed_im2_holds_where_the_plain_ratio_fails(tmp_path, square, phase, settle, offset, plain_sign):
    times = sample_times(settle, POINTS)
    values = buffer_output(times, square, phase, offset)
    spectrum = np.fft.rfft(values) / POINTS
    plain = (spectrum[1] / spectrum[21]).real
    tone, im2, _ = hand(square)

    if plain_sign:
        assert np.sign(plain) == plain_sign * np.sign(square)
    else:
        assert abs(plain) < 1e-6 * abs(im2 / tone)
    assert twotone.analyse(values)["im2_signed"] == pytest.approx(im2 / tone, rel=1e-9)


def test_one_microsecond_stands_for_two(tmp_path):
    short = twotone.analyse(twotone.read_record(output_record(tmp_path / "short.txt"))[1]["v(out)"])
    long_path = output_record(tmp_path / "long.txt", count=2 * POINTS + 1)
    _, columns = twotone.read_record(long_path, record=2e-6, points=2 * POINTS)
    long = twotone.analyse(columns["v(out)"], record=2e-6)

    difference = twotone.compare_records(short, long)

    assert abs(difference["im2_db"]) < 0.01 and abs(difference["im3_db"]) < 0.01
    assert difference["agrees"]
    assert long["im2_signed"] == pytest.approx(short["im2_signed"], rel=1e-6)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def moved_time(lines):
    fields = lines[101].split()
    fields[0] = f"{float(fields[0]) + STEP / 5:.8e}"
    return lines[:101] + [" ".join(fields)] + lines[102:]


BROKEN = [
    pytest.param(lambda lines: lines[:POINTS], "truncated", id="truncated"),
    pytest.param(moved_time, "not the uniform step", id="non-uniform"),
    pytest.param(lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[1], "nan")] + lines[51:],
                 "v\\(out\\) is nan", id="nan"),
    pytest.param(lambda lines: [], "is empty", id="empty"),
    pytest.param(lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:],
                 "line 10 does not parse", id="garbled"),
    pytest.param(lambda lines: lines[:9] + [lines[9] + " 1.0"] + lines[10:], "line 10 has 3 fields", id="fields"),
    pytest.param(lambda lines: lines[:1], "no samples", id="header-only"),
    pytest.param(lambda lines: lines[1:], "no header", id="no-header"),
    pytest.param(lambda lines: [lines[0] + " v(out)"] + lines[1:], "more than once", id="duplicate-name"),
    pytest.param(lambda lines: lines[:1] + lines[2:], "starts at", id="late-start"),
]


@pytest.mark.parametrize("damage, message", BROKEN)
def test_broken_record_refused(tmp_path, damage, message):
    good = output_record(tmp_path / "good.txt").read_text().splitlines()
    path = write(tmp_path / "broken.txt", damage(good))

    with pytest.raises(ValueError, match=message):
        twotone.read_record(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        twotone.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("values, record, message", [
    pytest.param(np.zeros(POINTS), 1e-6, "21 MHz tone is absent", id="zero-tone"),
    pytest.param(np.cos(2 * np.pi * 22 * np.arange(POINTS) / POINTS), 1e-6, "21 MHz tone is absent",
                 id="22-MHz-only"),
    pytest.param(np.ones(POINTS), 1.1e-6, "does not fall on a bin", id="off-bin"),
    pytest.param(np.ones(46), 1e-6, "Nyquist", id="too-few-samples"),
])
def test_bad_analysis_refused(values, record, message):
    with pytest.raises(ValueError, match=message):
        twotone.analyse(values, record)


@pytest.mark.parametrize("sign", [1, -1])
def test_quadrature_check_at_a_third(sign):
    real = sign * 2.5e-3

    twotone.check_quadrature({"im2_signed": real, "quadrature": -0.999 * real / 3})
    with pytest.raises(twotone.QuadratureError, match=r"0\.0008342 .*0\.0025"):
        twotone.check_quadrature({"im2_signed": real, "quadrature": 1.001 * real / 3})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*arguments):
    path = os.pathsep.join(filter(None, [str(SRC), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "sg13layout.twotone", *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=dict(os.environ, PYTHONPATH=path))


def test_command_line_prints_the_figures(tmp_path):
    times = sample_times()
    drain = 0.55 + 0.05 * np.sin(2 * np.pi * 1e6 * times)
    drain[700] = 0.8125
    drain[-1] = 0.95    # end point, outside the record
    path = write(tmp_path / "bench.txt", wrdata_lines(times, {"v(out)": buffer_output(times, -0.02),
                                                              "v(d1)": drain}))
    tone, im2, _ = hand(-0.02)

    result = run(path, "--peak", "v(d1)", "--quadrature")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    assert list(figures) == ["im2_dbc", "im2_signed", "im3_dbc", "quadrature", "d1_max_v"]
    assert figures["d1_max_v"] == pytest.approx(0.8125, abs=1e-9)
    assert figures["im2_signed"] == pytest.approx(im2 / tone, rel=1e-5)


def test_command_line_compares_two_records(tmp_path):
    times = sample_times(count=2 * POINTS + 1)
    drain = np.full(len(times), 0.6)
    drain[POINTS + 5] = 0.9    # in the long record only
    path = write(tmp_path / "long.txt", wrdata_lines(times, {"v(out)": buffer_output(times, 0.1),
                                                             "v(d1)": drain}))

    result = run(path, "--peak", "v(d1)", "--compare", "2e-6")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    assert figures["im2_long_dbc"] == pytest.approx(figures["im2_dbc"], abs=0.01)
    assert figures["record_im2_db"] < 0.01 and figures["record_im3_db"] < 0.01
    assert figures["d1_max_v"] == pytest.approx(0.6)

    # a 1 MHz step halfway through moves the long record's IM2 away from the short one's
    times = sample_times(count=2 * POINTS + 1)
    values = buffer_output(times, 0.1) + np.where(times > times[POINTS], 2e-5, 0.0) * np.cos(2 * np.pi * 1e6 * times)
    step = write(tmp_path / "step.txt", wrdata_lines(times, {"v(out)": values}))
    figures = dict(line.split(" = ") for line in run(step, "--compare", "2e-6").stdout.splitlines())
    assert float(figures["record_im2_db"]) > 0.5

    for arguments in ([path, "--compare", "1e-6"], [path, "--compare", "1.5e-6"],
                      [output_record(tmp_path / "short.txt"), "--compare", "2e-6"]):
        assert run(*arguments).returncode != 0


def test_command_line_failures(tmp_path):
    # 1 MHz product in quadrature
    times = sample_times()
    quadrature = buffer_output(times, 0.0) + 1e-3 * np.cos(2 * np.pi * 1e6 * times + np.pi / 2)
    path = write(tmp_path / "quadrature.txt", wrdata_lines(times, {"v(out)": quadrature}))

    for arguments in ([tmp_path / "absent.txt"], [path, "--quadrature"], [path, "--peak", "v(d9)"]):
        result = run(*arguments)
        assert result.returncode != 0
        assert "=" not in result.stdout
        assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("twotone: ")

    assert run(path).returncode == 0


# ----------------------------------------------------------------------------
# Null of a sweep
# ----------------------------------------------------------------------------

CURRENTS = [0, 10, 20, 30, 40]


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_null_between_two_currents(sign):
    # zero at 25 uA, straight line of 1e-4 per uA
    signed = [sign * 1e-4 * (current - 25) for current in CURRENTS]

    found = twotone.null_sweep(CURRENTS, signed)

    assert found["null"] == pytest.approx(25)
    assert found["crossings"] == 1
    assert found["slope"] == pytest.approx(sign * 1e-4)
    assert found["straightness"] < 1e-12
    assert found["best_current"] in (20, 30)


@pytest.mark.parametrize("signed, best", [
    pytest.param([-3e-3, -2e-3, -1.5e-3, -1.2e-3, -1e-3], 40, id="better-last"),
    pytest.param([1e-3, 1.2e-3, 1.5e-3, 2e-3, 3e-3], 0, id="better-first"),
])
def test_no_null_reports_the_better_end(signed, best):
    found = twotone.null_sweep(CURRENTS, signed)

    assert found["null"] is None and found["crossings"] == 0
    assert found["best_current"] == best
    assert found["straightness"] > 1e-4


def test_null_on_a_sweep_point():
    found = twotone.null_sweep(CURRENTS, [-2e-3, -1e-3, 0.0, 1e-3, 2e-3])

    assert found["null"] == 20 and found["crossings"] == 1


@pytest.mark.parametrize("currents, signed, message", [
    pytest.param([0, 10], [1e-3], "one signed IM2 each", id="lengths"),
    pytest.param([0], [1e-3], "two or more", id="one-point"),
    pytest.param([0, 10, 10], [1e-3, 0, -1e-3], "must rise", id="repeated"),
    pytest.param([10, 0], [1e-3, -1e-3], "must rise", id="falling-currents"),
    pytest.param([0, 10], [1e-3, float("nan")], "NaN", id="nan"),
])
def test_bad_sweep_refused(currents, signed, message):
    with pytest.raises(ValueError, match=message):
        twotone.null_sweep(currents, signed)


def test_figures_read_back(tmp_path):
    path = write(tmp_path / "post.log", ["im2_dbc = -52.6", "im2_signed = 0.0022912", "d1_max_v = 0.65872"])

    assert twotone.read_figures(path) == {"im2_dbc": -52.6, "im2_signed": 0.0022912, "d1_max_v": 0.65872}


@pytest.mark.parametrize("lines, message", [
    pytest.param(["im2_dbc = -52.6", "twotone: the record is truncated"], "line 2 is not a figure", id="error"),
    pytest.param(["im2_dbc = x"], "line 1 is not a figure", id="garbled"),
    pytest.param(["im2_dbc = nan"], "line 1 is not a figure", id="nan"),
    pytest.param([" = 1.0"], "line 1 is not a figure", id="no-name"),
    pytest.param([], "no figures", id="empty"),
])
def test_bad_figures_refused(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        twotone.read_figures(write(tmp_path / "post.log", lines))


def test_missing_figures_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        twotone.read_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("index", [0, POINTS - 1], ids=["first", "last"])
def test_peak_found_at_either_end(tmp_path, index):
    times = sample_times()
    drain = np.full(len(times), 0.6)
    drain[index] = 0.7
    drain[1000] = 0.65
    path = write(tmp_path / "bench.txt", wrdata_lines(times, {"v(out)": buffer_output(times, 0.1), "v(d1)": drain}))

    found = twotone.figures(path, twotone.SETTLE, 1e-6, POINTS, "v(out)", peak="v(d1)")

    assert found["d1_max_v"] == pytest.approx(0.7)
