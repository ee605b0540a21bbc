# ============================================================================
# test_im2buf_headroom.py   im2buf headroom margins against the working point
# ============================================================================

import re
from pathlib import Path

import pytest

import standins

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "analysis/im2buf_headroom.toml"
BENCH  = ROOT / "benches/im2buf_headroom.sp"
FULL   = 31
CODES  = " ".join(str(code) for code in range(32))

SOURCES  = ("xr", "xrc", "xs1", "xs1c", "xs2", "xs2c")
ON_D1_NMOS = ("xm1", "xm2", "xmr")
ON_D1_PMOS = ("xm3", "xm4", "xp1", "xs1c", "xs2c")
CONDITIONS = ("a", "b", "c", "c_measured", "d", "e")


# ----------------------------------------------------------------------------
# Log readers
# ----------------------------------------------------------------------------

def parse_figures(text):
    """The 'name = number' lines of a run log; a garbled number raises."""
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M)}
    if not figures:
        raise AssertionError("the run log holds no figures of im2buf_headroom")
    return figures


def parse_devices(text):
    """Condition -> device named by the 'margin_X_device: name' lines."""
    return dict(re.findall(r"^margin_(\w)_device: (\w+)\s*$", text, re.M))


def parse_working_point(text, code):
    """'xbuf.xm1' -> (ids uA, vgs, vds, vdss, vth, gm mS) at one code of the run log."""
    points = {}
    pattern = re.compile(rf"^working point: code {code} (x\w+\.x\w+) ((?:\S+ ){{5}}\S+)\s*$", re.M)
    for match in pattern.finditer(text):
        points[match.group(1)] = tuple(float(value) for value in match.group(2).split())
    if not points:
        raise AssertionError(f"the run log has no working point at code {code}")
    return points


def parse_code_margins(text):
    """Code -> margins a, b, c, c_measured, d, e of the per-code lines; 1e30 is undecided."""
    margins = {}
    for match in re.finditer(r"^margins at code (\d+): ((?:\S+ ){5}\S+)\s*$", text, re.M):
        margins[int(match.group(1))] = dict(zip(CONDITIONS, (float(v) for v in match.group(2).split())))
    if sorted(margins) != list(range(32)):
        raise AssertionError(f"the run log has margins at codes {sorted(margins)}, not at all 32")
    return margins


def parse_code_lines(text, label, convert):
    """Code -> the converted words of the lines 'LABEL at code N: ...'; every code must be there."""
    found = {int(code): [convert(word) for word in words.split()]
             for code, words in re.findall(rf"^{label} at code (\d+): (.+?)\s*$", text, re.M)}
    if sorted(found) != list(range(32)):
        raise AssertionError(f"the run log has {label} lines at codes {sorted(found)}, not at all 32")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_variant(folder, name, edits):
    """The bench with each (old, new) edit made once, run at tt from a copy of the configuration."""
    deck = BENCH.read_text()
    for old, new in edits:
        assert deck.count(old) == 1, f"the bench holds {deck.count(old)} copies of {old!r}"
        deck = deck.replace(old, new)
    (folder / "im2buf_headroom.sp").write_text(deck)

    config = CONFIG.read_text()
    config = config.replace('name = "im2buf_headroom"', f'name = "{name}"', 1)
    config = config.replace('deck = "benches/im2buf_headroom.sp"', f'deck = "{folder / "im2buf_headroom.sp"}"')
    (folder / f"{name}.toml").write_text(config)
    result, log = standins.schematic_run(folder / f"{name}.toml", "im2buf_headroom", name)
    return result, result.stdout + result.stderr, log


@pytest.fixture(scope="module")
def headroom():
    result, log = standins.schematic_run(CONFIG, "im2buf_headroom", "im2buf_headroom")
    assert result.returncode == 0, result.stdout + result.stderr
    return log.read_text()


def saturation(values):
    return 1000 * (values[2] - values[3])


def overdrive(values):
    return values[1] - values[4]


# ----------------------------------------------------------------------------
# Margins recomputed at full scale
# ----------------------------------------------------------------------------

def test_dac_current_is_the_sum_of_the_switches(headroom):
    figures, point = parse_figures(headroom), parse_working_point(headroom, FULL)
    by_hand = sum(point[f"xdac.xw{bit}"][0] for bit in range(5))
    assert figures["idac_code31_ua"] == pytest.approx(by_hand, abs=1e-3)
    assert figures["idac_code31_ua"] == pytest.approx(93, rel=0.02)


