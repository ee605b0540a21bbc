# ============================================================================
# null_sweeps.py   synthetic IREF sweeps for the null study tests
# ============================================================================

"""Figures of straight-line IREF sweeps of the signed IM2, as the two-tone
post step prints them. Run as a script to write them as sim run folders that
analysis/null_study.py reads:

    python3 tests/cases/null_sweeps.py OUTDIR
"""

import math
import sys
from pathlib import Path

CURRENTS   = [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]    # uA
QUADRATURE = 1e-4
CORNERS    = ["tt", "ss_hot", "ff_cold", "sf", "fs"]


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def sweep(offset, slope, quadrature=QUADRATURE):
    """Figures by IREF of a sweep whose signed IM2 is offset + slope * IREF."""
    runs = {}
    for current in CURRENTS:
        signed = offset + slope * current
        runs[current] = {"im2_signed": signed, "quadrature": quadrature,
                         "im2_dbc": 20 * math.log10(math.hypot(signed, quadrature)),
                         "im3_dbc": -57.0 - 0.01 * current, "d1_max_v": 0.58 + 0.001 * current}
    return runs


def nominal():
    """Null at 40 uA with 1e-4 per uA, ff_cold at 60 uA with half that slope, ss_hot at 20 uA."""
    corners = {name: sweep(-4e-3, 1e-4) for name in CORNERS}
    corners["ff_cold"] = sweep(-3e-3, 5e-5)
    corners["ss_hot"] = sweep(-4e-3, 2e-4)
    return corners


def mismatch(corner, nulls, slope=1e-4):
    """One sweep a sample, each with its null at the given current."""
    return {f"{corner} sample {index}": sweep(-slope * null, slope) for index, null in enumerate(nulls, 1)}


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def post_log(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_runs(root, names, text="im2_signed = -0.003\nquadrature = 0.0001\nim2_dbc = -50.4\n"):
    """Run folders of the given names, each with one post.log of the given text."""
    for name in names:
        folder = Path(root) / "spec" / "buffer_null" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return Path(root)


def write_sweeps(root, places):
    """Run folders named as signoff names them, from sweeps by place."""
    for place, runs in places.items():
        corner, _, sample = place.partition(" sample ")
        for current, figures in runs.items():
            name = f"{corner}_iref_{current}u" + (f"_sample_{sample}" if sample else "")
            write_runs(root, [name], post_log(figures))
    return Path(root)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 tests/cases/null_sweeps.py OUTDIR")
    root = Path(argv[0])
    places = nominal()
    places.update(mismatch("tt", [38, 39, 40, 41, 42]))
    write_sweeps(root / "two", places)
    write_sweeps(root / "one", {name: sweep(-3e-3, 2e-5) for name in CORNERS})
    print(f"null_sweeps: run folders under {root / 'two'} and {root / 'one'}")


if __name__ == "__main__":
    main(sys.argv[1:])
