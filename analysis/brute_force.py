# ============================================================================
# brute_force.py   trim search against every code of one corner
# ============================================================================

"""Compares the trim search with a brute-force run over all 32 codes:

    signoff sim analysis/im2buf_study.toml im2buf_twotone --corner tt --samples 0 --at code=0,1,...,31
    signoff sim signoff/im2buf.toml twotone --corner tt --samples 0
    python3 analysis/brute_force.py BRUTE_BENCH_FOLDER [--corner tt] [--search SEARCH_RUN_FOLDER]
        [--start benches/im2buf_nulls.toml]

BRUTE_BENCH_FOLDER is the spec/im2buf_twotone folder of the first command, with
one run folder per code (tt_code_14.0). The search is replayed on those 32
runs, so both pick from the same transients, from the corner's predicted null
of --start and from the two end codes. SEARCH_RUN_FOLDER is the run folder of
the second command (spec/twotone/tt), whose extraction is its own.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sg13layout import search, twotone  # noqa: E402

CODES = range(search.FIRST_CODE, search.LAST_CODE + 1)


class BruteError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a search.txt table by code."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BruteError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or lines[0].split()[:1] != ["code"]:
        raise BruteError(f"{path} is not a table of codes")
    names = lines[0].split()[1:]
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            code, values = int(fields[0]), [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise BruteError(f"{path} line {number} does not parse: '{line.strip()}'") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise BruteError(f"{path} line {number} does not hold {len(names)} finite values")
        rows[code] = dict(zip(names, values))
    return rows


def read_codes(folder, corner):
    """Figures of every code of one corner, one run folder per code."""
    pattern = re.compile(rf"^{re.escape(corner)}_code_(\d+)(\.0)?$")
    found = {}
    runs = [path for path in Path(folder).iterdir() if path.is_dir()] if Path(folder).is_dir() else []
    for run in runs:
        match = pattern.match(run.name)
        if not match:
            continue
        code = int(match.group(1))
        rows = read_table(run / "search.txt")
        if list(rows) != [code]:
            raise BruteError(f"{run.name} holds codes {sorted(rows)}, not code {code} alone")
        found[code] = rows[code]
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BruteError(f"{folder} has no {corner} run of code {', '.join(map(str, missing))}")
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(codes, searched=None, start=None):
    """The least IM2 over every code against the code the search picks from the same runs,
    from the predicted null `start` and from the end codes."""
    brute = min(codes, key=lambda code: (codes[code]["im2_dbc"], code))
    replay = search.trim_search(lambda code: codes[code], start=start)
    ends = search.trim_search(lambda code: codes[code])
    found = {
        "brute_code": brute,
        "brute_im2_dbc": codes[brute]["im2_dbc"],
        "replay_code": replay["best_code"],
        "replay_im2_dbc": codes[replay["best_code"]]["im2_dbc"],
        "replay_transients": replay["transients"],
        "replay_rounds": replay["rounds"],
        "same_code": int(replay["best_code"] == brute),
        "ends_code": ends["best_code"],
        "ends_transients": ends["transients"],
        "ends_rounds": ends["rounds"],
    }
    if searched is not None:
        found["search_code"] = int(searched["best_code"])
        found["search_im2_dbc"] = searched["im2_dbc"]
        found["search_minus_brute_db"] = searched["im2_dbc"] - codes[brute]["im2_dbc"]
        found["search_same_code"] = int(searched["best_code"] == brute)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 analysis/brute_force.py")
    parser.add_argument("folder", help="bench folder of the run over every code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--search", help="run folder of the search (holding command.log)")
    parser.add_argument("--start", help="TOML file with the predicted null of each corner")
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.folder, args.corner)
        searched = None
        if args.search:
            searched = twotone.read_figures(Path(args.search) / "command.log")
            if "best_code" not in searched or "im2_dbc" not in searched:
                raise BruteError(f"{args.search} printed no best_code and im2_dbc")
        start = search.read_nulls(args.start, args.corner) if args.start else None
        found = compare(codes, searched, start)
    except (BruteError, search.SearchError, twotone.TwoToneError) as error:
        print(f"brute_force: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