def test_dac_current_steps_one_lsb_a_code(headroom):
    currents = {code: words[0] for code, words in parse_code_lines(headroom, "iout", float).items()}
    lsb = currents[FULL] / FULL
    for code, current in currents.items():
        assert current == pytest.approx(code * lsb, abs=0.05 * lsb), code


def test_condition_e_takes_the_switch_that_the_code_turns_on(headroom):
    switches = parse_code_lines(headroom, "switches", str)
    for code, names in switches.items():
        expected = [("xw" if code >> bit & 1 else "xv") + str(bit) for bit in range(5)]
        assert names == expected, code


def test_margin_c_matches_the_rule_by_hand(headroom):
    figures, point = parse_figures(headroom), parse_working_point(headroom, FULL)
    ids, gm = point["xbuf.xm1"][0], point["xbuf.xm1"][5]
    dac_current = sum(point[f"xdac.xw{bit}"][0] for bit in range(5))
    need = 1.25 * 2 * gm * 1e-3 * 25e-3 * 1e6 + 20
    assert figures["margin_c_code"] == FULL
    assert figures["margin_c_ua"] == pytest.approx(0.895 * ids - 2 * dac_current - need, abs=0.01)
    assert figures["margin_c_measured_ua"] == pytest.approx(0.955 * ids - 2 * dac_current - need, abs=0.01)


def test_margin_e_at_full_scale_matches_the_on_path_by_hand(headroom):
    figures, devices = parse_figures(headroom), parse_devices(headroom)
    point = parse_working_point(headroom, FULL)
    on_path = [f"xdac.x{kind}{bit}" for kind in "scw" for bit in range(5)]
    least = min(on_path, key=lambda device: saturation(point[device]))
    assert figures["margin_e_code31_mv"] == pytest.approx(saturation(point[least]), abs=0.01)
    assert saturation(point[f"xdac.{devices['e']}"]) == pytest.approx(figures["margin_e_mv"], abs=0.01)


def test_margin_b_matches_the_overdrives_by_hand(headroom):
    figures, point = parse_figures(headroom), parse_working_point(headroom, FULL)
    by_hand = 1000 * (point["xbuf.xm3"][4] - 0.05
                      - overdrive(point["xbuf.xs1"]) - overdrive(point["xbuf.xs1c"]))
    assert figures["margin_b_code"] == FULL
    assert figures["margin_b_mv"] == pytest.approx(by_hand, abs=0.01)


@pytest.mark.parametrize("code", [1, FULL])
def test_code_margins_a_and_d_match_by_hand(headroom, code):
    margins, point = parse_code_margins(headroom)[code], parse_working_point(headroom, code)
    carrying = [f"xbuf.{device}" for device in SOURCES if point[f"xbuf.{device}"][0] >= 1]
    assert margins["a"] == pytest.approx(min(saturation(point[device]) for device in carrying), abs=0.01)
    on_d1 = [f"xbuf.{device}" for device in ON_D1_NMOS + ON_D1_PMOS if point[f"xbuf.{device}"][0] >= 1]
    assert margins["d"] == pytest.approx(min(saturation(point[device]) for device in on_d1), abs=0.01)


def test_code_zero_leaves_a_and_b_undecided(headroom):
    margins = parse_code_margins(headroom)[0]
    assert margins["a"] == margins["b"] == 1e30
    assert margins["e"] < 1e29


# ----------------------------------------------------------------------------
# Least over the codes, in both orders
# ----------------------------------------------------------------------------

def least_over_codes(margins, condition):
    decided = {code: values[condition] for code, values in margins.items() if values[condition] < 1e29}
    code = min(decided, key=decided.get)
    return decided[code], code


@pytest.mark.parametrize("condition, unit", [("a", "mv"), ("b", "mv"), ("c", "ua"), ("d", "mv"), ("e", "mv")])
def test_least_is_the_least_code_line(headroom, condition, unit):
    figures = parse_figures(headroom)
    value, code = least_over_codes(parse_code_margins(headroom), condition)
    assert figures[f"margin_{condition}_{unit}"] == pytest.approx(value, abs=1e-3)
    assert figures[f"margin_{condition}_code"] == code


