#!/usr/bin/env python3
# ============================================================================
# twotone_records.py   synthetic wrdata records of the two-tone bench
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLE    = 0.6e-6            # s
RECORD    = 1e-6              # s
POINTS    = 2048
STEP      = RECORD / POINTS
LOWER     = 21e6              # Hz
UPPER     = 22e6              # Hz
COSINE    = 0.0
SINE      = -math.pi / 2
OUTPUT    = "v(out)"
DRAIN     = "v(xdut.d1)"

# y = a1 x + a2 x^2 + a3 x^3, x two tones at the input
AMPLITUDE = 1.5 * 25e-3       # V, each tone
LINEAR    = 1.5
CUBIC     = -0.5
SQUARES   = (0.005, -0.02, 0.1, -0.4)    # IM2 from about -78 to -40 dBc
LEVEL     = 0.6               # V, DC of OUT

COMB      = 1e-6              # V, floor of the comb records
# Half of the last digit of " %.8e" for values from 0.1 to 1 V
HALF_STEP = 0.5 * 10.0 ** (-1 - 8)


# ----------------------------------------------------------------------------
# Record and hand values
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Added:
    """Cosine added to the output from `start` after the settle time."""
    frequency: float
    amplitude: float
    phase: float = 0.0
    start: float = 0.0


