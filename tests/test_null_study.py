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


# ----------------------------------------------------------------------------
# Extraction against extraction
# ----------------------------------------------------------------------------

def code_runs(figures):
    """Runs at DAC codes, {uA: figures}, each with only its IM2."""
    return {current: {"im2_dbc": im2} for current, im2 in figures.items()}


@pytest.mark.parametrize("current, code", [
    (42.72, 14), (40.83, 14), (43.49, 14), (43.51, 15), (43.5, 14), (40.49, 13), (40.51, 14),
    (-2.0, 0), (200.0, 31),
])
def test_nearest_code(current, code):
    assert null_study.nearest_code(current) == code


# Nulls at 44 and 46 uA lie either side of the middle of the 40 to 50 uA
# step, so the nearest sweep point is 40 in one and 50 in the other.
@pytest.mark.parametrize("offset, null, point, code", [
    pytest.param(-4.4e-3, 44, 40, 15, id="below-middle"),
    pytest.param(-4.6e-3, 46, 50, 15, id="above-middle"),
    pytest.param(-4e-3, 40, 40, 13, id="on-point"),
])
def test_at_null(offset, null, point, code):
    runs = sweep(offset, 1e-4)
    codes = code_runs({39.0: -71.0, 42.0: -72.0, 45.0: -73.0})

    found = null_study.at_null(runs, codes)

    assert found["null"] == pytest.approx(null)
    assert found["point"] == point
    assert found["point_dbc"] == runs[point]["im2_dbc"]
    assert found["code"] == code
    assert found["code_dbc"] == codes[code * null_study.LSB]["im2_dbc"]


def test_at_null_needs_the_code_run():
    with pytest.raises(SystemExit, match=r"no run at code 15 \(45 uA\)"):
        null_study.at_null(sweep(-4.4e-3, 1e-4), code_runs({42.0: -72.0}))


def test_at_null_needs_a_null():
    with pytest.raises(SystemExit, match="no null"):
        null_study.at_null(sweep(2e-3, 1e-5), code_runs({42.0: -72.0}))


# A limit is 3 uA of null or 3 dB of IM2 either way, so each is tried just
# inside and just past, up and down.
@pytest.mark.parametrize("null_move, im2_move, past", [
    (2.99, 0.0, False), (3.01, 0.0, True), (-2.99, 0.0, False), (-3.01, 0.0, True),
    (0.0, 2.99, False), (0.0, 3.01, True), (0.0, -2.99, False), (0.0, -3.01, True),
])
def test_move_limits(null_move, im2_move, past):
    reference = {"null": 42.0, "code_dbc": -74.0}
    other = {"null": 42.0 + null_move, "code_dbc": -74.0 + im2_move}

    change = null_study.moved(reference, other)

    assert change["null"] == pytest.approx(null_move)
    assert change["im2"] == pytest.approx(im2_move)
    assert change["past"] is past


# The tt figures of the c and rc runs in "buffer two-tone measurement and
# null", section 4.2: null
# 40 + 10 * 1.7366 / (1.7366 + 4.6439) = 42.72 uA for c and
# 40 + 10 * 0.76189 / (0.76189 + 8.4079) = 40.83 uA for rc.
def test_move_of_the_rc_runs():
    c_sweep = {40.0: {"im2_signed": -1.7366e-4}, 50.0: {"im2_signed": 4.6439e-4}}
    rc_sweep = {40.0: {"im2_signed": -7.6189e-5}, 50.0: {"im2_signed": 8.4079e-4}}
    for runs in (c_sweep, rc_sweep):
        for figures in runs.values():
            figures.update(quadrature=2e-4, im2_dbc=-70.0, im3_dbc=-55.0, d1_max_v=0.62)

    c = null_study.at_null(c_sweep, code_runs({42.0: -74.653}))
    rc = null_study.at_null(rc_sweep, code_runs({42.0: -71.12}))
    change = null_study.moved(c, rc)

    assert c["null"] == pytest.approx(42.72, abs=0.01)
    assert rc["null"] == pytest.approx(40.83, abs=0.01)
    assert change["null"] == pytest.approx(-1.89, abs=0.01)
    assert change["im2"] == pytest.approx(3.53, abs=0.01)
    assert change["past"]


