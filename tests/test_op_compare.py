# ============================================================================
# test_op_compare.py   supply current comparison of two sets of im2buf runs
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "op_compare.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


op_compare = load("op_compare", SCRIPT)


# I_DD(code) = 1.3 mA + 0.1 uA x code, largest at code 31
BASE = 1.3e-3      # A
STEP = 0.1e-6      # A per code


def currents(shifts=None):
    """The 32 currents, with shifts in uA by code."""
    shifts = shifts or {}
    return [BASE + STEP * code + shifts.get(code, 0) * 1e-6 for code in range(32)]


def write_run(folder, values):
    """idd.txt and run.log as the decks write them, to six digits."""
    folder.mkdir(parents=True)
    lines = ["code idd_a"] + [f"{code} {value:.6g}" for code, value in enumerate(values)]
    (folder / "idd.txt").write_text("\n".join(lines) + "\n")
    peak = max(range(32), key=lambda code: values[code])
    (folder / "run.log").write_text(f"No. of Data Rows : 538\nidd_ma = {values[peak] * 1e3:.6g}\n"
                                    f"idd_code = {peak}\nNote: Simulation executed from .control section\n")


def bench(folder, runs):
    for name, values in runs.items():
        write_run(folder / name, values)
    return folder


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True, timeout=60)


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# ----------------------------------------------------------------------------
# Differences against the hand values
# ----------------------------------------------------------------------------

# Code 7 moved by 0.3 uA and code 31 by 0.2 uA, so the largest per-code
# difference is 0.3 uA at code 7, and idd_ma moves by 0.2 uA at code 31.
def test_difference_against_hand_values(tmp_path):
    rows = op_compare.compare(op_compare.read_runs(bench(tmp_path / "points", {"tt": currents()})),
                              op_compare.read_runs(bench(tmp_path / "sweep", {"tt": currents({7: 0.3, 31: 0.2})})))

    assert rows["tt"]["largest"] == pytest.approx(0.3, abs=1e-6)
    assert rows["tt"]["largest_code"] == 7
    assert rows["tt"]["idd_reference"] == pytest.approx(1.3031, abs=1e-9)
    assert rows["tt"]["idd_difference"] == pytest.approx(0.2, abs=1e-6)
    assert rows["tt"]["code_reference"] == rows["tt"]["code_other"] == 31


@pytest.mark.parametrize("shifts, code", [
    pytest.param({5: 0.4, 20: -0.3}, 5, id="larger-first"),
    pytest.param({5: 0.3, 20: -0.4}, 20, id="larger-second"),
])
def test_largest_code(tmp_path, shifts, code):
    rows = op_compare.compare(op_compare.read_runs(bench(tmp_path / "points", {"tt": currents()})),
                              op_compare.read_runs(bench(tmp_path / "sweep", {"tt": currents(shifts)})))

    assert rows["tt"]["largest_code"] == code
    assert rows["tt"]["largest"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [
    pytest.param(0.4, 0.3, "ss_hot", id="larger-first"),
    pytest.param(0.3, 0.4, "tt", id="larger-second"),
])
def test_worst_run(tmp_path, first, second, worst):
    reference = bench(tmp_path / "points", {"ss_hot": currents(), "tt": currents()})
    other = bench(tmp_path / "sweep", {"ss_hot": currents({31: first}), "tt": currents({31: second})})
    result = run(reference, other)

    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["largest_difference_run"] == worst and figures["largest_difference_code"] == "31"
    assert figures["idd_difference_run"] == worst and figures["idd_difference_code"] == "31"
    assert float(figures["idd_difference_ua"]) == pytest.approx(0.4, abs=1e-6)


