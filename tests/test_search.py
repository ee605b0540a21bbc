# ============================================================================
# test_search.py   trim search on synthetic curves and stand-in runs
# ============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from sg13layout import search
from standins import ROOT, figures

CASES    = ROOT / "tests" / "cases"
DECK     = ROOT / "benches" / "im2buf_twotone.sp"
QUAD     = 2e-4                    # quadrature part of the synthetic IM2
STEP_UA  = 3.0                     # uA, one code


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


records = load(CASES / "twotone_records.py")
end_nulls = load(CASES / "end_nulls.py")


# ----------------------------------------------------------------------------
# Synthetic curves
# ----------------------------------------------------------------------------

class Curve:
    """Signed IM2 against the code, with a fixed quadrature part, counting its calls."""

    def __init__(self, signed, quadrature=QUAD):
        self.signed = signed
        self.quadrature = quadrature
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        value = self.signed(code)
        return {"im2_signed": value, "quadrature": self.quadrature,
                "im2_dbc": 20 * math.log10(math.hypot(value, self.quadrature))}

    def brute(self):
        """Code of the smallest IM2 over all 32 codes, the lower one on a tie."""
        return min(range(32), key=lambda code: (math.hypot(self.signed(code), self.quadrature), code))


def line(zero, slope=1e-4):
    return Curve(lambda code: slope * (code - zero))


def bowed(zero, bow, slope=1e-4):
    """Signed IM2 with a zero at `zero` whose straight line through codes 0 and 31
    misses that zero by about `bow` codes."""
    # s = slope (c - z)(1 + g c); the end-point secant lands at 31 z / (z + (31 - z)(1 + 31 g))
    target = zero - bow
    gain = (31 * zero / target - zero) / (31 - zero)
    curvature = (gain - 1) / 31
    return Curve(lambda code: slope * (code - zero) * (1 + curvature * code))


@pytest.mark.parametrize("zero, best", [(0.4, 0), (0.6, 1), (30.4, 30), (30.6, 31)])
@pytest.mark.parametrize("slope", [1e-4, -1e-4])
def test_zero_next_to_either_end(zero, best, slope):
    curve = line(zero, slope)
    found = search.trim_search(curve)
    assert found["best_code"] == best == curve.brute()
    assert found["crossing"] == 1
    assert found["transients"] == 3
    assert curve.calls[:2] == [0, 31]


def test_zero_exactly_on_a_code_takes_three_transients():
    curve = line(12.0)
    found = search.trim_search(curve)
    assert found["best_code"] == 12
    assert curve.calls == [0, 31, 12]
    assert found["results"][12]["im2_signed"] == 0


@pytest.mark.parametrize("zero", [0.0, 31.0])
def test_zero_exactly_on_an_end_takes_two_transients(zero):
    curve = line(zero)
    found = search.trim_search(curve)
    assert found["best_code"] == int(zero) and found["crossing"] == 1
    assert curve.calls == [0, 31]


@pytest.mark.parametrize("slope", [2e-4, -2e-4])
def test_zero_between_two_codes(slope):
    curve = line(17.3, slope)
    found = search.trim_search(curve)
    assert found["best_code"] == 17
    assert curve.calls == [0, 31, 17, 18]
    assert found["transients"] == 4


def test_every_straight_line_is_trimmed_to_its_nearest_code():
    for tenth in range(1, 310):
        curve = line(tenth / 10 + 0.01)
        found = search.trim_search(curve)
        assert found["best_code"] == curve.brute(), tenth
        assert found["transients"] <= 4


@pytest.mark.parametrize("ends, best", [((3e-4, 9e-4), 0), ((9e-4, 3e-4), 31),
                                        ((-3e-4, -9e-4), 0), ((-9e-4, -3e-4), 31)])
def test_no_crossing_reports_the_better_end(ends, best):
    first, last = ends
    curve = Curve(lambda code: first + (last - first) * code / 31)
    found = search.trim_search(curve)
    assert found == {"best_code": best, "crossing": 0, "bracket": None, "transients": 2, "rounds": 1,
                     "start_code": -1, "results": found["results"]}
    assert curve.calls == [0, 31]


# The null study found the signed IM2 up to 5 uA off a straight line in I_DAC.
@pytest.mark.parametrize("bow", [5 / STEP_UA, -5 / STEP_UA])
def test_curve_bowed_by_five_microamps_needs_the_correction(bow):
    curve = bowed(14.2, bow)
    secant = 31 * 14.2 / (14.2 + curve.signed(31) / 1e-4)
    assert abs(secant - (14.2 - bow)) < 1e-9
    found = search.trim_search(curve)
    assert found["best_code"] == 14 == curve.brute()
    assert found["transients"] in (5, 6)
    first_pair = sorted(curve.calls[2:4])
    assert curve.signed(first_pair[0]) * curve.signed(first_pair[1]) > 0


