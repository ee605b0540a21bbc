# ============================================================================
# twotone.py   coherent two-tone FFT of the buffer bench
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SETTLE          = 0.6e-6          # s, first sample of the record
RECORD          = 1e-6            # s, one period of the 1 MHz product
POINTS          = 2048
TONES           = (21e6, 22e6)    # Hz
STEP_TOLERANCE  = 1e-3            # of the step, first time and every step
BIN_TOLERANCE   = 1e-6            # of a bin, tones and products
ROUNDING        = 1e-12           # of the largest sample, float64 rounding in memory
SPECTRUM_FLOOR  = 10              # least tone or product against the median bin, 20 dB
QUADRATURE_PART = 1 / 3           # largest |quadrature| against |im2_signed|
AGREEMENT_DB    = 0.5             # 1 us against 2 us record
FIGURES         = ("im2_dbc", "im2_signed", "im3_dbc", "quadrature")


class TwoToneError(ValueError):
    pass


class QuadratureError(TwoToneError):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _half_step(field):
    mantissa, _, exponent = field.lower().partition("e")
    decimals = mantissa.partition(".")[2]
    return 0.5 * 10.0 ** (int(exponent or 0) - len(decimals))


def _read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TwoToneError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise TwoToneError(f"{path} is not a text file") from None
    lines = text.rstrip().splitlines()
    if not lines:
        raise TwoToneError(f"{path} is empty")

    # header
    names = lines[0].split()
    if all(_is_number(name) for name in names):
        raise TwoToneError(f"{path} has no header line of vector names (set wr_vecnames before wrdata)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TwoToneError(f"{path} names {', '.join(repeated)} more than once in its header "
                           f"(set wr_singlescale, and write real vectors only)")
    if names[0] != "time":
        raise TwoToneError(f"{path} starts with column '{names[0]}', not time")
    if len(names) < 2:
        raise TwoToneError(f"{path} holds the time column alone")
    if len(lines) < 2:
        raise TwoToneError(f"{path} holds a header and no samples")

    # samples and their written resolution
    rows, steps = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TwoToneError(f"{path} line {number} has {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TwoToneError(f"{path} line {number} does not parse as numbers: '{line.strip()}'") from None
        steps.append([_half_step(field) for field in fields])
    table = np.array(rows)

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise TwoToneError(f"{path} line {row + 2}: {names[column]} is {table[row, column]}")
    return names, table, np.array(steps)


def read_record(path, settle=SETTLE, record=RECORD, points=POINTS):
    """Time axis, columns by name and the largest rounding of each column, from one
    linearized wrdata record exactly `points` samples long."""
    if record <= 0 or points < 1:
        raise TwoToneError(f"a record of {record} s in {points} points is not possible")
    names, table, steps = _read_table(path)
    step = record / points
    times = table[:, 0]
    count = len(times)

    if count < points:
        raise TwoToneError(f"{path} is truncated: {count} samples, {points} needed from {settle:g} s")
    if count > points + 1:
        raise TwoToneError(f"{path} holds {count} samples, more than the {points} of the record and its end point")
    if abs(times[0] - settle) > STEP_TOLERANCE * step:
        raise TwoToneError(f"{path} starts at {times[0]:.9g} s, not at the settle time {settle:g} s")

    # The end point, when present, is checked with the rest of the axis before it is dropped.
    off = np.flatnonzero(np.abs(np.diff(times) - step) > STEP_TOLERANCE * step)
    if len(off):
        index = off[0]
        raise TwoToneError(f"{path} line {index + 3}: time step {times[index + 1] - times[index]:.6g} s "
                           f"is not the uniform step {step:.6g} s")

    columns = {name: table[:points, index] for index, name in enumerate(names) if index}
    resolution = {name: float(np.max(steps[:points, index])) for index, name in enumerate(names) if index}
    return times[:points], columns, resolution


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def _megahertz(frequency):
    return f"{frequency / 1e6:g} MHz"


def _bin(frequency, record):
    position = frequency * record
    index = round(position)
    if index < 1:
        raise TwoToneError(f"{_megahertz(frequency)} is not above DC")
    if abs(position - index) > BIN_TOLERANCE:
        raise TwoToneError(f"{_megahertz(frequency)} does not fall on a bin of a {record * 1e6:g} us record")
    return index


def analyse(values, record=RECORD, tones=TONES, resolution=0.0):
    """IM2, IM3 and the signed IM2 of one coherent record of uniform samples, without a window.
    `resolution` is the largest rounding of a sample as written to its file, V."""
    samples = np.asarray(values, dtype=float)
    if samples.ndim != 1:
        raise TwoToneError(f"a record is one column of samples, not an array of shape {samples.shape}")
    if not np.isfinite(samples).all():
        raise TwoToneError("the record holds NaN or inf")
    if not 0 <= resolution < math.inf:
        raise TwoToneError(f"a resolution of {resolution} V is not possible")
    lower, upper = tones
    if not 0 < lower < upper:
        raise TwoToneError(f"tones {lower:g} and {upper:g} Hz are not two rising positive frequencies")

    # bins
    frequencies = (upper - lower, 2 * lower - upper, lower, upper, 2 * upper - lower)
    bins = [_bin(frequency, record) for frequency in frequencies]
    if len(set(bins)) < len(bins):
        raise TwoToneError(f"tones at {_megahertz(lower)} and {_megahertz(upper)} put two products on one bin")
    count = len(samples)
    if 2 * bins[-1] >= count:
        raise TwoToneError(f"{count} samples put Nyquist at bin {count / 2:g}, not above the "
                           f"{_megahertz(frequencies[-1])} product at bin {bins[-1]}")

    spectrum = np.fft.rfft(samples) / count
    im2, im3_low, tone, second, im3_high = spectrum[bins]

    # A tone or product that does not stand clear of the record's own floor is refused,
    # because the column is then not a circuit output (an ideal source, say) and its level
    # would pass any limit in dBc. Three floors are taken. Rounding every sample by at most
    # the resolution of its file moves a bin of the 1/N FFT by no more than that resolution.
    # The transient and linearize of ngspice leave every other bin near -138 dBc of the
    # tone, for an ideal source as for the buffer, so a part must stand 20 dB above the
    # median of the bins that hold no tone or product.
    others = np.delete(np.abs(spectrum[1:(count + 1) // 2]), [index - 1 for index in bins])
    floor = max(ROUNDING * np.max(np.abs(samples)), resolution, SPECTRUM_FLOOR * float(np.median(others)))
    parts = {
        f"{_megahertz(lower)} tone": tone,
        f"{_megahertz(upper)} tone": second,
        f"{_megahertz(frequencies[0])} product": im2,
        f"{_megahertz(frequencies[1])} and {_megahertz(frequencies[4])} products": max(im3_low, im3_high, key=abs),
    }
    for label, value in parts.items():
        if abs(value) <= floor:
            raise TwoToneError(f"the {label} is absent from the record (|X| = {abs(value):.3g} V, "
                               f"floor {floor:.3g} V)")

    # The 1 MHz product is referred to the phase of X21·conj(X22), so its sign holds
    # for sine or cosine sources and for every record start.
    product = im2 * tone * np.conj(second)
    scale = abs(tone) ** 2 * abs(second)
    return {
        "im2_dbc": 20 * math.log10(abs(im2) / abs(tone)),
        "im3_dbc": 20 * math.log10(max(abs(im3_low), abs(im3_high)) / abs(tone)),
        "im2_signed": float(product.real / scale),
        "quadrature": float(product.imag / scale),
        "tone_v": float(2 * abs(tone)),
    }


# The schematic holds a quadrature part of about 2e-4 of the tone, so the check fails
# near a null. The trim search applies it at the end code farther from the null.
def check_quadrature(result):
    """Refuse a 1 MHz product more than atan(1/3), about 18 degrees, off the real axis."""
    signed, quadrature = result["im2_signed"], result["quadrature"]
    if not abs(quadrature) < QUADRATURE_PART * abs(signed):
        raise QuadratureError(f"quadrature part {quadrature:.4g} is not below a third of the signed IM2 {signed:.4g}")


def compare_records(short, long):
    """Differences in dB, short minus long, of two analyses of one signal."""
    differences = {
        "im2_db": short["im2_dbc"] - long["im2_dbc"],
        "im3_db": short["im3_dbc"] - long["im3_dbc"],
    }
    differences["agrees"] = all(abs(value) < AGREEMENT_DB for value in differences.values())
    return differences


# ----------------------------------------------------------------------------
# Null of the signed IM2
# ----------------------------------------------------------------------------

def read_figures(path):
    """Figures of one bench run as printed, name = number, one a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TwoToneError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise TwoToneError(f"{path} line {number} is not a figure: '{line.strip()}'") from None
        if not equals or not name.strip() or not math.isfinite(found[name.strip()]):
            raise TwoToneError(f"{path} line {number} is not a figure: '{line.strip()}'")
    if not found:
        raise TwoToneError(f"{path} holds no figures")
    return found


def null_sweep(currents, signed):
    """Zero of the signed IM2 over a rising sweep of IREF, with a straight-line fit."""
    currents = np.asarray(currents, dtype=float)
    signed = np.asarray(signed, dtype=float)
    if currents.ndim != 1 or currents.shape != signed.shape or len(currents) < 2:
        raise TwoToneError(f"a sweep needs two or more currents with one signed IM2 each, "
                           f"not {currents.shape} and {signed.shape}")
    if not (np.isfinite(currents).all() and np.isfinite(signed).all()):
        raise TwoToneError("the sweep holds NaN or inf")
    if (np.diff(currents) <= 0).any():
        raise TwoToneError("the currents of a sweep must rise")

    # crossings, linear between neighbours
    nulls = []
    for index in range(len(currents) - 1):
        low, high = signed[index], signed[index + 1]
        if low == 0:
            nulls.append(currents[index])
        elif low * high < 0:
            nulls.append(currents[index] - low * (currents[index + 1] - currents[index]) / (high - low))
    if signed[-1] == 0:
        nulls.append(currents[-1])

    slope, offset = np.polyfit(currents, signed, 1)
    best = int(np.argmin(np.abs(signed)))
    return {
        "null": nulls[0] if nulls else None,
        "crossings": len(nulls),
        "best_current": float(currents[best]),
        "best_signed": float(signed[best]),
        "slope": float(slope),
        "offset": float(offset),
        "straightness": float(np.max(np.abs(signed - (slope * currents + offset)))),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"twotone: {message}\n")


def figures(path, settle, record, points, signal, peak=None, quadrature=False, compare=None, compare_settle=None):
    span, count, offset = record, points, 0
    if compare is not None:
        length = round(points * compare / record)
        if compare <= record or abs(length * record - points * compare) > BIN_TOLERANCE * points * compare:
            raise TwoToneError(f"a {compare:g} s record does not hold the {record:g} s record a whole number of times")
        start = settle if compare_settle is None else compare_settle
        offset = round((start - settle) * points / record)
        if start < settle or abs(offset * record - (start - settle) * points) > STEP_TOLERANCE * record:
            raise TwoToneError(f"the long record cannot start at {start:g} s on the axis from {settle:g} s")
        count = max(points, offset + length)
        span = count * record / points
    elif compare_settle is not None:
        raise TwoToneError("a start of the long record needs --compare")
    _, columns, resolution = read_record(path, settle, span, count)
    for name in (signal, peak):
        if name is not None and name not in columns:
            raise TwoToneError(f"{path} has no column {name} (it holds {', '.join(columns)})")

    result = analyse(columns[signal][:points], record, resolution=resolution[signal])
    if quadrature:
        check_quadrature(result)
    found = {name: result[name] for name in FIGURES}
    if peak is not None:
        found["d1_max_v"] = float(np.max(columns[peak][:points]))

    # long record
    if compare is not None:
        long = analyse(columns[signal][offset:offset + length], compare, resolution=resolution[signal])
        difference = compare_records(result, long)
        found["im2_long_dbc"] = long["im2_dbc"]
        found["im3_long_dbc"] = long["im3_dbc"]
        found["record_im2_db"] = abs(difference["im2_db"])
        found["record_im3_db"] = abs(difference["im3_db"])
    return found


def main(argv=None):
    parser = _Parser(prog="python3 -m sg13layout.twotone")
    parser.add_argument("file", help="wrdata record written with wr_singlescale and wr_vecnames")
    parser.add_argument("--settle", type=float, default=SETTLE, help="time of the first sample, s")
    parser.add_argument("--record", type=float, default=RECORD, help="record length, s")
    parser.add_argument("--points", type=int, default=POINTS, help="samples in the record")
    parser.add_argument("--signal", default="v(out)", help="column of the buffer output")
    parser.add_argument("--peak", help="column whose largest value is printed as d1_max_v")
    parser.add_argument("--quadrature", action="store_true", help="fail when the quadrature check fails")
    parser.add_argument("--compare", type=float, help="longer record, s")
    parser.add_argument("--compare-settle", type=float, help="start of the longer record, s (the settle time)")
    args = parser.parse_args(argv)

    try:
        found = figures(args.file, args.settle, args.record, args.points, args.signal, args.peak,
                        args.quadrature, args.compare, args.compare_settle)
    except TwoToneError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
