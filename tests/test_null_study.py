# ============================================================================
# test_null_study.py   null study tables on synthetic sweeps
# ============================================================================

import importlib.util
import math
import statistics
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "analysis" / "null_study.py"
spec = importlib.util.spec_from_file_location("null_study", SCRIPT)
null_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(null_study)

CASES = Path(__file__).resolve().parent / "cases" / "null_sweeps.py"
cases = importlib.util.spec_from_file_location("null_sweeps", CASES)
null_sweeps = importlib.util.module_from_spec(cases)
cases.loader.exec_module(null_sweeps)

QUADRATURE = null_sweeps.QUADRATURE
sweep, nominal, mismatch, write_runs = (null_sweeps.sweep, null_sweeps.nominal, null_sweeps.mismatch,
                                        null_sweeps.write_runs)


def dbc(value):
    return 20 * math.log10(value)


# ----------------------------------------------------------------------------
# One sweep
# ----------------------------------------------------------------------------

def test_null_of_a_straight_sweep():
    found = null_study.summary(sweep(-3e-3, 7.5e-5))

    assert found["null"] == pytest.approx(40)
    assert found["im3_null_dbc"] == pytest.approx(-57.4)
    assert found["d1_max_fs_v"] == pytest.approx(0.58 + 0.001 * null_study.FULL_SCALE)
    assert found["best_in_range_dbc"] == pytest.approx(dbc(QUADRATURE))
    assert found["im2_zero_dbc"] == pytest.approx(dbc(math.hypot(3e-3, QUADRATURE)))


# No null: the better end is taken at code 0 or at the full scale, which lies
# between two sweep points.
@pytest.mark.parametrize("offset, slope, best", [
    pytest.param(-3e-3, 1.2e-5, math.hypot(3e-3 - 1.2e-5 * 93, QUADRATURE), id="better-at-full-scale"),
    pytest.param(2e-3, 1.2e-5, math.hypot(2e-3, QUADRATURE), id="better-at-zero"),
])
def test_best_end_without_a_null(offset, slope, best):
    assert null_study.FULL_SCALE == 93
    found = null_study.summary(sweep(offset, slope))

    assert found["null"] is None
    assert found["best_in_range_dbc"] == pytest.approx(dbc(best), abs=1e-9)


def test_short_sweep_has_no_range_figures():
    short = {current: figures for current, figures in sweep(-3e-3, 7.5e-5).items() if 30 <= current <= 70}

    found = null_study.summary(short)

    assert found["null"] == pytest.approx(40)
    assert found["best_in_range_dbc"] is None and found["im2_zero_dbc"] is None and found["d1_max_fs_v"] is None


# ----------------------------------------------------------------------------
# DAC cover
# ----------------------------------------------------------------------------

def test_cover_scales_the_tt_spread_with_each_slope():
    nulls = [38, 39, 40, 41, 42]

    cover = null_study.coverage(nominal(), {"tt": mismatch("tt", nulls)})

    sigma = statistics.stdev(nulls)
    rows = cover["corners"]
    assert rows["tt"]["sigma"] == pytest.approx(sigma) and rows["tt"]["measured"]
    assert rows["ff_cold"]["sigma"] == pytest.approx(2 * sigma) and not rows["ff_cold"]["measured"]
    assert cover["cover_low"] == pytest.approx(20 - 4 * sigma / 2)
    assert cover["cover_high"] == pytest.approx(60 + 4 * sigma * 2)
    assert cover["half_step_signed"] == pytest.approx(2e-4 * null_study.LSB / 2)


def test_cover_takes_a_measured_corner_spread():
    tt, ff = [38, 39, 40, 41, 42], [50, 55, 60, 65, 70]

    cover = null_study.coverage(nominal(), {"tt": mismatch("tt", tt), "ff_cold": mismatch("ff_cold", ff, 5e-5)})

    assert cover["corners"]["ff_cold"]["measured"]
    assert cover["cover_high"] == pytest.approx(60 + 4 * statistics.stdev(ff))


