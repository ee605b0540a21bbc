# ============================================================================
# search.py   trim search of the im2buf code by two-tone transients
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__:
    from . import twotone
else:
    import twotone

FIRST_CODE      = 0
LAST_CODE       = 31
MOST_TRANSIENTS = 7
SETTLE          = 0.3e-6          # s, first sample of the record
OUTPUT          = "v(out)"
DRAIN           = "v(xdut.xbuf_d1)"
SUPPLY          = "v(vdd)"
PROBE           = "v(m3ref)"
RECORD_FILE     = "twotone.txt"
TOP_CELL        = "im2buf"
PMOS            = "sg13_lv_pmos"
DRAIN_NET       = "xbuf_d1"       # D1 of the buffer, as the extraction names it
SUPPLY_NET      = "vdd"
CODE_LINE       = re.compile(r"^\s*\.param\s+code\s*=", re.IGNORECASE | re.MULTILINE)
PARAM_LINE      = re.compile(r"^\s*\.param\s.*$", re.IGNORECASE | re.MULTILINE)
CODE_VALUE      = re.compile(r"(?:^|\s)code\s*=\s*([^\s]*)", re.IGNORECASE)
END_LINE        = re.compile(r"^\s*\.end\s*$", re.IGNORECASE | re.MULTILINE)
SAVE_LINES      = {command: re.compile(rf"^\s*{command}\s", re.MULTILINE) for command in ("linearize", "wrdata")}
ERROR_LINE      = re.compile(r"^[ \t]*error\b", re.IGNORECASE | re.MULTILINE)


class SearchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def _nearest_pair(zero, low, high):
    """The code nearest a zero and its neighbour on the zero's other side, both within low..high."""
    nearest = min(max(math.floor(zero + 0.5), low), high)
    across = None
    if zero > nearest:
        across = nearest + 1
    elif zero < nearest:
        across = nearest - 1
    if across is not None and not low <= across <= high:
        across = None
    return nearest, across


def _secant(first, second, results):
    """Zero of the line through two simulated codes, or None where the line is flat."""
    value_first = results[first]["im2_signed"]
    value_second = results[second]["im2_signed"]
    if value_first == value_second:
        return None
    return first - value_first * (second - first) / (value_second - value_first)


def _bracket(results):
    """The closest pair of simulated codes between which the signed IM2 changes sign."""
    codes = sorted(results)
    for code in codes:
        if results[code]["im2_signed"] == 0:
            return code, code
    pairs = [(low, high) for low, high in zip(codes, codes[1:])
             if results[low]["im2_signed"] * results[high]["im2_signed"] < 0]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[1] - pair[0])


def check_step(results):
    """The quadrature check on the step of the product between the lowest and the highest
    simulated code. The code moves the product along the real axis, while the quadrature
    part, which may exceed the signed IM2 next to the null, hardly changes with it."""
    low, high = min(results), max(results)
    step = {name: results[high][name] - results[low][name] for name in ("im2_signed", "quadrature")}
    try:
        twotone.check_quadrature(step)
    except twotone.QuadratureError as error:
        raise SearchError(f"step from code {low} to {high}: {error}") from None


def start_codes(start, first, last):
    """Codes of the first round: the last code, which the M3 margin reads, and the code
    nearest the predicted null, or the first code without a prediction."""
    if start is None:
        return [first, last]
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start):
        raise SearchError(f"the predicted null {start!r} is not a number")
    nearest = min(max(math.floor(start + 0.5), first), last - 1)
    return [nearest, last]


def _next_round(results, pair, first, last, left):
    """The pair that the next round aims at and its codes not yet simulated, at most `left`
    of them. No codes means that the search is done."""
    bracket = _bracket(results)
    if bracket is not None:
        low, high = bracket
        if high - low <= 1:
            return (), []
        zero = _secant(*pair, results) if len(pair) == 2 else None
        if zero is None or not low < zero < high:
            zero = (low + high) / 2
        aimed = tuple(code for code in _nearest_pair(zero, low, high) if code is not None)
        codes = [code for code in aimed if code not in results]
        if not codes:
            raise SearchError(f"the step to code {aimed[0]} inside {low} to {high} simulated no new code")
        return aimed, codes[:left]

    ends = [code for code in (first, last) if code not in results]
    if not ends or not left:
        return (), []
    closest = sorted(results, key=lambda code: (abs(results[code]["im2_signed"]), code))[:2]
    zero = _secant(*closest, results)
    codes = []
    if zero is not None and first <= zero <= last and left > len(ends):
        aimed = tuple(code for code in _nearest_pair(zero, first, last) if code is not None)
        codes = [code for code in aimed if code not in results]
    if not codes:
        aimed, codes = tuple(ends), ends
    return aimed, codes[:left]