def test_the_budget_ends_the_search_on_a_wide_bracket():
    assert search.MOST_TRANSIENTS == 7
    curve = bowed(14.2, 5 / STEP_UA)
    found = search.trim_search(curve, most=6)
    assert found["transients"] == 6 and found["bracket"] == 1
    short = bowed(14.2, 5 / STEP_UA)
    found = search.trim_search(short, most=5)
    assert short.calls == [0, 31, 13, 12, 14]
    assert found["transients"] == 5 and found["bracket"] == 31 - 14


def test_flat_pair_falls_back_to_bisection():
    # flat up to code 20, so the first pair (3 and 2) gives no secant
    curve = Curve(lambda code: -1e-4 if code <= 20 else 1e-4 * (code - 20.5))
    found = search.trim_search(curve)
    # then bisection from the single codes 17 and 24, until the seventh transient
    assert curve.calls == [0, 31, 3, 2, 17, 24, 21]
    assert found["crossing"] == 1
    assert found["bracket"] == 4
    assert found["best_code"] == 21


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_is_the_least_im2_in_either_order(order):
    values = {0: -4e-3, 31: 6e-3}
    picked = {order[0]: 1e-5, order[1]: -3e-5}
    codes = {}

    def signed(code):
        if code in values:
            return values[code]
        if code not in codes:
            codes[code] = picked[len(codes)] if len(codes) < 2 else 5e-4
        return codes[code]

    found = search.trim_search(Curve(signed))
    best = min(codes, key=lambda code: abs(codes[code]))
    assert found["best_code"] == best
    assert abs(found["results"][best]["im2_signed"]) == 1e-5


# ----------------------------------------------------------------------------
# Final bracket
# ----------------------------------------------------------------------------

def test_narrowest_of_two_brackets_is_searched():
    # codes 0 -, 15 +, 16 -, 31 +: three sign changes, the middle one between neighbours
    values = {0: -1e-3, 15: 1e-4, 16: -1e-4, 31: 1e-3}
    curve = Curve(lambda code: values.get(code, 5e-4))
    found = search.trim_search(curve)
    assert curve.calls == [0, 31, 16, 15]
    assert found["bracket"] == 1


def test_three_zeros_end_on_a_wide_bracket():
    curve = Curve(lambda code: 1e-5 * (code - 4.2) * (code - 12.7) * (code - 25.4))
    found = search.trim_search(curve)
    # the secant through 10 and 11 points past the bracket 0 to 10, so it is bisected
    assert curve.calls == [0, 31, 10, 11, 5, 3, 2]
    assert found["crossing"] == 1 and found["bracket"] == 2
    assert search.search_figures(dict(found, results=with_rows(found["results"])))["bracket"] == 2


# Zero at 29.7, with the slope 5 or 20 times steeper ten codes further up. The first
# is bracketed by neighbours within seven transients, the second is not.
@pytest.mark.parametrize("steeper, bracket, best", [(5, 1, 30), (20, 2, 29)])
def test_curve_bowed_like_an_exponential(steeper, bracket, best):
    rise = math.log(steeper) / 10
    curve = Curve(lambda code: 3e-4 * (math.exp(rise * (code - 29.7)) - 1), quadrature=2e-5)
    found = search.trim_search(curve)
    assert found["transients"] == 7
    assert found["bracket"] == bracket and found["best_code"] == best
    assert curve.brute() == 30


# Listed misses: the search picks a worse code than the brute force on both curves.
# The bracket rows fail such a run instead of letting it pass quietly.
@pytest.mark.xfail(strict=True, reason="miss: with zeros at 4.2, 12.7 and 25.4 the search ends on the bracket 3 to 5 "
                                       "after seven transients and picks code 5, 10.4 dB worse than code 13")
def test_three_zeros_search_finds_the_least_im2():
    curve = Curve(lambda code: 1e-5 * (code - 4.2) * (code - 12.7) * (code - 25.4))
    assert search.trim_search(curve)["best_code"] == curve.brute()


@pytest.mark.xfail(strict=True, reason="miss: with the zero at 29.7 and the slope 20 times steeper ten codes up, the "
                                       "search ends on the bracket 29 to 31 and picks code 29, 4.8 dB worse than code 30")
def test_steep_exponential_search_finds_the_least_im2():
    rise = math.log(20) / 10
    curve = Curve(lambda code: 3e-4 * (math.exp(rise * (code - 29.7)) - 1), quadrature=2e-5)
    assert search.trim_search(curve)["best_code"] == curve.brute()


def test_zero_exactly_on_the_nearest_code_ends_on_it():
    # the secant of the ends lands at 12.3 and the signed IM2 is zero at code 12
    curve = Curve(lambda code: 1e-4 * (code - 12) if code <= 12 else 9.6e-5 * (code - 12))
    found = search.trim_search(curve)
    assert curve.calls == [0, 31, 12, 13]
    assert found["bracket"] == 0 and found["best_code"] == 12


def with_rows(results):
    row = {"im3_dbc": -50.0, "d1_max_v": 0.6, "m3_margin": 0.1}
    return {code: dict(row, **found) for code, found in results.items()}


