# ============================================================================
# dnl_compare.py   DNL of two dac5 code sweeps, run by run
# ============================================================================

"""Compares the DNL of the runs of two dac5 benches that write dnl.txt, for
the study configuration analysis/dac5_dnl_points.toml:

    python3 analysis/dnl_compare.py REFERENCE_BENCH_FOLDER OTHER_BENCH_FOLDER [--within 0.01]

Each folder is the spec/BENCH folder of a `signoff sim` run and holds one
folder per run (tt, tt_sample_17). Runs are paired by name, and every run of
the reference must have its pair.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sg13layout import dnl  # noqa: E402

WITHIN = 0.01      # LSB


class CompareError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _in_order(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def read_runs(folder):
    """DNL of the 31 steps of each run, by run name."""
    folder = Path(folder)
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if not runs:
        raise CompareError(f"no run folders under {folder}")
    found = {}
    for run in sorted(runs, key=lambda path: _in_order(path.name)):
        try:
            found[run.name] = dnl.linearity(dnl.read_codes(run / "dnl.txt"))["dnl"]
        except dnl.DnlError as error:
            raise CompareError(f"run {run.name}: {error}") from None
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(reference, other):
    """For each run of the reference, the step of largest |DNL| with both DNL
    there, and the largest |difference| over all steps with its code."""
    missing = sorted(set(reference) - set(other), key=_in_order)
    if missing:
        raise CompareError(f"runs of the reference with no run of the same name to compare: {', '.join(missing)}")

    rows = {}
    for name, first in reference.items():
        second = other[name]
        worst = int(np.argmax(np.abs(first)))
        difference = second - first
        largest = int(np.argmax(np.abs(difference)))
        rows[name] = {
            "code":         worst + 1,
            "reference":    float(first[worst]),
            "other":        float(second[worst]),
            "largest":      float(abs(difference[largest])),
            "largest_code": largest + 1,
        }
    return rows


def left_out(reference, other):
    return sorted(set(other) - set(reference), key=_in_order)


def worst_run(rows):
    return max(rows, key=lambda name: rows[name]["largest"])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"dnl_compare: {message}\n")


def main(argv=None):
    parser = _Parser(prog="python3 analysis/dnl_compare.py")
    parser.add_argument("reference", help="bench folder of the reference runs")
    parser.add_argument("other", help="bench folder of the runs compared with it")
    parser.add_argument("--within", type=float, default=WITHIN, help="largest DNL difference allowed, in LSB")
    args = parser.parse_args(argv)

    try:
        reference, other = read_runs(args.reference), read_runs(args.other)
        rows = compare(reference, other)
    except CompareError as error:
        print(f"dnl_compare: {error}", file=sys.stderr)
        return 2
    extra = left_out(reference, other)
    if extra:
        print(f"note: runs with no reference run, left out: {', '.join(extra)}", file=sys.stderr)

    width = max(len(name) for name in rows)
    print(f"{'run':<{width}}  code  DNL reference  DNL other  difference  largest difference (code)")
    for name, row in rows.items():
        print(f"{name:<{width}}  {row['code']:>4}  {row['reference']:>13.6f}  {row['other']:>9.6f}  "
              f"{row['other'] - row['reference']:>10.2e}  {row['largest']:.2e} ({row['largest_code']})")

    name = worst_run(rows)
    print(f"largest_difference_lsb = {rows[name]['largest']:.6g}")
    print(f"largest_difference_run = {name}")
    print(f"largest_difference_code = {rows[name]['largest_code']}")
    if not rows[name]["largest"] <= args.within:
        print(f"dnl_compare: run {name} differs by {rows[name]['largest']:.3g} LSB at code "
              f"{rows[name]['largest_code']}, more than {args.within:g} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
