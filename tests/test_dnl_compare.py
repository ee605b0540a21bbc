# ============================================================================
# test_dnl_compare.py   DNL comparison of two sets of dac5 runs
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "dnl_compare.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dnl_compare = load("dnl_compare", SCRIPT)
sweeps      = load("dnl_sweeps", ROOT / "tests" / "cases" / "dnl_sweeps.py")

staircase, with_inl = sweeps.staircase, sweeps.with_inl


def bench(folder, runs):
    for name, currents in runs.items():
        (folder / name).mkdir(parents=True)
        sweeps.write(folder / name / "dnl.txt", currents)
    return folder


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True, timeout=60)


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# ----------------------------------------------------------------------------
# Figures against the hand calculation
# ----------------------------------------------------------------------------

# Reference: step 16 of 1.3 units, so LSB = 31.3 / 31 units.
#   DNL_16 = 1.3 x 31 / 31.3 - 1      =  0.2875399
#   DNL_20 = 31 / 31.3 - 1            = -0.0095847
# Other: step 20 of 1.005 units too, so LSB = 31.305 / 31 units.
#   DNL_16 = 1.3 x 31 / 31.305 - 1    =  0.2873343
#   DNL_20 = 1.005 x 31 / 31.305 - 1  = -0.0047916
# The largest difference is at code 20, 0.0047931 LSB.
def test_difference_against_hand_values():
    rows = dnl_compare.compare({"tt": dnl_compare.dnl.linearity(staircase({16: 1.3}))["dnl"]},
                               {"tt": dnl_compare.dnl.linearity(staircase({16: 1.3, 20: 1.005}))["dnl"]})

    assert rows["tt"]["code"] == 16
    assert rows["tt"]["reference"] == pytest.approx(0.2875399, abs=1e-7)
    assert rows["tt"]["other"] == pytest.approx(0.2873343, abs=1e-7)
    assert rows["tt"]["largest_code"] == 20
    assert rows["tt"]["largest"] == pytest.approx(0.0047931, abs=1e-7)


def test_runs_read_from_files(tmp_path):
    runs = dnl_compare.read_runs(bench(tmp_path, {"tt_sample_10": staircase(), "tt_sample_2": staircase({16: 1.3})}))

    assert list(runs) == ["tt_sample_2", "tt_sample_10"]
    assert runs["tt_sample_2"][15] == pytest.approx(0.2875399, abs=1e-7)


@pytest.mark.parametrize("steps, code", [
    pytest.param({8: 1.3, 24: 0.8}, 8, id="larger-first"),
    pytest.param({8: 0.8, 24: 1.3}, 24, id="larger-second"),
    pytest.param({8: 1.2, 24: 0.7}, 24, id="negative-second"),
    pytest.param({8: 0.7, 24: 1.2}, 8, id="negative-first"),
])
def test_worst_step_of_the_reference(steps, code):
    currents = dnl_compare.dnl.linearity(staircase(steps))["dnl"]
    assert dnl_compare.compare({"tt": currents}, {"tt": currents})["tt"]["code"] == code


# Moving codes 5 and 6 up by a and a / 2 units keeps the end points, so the
# step to 5 differs by a and the steps to 6 and 7 by a / 2. Codes 20 and 21
# are moved down by b and b / 2 in the same way.
@pytest.mark.parametrize("up, down, code", [
    pytest.param(0.004, 0.003, 5, id="larger-first"),
    pytest.param(0.003, 0.004, 20, id="larger-second"),
])
def test_largest_difference(up, down, code):
    reference = dnl_compare.dnl.linearity(staircase())["dnl"]
    other = dnl_compare.dnl.linearity(with_inl({5: up, 6: up / 2, 20: -down, 21: -down / 2}))["dnl"]
    row = dnl_compare.compare({"tt": reference}, {"tt": other})["tt"]

    assert row["largest_code"] == code
    assert row["largest"] == pytest.approx(max(up, down), abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [
    pytest.param(0.004, 0.002, "tt_sample_1", id="larger-first"),
    pytest.param(0.002, 0.004, "tt_sample_2", id="larger-second"),
])
def test_worst_run(first, second, worst):
    reference = {name: dnl_compare.dnl.linearity(staircase())["dnl"] for name in ("tt_sample_1", "tt_sample_2")}
    other = {"tt_sample_1": dnl_compare.dnl.linearity(with_inl({9: first}))["dnl"],
             "tt_sample_2": dnl_compare.dnl.linearity(with_inl({9: second}))["dnl"]}

    assert dnl_compare.worst_run(dnl_compare.compare(reference, other)) == worst