def write_comparison(root, first_null, second_null):
    """Sweep and code folders of two extractions whose tt nulls are given, the second 4 dB worse at its code."""
    folders = {}
    for name, null, im2 in (("c", first_null, -74.0), ("rc", second_null, -70.0)):
        sweeps = null_sweeps.write_sweeps(root / name / "sweep", {"tt": sweep(-1e-4 * null, 1e-4)})
        code = null_study.nearest_code(null) * null_study.LSB
        codes = write_runs(root / name / "codes", [f"tt_iref_{code:g}u"], f"im2_dbc = {im2}\n")
        folders[name] = (sweeps, codes)
    return folders


@pytest.mark.parametrize("order", [["c", "rc"], ["rc", "c"]])
def test_compare_against_the_first(tmp_path, order):
    folders = write_comparison(tmp_path, 42.0, 40.0)
    sweeps = {name: null_study.read_runs([folders[name][0]]) for name in order}
    codes = {name: null_study.read_runs([folders[name][1]], least=1) for name in order}

    text = null_study.compare(sweeps, codes)

    first, second = order
    sign = 1 if first == "c" else -1
    assert f"{second} against {first}: null {sign * -2.0:+.2f} uA" in text
    assert f"IM2 at the nearest code {sign * 4.0:+.2f} dB" in text
    assert text.endswith(f"sign off with {second}")


def test_compare_within_limits(tmp_path):
    folders = write_comparison(tmp_path, 42.0, 41.0)
    (folders["rc"][1] / "spec" / "buffer_null" / "tt_iref_42u" / "post.log").write_text("im2_dbc = -72.5\n")
    sweeps = {name: null_study.read_runs([folders[name][0]]) for name in ("c", "rc")}
    codes = {name: null_study.read_runs([folders[name][1]], least=1) for name in ("c", "rc")}

    text = null_study.compare(sweeps, codes)

    assert "null -1.00 uA" in text and "+1.50 dB" in text
    assert text.endswith("c is enough")


def run_main(monkeypatch, arguments):
    monkeypatch.setattr("sys.argv", ["null_study.py", *map(str, arguments)])
    null_study.main()


def test_main_compares(tmp_path, monkeypatch, capsys):
    folders = write_comparison(tmp_path, 42.0, 40.0)

    run_main(monkeypatch, ["--sweep", "c", folders["c"][0], "--sweep", "rc", folders["rc"][0],
                           "--codes", "c", folders["c"][1], "--codes", "rc", folders["rc"][1]])

    assert capsys.readouterr().out.strip().endswith("sign off with rc")


@pytest.mark.parametrize("arguments, message", [
    pytest.param(["--sweep", "c", "SWEEP_C", "--codes", "c", "CODES_C"], "same two or more", id="one-extraction"),
    pytest.param(["--sweep", "c", "SWEEP_C", "--sweep", "rc", "SWEEP_RC", "--codes", "c", "CODES_C"],
                 "same two or more", id="codes-missing"),
    pytest.param(["--sweep", "c", "SWEEP_C", "--sweep", "c", "SWEEP_RC"], "given twice", id="name-twice"),
    pytest.param(["--sweep", "c", "--sweep", "rc", "SWEEP_RC"], "names no folder", id="no-folder"),
    pytest.param(["--sweep", "c", "SWEEP_C", "--two", "SWEEP_RC"], "without --two", id="with-two"),
    pytest.param(["--codes", "c", "SWEEP_C", "--codes", "rc", "SWEEP_RC"], "same two or more", id="codes-only"),
    pytest.param(["--two", "SWEEP_C"], "both needed", id="two-without-one"),
])
def test_main_refuses(tmp_path, monkeypatch, capsys, arguments, message):
    folders = write_comparison(tmp_path, 42.0, 40.0)
    places = {"SWEEP_C": folders["c"][0], "SWEEP_RC": folders["rc"][0], "CODES_C": folders["c"][1]}

    with pytest.raises(SystemExit) as refused:
        run_main(monkeypatch, [places.get(word, word) for word in arguments])

    assert refused.value.code != 0
    assert message in str(refused.value.code) + capsys.readouterr().err


def test_sweep_of_one_current_refused(tmp_path):
    folders = write_comparison(tmp_path, 42.0, 40.0)

    with pytest.raises(SystemExit, match="fewer than two currents"):
        null_study.named_folders([["rc", folders["rc"][1]]], "--sweep")


def test_codes_without_tt_refused(tmp_path):
    codes = write_runs(tmp_path, ["ss_hot_iref_42u"], "im2_dbc = -70\n")

    with pytest.raises(SystemExit, match="no nominal tt run"):
        null_study.named_folders([["rc", codes]], "--codes")