def test_printed_figures_hold_the_bracket_only_after_a_crossing():
    curve = line(17.3)
    found = search.trim_search(curve)
    printed = search.search_figures(dict(found, results=with_rows(found["results"])))
    assert printed["crossing"] == 1 and printed["bracket"] == 1
    flat = search.trim_search(Curve(lambda code: 3e-3 + 1e-5 * code))
    printed = search.search_figures(dict(flat, results=with_rows(flat["results"])))
    assert printed["crossing"] == 0 and "bracket" not in printed


# ----------------------------------------------------------------------------
# Predicted start
# ----------------------------------------------------------------------------

# zero at 17.3, predicted below it, on it and above it
@pytest.mark.parametrize("start, calls", [(16.2, [16, 31, 17, 18]), (17.4, [17, 31, 18]), (18.6, [19, 31, 17, 18])])
def test_start_on_either_side_of_the_zero(start, calls):
    curve = line(17.3)
    found = search.trim_search(curve, start=start)
    assert curve.calls == calls
    assert found["best_code"] == 17 and found["crossing"] == 1 and found["bracket"] == 1
    assert found["rounds"] == 2 and found["start_code"] == calls[0]


def test_start_at_the_first_code_is_the_search_from_the_ends():
    ends, first = line(17.3), line(17.3)
    assert search.trim_search(first, start=0.2)["best_code"] == search.trim_search(ends)["best_code"] == 17
    assert first.calls == ends.calls == [0, 31, 17, 18]


@pytest.mark.parametrize("zero, calls", [(30.2, [30, 31]), (3.4, [30, 31, 3, 4])])
def test_start_at_the_last_code(zero, calls):
    curve = line(zero)
    found = search.trim_search(curve, start=31)
    assert curve.calls == calls
    assert found["best_code"] == curve.brute() and found["bracket"] == 1


def test_every_straight_line_is_trimmed_from_the_tt_start():
    for tenth in range(1, 310):
        curve = line(tenth / 10 + 0.01)
        found = search.trim_search(curve, start=13.97)
        assert found["best_code"] == curve.brute(), tenth
        assert found["transients"] <= 4 and found["rounds"] <= 2, tenth


@pytest.mark.parametrize("start", [2.0, 13.97, 29.0])
@pytest.mark.parametrize("bow", [5 / STEP_UA, -5 / STEP_UA])
def test_bowed_curve_from_any_start(start, bow):
    curve = bowed(14.2, bow)
    found = search.trim_search(curve, start=start)
    assert found["best_code"] == 14 and found["bracket"] == 1
    assert found["transients"] <= 6


# The equal sources of the mirror-ratio fault keep the sign over the range, so
# the first code is simulated too before the search reports no crossing.
@pytest.mark.parametrize("ends, best", [((-5.7e-3, -3.1e-3), 31), ((3.1e-3, 5.7e-3), 0)])
def test_no_crossing_from_a_start_simulates_both_ends(ends, best):
    first, last = ends
    curve = Curve(lambda code: first + (last - first) * code / 31)
    found = search.trim_search(curve, start=13.97)
    assert curve.calls == [14, 31, 0]
    assert found["crossing"] == 0 and found["bracket"] is None and found["best_code"] == best


def test_no_crossing_with_a_minimum_inside_ends_on_both_ends():
    curve = Curve(lambda code: 1e-4 + 1e-6 * (code - 14) ** 2)
    found = search.trim_search(curve, start=13.97)
    assert {0, 31} <= set(curve.calls) and found["crossing"] == 0
    assert found["best_code"] == 14


def test_the_last_transients_go_to_the_missing_end():
    curve = Curve(lambda code: 1e-4 + 1e-6 * (code - 14) ** 2)
    found = search.trim_search(curve, start=13.97, most=3)
    assert curve.calls == [14, 31, 0] and found["crossing"] == 0


def test_a_search_without_sign_change_or_both_ends_fails():
    curve = Curve(lambda code: 1e-4 + 1e-6 * (code - 14) ** 2)
    with pytest.raises(search.SearchError, match="no sign change and no end code 0 after 2 transients"):
        search.trim_search(curve, start=13.97, most=2)


@pytest.mark.parametrize("start", [float("nan"), float("inf"), True, "14"])
def test_start_that_is_no_number_is_refused(start):
    with pytest.raises(search.SearchError, match="predicted null"):
        search.trim_search(line(17.3), start=start)


def test_a_round_runs_its_codes_at_once():
    meeting = threading.Barrier(2, timeout=20)
    curve = line(17.3)

    def measure(code):
        if code in (16, 31):
            meeting.wait()
        return curve(code)

    found = search.trim_search(measure, start=16.2, jobs=2)
    assert sorted(curve.calls) == [16, 17, 18, 31] and found["best_code"] == 17
    alone = line(17.3)
    assert search.trim_search(alone, start=16.2, jobs=1)["results"] == found["results"]


@pytest.mark.parametrize("failing", [16, 31])
def test_a_failed_code_of_a_round_fails_the_search(failing):
    def measure(code):
        if code == failing:
            raise search.SearchError(f"ngspice stopped at code {code}")
        return line(17.3)(code)

    with pytest.raises(search.SearchError, match=f"at code {failing}"):
        search.trim_search(measure, start=16.2, jobs=2)