def trim_search(measure, first=FIRST_CODE, last=LAST_CODE, most=MOST_TRANSIENTS, start=None, jobs=1):
    """Code of the smallest IM2 found by a secant search on the signed IM2.

    measure(code) runs one transient and returns its figures, at least im2_signed,
    quadrature and im2_dbc. The search runs in rounds of one or two codes, up to `jobs`
    of them at once. The first round is the last code and the code nearest the predicted
    null `start`, or the first and last codes without one. Each later round is the code
    nearest the secant zero and its neighbour across that zero. Inside a sign change the
    secant runs through the last round's pair, or the bracket is bisected where that
    secant is flat or falls outside it. Without a sign change it runs through the two codes
    of least signed IM2, and an end code is taken where its zero falls outside the range.
    The search ends once the zero is bracketed by neighbouring codes, when both end codes
    give one sign (no crossing), or when `most` transients are spent, and returns the code
    of least IM2 among those simulated."""
    if not first < last:
        raise SearchError(f"codes {first} to {last} are not a range")
    if most < 2:
        raise SearchError(f"a search needs at least two transients, not {most}")
    results = {}

    def simulate(codes):
        with ThreadPoolExecutor(max(1, min(jobs, len(codes)))) as pool:
            futures = [pool.submit(measure, code) for code in codes]
        for code, future in zip(codes, futures):
            found = future.result()
            if not isinstance(found, dict):
                raise SearchError(f"code {code} gave no figures")
            for name in ("im2_signed", "quadrature", "im2_dbc"):
                value = found.get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SearchError(f"code {code} gave no finite {name} (got {value!r})")
            results[code] = found

    pair = codes = first_round = start_codes(start, first, last)
    rounds = 0
    while codes:
        simulate(codes)
        rounds += 1
        if rounds == 1:
            check_step(results)
        pair = tuple(code for code in pair if code in results)
        pair, codes = _next_round(results, pair, first, last, most - len(results))

    bracket = _bracket(results)
    if bracket is None and not (first in results and last in results):
        raise SearchError(f"no sign change and no end code {first if first not in results else last} "
                          f"after {most} transients")
    best = min(results, key=lambda code: (results[code]["im2_dbc"], code))
    return {
        "best_code": best,
        "crossing": int(bracket is not None),
        "bracket": None if bracket is None else bracket[1] - bracket[0],
        "transients": len(results),
        "rounds": rounds,
        "start_code": -1 if start is None else first_round[0],
        "results": results,
    }


# ----------------------------------------------------------------------------
# Fingers of XM3
# ----------------------------------------------------------------------------

def _net(node):
    """The net of an extracted node: with wire resistance a net's pieces are NET__*."""
    return node.lower().split("__")[0]


