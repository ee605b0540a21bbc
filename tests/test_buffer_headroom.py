# ============================================================================
# test_buffer_headroom.py   headroom margins against the printed working point
# ============================================================================

import re

import pytest

import standins

CONFIG = "analysis/buffer_headroom.toml"
FULL_SCALE = 93.0   # uA, the largest I_DAC that the bench runs


def parse_figures(text):
    """The 'name = number' lines that the bench printed into its run log."""
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M)}
    if not figures:
        raise AssertionError("the run log holds no figures of buffer_headroom")
    return figures


def parse_working_point(text, level):
    """Device name -> (ids uA, vgs, vds, vdss, vth, gm mS) at one I_DAC level of the run log."""
    points = {}
    pattern = re.compile(rf"^working point: {level} uA (x\w+) ((?:\S+ ){{5}}\S+)\s*$", re.M)
    for match in pattern.finditer(text):
        points[match.group(1)] = tuple(float(value) for value in match.group(2).split())
    if not points:
        raise AssertionError(f"the run log has no working point at {level} uA")
    return points


@pytest.fixture(scope="module")
def headroom():
    result, log = standins.schematic_run(CONFIG, "buffer_headroom", "buffer_headroom")
    assert result.returncode == 0, result.stdout + result.stderr
    log = log.read_text()
    return parse_figures(log), parse_working_point(log, int(FULL_SCALE))


def overdrive(values):
    return values[1] - values[4]


# ----------------------------------------------------------------------------
# Margins recomputed at full scale
# ----------------------------------------------------------------------------

def test_margin_c_matches_the_rule_by_hand(headroom):
    figures, point = headroom
    ids, gm = point["xm1"][0], point["xm1"][5]
    need = 1.25 * 2 * gm * 1e-3 * 25e-3 * 1e6 + 20
    by_hand = 0.895 * ids - 2 * FULL_SCALE - need
    assert figures["margin_c_idac_ua"] == FULL_SCALE
    assert figures["margin_c_ua"] == pytest.approx(by_hand, abs=0.05)


def test_margin_a_matches_the_sources_by_hand(headroom):
    figures, point = headroom
    devices = ("xr", "xrc", "xs1", "xs1c", "xs2", "xs2c")
    by_hand = min(1000 * (point[d][2] - point[d][3]) for d in devices)
    assert figures["margin_a_idac93_mv"] == pytest.approx(by_hand, abs=0.05)


def test_margin_b_matches_the_overdrives_by_hand(headroom):
    figures, point = headroom
    by_hand = 1000 * (point["xm3"][4] - 0.05 - overdrive(point["xs1"]) - overdrive(point["xs1c"]))
    assert figures["margin_b_idac_ua"] == FULL_SCALE
    assert figures["margin_b_mv"] == pytest.approx(by_hand, abs=0.05)


def test_mirror_ratios_match_the_currents_by_hand(headroom):
    figures, point = headroom
    assert figures["s1_ratio_idac93"] == pytest.approx(point["xs1"][0] / (2 * FULL_SCALE), abs=2e-4)
    assert figures["s2_ratio_idac93"] == pytest.approx(point["xs2"][0] / FULL_SCALE, abs=2e-4)


def test_every_margin_is_printed(headroom):
    figures, _ = headroom
    for name in ("margin_a_mv", "margin_b_mv", "margin_c_ua", "margin_c_measured_ua", "margin_d_mv", "i_m1_ua"):
        assert name in figures


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------

def test_a_run_without_figures_fails():
    with pytest.raises(AssertionError, match="no figures"):
        parse_figures("working point: 90 uA xm1 1 2 3 4 5 6\n")


def test_a_log_without_the_level_fails():
    with pytest.raises(AssertionError, match="no working point at 90 uA"):
        parse_working_point("working point: 5 uA xm1 1 2 3 4 5 6\n", 90)
