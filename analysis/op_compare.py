# ============================================================================
# op_compare.py   im2buf supply current of two op benches, run by run
# ============================================================================

"""Compares the supply current of the runs of two im2buf op benches that write
idd.txt, for the study configuration analysis/im2buf_op_points.toml:

    python3 analysis/op_compare.py REFERENCE_BENCH_FOLDER OTHER_BENCH_FOLDER [--within 1]

Each folder is the spec/BENCH folder of a `signoff sim` run and holds one
folder per run (tt, ss_hot), with the run's idd.txt and run.log. Runs are
paired by name, and both folders must hold the same runs.
"""

import argparse
import math
import re
import sys
from pathlib import Path

CODES   = 32
HEADER  = ("code", "idd_a")
FIGURE  = re.compile(r"^(idd_ma|idd_code) = (\S*)\s*$", re.M)

# 1 uA is 0.07 % of the 1.5 mA limit and about 1 % of the least margin
# (84 uA at ff_cold), far below anything that moves the verdict.
WITHIN = 1.0       # uA


class CompareError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _in_order(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def read_currents(path):
    """VDD current in A of the 32 codes of one run, indexed by code."""
    try:
        lines = Path(path).read_text().rstrip().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise CompareError(f"{path} is not a text file") from None
    if not lines or tuple(lines[0].split()) != HEADER:
        raise CompareError(f"{path} does not begin with the header '{' '.join(HEADER)}'")

    currents = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            code, current = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise CompareError(f"{path} line {number} is not a code and a current: '{line.strip()}'") from None
        if len(fields) != 2 or not (math.isfinite(code) and math.isfinite(current)) or code != int(code):
            raise CompareError(f"{path} line {number} is not a code and a current: '{line.strip()}'")
        code = int(code)
        if not 0 <= code < CODES:
            raise CompareError(f"{path} line {number}: code {code} is outside 0 to {CODES - 1}")
        if code in currents:
            raise CompareError(f"{path} line {number} repeats code {code}")
        currents[code] = current

    missing = [str(code) for code in range(CODES) if code not in currents]
    if missing:
        raise CompareError(f"{path} holds {len(currents)} of {CODES} codes, none for {', '.join(missing)}")
    return [currents[code] for code in range(CODES)]


def read_figures(path):
    """idd_ma and idd_code as the run printed them."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise CompareError(f"{path} prints {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise CompareError(f"{path} prints {name} as '{value}'") from None
    for name in ("idd_ma", "idd_code"):
        if name not in found:
            raise CompareError(f"{path} prints no {name}")
    return found["idd_ma"], int(found["idd_code"])


def read_runs(folder):
    """Currents and printed figures of each run, by run name."""
    folder = Path(folder)
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if not runs:
        raise CompareError(f"no run folders under {folder}")
    found = {}
    for run in sorted(runs, key=lambda path: _in_order(path.name)):
        try:
            idd_ma, idd_code = read_figures(run / "run.log")
            found[run.name] = {"currents": read_currents(run / "idd.txt"), "idd_ma": idd_ma, "idd_code": idd_code}
        except CompareError as error:
            raise CompareError(f"run {run.name}: {error}") from None
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(reference, other):
    """For each run, the largest |difference| of the per-code current with its
    code, and the difference of idd_ma, both in uA."""
    for first, second, side in ((reference, other, "other"), (other, reference, "reference")):
        missing = sorted(set(first) - set(second), key=_in_order)
        if missing:
            raise CompareError(f"runs with no run of the same name in the {side} folder: {', '.join(missing)}")

    rows = {}
    for name, first in reference.items():
        second = other[name]
        differences = [abs(b - a) * 1e6 for a, b in zip(first["currents"], second["currents"])]
        largest = max(range(CODES), key=lambda code: differences[code])
        rows[name] = {
            "largest":         differences[largest],
            "largest_code":    largest,
            "idd_reference":   first["idd_ma"],
            "idd_other":       second["idd_ma"],
            "idd_difference":  abs(second["idd_ma"] - first["idd_ma"]) * 1e3,
            "code_reference":  first["idd_code"],
            "code_other":      second["idd_code"],
        }
    return rows


def worst_run(rows, key):
    return max(rows, key=lambda name: rows[name][key])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"op_compare: {message}\n")


def main(argv=None):
    parser = _Parser(prog="python3 analysis/op_compare.py")
    parser.add_argument("reference", help="bench folder of the reference runs")
    parser.add_argument("other", help="bench folder of the runs compared with it")
    parser.add_argument("--within", type=float, default=WITHIN, help="largest current difference allowed, in uA")
    args = parser.parse_args(argv)

    try:
        rows = compare(read_runs(args.reference), read_runs(args.other))
    except CompareError as error:
        print(f"op_compare: {error}", file=sys.stderr)
        return 2

    width = max(len("run"), *(len(name) for name in rows))
    print(f"{'run':<{width}}  idd_ma reference  idd_ma other  difference  idd_code  largest difference")
    print(f"{'':<{width}}  (mA)              (mA)          (uA)        ref/other (uA) (code)")
    for name, row in rows.items():
        codes = f"{row['code_reference']}/{row['code_other']}"
        print(f"{name:<{width}}  {row['idd_reference']:<16.6g}  {row['idd_other']:<12.6g}  {row['idd_difference']:<10.3g}  "
              f"{codes:<8}  {row['largest']:.3g} ({row['largest_code']})")

    code_run, idd_run = worst_run(rows, "largest"), worst_run(rows, "idd_difference")
    print(f"largest_difference_ua = {rows[code_run]['largest']:.6g}")
    print(f"largest_difference_run = {code_run}")
    print(f"largest_difference_code = {rows[code_run]['largest_code']}")
    print(f"idd_difference_ua = {rows[idd_run]['idd_difference']:.6g}")
    print(f"idd_difference_run = {idd_run}")
    print(f"idd_difference_code = {rows[idd_run]['code_reference']}")

    failed = False
    if not rows[code_run]["largest"] <= args.within:
        print(f"op_compare: run {code_run} differs by {rows[code_run]['largest']:.3g} uA at code "
              f"{rows[code_run]['largest_code']}, more than {args.within:g} uA", file=sys.stderr)
        failed = True
    if not rows[idd_run]["idd_difference"] <= args.within:
        print(f"op_compare: idd_ma of run {idd_run} differs by {rows[idd_run]['idd_difference']:.3g} uA, "
              f"more than {args.within:g} uA", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