def joined_lines(text):
    """The lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def m3_fingers(netlist, top=TOP_CELL):
    """(source, gate) vectors of each finger of XM3 in the top cell: a PMOS with its gate on D1,
    one side on D1 and the other on VDD. A port of the cell is read on the bench's net of the
    same name, any other node inside the instance xdut."""
    fingers, inside, ports = [], False, set()
    for line in joined_lines(netlist):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
            ports = {word.lower() for word in words[2:] if "=" not in word} if inside else set()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm" or len(words) < 6 or words[5].lower() != PMOS:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        sides = {_net(drain): drain, _net(source): source}
        if _net(gate) == DRAIN_NET and set(sides) == {DRAIN_NET, SUPPLY_NET}:
            fingers.append(tuple(f"v({node})" if node in ports else f"v(xdut.{node})"
                                 for node in (sides[SUPPLY_NET], gate)))
    if not fingers:
        raise SearchError(f"the cell {top} has no finger of XM3 (a PMOS from {SUPPLY_NET} to {DRAIN_NET} "
                          f"with its gate on {DRAIN_NET})")
    return fingers


# ----------------------------------------------------------------------------
# Transient of one code
# ----------------------------------------------------------------------------

def header_params(text, code=None):
    """The .param lines of a corner header, which carry the run's --at values. The search
    chooses the code, so a header that sets it is refused, unless a single code is run and
    the header sets that one (a study of every code passes it with --at)."""
    params = [match.group(0).strip() for match in PARAM_LINE.finditer(text)]
    for line in params:
        for value in CODE_VALUE.findall(line):
            try:
                agrees = code is not None and float(value) == code
            except ValueError:
                agrees = False
            if not agrees:
                raise SearchError(f"the header sets the code ('{line}'), which "
                                  + ("the search chooses" if code is None else f"differs from code {code}"))
    return params


def deck_text(template, header, netlist, code, vdd, fingers=(), params=()):
    """A runnable deck: the template's title, the corner header and cells, the template with
    the nodes of XM3's fingers added to what it saves, then the header's parameters, the
    corner's supply and the code. ngspice keeps the last definition of a parameter, so these
    override the template's own values."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SearchError("the deck has no title line")
    body = "\n".join(lines[1:])
    if len(CODE_LINE.findall(body)) != 1:
        raise SearchError("the deck must set the code on exactly one .param code line")
    ends = list(END_LINE.finditer(body))
    if len(ends) != 1:
        raise SearchError("the deck must close with exactly one .end line")
    body = body[:ends[0].start()]
    nodes = sorted({node for finger in fingers for node in finger})
    for command, pattern in SAVE_LINES.items():
        found = list(pattern.finditer(body))
        if len(found) != 1:
            raise SearchError(f"the deck must save its record with exactly one {command} line")
        end = body.find("\n", found[0].start())
        end = len(body) if end < 0 else end
        saved = {word.lower() for word in body[found[0].start():end].split()}
        body = body[:end] + "".join(f" {node}" for node in nodes if node.lower() not in saved) + body[end:]
    return (f"{lines[0]}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f"{body}\n"
            + "".join(f"{line}\n" for line in params)
            + f".param vdd = {vdd}\n"
            f".param code = {code}\n"
            f".end\n")


def measure_record(path, fingers, settle=SETTLE):
    """Figures of one two-tone record: the FFT of OUT, the highest V(D1), and the least
    V_SG of XM3 over its fingers against the V_SG of the bench's PMOS probe."""
    _, columns, resolution = twotone.read_record(path, settle=settle)
    if not fingers:
        raise SearchError("no finger of XM3 to measure")
    nodes = sorted({node for finger in fingers for node in finger})
    missing = [name for name in (OUTPUT, DRAIN, SUPPLY, PROBE, *nodes) if name not in columns]
    if missing:
        raise SearchError(f"{path} has no column {', '.join(missing)} (it holds {', '.join(columns)})")

    found = twotone.analyse(columns[OUTPUT], resolution=resolution[OUTPUT])
    source_gate = min(float(np.min(columns[source] - columns[gate])) for source, gate in fingers)
    probe = columns[SUPPLY] - columns[PROBE]
    if not (probe > 0).all():
        raise SearchError(f"{path}: the probe PMOS has no positive V_SG")
    found["d1_max_v"] = float(np.max(columns[DRAIN]))
    found["vsg3_min_v"] = source_gate
    found["vsg_probe_v"] = float(np.mean(probe))
    found["m3_margin"] = found["vsg3_min_v"] - found["vsg_probe_v"]
    return found


def run_code(code, template, header, netlist, folder, vdd, fingers, params=()):
    """Run the deck at one code in folder/code_NN and return its figures."""
    where = Path(folder) / f"code_{code:02d}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck_text(template, header, netlist, code, vdd, fingers, params))
    (where / RECORD_FILE).unlink(missing_ok=True)
    try:
        with open(where / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SearchError("ngspice is not on the path") from None
    if done.returncode:
        raise SearchError(f"ngspice stopped with exit {done.returncode} at code {code} ({where / 'run.log'})")
    output = (where / "run.log").read_text(errors="replace")
    error = ERROR_LINE.search(output)
    if error:
        line = output[error.start():].splitlines()[0]
        raise SearchError(f"ngspice reported '{line.strip()}' at code {code}")
    return measure_record(where / RECORD_FILE, fingers)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"search: {message}\n")


