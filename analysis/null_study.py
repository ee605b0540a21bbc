# ============================================================================
# null_study.py   IM2 null of buffer against IREF, plot and tables
# ============================================================================

"""Reads the runs of `signoff sim analysis/buffer_null.toml buffer_null ...`
for the drawn 2:1 buffer and for a scratch copy made 1:1, and prints the
tables and writes the plot of the null study in doc/twotone.rst. With
--sweep and --codes it compares the tt null of two extractions instead."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sg13layout import twotone  # noqa: E402

CORNERS     = ["tt", "ss_hot", "ff_cold", "sf", "fs"]
LSB         = 3.0                  # uA
FULL_SCALE  = 31 * LSB             # uA
SIGMAS      = 4                    # mismatch cover of the DAC range
IM2_LIMIT   = -55                  # dBc
NULL_MOVE   = LSB                  # uA, rc against c
IM2_MOVE    = 3.0                  # dB, rc against c
RUN_NAME    = re.compile(r"^(?P<corner>[a-z_]+?)_iref_(?P<iref>[0-9.]+)(?P<unit>u?)(_sample_(?P<sample>[0-9]+))?$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_runs(folders, least=2):
    """Figures by place (corner, or corner and sample) and IREF in uA, from sim folders."""
    runs = {}
    for folder in folders:
        bench = Path(folder) / "spec" / "buffer_null"
        paths = sorted(path for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []
        if not paths:
            raise SystemExit(f"null_study: no runs under {bench}")
        for path in paths:
            match = RUN_NAME.match(path.name)
            if not match:
                raise SystemExit(f"null_study: run folder {path.name} does not name its IREF")
            current = float(match["iref"]) * (1.0 if match["unit"] else 1e6)
            try:
                figures = twotone.read_figures(path / "post.log")
            except ValueError as error:
                raise SystemExit(f"null_study: {error}")
            place = match["corner"] if match["sample"] is None else f"{match['corner']} sample {match['sample']}"
            sweep = runs.setdefault(place, {})
            if current in sweep:
                raise SystemExit(f"null_study: {place} at {current:g} uA is run twice ({path})")
            sweep[current] = figures
    short = sorted(place for place, sweep in runs.items() if len(sweep) < least)
    if short:
        count = "two currents" if least == 2 else "one current"
        raise SystemExit(f"null_study: {', '.join(short)} hold fewer than {count}")
    return runs


def samples_by_corner(runs):
    """Mismatch sweeps grouped by corner, nominal sweeps left out."""
    grouped = {}
    for place, sweep in runs.items():
        corner, _, sample = place.partition(" sample ")
        if sample:
            grouped.setdefault(corner, {})[place] = sweep
    return grouped


def by_sample(places):
    return sorted(places, key=lambda place: int(place.split()[-1]))


# ----------------------------------------------------------------------------
# One sweep
# ----------------------------------------------------------------------------

def at(sweep, current, name):
    """A figure of a sweep at one current, linear between sweep points, or None outside it."""
    currents = sorted(sweep)
    if not currents[0] <= current <= currents[-1]:
        return None
    return float(np.interp(current, currents, [sweep[point][name] for point in currents]))


def im2_dbc_at(sweep, current):
    signed, quadrature = at(sweep, current, "im2_signed"), at(sweep, current, "quadrature")
    if signed is None:
        return None
    return 20 * math.log10(math.hypot(signed, quadrature))


def summary(sweep):
    currents = sorted(sweep)
    found = twotone.null_sweep(currents, [sweep[point]["im2_signed"] for point in currents])
    found["im2_zero_dbc"] = im2_dbc_at(sweep, 0.0)
    found["im3_null_dbc"] = None if found["null"] is None else at(sweep, found["null"], "im3_dbc")
    found["quadrature_null"] = None if found["null"] is None else at(sweep, found["null"], "quadrature")
    found["d1_max_fs_v"] = at(sweep, FULL_SCALE, "d1_max_v")

    # best over the DAC range, as the trim search sees it without a null;
    # only for a sweep that spans the whole range
    ends = [im2_dbc_at(sweep, 0.0), im2_dbc_at(sweep, FULL_SCALE)]
    inside = [sweep[point]["im2_dbc"] for point in currents if point <= FULL_SCALE]
    found["best_in_range_dbc"] = None if None in ends else min(ends + inside)
    return found


# ----------------------------------------------------------------------------
# DAC range
# ----------------------------------------------------------------------------

def spread(sweeps):
    nulls = [summary(sweep)["null"] for sweep in sweeps.values()]
    if None in nulls or len(nulls) < 2:
        raise SystemExit("null_study: a mismatch sample has no null in its sweep, or there is one sample only")
    return statistics.mean(nulls), statistics.stdev(nulls), min(nulls), max(nulls)


def coverage(corners, samples):
    """Null of each corner with SIGMAS of mismatch either side, and the range that covers all."""
    if "tt" not in samples:
        raise SystemExit("null_study: the tt mismatch samples are missing")
    tt_sigma = spread(samples["tt"])[1]
    tt_slope = summary(corners["tt"])["slope"]
    rows = {}
    for name in CORNERS:
        if name not in corners:
            raise SystemExit(f"null_study: no nominal run at {name}")
        found = summary(corners[name])
        if found["null"] is None:
            raise SystemExit(f"null_study: {name} has no null in the sweep")

        # a corner without samples of its own takes the tt spread of the
        # signed IM2, so its null spread scales with its slope
        if name in samples:
            sigma, measured = spread(samples[name])[1], True
        else:
            sigma, measured = tt_sigma * tt_slope / found["slope"], False
        rows[name] = {"null": found["null"], "sigma": sigma, "measured": measured,
                      "low": found["null"] - SIGMAS * sigma, "high": found["null"] + SIGMAS * sigma,
                      "slope": found["slope"]}
    return {
        "corners": rows,
        "cover_low": min(row["low"] for row in rows.values()),
        "cover_high": max(row["high"] for row in rows.values()),
        "half_step_signed": max(abs(row["slope"]) for row in rows.values()) * LSB / 2,
    }


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def table(title, rows, header):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def sweep_table(corners, samples, ones):
    rows = []
    for name in CORNERS + by_sample(samples["tt"]):
        sweep = corners.get(name) or samples["tt"][name]
        found = summary(sweep)
        one = summary(ones[name])["best_in_range_dbc"] if name in ones else None
        rows.append([name, number(found["null"]), str(found["crossings"]), f"{found['slope'] * 1e5:.2f}",
                     f"{found['straightness'] * 1e4:.2f}", number(found["im2_zero_dbc"]),
                     number(found["im3_null_dbc"]), number(None if found["quadrature_null"] is None
                                                           else found["quadrature_null"] * 1e4, 2),
                     number(found["d1_max_fs_v"], 3), number(one)])
    header = ["place", "null uA", "zeros", "slope 1e-5/uA", "off line 1e-4", "IM2 at 0 dBc",
              "IM3 at null dBc", "quadrature at null 1e-4", "V(D1) at FS V", "1:1 best dBc"]
    return table("Signed IM2 against IREF", rows, header)


def cover_table(cover, samples):
    rows = []
    for name, row in cover["corners"].items():
        least = most = "-"
        if name in samples:
            _, _, lowest, highest = spread(samples[name])
            least, most = number(lowest), number(highest)
        rows.append([name, number(row["null"]), number(row["sigma"], 2),
                     "measured" if row["measured"] else "scaled", least, most,
                     number(row["low"]), number(row["high"])])
    header = ["corner", "null uA", "sigma uA", "sigma", "least sample", "most sample",
              f"null - {SIGMAS} sigma", f"null + {SIGMAS} sigma"]
    return table("Null spread and DAC cover", rows, header)


# ----------------------------------------------------------------------------
# Extraction against extraction
# ----------------------------------------------------------------------------

def nearest_code(current):
    """DAC code nearest a current, a tie going to the lower code."""
    return min(max(math.ceil(current / LSB - 0.5), 0), round(FULL_SCALE / LSB))


def at_null(sweep, codes):
    """Null of a sweep, the sweep point and the DAC code nearest it, and the IM2 at both.

    The IM2 at the code is taken from its own run in codes, because a
    straight line between sweep points 10 uA apart misses the floor at the null."""
    null = summary(sweep)["null"]
    if null is None:
        raise SystemExit("null_study: the sweep has no null")
    point = min(sorted(sweep), key=lambda current: abs(current - null))
    code = nearest_code(null)
    runs = [current for current in codes if math.isclose(current, code * LSB)]
    if not runs:
        raise SystemExit(f"null_study: no run at code {code} ({code * LSB:g} uA)")
    return {"null": null, "point": point, "point_dbc": sweep[point]["im2_dbc"],
            "code": code, "code_dbc": codes[runs[0]]["im2_dbc"]}


def moved(reference, other):
    """Null move in uA and IM2 change in dB at the nearest code, and whether either is past its limit."""
    null = other["null"] - reference["null"]
    im2 = other["code_dbc"] - reference["code_dbc"]
    return {"null": null, "im2": im2, "past": abs(null) > NULL_MOVE or abs(im2) > IM2_MOVE}


def compare(sweeps, codes):
    """Table of the nulls by extraction, and each extraction against the first."""
    found = {name: at_null(sweeps[name]["tt"], codes[name]["tt"]) for name in sweeps}
    rows = [[name, number(row["null"]), f"{row['point']:g}", number(row["point_dbc"]),
             f"{row['code']} ({row['code'] * LSB:g} uA)", number(row["code_dbc"])]
            for name, row in found.items()]
    header = ["extraction", "null uA", "nearest point uA", "IM2 there dBc", "nearest code", "IM2 at code dBc"]
    lines = [table("tt null by extraction", rows, header)]
    first, *others = found
    for name in others:
        change = moved(found[first], found[name])
        verdict = f"sign off with {name}" if change["past"] else f"{first} is enough"
        lines.append(f"{name} against {first}: null {change['null']:+.2f} uA (limit {NULL_MOVE:g}), "
                     f"IM2 at the nearest code {change['im2']:+.2f} dB (limit {IM2_MOVE:g}): {verdict}")
    return "\n".join(lines)


def named_folders(groups, what):
    """{name: tt runs} from --sweep or --codes groups, each a name and its folders."""
    found = {}
    for name, *folders in groups:
        if not folders:
            raise SystemExit(f"null_study: {what} {name} names no folder")
        if name in found:
            raise SystemExit(f"null_study: {what} {name} is given twice")
        runs = read_runs(folders, least=2 if what == "--sweep" else 1)
        if "tt" not in runs:
            raise SystemExit(f"null_study: {what} {name} holds no nominal tt run")
        found[name] = runs
    return found


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path, corners, samples, ones):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    panels = ((left, CORNERS, corners, "corners"),
              (right, by_sample(samples["tt"]), samples["tt"], "tt, 10 mismatch samples"))
    for axes, names, places, title in panels:
        for index, name in enumerate(names):
            colour = f"C{index % 10}"
            currents = sorted(places[name])
            axes.plot(currents, [places[name][point]["im2_signed"] * 1e3 for point in currents],
                      "-o", color=colour, markersize=3, label=name if title == "corners" else None)
            if name in ones:
                currents = sorted(ones[name])
                axes.plot(currents, [ones[name][point]["im2_signed"] * 1e3 for point in currents],
                          "--", color=colour, linewidth=1)
        limit = 10 ** (IM2_LIMIT / 20) * 1e3
        axes.axhspan(-limit, limit, color="0.9", label="within -55 dBc" if title == "corners" else None)
        axes.axhline(0, color="0.5", linewidth=0.8)
        axes.axvline(FULL_SCALE, color="0.3", linestyle=":", linewidth=1)
        axes.set_title(title)
        axes.set_xlabel("IREF (uA)")
        axes.grid(True, linewidth=0.3)
    left.set_ylabel("signed IM2 (1e-3 of the 21 MHz tone)")
    left.legend(fontsize=8, title="2:1 solid, 1:1 dashed", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--two", nargs="+", help="sim folders of the 2:1 buffer")
    parser.add_argument("--one", nargs="+", help="sim folders of the 1:1 copy")
    parser.add_argument("--plot", default="doc/null_study.png")
    parser.add_argument("--sweep", nargs="+", action="append", metavar="NAME FOLDER",
                        help="an extraction's name and the folders of its tt sweep; the first is the reference")
    parser.add_argument("--codes", nargs="+", action="append", metavar="NAME FOLDER",
                        help="an extraction's name and the folders of its runs at DAC codes")
    args = parser.parse_args()

    if args.sweep or args.codes:
        if args.two or args.one:
            parser.error("--sweep and --codes go without --two and --one")
        sweeps, codes = named_folders(args.sweep or [], "--sweep"), named_folders(args.codes or [], "--codes")
        if len(sweeps) < 2 or sorted(sweeps) != sorted(codes):
            parser.error("give --sweep and --codes for the same two or more extractions")
        print(compare(sweeps, codes))
        return
    if not (args.two and args.one):
        parser.error("--two and --one are both needed")

    runs, ones = read_runs(args.two), read_runs(args.one)
    corners = {place: sweep for place, sweep in runs.items() if " sample " not in place}
    samples = samples_by_corner(runs)
    cover = coverage(corners, samples)

    print(sweep_table(corners, samples, ones))
    print(cover_table(cover, samples))
    print(f"cover = {cover['cover_low']:.1f} to {cover['cover_high']:.1f} uA, "
          f"full scale {FULL_SCALE:g} uA in steps of {LSB:g} uA")
    print(f"half step = {20 * math.log10(cover['half_step_signed']):.1f} dBc of signed IM2 at the steepest corner")
    bests = {place: summary(sweep)["best_in_range_dbc"] for place, sweep in ones.items()}
    bests = {place: value for place, value in bests.items() if value is not None}
    worst = max(bests, key=bests.get)
    least = min(bests, key=bests.get)
    print(f"1:1 best over 0 to {FULL_SCALE:g} uA = {bests[least]:.2f} dBc ({least}) to "
          f"{bests[worst]:.2f} dBc ({worst}), limit {IM2_LIMIT} dBc")
    plot(args.plot, corners, samples, ones)


if __name__ == "__main__":
    main()