NULLS = "[null]\ntt      = 13.97\nss_hot  = 9.45\n"


def test_nulls_of_the_corners_are_read(tmp_path):
    path = tmp_path / "nulls.toml"
    path.write_text(NULLS)
    assert search.read_nulls(path, "tt") == 13.97 and search.read_nulls(path, "ss_hot") == 9.45
    assert search.read_nulls(path, "ff_cold") is None


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[null\ntt = 1\n", "is not TOML"),
    ("tt = 13.97\n", "no \\[null\\] table"),
    ("[null]\n", "no \\[null\\] table"),
    ("[null]\ntt = 31.5\n", "not a code"),
    ("[null]\ntt = -0.1\n", "not a code"),
    ("[null]\ntt = '14'\n", "not a code"),
    ("[null]\ntt = true\n", "not a code"),
])
def test_missing_or_garbled_nulls_fail(tmp_path, text, message):
    path = tmp_path / "nulls.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(search.SearchError, match=message):
        search.read_nulls(path, "tt")


def test_committed_nulls_are_codes_of_every_corner():
    limits = (ROOT / "signoff" / "im2buf.limits.toml").read_text()
    corners = re.findall(r'^name\s*=\s*"(\w+)"', limits.split("[[spec]]")[0], re.M)
    assert corners == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    for corner in corners:
        assert search.FIRST_CODE <= search.read_nulls(ROOT / "benches" / "im2buf_nulls.toml", corner) <= search.LAST_CODE


# ----------------------------------------------------------------------------
# Axis check
# ----------------------------------------------------------------------------