def _code(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (value.is_integer() and FIRST_CODE <= value <= LAST_CODE):
        raise argparse.ArgumentTypeError(f"'{text}' is not a code from {FIRST_CODE} to {LAST_CODE}")
    return int(value)


def read_nulls(path, corner):
    """Predicted null of a corner, in codes, from the [null] table of a TOML file, or None
    where the table does not list the corner."""
    try:
        with open(path, "rb") as file:
            nulls = tomllib.load(file).get("null")
    except OSError as error:
        raise SearchError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path} is not TOML: {error}") from None
    if not isinstance(nulls, dict) or not nulls:
        raise SearchError(f"{path} has no [null] table")
    for name, value in nulls.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not FIRST_CODE <= value <= LAST_CODE:
            raise SearchError(f"{path}: the null of {name} ({value!r}) is not a code from {FIRST_CODE} to {LAST_CODE}")
    return nulls.get(corner)


def _jobs(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a count of transients")
    return int(text)


def _table(results, path):
    names = ("im2_signed", "quadrature", "im2_dbc", "im3_dbc", "d1_max_v", "vsg3_min_v", "vsg_probe_v", "m3_margin",
             "tone_v")
    lines = ["code " + " ".join(names)]
    for code in sorted(results):
        lines.append(f"{code} " + " ".join(f"{results[code][name]:.9g}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def search_figures(search):
    """Printed figures of a search: those of the best code, the width of the final bracket
    in codes where the signed IM2 changed sign, and the worst of the highest code and the
    best for the drain peak and the M3 margin."""
    results, best = search["results"], search["best_code"]
    ends = [results[code] for code in {best, max(results)}]
    bracket = {} if search["bracket"] is None else {"bracket": search["bracket"]}
    return {
        "im2_dbc": results[best]["im2_dbc"],
        "im3_dbc": results[best]["im3_dbc"],
        "im2_signed": results[best]["im2_signed"],
        "quadrature": results[best]["quadrature"],
        "best_code": best,
        "crossing": search["crossing"],
        **bracket,
        "transients": search["transients"],
        "rounds": search["rounds"],
        "d1_max_v": max(found["d1_max_v"] for found in ends),
        "m3_margin": min(found["m3_margin"] for found in ends),
    }


def main(argv=None):
    parser = _Parser(prog="python3 src/sg13layout/search.py")
    parser.add_argument("deck", help="two-tone deck with one .param code line")
    parser.add_argument("--code", type=_code, help="run this one code instead of the search")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells (SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply, V (SIGNOFF_VDD)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner (SIGNOFF_CORNER)")
    parser.add_argument("--start", help="TOML file with the predicted null of each corner")
    parser.add_argument("--jobs", type=_jobs, default=1, help="transients at once, one thread each")
    args = parser.parse_args(argv)

    try:
        for name in ("folder", "header", "netlist", "vdd"):
            if getattr(args, name) is None:
                raise SearchError(f"no {name}: give --{name} or run under signoff")
        try:
            template = Path(args.deck).read_text()
            cells = Path(args.netlist).read_text()
            params = header_params(Path(args.header).read_text(), args.code)
        except OSError as error:
            raise SearchError(f"cannot read {error.filename}: {error.strerror}") from None
        fingers = m3_fingers(cells)
        start = None
        if args.start and args.code is None:
            if not args.corner:
                raise SearchError("no corner for the predicted null: give --corner or run under signoff")
            start = read_nulls(args.start, args.corner)

        def measure(code):
            return run_code(code, template, args.header, args.netlist, args.folder, args.vdd, fingers, params)

        if args.code is not None:
            results = {args.code: measure(args.code)}
            found = dict(results[args.code], code=args.code)
        else:
            search = trim_search(measure, start=start, jobs=args.jobs)
            results = search["results"]
            found = dict(search_figures(search), start_code=search["start_code"], m3_fingers=len(fingers))
        _table(results, Path(args.folder) / "search.txt")
    except (SearchError, twotone.TwoToneError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
