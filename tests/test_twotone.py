# ============================================================================
# test_twotone.py   two-tone FFT on synthetic wrdata records
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sg13layout import twotone

SRC = Path(__file__).resolve().parents[1] / "src"
CASES = Path(__file__).resolve().parent / "cases" / "twotone_records.py"


def load(path):
    spec = importlib.util.spec_from_file_location("twotone_records", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


records = load(CASES)
RECORDS = records.RECORDS
POINTS = records.POINTS
OUTPUT, DRAIN = records.OUTPUT, records.DRAIN


def record_file(tmp_path, name):
    return RECORDS[name].write(tmp_path / f"{name}.txt")


def analyse_file(path, **options):
    _, columns, resolution = twotone.read_record(path, **options)
    return twotone.analyse(columns[OUTPUT], resolution=resolution[OUTPUT])


def run(*arguments):
    path = os.pathsep.join(filter(None, [str(SRC), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "sg13layout.twotone", *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=dict(os.environ, PYTHONPATH=path))


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def refused(result, message):
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("twotone: ")
    assert message in result.stderr


# ----------------------------------------------------------------------------
# Figures against the hand calculation
# ----------------------------------------------------------------------------

GRID = [name for name in RECORDS if name.startswith("grid")]


@pytest.mark.parametrize("name", GRID)
def test_figures_match_hand_calculation(tmp_path, name):
    record = RECORDS[name]
    hand = record.hand()

    times, columns, resolution = twotone.read_record(record_file(tmp_path, name), settle=record.settle)
    result = twotone.analyse(columns[OUTPUT], resolution=resolution[OUTPUT])

    assert len(times) == POINTS and times[0] == pytest.approx(record.settle, abs=1e-15)
    assert result["im2_dbc"] == pytest.approx(hand["im2_dbc"], abs=0.01)
    assert result["im3_dbc"] == pytest.approx(hand["im3_dbc"], abs=0.01)
    assert result["im2_signed"] == pytest.approx(hand["im2_signed"], rel=1e-5)
    assert np.sign(result["im2_signed"]) == np.sign(record.square)
    assert abs(result["quadrature"]) < 1e-9 and hand["quadrature"] == pytest.approx(0, abs=1e-15)
    assert result["tone_v"] == pytest.approx(abs(record.phasors()["tone"]), rel=1e-6)


def test_hand_values_of_the_grid():
    # a1·A + (9/4)·a3·A³, a2·A² and (3/4)·|a3|·A³ with A = 37.5 mV
    hand = RECORDS["grid+0.1-sine-0.3us-offset-0.7"].hand()

    assert hand["im2_dbc"] == pytest.approx(20 * math.log10(1.40625e-4 / 0.0561907), abs=1e-4)
    assert hand["im3_dbc"] == pytest.approx(20 * math.log10(1.977539e-5 / 0.0561907), abs=1e-4)
    assert hand["im2_signed"] == pytest.approx(1.40625e-4 / 0.0561907, rel=1e-5)


# Sine sources put the product 90 degrees off the plain ratio X1/X21, and so does a
# start of 0.5125 us. Both together cancel, so that case is not among these.
@pytest.mark.parametrize("phase, settle, offset, plain_sign", [
    pytest.param(records.SINE, 0.3e-6, 0.0, 0, id="sine-0.3us-zero"),
    pytest.param(records.COSINE, 0.5125e-6, 0.0, 0, id="cosine-0.5125us-zero"),
    pytest.param(records.SINE, 0.3e-6, 0.7, -1, id="sine-0.3us-offset-wrong-sign"),
])
@pytest.mark.parametrize("square", [0.1, -0.1])
def test_signed_im2_holds_where_the_plain_ratio_fails(square, phase, settle, offset, plain_sign):
    record = records.Record(square=square, phase=phase, settle=settle, offset=offset, count=POINTS)
    values = record.output()
    spectrum = np.fft.rfft(values) / POINTS
    plain = (spectrum[1] / spectrum[21]).real
    hand = record.hand()

    if plain_sign:
        assert np.sign(plain) == plain_sign * np.sign(square)
    else:
        assert abs(plain) < 1e-6 * abs(hand["im2_signed"])
    assert twotone.analyse(values)["im2_signed"] == pytest.approx(hand["im2_signed"], rel=1e-9)


# 21 or 22 MHz tone at 0.8 of the other, so one IM3 product is 1.94 dB above the other
@pytest.mark.parametrize("name, im3_dbc, other_dbc, im2_dbc", [
    pytest.param("im3-lower-larger", -71.0112, -72.9494, -53.9724, id="20-MHz-larger"),
    pytest.param("im3-upper-larger", -69.0719, -71.0101, -52.0331, id="23-MHz-larger"),
])
def test_im3_is_the_larger_product(tmp_path, name, im3_dbc, other_dbc, im2_dbc):
    record = RECORDS[name]
    phasors = record.phasors()
    tone = abs(phasors["tone"])
    smaller = min(abs(phasors["im3_lower"]), abs(phasors["im3_upper"]))

    found = twotone.figures(record_file(tmp_path, name), twotone.SETTLE, 1e-6, POINTS, OUTPUT)

    assert record.hand()["im3_dbc"] == pytest.approx(im3_dbc, abs=1e-3)
    assert 20 * math.log10(smaller / tone) == pytest.approx(other_dbc, abs=1e-3)
    assert found["im3_dbc"] == pytest.approx(im3_dbc, abs=0.01)
    assert found["im2_dbc"] == pytest.approx(im2_dbc, abs=0.01)


@pytest.mark.parametrize("name", ["im3-lower-only", "im3-upper-only"])
def test_one_im3_product_alone_is_measured(tmp_path, name):
    # 20 uV added at one product, against a 56.25 mV tone
    found = twotone.figures(record_file(tmp_path, name), twotone.SETTLE, 1e-6, POINTS, OUTPUT)

    assert found["im3_dbc"] == pytest.approx(20 * math.log10(2e-5 / 0.05625), abs=0.01)


# ----------------------------------------------------------------------------
# 1 us against 2 us
# ----------------------------------------------------------------------------

def long_analyses(path):
    _, columns, resolution = twotone.read_record(path, record=2e-6, points=2 * POINTS)
    short = twotone.analyse(columns[OUTPUT][:POINTS], resolution=resolution[OUTPUT])
    long = twotone.analyse(columns[OUTPUT], record=2e-6, resolution=resolution[OUTPUT])
    return short, long


def test_one_microsecond_stands_for_two(tmp_path):
    short, long = long_analyses(record_file(tmp_path, "long"))

    difference = twotone.compare_records(short, long)

    assert abs(difference["im2_db"]) < 0.01 and abs(difference["im3_db"]) < 0.01
    assert difference["agrees"]
    assert long["im2_signed"] == pytest.approx(short["im2_signed"], rel=1e-6)


DRIFTS = [f"{figure}-{direction}-{change}dB"
          for figure in ("im2", "im3") for direction in ("rise", "fall") for change in ("0.45", "0.55", "1")]


# A product that rises in the second microsecond leaves the 1 us record below the 2 us one.
@pytest.mark.parametrize("name", DRIFTS)
def test_records_agree_within_half_a_decibel(tmp_path, name):
    record = RECORDS[name]
    moved, kept = ("im2", "im3") if name.startswith("im2") else ("im3", "im2")
    change = float(name.split("-")[2][:-2])
    short_hand, long_hand = record.hand(), record.hand(2e-6)

    short, long = long_analyses(record_file(tmp_path, name))
    difference = twotone.compare_records(short, long)

    assert short_hand[f"{moved}_dbc"] - long_hand[f"{moved}_dbc"] == pytest.approx(
        -change if "rise" in name else change, abs=1e-9)
    assert difference[f"{moved}_db"] == pytest.approx(short_hand[f"{moved}_dbc"] - long_hand[f"{moved}_dbc"],
                                                      abs=0.005)
    assert abs(difference[f"{kept}_db"]) < 0.005
    assert difference["agrees"] is (change < 0.5)


# ----------------------------------------------------------------------------
# Sample count
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["exact", "short"], ids=["2048-samples", "2049-samples"])
def test_record_with_or_without_its_end_point(tmp_path, name):
    times, columns, _ = twotone.read_record(record_file(tmp_path, name))

    assert len(times) == POINTS and len(columns[OUTPUT]) == POINTS


def test_one_sample_past_the_end_point_refused(tmp_path):
    with pytest.raises(ValueError, match="holds 2050 samples, more than the 2048"):
        twotone.read_record(record_file(tmp_path, "overlong"))


# ----------------------------------------------------------------------------
# Linear records and the written resolution
# ----------------------------------------------------------------------------

# The half step of the last digit: 5e-10 V for " %.8e" from 0.1 to 1 V, 5e-6 V for " %.4e".
@pytest.mark.parametrize("name, half_step", [
    pytest.param("linear", 5e-10, id="8-digits"),
    pytest.param("linear-no-level", 5e-10, id="8-digits-no-level"),
    pytest.param("linear-4-digits", 5e-6, id="4-digits"),
])
def test_resolution_of_the_written_column(tmp_path, name, half_step):
    _, _, resolution = twotone.read_record(record_file(tmp_path, name))

    assert resolution[OUTPUT] == pytest.approx(half_step, rel=1e-12)


@pytest.mark.parametrize("name", ["linear", "linear-no-level", "linear-4-digits", "floor-below",
                                  "coarse-small-im2"])
def test_product_at_the_written_resolution_refused(tmp_path, name):
    refused(run(record_file(tmp_path, name)), "the 1 MHz product is absent")


# IM2 bin at 1.1 of the 5e-10 V floor, and IM2 of -40 dBc against a 4-digit floor near -68 dBc
@pytest.mark.parametrize("name", ["floor-above", "coarse-large-im2"])
def test_product_above_the_written_resolution_measured(tmp_path, name):
    found = printed(run(record_file(tmp_path, name)))

    assert found["im2_dbc"] == pytest.approx(RECORDS[name].hand()["im2_dbc"], abs=0.2)
    assert found["im3_dbc"] == pytest.approx(RECORDS[name].hand()["im3_dbc"], abs=0.2)


def test_long_record_below_the_written_resolution_refused(tmp_path):
    path = record_file(tmp_path, "floor-long-below")
    _, columns, resolution = twotone.read_record(path, record=2e-6, points=2 * POINTS)

    short = twotone.analyse(columns[OUTPUT][:POINTS], resolution=resolution[OUTPUT])
    assert short["im2_dbc"] == pytest.approx(RECORDS["floor-long-below"].hand()["im2_dbc"], abs=0.2)
    refused(run(path, "--compare", "2e-6"), "the 1 MHz product is absent")


def test_floor_in_memory_is_float_rounding():
    # an IM2 bin of a tenth of the 8-digit floor, far above float64 rounding
    tiny = records.Record(square=0.2 * records.HALF_STEP / records.AMPLITUDE ** 2, level=records.LEVEL,
                          count=POINTS)
    linear = records.Record(square=0.0, cubic=0.0, level=records.LEVEL, count=POINTS)

    assert twotone.analyse(tiny.output())["im2_dbc"] == pytest.approx(tiny.hand()["im2_dbc"], abs=0.01)
    with pytest.raises(ValueError, match="1 MHz product is absent"):
        twotone.analyse(linear.output())
    with pytest.raises(ValueError, match="1 MHz product is absent"):
        twotone.analyse(tiny.output(), resolution=records.HALF_STEP)


# ----------------------------------------------------------------------------
# Floor of the spectrum
# ----------------------------------------------------------------------------

# A comb of 1 uV cosines puts the median bin at 0.5 uV, so the floor is 5 uV and the
# IM2 bins of 5.5 uV and 4.5 uV stand just above and just below it.
@pytest.mark.parametrize("name, held", [("comb-above", True), ("comb-below", False)])
def test_product_against_the_median_bin(tmp_path, name, held):
    result = run(record_file(tmp_path, name))

    if held:
        assert printed(result)["im2_dbc"] == pytest.approx(RECORDS[name].hand()["im2_dbc"], abs=0.01)
    else:
        refused(result, "the 1 MHz product is absent from the record (|X| = 4.5e-06 V, floor 5e-06 V)")


# Two ideal sources through the bench's tran, linearize and wrdata leave every bin near
# -138 dBc of the tone, about 10 dB above the rounding of the written digits.
def test_ideal_tones_from_ngspice_refused(tmp_path):
    deck = Path(__file__).resolve().parent / "cases" / "ideal_tones.sp"
    simulation = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    refused(run(tmp_path / "twotone.txt"), "the 1 MHz product is absent")


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def moved_time(lines):
    fields = lines[101].split()
    fields[0] = f"{float(fields[0]) + records.STEP / 5:.8e}"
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
    path = records.write(tmp_path / "broken.txt", damage(RECORDS["short"].lines()))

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


@pytest.mark.parametrize("resolution", [-1e-9, float("nan"), float("inf")])
def test_bad_resolution_refused(resolution):
    with pytest.raises(ValueError, match="resolution"):
        twotone.analyse(RECORDS["short"].output()[:POINTS], resolution=resolution)


@pytest.mark.parametrize("sign", [1, -1])
def test_quadrature_check_at_a_third(sign):
    real = sign * 2.5e-3

    twotone.check_quadrature({"im2_signed": real, "quadrature": -0.999 * real / 3})
    with pytest.raises(twotone.QuadratureError, match=r"0\.0008342 .*0\.0025"):
        twotone.check_quadrature({"im2_signed": real, "quadrature": 1.001 * real / 3})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_the_figures(tmp_path):
    hand = RECORDS["bench"].hand()

    found = printed(run(record_file(tmp_path, "bench"), "--peak", DRAIN, "--quadrature"))

    assert list(found) == ["im2_dbc", "im2_signed", "im3_dbc", "quadrature", "d1_max_v"]
    assert found["d1_max_v"] == pytest.approx(0.8125, abs=1e-9)
    assert found["im2_signed"] == pytest.approx(hand["im2_signed"], rel=1e-5)


def test_command_line_compares_two_records(tmp_path):
    path = record_file(tmp_path, "long")

    found = printed(run(path, "--peak", DRAIN, "--compare", "2e-6"))

    assert found["im2_long_dbc"] == pytest.approx(found["im2_dbc"], abs=0.01)
    assert found["record_im2_db"] < 0.01 and found["record_im3_db"] < 0.01
    assert found["d1_max_v"] == pytest.approx(0.6)

    for arguments in ([path, "--compare", "1e-6"], [path, "--compare", "1.5e-6"],
                      [record_file(tmp_path, "short"), "--compare", "2e-6"]):
        assert run(*arguments).returncode != 0


# The long record of the block bench starts 0.5 us after the short one. A 1 MHz
# term switched on 2 us after the settle time lies outside the short record and
# fills a quarter of the long one, so only the right window shows it.
def test_long_record_starts_at_its_own_time(tmp_path):
    settle, count = 0.3e-6, 5 * POINTS // 2 + 1
    im2 = records.Record().phasors()["im2"]
    late = records.Record(settle=settle, count=count, added=(records.Added(1e6, abs(im2), 0.0, 2e-6),))
    steady = records.Record(settle=settle, count=count)
    options = ("--settle", "3e-7", "--compare", "2e-6", "--compare-settle", "8e-7")

    found = printed(run(late.write(tmp_path / "late.txt"), *options))
    assert found["record_im2_db"] == pytest.approx(20 * math.log10(1.25), abs=0.01)
    assert found["im2_long_dbc"] > found["im2_dbc"]
    assert found["record_im3_db"] < 0.01

    found = printed(run(steady.write(tmp_path / "steady.txt"), *options))
    assert found["record_im2_db"] < 0.01 and found["record_im3_db"] < 0.01


@pytest.mark.parametrize("options, message", [
    (("--compare", "2e-6", "--compare-settle", "6e-7"), "cannot start at 6e-07 s"),
    (("--compare", "2e-6", "--compare-settle", "2e-7"), "cannot start at 2e-07 s"),
    (("--compare-settle", "8e-7",), "needs --compare"),
])
def test_long_record_off_the_axis_is_refused(tmp_path, options, message):
    record = records.Record(settle=0.3e-6, count=5 * POINTS // 2 + 1)
    refused(run(record.write(tmp_path / "r.txt"), "--settle", "3e-7", *options), message)


def test_long_record_past_the_end_is_refused(tmp_path):
    record = records.Record(settle=0.3e-6, count=2 * POINTS + 1)
    refused(run(record.write(tmp_path / "r.txt"), "--settle", "3e-7", "--compare", "2e-6",
                "--compare-settle", "8e-7"), "truncated")


# record_*_db is |1 us minus 2 us|, positive whichever record is the larger
@pytest.mark.parametrize("name", ["im2-rise-1dB", "im2-fall-1dB", "im3-rise-1dB", "im3-fall-1dB"])
def test_command_line_prints_record_differences(tmp_path, name):
    moved, kept = ("im2", "im3") if name.startswith("im2") else ("im3", "im2")
    hand = RECORDS[name].record_differences()

    found = printed(run(record_file(tmp_path, name), "--compare", "2e-6"))

    assert hand[f"record_{moved}_db"] == pytest.approx(1.0, abs=1e-9)
    assert found[f"record_{moved}_db"] == pytest.approx(1.0, abs=0.005)
    assert found[f"record_{kept}_db"] < 0.005
    long_minus_short = found[f"{moved}_long_dbc"] - found[f"{moved}_dbc"]
    assert long_minus_short == pytest.approx(1.0 if "rise" in name else -1.0, abs=0.005)


def test_command_line_failures(tmp_path):
    path = record_file(tmp_path, "quadrature")

    for arguments in ([tmp_path / "absent.txt"], [path, "--quadrature"], [path, "--peak", "v(d9)"]):
        result = run(*arguments)
        assert result.returncode != 0
        assert "=" not in result.stdout
        assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("twotone: ")

    assert run(path).returncode == 0


@pytest.mark.parametrize("index, name", [(0, "peak-first"), (POINTS - 1, "peak-last")], ids=["first", "last"])
def test_peak_found_at_either_end(tmp_path, index, name):
    found = twotone.figures(record_file(tmp_path, name), twotone.SETTLE, 1e-6, POINTS, OUTPUT, peak=DRAIN)

    assert RECORDS[name].columns()[DRAIN][index] == 0.7
    assert found["d1_max_v"] == pytest.approx(0.7)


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
    path = records.write(tmp_path / "post.log", ["im2_dbc = -52.6", "im2_signed = 0.0022912", "d1_max_v = 0.65872"])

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
        twotone.read_figures(records.write(tmp_path / "post.log", lines))


def test_missing_figures_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        twotone.read_figures(tmp_path / "absent.log")


# ----------------------------------------------------------------------------
# Record generator
# ----------------------------------------------------------------------------

def test_generator_writes_every_record(tmp_path):
    result = subprocess.run([sys.executable, str(CASES), str(tmp_path)], capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.txt")) == sorted(RECORDS)
    assert (tmp_path / "bench.txt").read_text() == "\n".join(RECORDS["bench"].lines()) + "\n"


def test_generator_needs_a_folder():
    result = subprocess.run([sys.executable, str(CASES)], capture_output=True, text=True, timeout=60)

    assert result.returncode == 2 and "usage" in result.stderr