@pytest.mark.parametrize("samples, message", [
    pytest.param({"tt": {"tt sample 1": sweep(-4e-3, 1e-4), "tt sample 2": sweep(1e-3, 1e-4)}}, "no null",
                 id="sample-without-null"),
    pytest.param({"tt": mismatch("tt", [40])}, "one sample only", id="one-sample"),
    pytest.param({"ff_cold": mismatch("ff_cold", [55, 60])}, "tt mismatch samples are missing", id="no-tt"),
])
def test_cover_refused(samples, message):
    with pytest.raises(SystemExit, match=message):
        null_study.coverage(nominal(), samples)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_runs_read_by_place(tmp_path):
    first = write_runs(tmp_path / "first", ["tt_iref_0.0", "tt_iref_10u", "ss_hot_iref_0.0", "ss_hot_iref_10u",
                                            "tt_iref_0.0_sample_3", "tt_iref_10u_sample_3"])
    second = write_runs(tmp_path / "second", ["tt_iref_100u", "ff_cold_iref_30u_sample_3",
                                              "ff_cold_iref_40u_sample_3"])

    runs = null_study.read_runs([first, second])

    assert sorted(runs) == ["ff_cold sample 3", "ss_hot", "tt", "tt sample 3"]
    assert sorted(runs["tt"]) == [0.0, 10.0, 100.0]
    assert runs["tt"][10.0]["im2_dbc"] == -50.4
    assert sorted(null_study.samples_by_corner(runs)) == ["ff_cold", "tt"]


@pytest.mark.parametrize("names, text, message", [
    pytest.param([], None, "no runs", id="empty"),
    pytest.param(["tt_0.0"], None, "does not name its IREF", id="no-iref"),
    pytest.param(["tt_iref_0.0", "tt_iref_10u", "sf_iref_0.0"], None, "fewer than two currents", id="one-current"),
    pytest.param(["tt_iref_0.0"], "twotone: the record is truncated\n", "not a figure", id="failed-post"),
])
def test_bad_runs_refused(tmp_path, names, text, message):
    root = write_runs(tmp_path, names, *([text] if text else []))

    with pytest.raises(SystemExit, match=message):
        null_study.read_runs([root])


def test_case_script_folders_read_back(tmp_path):
    null_sweeps.main([str(tmp_path)])

    runs = null_study.read_runs([tmp_path / "two"])
    corners = {name: runs[name] for name in null_study.CORNERS}
    cover = null_study.coverage(corners, null_study.samples_by_corner(runs))

    assert sorted(runs["tt"]) == [float(current) for current in null_sweeps.CURRENTS]
    assert runs["tt sample 2"][40.0]["im2_signed"] == pytest.approx(1e-4, rel=1e-5)
    assert cover["corners"]["tt"]["sigma"] == pytest.approx(statistics.stdev([38, 39, 40, 41, 42]), rel=1e-4)


def test_run_given_twice_refused(tmp_path):
    names = ["tt_iref_0.0", "tt_iref_10u"]

    with pytest.raises(SystemExit, match="run twice"):
        null_study.read_runs([write_runs(tmp_path / "a", names), write_runs(tmp_path / "b", names)])


def test_run_without_post_log_refused(tmp_path):
    (tmp_path / "spec" / "buffer_null" / "tt_iref_0.0").mkdir(parents=True)

    with pytest.raises(SystemExit, match="cannot read"):
        null_study.read_runs([tmp_path])


@pytest.mark.parametrize("nulls", [[30, 45, 60], [60, 45, 30]], ids=["rising", "falling"])
def test_spread_in_either_order(nulls):
    mean, sigma, least, most = null_study.spread(mismatch("tt", nulls))

    assert (mean, least, most) == (pytest.approx(45), pytest.approx(30), pytest.approx(60))
    assert sigma == pytest.approx(15)