def listing(devices):
    return "foreach dev " + " ".join(devices) + "\n"


@pytest.fixture(scope="module")
def reversed_run(tmp_path_factory):
    backwards = " ".join(str(code) for code in reversed(range(32)))
    edits = [(f"foreach code {CODES}\n", f"foreach code {backwards}\n"),
             (listing(SOURCES), listing(reversed(SOURCES))),
             (listing(ON_D1_NMOS), listing(reversed(ON_D1_NMOS))),
             (listing(ON_D1_PMOS), listing(reversed(ON_D1_PMOS))),
             ("foreach dev xs$bit xc$bit $switch\n", "foreach dev $switch xc$bit xs$bit\n")]
    result, output, log = run_variant(tmp_path_factory.mktemp("reversed"), "im2buf_headroom_reversed", edits)
    assert result.returncode == 0, output
    return log.read_text()


def test_reversed_order_finds_the_same_least(headroom, reversed_run):
    forward, backward = parse_figures(headroom), parse_figures(reversed_run)
    for name in ("margin_a_mv", "margin_b_mv", "margin_c_ua", "margin_d_mv", "margin_e_mv"):
        assert backward[name] == pytest.approx(forward[name], abs=0.01), name
    for name in ("margin_a_code", "margin_b_code", "margin_c_code", "margin_d_code"):
        assert backward[name] == forward[name], name
    assert parse_devices(reversed_run)["a"] == parse_devices(headroom)["a"]
    assert parse_devices(reversed_run)["d"] == parse_devices(headroom)["d"]


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

MISSING = {
    "flat_path":   ("let im1 = @n.xdut.xbuf.xm1.nsg13_lv_nmos[ids]", "let im1 = @n.xdut.xm1.nsg13_lv_nmos[ids]"),
    "no_cascode":  ("foreach dev xs$bit xc$bit $switch", "foreach dev xs$bit xk$bit $switch"),
}


@pytest.mark.parametrize("case", sorted(MISSING))
def test_a_missing_probe_fails_the_run(tmp_path, case):
    result, output, _ = run_variant(tmp_path, "im2buf_headroom_missing", [MISSING[case]])
    assert result.returncode != 0, output
    assert "no such device" in output, output


# Code 0 alone leaves the reference without current, and codes 0 to 30 never reach full scale.
UNDECIDED = {
    "a": ("0", ("condition_a_undecided", "condition_b_undecided")),
    "e": (" ".join(str(code) for code in range(31)), ("condition_e_undecided",)),
}


@pytest.mark.parametrize("condition", sorted(UNDECIDED))
def test_a_run_that_leaves_a_condition_undecided_fails(tmp_path, condition):
    codes, names = UNDECIDED[condition]
    edit = (f"foreach code {CODES}\n", f"foreach code {codes}\n")
    result, output, log = run_variant(tmp_path, "im2buf_headroom_undecided", [edit])
    assert result.returncode != 0, output
    text = log.read_text()
    assert all(name in text for name in names), text[-2000:]
    if condition == "e":
        assert "condition_a_undecided" not in text and "condition_b_undecided" not in text


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_a_log_without_figures_fails():
    with pytest.raises(AssertionError, match="no figures"):
        parse_figures("working point: code 31 xbuf.xm1 1 2 3 4 5 6\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        parse_figures("margin_a_mv = 3.5.1\n")


def test_a_log_without_the_code_fails():
    with pytest.raises(AssertionError, match="no working point at code 31"):
        parse_working_point("working point: code 1 xbuf.xm1 1 2 3 4 5 6\n", 31)


def test_a_log_missing_a_code_line_fails():
    lines = "".join(f"margins at code {code}: 1 2 3 4 5 6\n" for code in range(31))
    with pytest.raises(AssertionError, match="not at all 32"):
        parse_code_margins(lines)
    with pytest.raises(AssertionError, match="not at all 32"):
        parse_code_lines(lines.replace("margins", "iout"), "iout", float)


def test_a_garbled_code_line_fails():
    lines = "".join(f"iout at code {code}: 1.0 0.7\n" for code in range(32)).replace("0.7", "0,7", 1)
    with pytest.raises(ValueError):
        parse_code_lines(lines, "iout", float)