class Measured:
    """A table of figures by code, counting its calls."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return dict(self.table(code))


@pytest.mark.parametrize("table, best, calls", [
    (end_nulls.top_end, 29, [0, 31, 29, 30, 28]),
    (end_nulls.bottom_end, 2, [0, 31, 2, 1, 3]),
])
def test_null_next_to_an_end_is_measured(table, best, calls):
    measured = Measured(table)
    found = search.trim_search(measured)
    assert measured.calls == calls
    assert found["best_code"] == best and found["crossing"] == 1 and found["bracket"] == 1
    assert found["results"][best]["im2_dbc"] == pytest.approx(-73.113, abs=1e-3)


# Next to the null the quadrature part exceeds the signed IM2, so no single code
# there can be checked, while the step between two codes stays on the real axis.
@pytest.mark.parametrize("table, near, best", [(end_nulls.top_end, 31, 29), (end_nulls.bottom_end, 0, 2)])
def test_single_codes_next_to_the_null_fail_the_check(table, near, best):
    for code in (near, best):
        with pytest.raises(search.twotone.QuadratureError):
            search.twotone.check_quadrature(table(code))
    search.check_step({near: table(near), best: table(best)})


@pytest.mark.parametrize("table, start, best, calls", [
    (end_nulls.top_end, 28.6, 29, [29, 31, 28]),
    (end_nulls.bottom_end, 2.4, 2, [2, 31, 3]),
])
def test_start_next_to_the_null_is_checked_on_the_step(table, start, best, calls):
    measured = Measured(table)
    found = search.trim_search(measured, start=start)
    assert measured.calls == calls
    assert found["best_code"] == best and found["bracket"] == 1


def rotated(table, degrees):
    turn = complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))

    def figures(code):
        found = table(code)
        product = complex(found["im2_signed"], found["quadrature"]) * turn
        return end_nulls.figures(product.real, product.imag)
    return figures


@pytest.mark.parametrize("table, start, first", [(end_nulls.top_end, None, 0), (end_nulls.top_end, 28.6, 29),
                                                 (end_nulls.bottom_end, None, 0), (end_nulls.bottom_end, 2.4, 2)])
@pytest.mark.parametrize("degrees", [90, -90, 25])
def test_record_on_the_wrong_axis_fails(table, start, first, degrees):
    with pytest.raises(search.SearchError, match=f"step from code {first} to 31: quadrature part"):
        search.trim_search(rotated(table, degrees), start=start)


# |quadrature| against |signed| of the step, just below and just above a third,
# with the signed IM2 rising and falling over the step
@pytest.mark.parametrize("ratio, fails", [(0.333, False), (0.334, True)])
@pytest.mark.parametrize("sense", [1, -1])
def test_axis_limit_on_the_step(ratio, fails, sense):
    low = end_nulls.figures(-1e-3 * sense, 2e-4)
    high = end_nulls.figures(2e-3 * sense, 2e-4 + ratio * 3e-3)
    results = {0: low, 31: high}
    if fails:
        with pytest.raises(search.SearchError, match="step from code 0 to 31: quadrature part"):
            search.check_step(results)
    else:
        search.check_step(results)


# The step runs from the lowest to the highest code, whichever of them is off the axis.
@pytest.mark.parametrize("bad", [3, 20])
def test_step_is_taken_between_the_outer_codes(bad):
    good = {3: end_nulls.figures(-1e-3, 2e-4), 11: end_nulls.figures(0.0, 9e-4), 20: end_nulls.figures(1e-3, 2e-4)}
    search.check_step(good)
    turned = {**good, bad: end_nulls.figures(good[bad]["im2_signed"], 2e-4 + (7e-4 if bad == 20 else -7e-4))}
    with pytest.raises(search.SearchError, match="step from code 3 to 20"):
        search.check_step(turned)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "-60", True])
def test_a_measure_without_a_finite_signed_im2_fails(bad):
    with pytest.raises(search.SearchError, match="no finite im2_signed"):
        search.trim_search(lambda code: {"im2_signed": bad, "quadrature": 1e-5, "im2_dbc": -60.0})


def test_a_measure_without_figures_fails():
    with pytest.raises(search.SearchError, match="gave no figures"):
        search.trim_search(lambda code: None)
    with pytest.raises(search.SearchError, match="no finite quadrature"):
        search.trim_search(lambda code: {"im2_signed": 1e-4, "im2_dbc": -80.0})
    with pytest.raises(search.SearchError, match="no finite im2_dbc"):
        search.trim_search(lambda code: {"im2_signed": 1e-4, "quadrature": 1e-5})


@pytest.mark.parametrize("top, best", [((0.65, 0.15), (0.60, 0.20)), ((0.60, 0.20), (0.65, 0.15))])
def test_drain_peak_and_margin_are_the_worse_of_code_31_and_the_best(top, best):
    def row(drain, margin, signed):
        return {"im2_signed": signed, "im2_dbc": 20 * math.log10(abs(signed)), "im3_dbc": -50.0,
                "quadrature": 1e-5, "d1_max_v": drain, "m3_margin": margin}

    results = {0: row(0.5, 0.3, -1e-3), 14: row(*best, 1e-5), 31: row(*top, 2e-3)}
    found = search.search_figures({"results": results, "best_code": 14, "crossing": 1, "bracket": 1,
                                   "transients": 3, "rounds": 2})
    assert found["d1_max_v"] == 0.65 and found["m3_margin"] == 0.15
    assert found["im2_dbc"] == pytest.approx(-100.0) and found["best_code"] == 14


@pytest.mark.parametrize("code", ["32", "-1", "14.5", "x", ""])
def test_code_outside_the_dac_is_refused(tmp_path, code):
    result = command(tmp_path, None, "--code", code)
    assert result.returncode == 2 and "is not a code" in result.stderr


def test_start_without_a_corner_is_refused(tmp_path):
    nulls = tmp_path / "nulls.toml"
    nulls.write_text(NULLS)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_CORNER"}
    result = command(tmp_path, environment, "--start", str(nulls))
    assert result.returncode == 1 and "no corner for the predicted null" in result.stderr


@pytest.mark.parametrize("jobs", ["0", "-1", "two", ""])
def test_jobs_that_are_no_count_are_refused(tmp_path, jobs):
    result = command(tmp_path, None, "--jobs", jobs)
    assert result.returncode == 2 and "is not a count" in result.stderr


# ----------------------------------------------------------------------------
# Deck and record
# ----------------------------------------------------------------------------

def test_deck_sets_supply_and_code_after_the_template():
    fingers = [("v(xdut.vdd__label9xt4)", "v(xdut.xbuf_d1__a_1t0)"), ("v(vdd)", "v(xdut.xbuf_d1)")]
    text = search.deck_text(DECK.read_text(), "/h/header.spice", "/h/cells.spice", 9, 1.2, fingers)
    lines = text.splitlines()
    assert lines[0].startswith("im2buf_twotone:")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert lines[-3:] == [".param vdd = 1.2", ".param code = 9", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1
    # v(vdd) and v(xdut.xbuf_d1) are saved by the deck already
    added = " v(m3ref) v(xdut.vdd__label9xt4) v(xdut.xbuf_d1__a_1t0)"
    saves = [line for line in lines if line.startswith(("linearize", "wrdata"))]
    assert len(saves) == 2 and all(line.endswith(added) for line in saves)


def test_header_parameters_follow_the_template():
    header = "* tt\n.lib models mos_tt\n.param vdd=1.2\n.param tone=12.5m\n.option seed=1\n"
    params = search.header_params(header)
    assert params == [".param vdd=1.2", ".param tone=12.5m"]
    lines = search.deck_text(DECK.read_text(), "h", "c", 9, 1.2, params=params).splitlines()
    assert lines[-5:] == [".param vdd=1.2", ".param tone=12.5m", ".param vdd = 1.2", ".param code = 9", ".end"]
    assert lines.index(".param tone=12.5m") > max(index for index, line in enumerate(lines)
                                                  if re.match(r"\.param\s+tone\s*=\s*25m", line))


@pytest.mark.parametrize("line", [".param code=14", ".PARAM tone=1m code = 3"])
def test_header_that_sets_the_code_is_refused(line):
    with pytest.raises(search.SearchError, match="sets the code"):
        search.header_params(f"* tt\n{line}\n")
    assert search.header_params("* tt\n.param barcode=3\n") == [".param barcode=3"]


# the study of every code sets the code of each run with --at code=N
@pytest.mark.parametrize("line, code, agrees", [(".param code=14.0", 14, True), (".param tone=1m code = 3", 3, True),
                                                (".param code=14.0", 13, False), (".param code=x", 14, False),
                                                (".param code=", 14, False)])
def test_header_code_of_a_single_code_run(line, code, agrees):
    if agrees:
        assert search.header_params(f"* tt\n{line}\n", code) == [line]
    else:
        with pytest.raises(search.SearchError, match="sets the code"):
            search.header_params(f"* tt\n{line}\n", code)


@pytest.mark.parametrize("template, message", [
    ("title\n.param vdd = 1.2\n.end\n", "exactly one .param code"),
    ("title\n.param code = 1\n.param code = 2\n.end\n", "exactly one .param code"),
    ("title\n.param code = 1\n", "exactly one .end"),
    (".param code = 1\n.end\n", "no title line"),
    ("", "no title line"),
    ("title\n.param code = 1\nwrdata t.txt v(out)\n.end\n", "exactly one linearize line"),
    ("title\n.param code = 1\nlinearize v(out)\nwrdata a v(out)\nwrdata b v(out)\n.end\n",
     "exactly one wrdata line"),
])
def test_garbled_deck_is_refused(template, message):
    with pytest.raises(search.SearchError, match=message):
        search.deck_text(template, "h", "c", 0, 1.2)


NETLIST = """* extracted
.subckt im2buf INP INN OUT IBIAS D0 D1 D2 D3 D4 VDD VSS
X1 xbuf_d1__a_1t2 xbuf_d1__a_1t3 VDD__label9xt4 VDD__label9xt5 sg13_lv_pmos w=5u l=0.5u
X2 VDD xbuf_d1 xbuf_d1__a_1t10
+ VDD__label9xt5 sg13_lv_pmos w=5u l=0.5u
X3 OUT__label2xt4 xbuf_d1__a_1t35 VDD__label9xt30 VDD__label9xt5 sg13_lv_pmos w=5u l=0.5u
X4 VDD__label9xt8 VDD__label9xt9 VDD__label9xt10 VDD__label9xt5 sg13_lv_pmos w=5u l=0.5u
X5 xbuf_d1__a_1t29 xbuf_vc__a_2t8 xbuf_n1__a_3t22 VDD__label9xt4 sg13_lv_pmos w=8u l=0.5u
X6 xbuf_d1__a_1t4 xbuf_d1__a_1t5 VSS__label10xt1 VSS__label10xt2 sg13_lv_nmos w=5u l=0.5u
.ends im2buf
.subckt other A VDD
X1 xbuf_d1 xbuf_d1 VDD VDD sg13_lv_pmos w=5u l=0.5u
.ends other
"""


def test_fingers_of_xm3_are_found_by_their_nets():
    assert search.m3_fingers(NETLIST) == [("v(xdut.vdd__label9xt4)", "v(xdut.xbuf_d1__a_1t3)"),
                                          ("v(vdd)", "v(xdut.xbuf_d1)")]


def test_schematic_finger_of_the_standin_is_found():
    assert search.m3_fingers((CASES / "im2buf_search_standin.spice").read_text()) == [("v(vdd)", "v(xdut.xbuf_d1)")]


def test_netlist_without_xm3_is_refused():
    with pytest.raises(search.SearchError, match="no finger of XM3"):
        search.m3_fingers(NETLIST.replace("sg13_lv_pmos", "sg13_lv_nmos"))
    with pytest.raises(search.SearchError, match="no finger of XM3"):
        search.m3_fingers(NETLIST.replace(".subckt im2buf", ".subckt buffer"))


def test_probe_of_the_deck_has_the_size_of_xm3():
    schematic = (ROOT / "blocks" / "buffer" / "buffer.spice").read_text()
    m3 = re.search(r"^XM3\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s+(.*)$", schematic, re.M).group(1)
    probe = re.search(r"^xprobe\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s+(.*)$", DECK.read_text(), re.M).group(1)
    assert m3.split() == probe.split()


FINGERS = [("v(vdd)", "v(xdut.xbuf_d1)")]


def write_record(path, drain_level=0.65, drain_swing=0.03, probe=0.8, supply=1.2, names=None, extra=None):
    base = records.Record(settle=search.SETTLE, square=0.02, count=records.POINTS + 1)
    times = base.times()
    drain = drain_level + drain_swing * np.cos(2 * np.pi * 1e6 * (times - search.SETTLE))
    columns = {"v(out)": base.output(), search.DRAIN: drain, search.SUPPLY: np.full_like(times, supply),
               search.PROBE: np.full_like(times, probe) if np.isscalar(probe) else probe}
    for name, values in (extra or {}).items():
        columns[name] = np.full_like(times, values) if np.isscalar(values) else values
    names = names or list(columns)
    rows = [" ".join(["time", *names])]
    rows += [" ".join(f"{value:.10e}" for value in (time, *(columns[name][index] for name in names)))
             for index, time in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_margin_of_m3_by_hand(tmp_path):
    # least V_SG3 = 1.2 - (0.65 + 0.03) = 0.52 V, probe V_SG = 1.2 - 0.8 = 0.4 V
    found = search.measure_record(write_record(tmp_path / "r.txt"), FINGERS)
    assert found["d1_max_v"] == pytest.approx(0.68, abs=1e-9)
    assert found["vsg3_min_v"] == pytest.approx(0.52, abs=1e-9)
    assert found["vsg_probe_v"] == pytest.approx(0.4, abs=1e-12)
    assert found["m3_margin"] == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("probe, margin", [(0.679, -0.001), (0.681, 0.001)])
def test_margin_of_m3_either_side_of_zero(tmp_path, probe, margin):
    found = search.measure_record(write_record(tmp_path / "r.txt", probe=probe), FINGERS)
    assert found["m3_margin"] == pytest.approx(margin, abs=1e-9)


# Two fingers whose sources sit 30 and 10 mV below VDD, in both orders
@pytest.mark.parametrize("drops", [(0.03, 0.01), (0.01, 0.03)])
def test_least_finger_sets_the_margin(tmp_path, drops):
    extra = {"v(xdut.vdd__a)": 1.2 - drops[0], "v(xdut.vdd__b)": 1.2 - drops[1]}
    fingers = [("v(xdut.vdd__a)", "v(xdut.xbuf_d1)"), ("v(xdut.vdd__b)", "v(xdut.xbuf_d1)")]
    found = search.measure_record(write_record(tmp_path / "r.txt", extra=extra), fingers)
    assert found["vsg3_min_v"] == pytest.approx(0.52 - 0.03, abs=1e-9)
    assert found["d1_max_v"] == pytest.approx(0.68, abs=1e-9)


def test_record_without_a_column_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", names=["v(out)", search.DRAIN, search.SUPPLY])
    with pytest.raises(search.SearchError, match=re.escape("no column v(m3ref)")):
        search.measure_record(path, FINGERS)
    with pytest.raises(search.SearchError, match=re.escape("no column v(xdut.vdd__x)")):
        search.measure_record(write_record(tmp_path / "s.txt"), [("v(xdut.vdd__x)", "v(xdut.xbuf_d1)")])
    with pytest.raises(search.SearchError, match="no finger of XM3"):
        search.measure_record(write_record(tmp_path / "t.txt"), [])


def test_probe_without_current_fails(tmp_path):
    with pytest.raises(search.SearchError, match="no positive V_SG"):
        search.measure_record(write_record(tmp_path / "r.txt", probe=1.2), FINGERS)
    # at the supply for the last sample only
    probe = np.full(records.POINTS + 1, 0.8)
    probe[records.POINTS - 1:] = 1.2
    with pytest.raises(search.SearchError, match="no positive V_SG"):
        search.measure_record(write_record(tmp_path / "s.txt", probe=probe), FINGERS)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

HEADER = """* tt
.lib {models}/cornerMOSlv.lib mos_tt{mismatch}
.option seed={seed}
.temp 27
.param vdd=1.2
"""


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def command(tmp_path, environment=None, *extra):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(models="/nokit", mismatch="", seed=1))
    arguments = [sys.executable, str(ROOT / "src" / "sg13layout" / "search.py"), str(DECK),
                 "--folder", str(tmp_path / "run"), "--header", str(header),
                 "--netlist", str(CASES / "im2buf_search_standin.spice"), "--vdd", "1.2", *extra]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=120, env=environment)


@pytest.mark.parametrize("script, message", [
    ("exit 3\n", "exit 3 at code 0"),
    ("echo 'Error: no such vector v(m3ref)'\n", "ngspice reported 'Error: no such vector"),
    ("echo 'time v(out)' > twotone.txt; echo '3e-7 garbage' >> twotone.txt\n", "does not parse as numbers"),
    ("echo 'time v(out)' > twotone.txt; echo '3e-7 0.6' >> twotone.txt\n", "truncated"),
    ("true\n", "cannot read"),
])
def test_failed_or_garbled_simulation_fails_the_run(tmp_path, script, message):
    result = command(tmp_path, fake_ngspice(tmp_path, script))
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert result.stderr.startswith("search: ") and message in result.stderr


def test_record_of_an_earlier_run_is_not_read(tmp_path):
    # a record left in the folder of code 0, then an ngspice that writes none
    stale = tmp_path / "run" / "code_00"
    stale.mkdir(parents=True)
    write_record(stale / search.RECORD_FILE)
    assert search.measure_record(stale / search.RECORD_FILE, FINGERS)["m3_margin"] > 0
    result = command(tmp_path, fake_ngspice(tmp_path, "true\n"))
    assert result.returncode == 1
    assert f"cannot read {stale / search.RECORD_FILE}" in result.stderr


def test_missing_ngspice_fails_the_run(tmp_path):
    result = command(tmp_path, dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode == 1 and "ngspice is not on the path" in result.stderr


def test_missing_signoff_inputs_fail_the_run(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "src" / "sg13layout" / "search.py"), str(DECK)],
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode == 1 and "no folder" in result.stderr


def test_netlist_without_the_drain_net_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "im2buf_search_standin.spice").read_text().replace("xbuf_d1", "xbuf_dx"))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    result = subprocess.run([sys.executable, str(ROOT / "src" / "sg13layout" / "search.py"), str(DECK),
                             "--folder", str(tmp_path), "--header", str(header), "--netlist", str(cells),
                             "--vdd", "1.2"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "no finger of XM3" in result.stderr


# ----------------------------------------------------------------------------
# Stand-in runs through signoff
# ----------------------------------------------------------------------------

brute_force = load(ROOT / "analysis" / "brute_force.py")


def table(path):
    return brute_force.read_table(path)


def standin_sim(label, *options, bench="twotone"):
    """signoff sim of a bench of the stand-in at tt, in a folder of its own."""
    out = ROOT / "build" / "signoff" / f"search_standin.{label}"
    result = subprocess.run(["signoff", "sim", "tests/cases/search_standin.toml", bench, "--schematic",
                             "--corner", "tt", "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.fixture(scope="module")
def standin_runs():
    folder = standin_sim("samples", "--samples", "2") / "spec" / "twotone"
    return {name: folder / name for name in ("tt_sample_1", "tt_sample_2")}


# A second simulation of the probe alone: an operating point of the same PMOS
# at 20 uA at tt. D1 of the stand-in peaks at 0.65 + 0.3 x 0.1 = 0.68 V.
def test_margin_of_m3_against_a_second_simulation(tmp_path):
    run = standin_sim("margin", "--samples", "0")
    found = figures((run / "spec" / "twotone" / "tt" / "command.log").read_text())
    deck = tmp_path / "probe.sp"
    deck.write_text("probe of m3_margin\n"
                    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                    ".temp 27\n"
                    "xprobe m3ref m3ref vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12\n"
                    "iprobe m3ref 0 20u\nvdd vdd 0 1.2\n"
                    ".control\nop\nlet vsg = 1.2 - v(m3ref)\necho \"vsg = $&vsg\"\n.endc\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run / "spice"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=environment)
    vsg = figures(result.stdout)["vsg"]
    assert 0.2 < vsg < 0.6
    assert found["d1_max_v"] == pytest.approx(0.68, abs=2e-4)
    assert found["m3_margin"] == pytest.approx(1.2 - 0.68 - vsg, abs=2e-4)


# The stand-in's start file predicts the null at 16.2, 1.1 codes low.
def test_search_finds_the_standin_null(standin_runs):
    for folder in standin_runs.values():
        found = figures((folder / "command.log").read_text())
        assert found["best_code"] == 17
        assert found["crossing"] == 1
        assert found["start_code"] == 16
        assert found["transients"] == 4 and found["rounds"] == 2
        # signed IM2 of the stand-in, 0.02 (c - 17.3) x 50 mV / 1.5
        assert found["im2_signed"] == pytest.approx(0.02 * (17 - 17.3) * 0.05 / 1.5, rel=0.02)


def test_every_code_of_a_sample_carries_its_draw(standin_runs):
    first, second = (table(folder / "search.txt") for folder in standin_runs.values())
    assert sorted(first) == [16, 17, 18, 31]
    probes = {code: row["vsg_probe_v"] for code, row in first.items()}
    assert len(set(probes.values())) == 1, probes
    assert len({row["vsg_probe_v"] for row in second.values()}) == 1
    assert first[31]["vsg_probe_v"] != second[31]["vsg_probe_v"]


# Tones of 12.5 mV peak per input: 37.5 mV per tone at OUT, and the cube term
# 0.5 (2 x 12.5 mV)^3 x 3/4 against it gives IM3 at -76.12 dBc (-64.08 at 25 mV).
TONE      = 12.5e-3
TONE_OUT  = 1.5 * 2 * TONE
IM3_DBC   = 20 * math.log10(0.5 * 0.75 * (2 * TONE) ** 3 / TONE_OUT)


def test_tone_of_at_reaches_the_search_record():
    run, = (standin_sim("tone", "--samples", "0", "--at", f"tone={TONE}") / "spec" / "twotone").iterdir()
    rows = table(run / "search.txt")
    assert sorted(rows) == [16, 17, 18, 31]
    for row in rows.values():
        assert row["tone_v"] == pytest.approx(TONE_OUT, rel=2e-3)
    assert rows[17]["im3_dbc"] == pytest.approx(IM3_DBC, abs=0.05)


def test_tone_of_at_reaches_the_record_bench():
    run = standin_sim("record", "--at", f"tone={TONE}", "--at", "stop=2.8u", "--at", "code=17", bench="record")
    folder, = (run / "spec" / "record").iterdir()
    found = figures((folder / "post.log").read_text())
    assert found["im3_dbc"] == pytest.approx(IM3_DBC, abs=0.05)
