# ============================================================================
# dnl.py   DNL, INL and monotonicity of a DAC code sweep
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CODES   = 32                      # dac5, codes 0 to 31
HEADER  = ("code", "iout_a")
FIGURES = ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "monotonic", "lsb_ua", "offset_ua", "full_scale_ua")


class DnlError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _code(text):
    try:
        return int(text)
    except ValueError:
        pass
    # Accept a whole number in float notation (3.000000e+00), because an ngspice
    # loop counter is a real vector and can be written that way.
    try:
        value = float(text)
    except ValueError:
        return None
    if math.isfinite(value) and value == int(value):
        return int(value)
    return None


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def _spans(codes):
    runs = []
    for code in codes:
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(str(low) if low == high else f"{low} to {high}" for low, high in runs)


def read_codes(path, codes=CODES):
    """Output currents in A of one code sweep, indexed by code."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DnlError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise DnlError(f"{path} is not a text file") from None
    lines = text.rstrip().splitlines()
    if not lines:
        raise DnlError(f"{path} is empty")

    # header
    names = lines[0].split()
    if names and all(_is_number(name) for name in names):
        raise DnlError(f"{path} has no header line, '{' '.join(HEADER)}' expected first")
    if tuple(names) != HEADER:
        raise DnlError(f"{path} has the header '{lines[0].strip()}', not '{' '.join(HEADER)}'")
    if len(lines) < 2:
        raise DnlError(f"{path} holds a header and no codes")

    # rows
    found, currents, places = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise DnlError(f"{path} line {number} has {_plural(len(fields), 'field')}, {len(HEADER)} expected")
        code = _code(fields[0])
        if code is None:
            raise DnlError(f"{path} line {number}: code '{fields[0]}' is not an integer")
        try:
            current = float(fields[1])
        except ValueError:
            raise DnlError(f"{path} line {number}: current '{fields[1]}' does not parse as a number") from None
        if not math.isfinite(current):
            raise DnlError(f"{path} line {number}: current of code {code} is {current}")
        found.append(code)
        currents.append(current)
        places.append(number)

    # codes
    if len(found) > codes:
        raise DnlError(f"{path} holds {len(found)} codes, more than the {codes} of the DAC")
    first = {}
    for code, number in zip(found, places):
        if code in first:
            raise DnlError(f"{path} repeats code {code} on lines {first[code]} and {number}")
        first[code] = number
    for code, number in zip(found, places):
        if not 0 <= code < codes:
            raise DnlError(f"{path} line {number}: code {code} is outside 0 to {codes - 1}")
    missing = [code for code in range(codes) if code not in first]
    if missing:
        raise DnlError(f"{path} holds {len(found)} of {codes} codes, with no line for "
                       f"{'code' if len(missing) == 1 else 'codes'} {_spans(missing)}")
    for index, (code, number) in enumerate(zip(found, places)):
        if code != index:
            raise DnlError(f"{path} line {number} holds code {code} where code {index} is expected "
                           f"(codes must rise from 0 to {codes - 1})")
    return np.array(currents)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def linearity(currents, codes=CODES):
    """DNL and INL against the end-point LSB, with the worst code of each.

    dnl[k - 1] belongs to the step from code k - 1 to code k, and inl[k] to code k.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (codes,):
        raise DnlError(f"a sweep holds {codes} currents, one for each code, not an array of shape {currents.shape}")
    if not np.isfinite(currents).all():
        raise DnlError("the sweep holds NaN or inf")

    # Refuse a flat or falling end-point line, because every DNL would be taken
    # against an LSB that is zero or of the wrong sign.
    last = codes - 1
    lsb = (currents[last] - currents[0]) / last
    if not lsb > 0:
        raise DnlError(f"code {last} draws {currents[last] * 1e6:.6g} uA and code 0 draws {currents[0] * 1e6:.6g} uA, "
                       f"so the end-point LSB is {lsb * 1e6:.3g} uA and no DNL can be taken")

    steps = np.diff(currents)
    dnl = steps / lsb - 1
    inl = (currents - currents[0]) / lsb - np.arange(codes)
    worst_step = int(np.argmax(np.abs(dnl)))
    worst_code = int(np.argmax(np.abs(inl)))
    return {
        "dnl_lsb": float(abs(dnl[worst_step])),
        "dnl_code": worst_step + 1,
        "inl_lsb": float(abs(inl[worst_code])),
        "inl_code": worst_code,
        "monotonic": int((steps > 0).all()),
        "lsb_ua": float(lsb * 1e6),
        "offset_ua": float(currents[0] * 1e6),
        "full_scale_ua": float(currents[last] * 1e6),
        "dnl": dnl,
        "inl": inl,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"dnl: {message}\n")


def figures(path, codes=CODES):
    result = linearity(read_codes(path, codes), codes)
    return {name: result[name] for name in FIGURES}


def main(argv=None):
    parser = _Parser(prog="python3 -m sg13layout.dnl")
    parser.add_argument("file", help="code sweep with the header 'code iout_a' and one line per code")
    args = parser.parse_args(argv)

    try:
        found = figures(args.file)
    except DnlError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
