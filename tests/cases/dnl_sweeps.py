# ============================================================================
# dnl_sweeps.py   synthetic dac5 code sweeps for the DNL tests
# ============================================================================

"""Currents of the 32 codes of synthetic dac5 sweeps. Run as a script to write
them as text files in the form the dnl post step reads:

    python3 tests/cases/dnl_sweeps.py OUTDIR
"""

import sys
from pathlib import Path

import numpy as np

CODES  = 32
OFFSET = 2e-6    # A at code 0
UNIT   = 3e-6    # A per code step
HEADER = "code iout_a"


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def staircase(steps=None):
    """Currents of the 32 codes, each step one unit unless given in units by code."""
    sizes = np.ones(CODES - 1)
    for code, size in (steps or {}).items():
        sizes[code - 1] = size
    return OFFSET + UNIT * np.concatenate(([0.0], np.cumsum(sizes)))


def with_inl(errors):
    """Ideal staircase with the given INL in LSB at inner codes.

    Codes 0 and 31 stay put, so the end-point LSB stays one unit and each
    code reads exactly its own error.
    """
    currents = staircase()
    for code, error in errors.items():
        if not 0 < code < CODES - 1:
            raise ValueError(f"code {code} is an end point, so an error there moves the LSB")
        currents[code] += error * UNIT
    return currents


def bowed():
    """I_k = 2 + 3 k + 0.01 k^2 uA."""
    return staircase() + 0.01e-6 * np.arange(CODES) ** 2


def printed():
    """Ideal staircase with codes 0, 30 and 31 as ngspice printed them."""
    currents = staircase()
    currents[[0, 30, 31]] = [4.1e-09, 9.0312e-05, 9.3297e-05]
    return currents


def flat():
    return np.full(CODES, 5e-6)


def falling():
    return staircase()[::-1]


def named():
    return {
        "ideal":        staircase(),
        "msb_short":    staircase({16: 0.4}),
        "step_falling": staircase({10: -0.2}),
        "inl_pair":     with_inl({7: 0.3, 22: -0.5}),
        "bowed":        bowed(),
        "printed":      printed(),
        "flat":         flat(),
        "falling":      falling(),
    }


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write(path, currents, header=HEADER):
    lines = [header] + [f"{code} {current:.12e}" for code, current in enumerate(currents)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 tests/cases/dnl_sweeps.py OUTDIR")
    root = Path(argv[0])
    root.mkdir(parents=True, exist_ok=True)
    for name, currents in named().items():
        write(root / f"{name}.txt", currents)
    print(f"dnl_sweeps: {len(named())} sweeps under {root}")


if __name__ == "__main__":
    main(sys.argv[1:])