# ----------------------------------------------------------------------------
# Command line and the limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift, code", [pytest.param(0.0099, 0, id="inside"), pytest.param(0.0101, 1, id="past")])
def test_limit(tmp_path, shift, code):
    reference = bench(tmp_path / "points", {"tt": staircase(), "tt_sample_1": staircase({16: 1.3})})
    other = bench(tmp_path / "sweep", {"tt": with_inl({12: shift, 13: shift / 2}), "tt_sample_1": staircase({16: 1.3})})
    result = run(reference, other)

    assert result.returncode == code, result.stderr
    figures = printed(result.stdout)
    assert float(figures["largest_difference_lsb"]) == pytest.approx(shift, abs=1e-7)
    assert figures["largest_difference_run"] == "tt" and figures["largest_difference_code"] == "12"


def test_limit_option(tmp_path):
    reference = bench(tmp_path / "points", {"tt": staircase()})
    other = bench(tmp_path / "sweep", {"tt": with_inl({12: 0.0101})})

    assert run(reference, other, "--within", "0.0102").returncode == 0
    assert run(reference, other, "--within", "0.0100").returncode == 1


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def garbled(folder):
    path = folder / "tt_sample_2" / "dnl.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def unreadable(folder):
    (folder / "tt_sample_2" / "dnl.txt").unlink()


def unpaired(folder):
    (folder / "tt_sample_2" / "dnl.txt").rename(folder / "dnl.txt")
    (folder / "tt_sample_2").rename(folder / "tt_sample_3")
    (folder / "dnl.txt").rename(folder / "tt_sample_3" / "dnl.txt")


def emptied(folder):
    for run_folder in folder.iterdir():
        (run_folder / "dnl.txt").unlink()
        run_folder.rmdir()


@pytest.mark.parametrize("damage, message", [
    pytest.param(garbled, "run tt_sample_2: .* 31 of 32 codes", id="garbled"),
    pytest.param(unreadable, "run tt_sample_2: cannot read", id="missing-file"),
    pytest.param(unpaired, "no run of the same name to compare: tt_sample_2$", id="unpaired"),
    pytest.param(emptied, "no run folders", id="no-runs"),
])
def test_broken_runs_refused(tmp_path, damage, message):
    runs = {"tt_sample_1": staircase(), "tt_sample_2": staircase({16: 1.3})}
    reference = bench(tmp_path / "points", runs)
    other = bench(tmp_path / "sweep", runs)
    damage(other)

    with pytest.raises(dnl_compare.CompareError, match=message):
        dnl_compare.compare(dnl_compare.read_runs(reference), dnl_compare.read_runs(other))
    result = run(reference, other)
    assert result.returncode == 2
    assert result.stdout == "" and result.stderr.startswith("dnl_compare: ")


# signoff sim of the bench at tt with samples also runs tt for the row
# dac5_compliance, which the study run does not.
def test_run_with_no_reference_left_out(tmp_path):
    reference = bench(tmp_path / "points", {"tt_sample_1": staircase({16: 1.3})})
    other = bench(tmp_path / "sweep", {"tt": with_inl({12: 0.5}), "tt_sample_1": staircase({16: 1.3})})
    result = run(reference, other)

    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["largest_difference_lsb"] == "0"
    assert result.stderr == "note: runs with no reference run, left out: tt\n"


def test_absent_folder_refused(tmp_path):
    reference = bench(tmp_path / "points", {"tt": staircase()})
    result = run(reference, tmp_path / "absent")

    assert result.returncode == 2 and "no run folders" in result.stderr
