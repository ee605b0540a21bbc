# ============================================================================
# test_brute_force.py   search replayed against every code
# ============================================================================

import math
import subprocess
import sys

import pytest

from standins import ROOT, figures

SCRIPT = ROOT / "analysis" / "brute_force.py"
NAMES  = ("im2_signed", "quadrature", "im2_dbc", "im3_dbc", "d1_max_v", "vsg3_min_v", "vsg_probe_v", "m3_margin")


def write_runs(folder, signed, corner="tt", skip=(), garble=None):
    for code in range(32):
        if code in skip:
            continue
        run = folder / f"{corner}_code_{code}.0"
        run.mkdir(parents=True)
        value = signed(code)
        row = [value, 2e-4, 20 * math.log10(math.hypot(value, 2e-4)), -52.0, 0.6, 0.6, 0.39, 0.21]
        text = "code " + " ".join(NAMES) + "\n" + f"{code} " + " ".join(f"{item:.9g}" for item in row) + "\n"
        if code == garble:
            text = text.replace("-52", "x52")
        (run / "search.txt").write_text(text)
    return folder


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result, figures(result.stdout)


def test_line_gives_one_code_for_both(tmp_path):
    result, found = run(write_runs(tmp_path, lambda code: 1e-4 * (code - 17.3)))
    assert result.returncode == 0, result.stderr
    assert found["brute_code"] == found["replay_code"] == 17
    assert found["replay_im2_dbc"] == found["brute_im2_dbc"]
    assert found["replay_transients"] == 4 and found["same_code"] == 1
    assert found["ends_code"] == 17 and found["ends_transients"] == 4


# Predicted at 17.4, on the zero's side of code 17, the replay needs one code fewer.
def test_replay_from_the_predicted_null(tmp_path):
    (tmp_path / "nulls.toml").write_text("[null]\ntt = 17.4\n")
    result, found = run(write_runs(tmp_path / "brute", lambda code: 1e-4 * (code - 17.3)),
                        "--start", tmp_path / "nulls.toml")
    assert result.returncode == 0, result.stderr
    assert found["replay_code"] == found["ends_code"] == found["brute_code"] == 17
    assert found["replay_transients"] == 3 and found["ends_transients"] == 4


def test_garbled_start_file_fails(tmp_path):
    (tmp_path / "nulls.toml").write_text("[null]\ntt = 40\n")
    result, _ = run(write_runs(tmp_path / "brute", lambda code: 1e-4 * (code - 17.3)),
                    "--start", tmp_path / "nulls.toml")
    assert result.returncode == 1 and "not a code" in result.stderr


@pytest.mark.parametrize("low, high", [(3e-5, -4e-5), (4e-5, -3e-5)])
def test_least_of_two_close_codes_in_either_order(tmp_path, low, high):
    def signed(code):
        return {17: low, 18: high}.get(code, 1e-4 * (code - 17.5))

    _, found = run(write_runs(tmp_path, signed))
    best = 17 if abs(low) < abs(high) else 18
    assert found["brute_code"] == found["replay_code"] == best


def test_a_miss_of_the_search_is_printed_not_hidden(tmp_path):
    # two zeros: the search brackets the one near 25, the least IM2 sits at code 3
    def signed(code):
        return 1e-5 if code == 3 else 1e-4 * (code - 25.3) if code > 5 else -1e-3

    result, found = run(write_runs(tmp_path, signed))
    assert result.returncode == 0
    assert found["brute_code"] == 3 and found["replay_code"] == 25 and found["same_code"] == 0


def test_search_run_is_compared(tmp_path):
    write_runs(tmp_path / "brute", lambda code: 1e-4 * (code - 17.3))
    searched = tmp_path / "tt"
    searched.mkdir()
    (searched / "command.log").write_text("im2_dbc = -70.5\nbest_code = 17\n")
    _, found = run(tmp_path / "brute", "--search", searched)
    brute = 20 * math.log10(math.hypot(1e-4 * 0.3, 2e-4))
    assert found["search_code"] == 17 and found["search_same_code"] == 1
    assert found["search_minus_brute_db"] == pytest.approx(-70.5 - brute, abs=1e-3)


@pytest.mark.parametrize("options, message", [
    ({"skip": (12,)}, "no tt run of code 12"),
    ({"garble": 5}, "does not parse"),
    ({"corner": "ss_hot"}, "no tt run of code 0"),
])
def test_missing_or_garbled_runs_fail(tmp_path, options, message):
    result, _ = run(write_runs(tmp_path, lambda code: 1e-4 * (code - 17.3), **options))
    assert result.returncode == 1 and message in result.stderr


def test_search_log_without_its_figures_fails(tmp_path):
    write_runs(tmp_path / "brute", lambda code: 1e-4 * (code - 17.3))
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("im2_dbc = -70.5\n")
    result, _ = run(tmp_path / "brute", "--search", tmp_path / "tt")
    assert result.returncode == 1 and "no best_code" in result.stderr