@dataclass(frozen=True)
class Record:
    square: float = 0.1
    cubic: float = CUBIC
    linear: float = LINEAR
    lower: float = AMPLITUDE          # input amplitude of the 21 MHz tone
    upper: float = AMPLITUDE          # input amplitude of the 22 MHz tone
    phase: float = COSINE
    offset: float = 0.0               # extra phase of the 22 MHz tone
    level: float = 0.0
    settle: float = SETTLE
    count: int = POINTS + 1
    added: tuple = ()
    digits: int = 8
    drain: tuple = ()                 # level, 1 MHz swing, then (index, value) pairs
    comb: float = 0.0                 # cosine of this amplitude on every bin free of tones and products

    def times(self):
        return self.settle + STEP * np.arange(self.count)

    def output(self):
        times = self.times()
        x = (self.lower * np.cos(2 * np.pi * LOWER * times + self.phase)
             + self.upper * np.cos(2 * np.pi * UPPER * times + self.phase + self.offset))
        values = self.level + self.linear * x + self.square * x ** 2 + self.cubic * x ** 3
        for index in range(2, POINTS // 2):
            if self.comb and index * 1e6 not in (2 * LOWER - UPPER, LOWER, UPPER, 2 * UPPER - LOWER):
                values = values + self.comb * np.cos(2 * np.pi * index * 1e6 * (times - self.settle))
        for term in self.added:
            on = times >= self.settle + term.start - STEP / 2
            values = values + np.where(on, term.amplitude * np.cos(2 * np.pi * term.frequency * times + term.phase), 0.0)
        return values

    def columns(self):
        columns = {OUTPUT: self.output()}
        if self.drain:
            level, swing, *peaks = self.drain
            drain = level + swing * np.sin(2 * np.pi * 1e6 * self.times())
            for index, value in peaks:
                drain[index] = value
            columns[DRAIN] = drain
        return columns

    def lines(self):
        return wrdata_lines(self.times(), self.columns(), self.digits)

    def write(self, path):
        return write(path, self.lines())

    # Phasors c·exp(jθ) of c·cos(ωt + θ) at the output, over a record of `span` from
    # the settle time. An added term counts for the part of the span that it is on.
    def phasors(self, span=RECORD):
        a1, a2, a3 = self.linear, self.square, self.cubic
        first, second = self.lower, self.upper
        phase, offset = self.phase, self.offset
        found = {
            "tone": (a1 * first + a3 * (3 / 4 * first ** 3 + 3 / 2 * first * second ** 2))
                    * np.exp(1j * phase),
            "second": (a1 * second + a3 * (3 / 4 * second ** 3 + 3 / 2 * second * first ** 2))
                      * np.exp(1j * (phase + offset)),
            "im2": a2 * first * second * np.exp(1j * offset),
            "im3_lower": 3 / 4 * a3 * first ** 2 * second * np.exp(1j * (phase - offset)),
            "im3_upper": 3 / 4 * a3 * first * second ** 2 * np.exp(1j * (phase + 2 * offset)),
        }
        frequencies = {"tone": LOWER, "second": UPPER, "im2": UPPER - LOWER,
                       "im3_lower": 2 * LOWER - UPPER, "im3_upper": 2 * UPPER - LOWER}
        for term in self.added:
            share = max(0.0, span - term.start) / span
            for name, frequency in frequencies.items():
                if frequency == term.frequency:
                    found[name] = found[name] + share * term.amplitude * np.exp(1j * term.phase)
        return found

    def hand(self, span=RECORD):
        """im2_dbc, im3_dbc, im2_signed and quadrature over `span`."""
        found = self.phasors(span)
        tone, second, im2 = found["tone"], found["second"], found["im2"]
        product = im2 * tone * np.conj(second)
        scale = abs(tone) ** 2 * abs(second)
        return {
            "im2_dbc": 20 * math.log10(abs(im2) / abs(tone)),
            "im3_dbc": 20 * math.log10(max(abs(found["im3_lower"]), abs(found["im3_upper"])) / abs(tone)),
            "im2_signed": float(product.real / scale),
            "quadrature": float(product.imag / scale),
        }

    def record_differences(self):
        """record_im2_db and record_im3_db, |1 us minus 2 us|."""
        short, long = self.hand(RECORD), self.hand(2 * RECORD)
        return {"record_im2_db": abs(short["im2_dbc"] - long["im2_dbc"]),
                "record_im3_db": abs(short["im3_dbc"] - long["im3_dbc"])}


def wrdata_lines(times, columns, digits=8):
    """Lines as ngspice wrdata writes them with wr_singlescale, wr_vecnames and numdgt unset."""
    header = "".join(f" {name:<15}" for name in ["time", *columns])
    rows = [f"{time: .8e} " + "".join(f"{value: .{digits}e} " for value in values)
            for time, *values in zip(times, *columns.values())]
    return [header] + rows


def write(path, lines):
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Named records
# ----------------------------------------------------------------------------

def _drift(product, frequencies, change_db):
    """Terms on from 1 us that move the 2 us product by `change_db` against the 1 us one."""
    # over 2 us the added term counts half, so the product grows by 1 + g/2 of itself
    growth = 2 * (10 ** (change_db / 20) - 1)
    return tuple(Added(frequency, growth * product, start=RECORD) for frequency in frequencies)


def _grid():
    found = {}
    for square in SQUARES:
        for phase_name, phase in (("cosine", COSINE), ("sine", SINE)):
            for settle in (0.3e-6, 0.5125e-6):
                for offset_name, offset in (("in-phase", 0.0), ("offset-0.7", 0.7)):
                    name = f"grid{square:+g}-{phase_name}-{settle * 1e6:g}us-{offset_name}"
                    found[name] = Record(square=square, phase=phase, settle=settle, offset=offset)
    return found


def _records():
    im2 = 0.1 * AMPLITUDE ** 2
    im3 = 3 / 4 * CUBIC * AMPLITUDE ** 3
    long = 2 * POINTS + 1
    found = _grid()

    # command line and peaks
    found["bench"] = Record(square=-0.02, drain=(0.55, 0.05, (700, 0.8125), (POINTS, 0.95)))
    found["peak-first"] = Record(drain=(0.6, 0.0, (0, 0.7), (1000, 0.65)))
    found["peak-last"] = Record(drain=(0.6, 0.0, (POINTS - 1, 0.7), (1000, 0.65)))
    found["quadrature"] = Record(square=0.0, added=(Added(1e6, 1e-3, math.pi / 2),))

    # sample count
    found["exact"] = Record(count=POINTS)
    found["short"] = Record()
    found["overlong"] = Record(count=POINTS + 2)

    # unequal IM3 products, the 20 MHz one larger, then the 23 MHz one
    found["im3-lower-larger"] = Record(upper=0.8 * AMPLITUDE)
    found["im3-upper-larger"] = Record(lower=0.8 * AMPLITUDE)
    found["im3-lower-only"] = Record(square=0.02, cubic=0.0, added=(Added(20e6, 2e-5),))
    found["im3-upper-only"] = Record(square=0.02, cubic=0.0, added=(Added(23e6, 2e-5),))

    # 1 us against 2 us
    found["long"] = Record(count=long, drain=(0.6, 0.0, (POINTS + 5, 0.9)))
    for change in (0.45, 0.55, 1.0):
        for sign, direction in ((1, "rise"), (-1, "fall")):
            found[f"im2-{direction}-{change:g}dB"] = Record(
                count=long, added=_drift(im2, [UPPER - LOWER], sign * change))
            found[f"im3-{direction}-{change:g}dB"] = Record(
                count=long, added=_drift(im3, [2 * LOWER - UPPER, 2 * UPPER - LOWER], sign * change))

    # linear records and the written resolution
    found["linear"] = Record(square=0.0, cubic=0.0, level=LEVEL)
    found["linear-no-level"] = Record(square=0.0, cubic=0.0)
    found["linear-4-digits"] = Record(square=0.0, cubic=0.0, level=LEVEL, digits=4)
    for share, name in ((1.1, "above"), (0.9, "below")):
        # an IM2 bin of a2·A²/2 at `share` of the half step
        found[f"floor-{name}"] = Record(square=2 * share * HALF_STEP / AMPLITUDE ** 2, level=LEVEL)
    # IM2 at 1.5 of the floor in the first microsecond only, so 0.75 of it over 2 us
    fading = 3 * HALF_STEP / AMPLITUDE ** 2
    found["floor-long-below"] = Record(square=fading, level=LEVEL, count=long,
                                       added=(Added(1e6, -fading * AMPLITUDE ** 2, start=RECORD),))
    found["coarse-large-im2"] = Record(square=-0.4, level=LEVEL, digits=4)

    # the median bin of the record, comb / 2, as the floor of a 20 dB rise
    for share, name in ((1.1, "above"), (0.9, "below")):
        found[f"comb-{name}"] = Record(square=2 * share * 10 * COMB / 2 / AMPLITUDE ** 2, level=LEVEL, comb=COMB)
    found["coarse-small-im2"] = Record(square=0.005, level=LEVEL, digits=4)
    return found


RECORDS = _records()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 tests/cases/twotone_records.py OUTDIR", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in RECORDS.items():
        record.write(folder / f"{name}.txt")
    print(f"{len(RECORDS)} records written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