# ----------------------------------------------------------------------------
# Command line and the bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift, code", [pytest.param(0.99, 0, id="inside"), pytest.param(1.01, 1, id="past")])
def test_bound(tmp_path, shift, code):
    reference = bench(tmp_path / "points", {"tt": currents(), "ff_cold": currents()})
    other = bench(tmp_path / "sweep", {"tt": currents({12: shift}), "ff_cold": currents()})
    result = run(reference, other)

    assert result.returncode == code, result.stderr
    figures = printed(result.stdout)
    assert float(figures["largest_difference_ua"]) == pytest.approx(shift, abs=1e-6)
    assert figures["largest_difference_run"] == "tt" and figures["largest_difference_code"] == "12"
    assert ("more than 1 uA" in result.stderr) == bool(code)


def test_bound_on_idd_ma(tmp_path):
    reference = bench(tmp_path / "points", {"tt": currents()})
    other = bench(tmp_path / "sweep", {"tt": currents({31: 1.01})})
    result = run(reference, other)

    assert result.returncode == 1
    assert "idd_ma of run tt differs by 1.01 uA" in result.stderr
    assert run(reference, other, "--within", "1.02").returncode == 0


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def unreadable(folder):
    (folder / "tt" / "idd.txt").unlink()


def garbled(folder):
    path = folder / "tt" / "idd.txt"
    path.write_text(path.read_text().replace("\n7 ", "\n7 1.30a"))


def headless(folder):
    path = folder / "tt" / "idd.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


def short(folder):
    path = folder / "tt" / "idd.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("16 ")))


def repeated(folder):
    path = folder / "tt" / "idd.txt"
    path.write_text(path.read_text().replace("\n17 ", "\n16 "))


def figureless(folder):
    path = folder / "tt" / "run.log"
    path.write_text(path.read_text().replace("idd_ma = ", "only 16 of the 32 codes "))


def unpaired(folder):
    (folder / "tt").rename(folder / "sf")


def emptied(folder):
    for run_folder in folder.iterdir():
        for path in run_folder.iterdir():
            path.unlink()
        run_folder.rmdir()


@pytest.mark.parametrize("damage, message", [
    pytest.param(unreadable, "run tt: cannot read .*idd.txt", id="missing-file"),
    pytest.param(garbled, r"run tt: .*line 9 is not a code and a current: '7 1.30a", id="garbled"),
    pytest.param(headless, "run tt: .* does not begin with the header 'code idd_a'", id="no-header"),
    pytest.param(short, "run tt: .* holds 31 of 32 codes, none for 16$", id="missing-code"),
    pytest.param(repeated, "run tt: .* repeats code 16", id="repeated-code"),
    pytest.param(figureless, "run tt: .*run.log prints no idd_ma", id="no-figure"),
    pytest.param(unpaired, "runs with no run of the same name in the other folder: tt$", id="missing-run"),
    pytest.param(emptied, "no run folders", id="no-runs"),
])
def test_broken_runs_refused(tmp_path, damage, message):
    runs = {"ss_hot": currents(), "tt": currents({4: 0.2})}
    reference = bench(tmp_path / "points", runs)
    other = bench(tmp_path / "sweep", runs)
    damage(other)

    with pytest.raises(op_compare.CompareError, match=message):
        op_compare.compare(op_compare.read_runs(reference), op_compare.read_runs(other))
    result = run(reference, other)
    assert result.returncode == 2
    assert result.stdout == "" and result.stderr.startswith("op_compare: ")


def test_run_missing_from_the_reference_refused(tmp_path):
    reference = bench(tmp_path / "points", {"tt": currents()})
    other = bench(tmp_path / "sweep", {"tt": currents(), "fs": currents()})

    with pytest.raises(op_compare.CompareError, match="no run of the same name in the reference folder: fs$"):
        op_compare.compare(op_compare.read_runs(reference), op_compare.read_runs(other))
    assert run(reference, other).returncode == 2


def test_absent_folder_refused(tmp_path):
    reference = bench(tmp_path / "points", {"tt": currents()})
    result = run(reference, tmp_path / "absent")

    assert result.returncode == 2 and "no run folders" in result.stderr
