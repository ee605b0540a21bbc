# ============================================================================
# linear_parts.py   im2buf two-tone with parts swapped for linear stand-ins
# ============================================================================

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from sg13layout import twotone  # noqa: E402
from sg13layout.search import joined_lines  # noqa: E402

TOP_CELL    = "im2buf"
PORTS       = ("INP", "INN", "OUT", "IBIAS", "D0", "D1", "D2", "D3", "D4", "VDD", "VSS")
BENCH_NETS  = ("inp", "inn", "out", "ibias", "d0", "d1", "d2", "d3", "d4", "vdd", "0")
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"
RPPD        = "rppd"
SENSE_CAP   = 1e-12            # F, charge sense of the intrinsic capacitances
WIRE_SHORT  = 0.01             # ohm
SETTLE      = 0.3e-6           # s, record start of benches/im2buf_twotone.sp
DC_LIMIT    = 1e-3             # V, op of a study copy against the full netlist
MOS_VALUES  = ("sdint", "ids", "vds", "vgs", "vsb", "gm", "gds", "gmb",
               "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
               "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",
               "cgsol", "cgdol", "cjs", "cjd")
RPPD_VALUES = ("v", "ibody", "r_ac")
PRINT_LINE  = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$", re.M)
GROUPS      = ("M1", "M2", "M3", "M4", "XS1", "XS1C", "XS2", "XS2C", "XRU", "XRD")
PARTS       = {
    "pair":    ("M1", "M2"),
    "mirror":  ("M3", "M4"),
    "fcs":     ("XS1", "XS1C", "XS2", "XS2C"),
    "divider": ("XRU", "XRD"),
}
PROBED      = ("M1", "M2", "M3", "M4")
GATES       = ("v(xdut.xbuf_gp)", "v(xdut.xbuf_gn)")
COUPLING    = {"xbuf_gp": "INP", "xbuf_gn": "INN"}


class StudyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def net(node):
    """The net of an extracted node: with wire resistance a net's pieces are NET__*."""
    return node.split("__")[0].lower()


def devices(text, top=TOP_CELL):
    """Instances of the top cell by name: (line index, words)."""
    found, inside = {}, False
    for index, line in enumerate(joined_lines(text)):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword[0] in "xr":
            found[words[0]] = (index, words)
    if not found:
        raise StudyError(f"the netlist has no instance in cell {top}")
    return found


def model_of(words):
    """The model of an X instance, its last word that is not a parameter."""
    if words[0][0] not in "xX":
        return ""
    return [word for word in words[1:] if "=" not in word][-1].lower()


def _group_of(words):
    model = model_of(words)
    if model in (NMOS, PMOS):
        drain, gate, source = words[1:4]
        sides = {net(drain), net(source)}
        rule = {
            (NMOS, "xbuf_gp", frozenset({"xbuf_d1", "vss"})):  ("M1", "xbuf_d1"),
            (NMOS, "xbuf_gn", frozenset({"out", "vss"})):      ("M2", "out"),
            (PMOS, "xbuf_d1", frozenset({"xbuf_d1", "vdd"})):  ("M3", "xbuf_d1"),
            (PMOS, "xbuf_d1", frozenset({"out", "vdd"})):      ("M4", "out"),
            (PMOS, "iref",    frozenset({"vdd", "xbuf_n1"})):  ("XS1", "xbuf_n1"),
            (PMOS, "xbuf_vc", frozenset({"xbuf_n1", "xbuf_d1"})): ("XS1C", "xbuf_d1"),
            (PMOS, "iref",    frozenset({"vdd", "xbuf_n2"})):  ("XS2", "xbuf_n2"),
            (PMOS, "xbuf_vc", frozenset({"xbuf_n2", "out"})):  ("XS2C", "out"),
        }
        return rule.get((model, net(gate), frozenset(sides)), (None, None))
    if model in ("cap_cmim", "rhigh"):
        sides = {net(word) for word in words[1:3]}
        for gate in COUPLING:
            if gate in sides:
                return f"coupling_{gate}", gate
    if model == RPPD:
        sides = {net(words[1]), net(words[2])}
        if sides == {"vdd", "out"}:
            return "XRU", "out"
        if sides == {"out", "vss"}:
            return "XRD", "out"
    return None, None


def groups(text, top=TOP_CELL):
    """Instance names of M1..M4, the floating-current sources and the divider, found by
    their nets, with the node on each one's drain side."""
    found = {name: [] for name in GROUPS + tuple(f"coupling_{gate}" for gate in COUPLING)}
    for name, (_, words) in devices(text, top).items():
        group, drain_net = _group_of(words)
        if group and group.startswith("coupling"):
            # the cap first, since the gate is driven at its plate
            member = (name, next(word for word in words[1:3] if net(word) == drain_net))
            found[group].insert(0 if model_of(words) == "cap_cmim" else len(found[group]), member)
        elif group:
            drain = words[1] if net(words[1]) == drain_net else words[3]
            if model_of(words) == RPPD:
                drain = words[1] if net(words[1]) == drain_net else words[2]
            found[group].append((name, drain))
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise StudyError(f"no instance found for {', '.join(empty)} in cell {top}")
    return found


def expand_parts(spec):
    """Groups named by a case: part names joined by '+', or 'all' less parts joined by '-',
    which wires are shorted (True for all, or a set of nets named as wires:NET) and whether
    the gates are driven straight."""
    if spec in ("", "none"):
        return set(), False, False
    wires, gates = set(), False
    if spec.startswith("all"):
        wires = False
        chosen = set(PARTS)
        less = [word for word in spec[3:].split("-") if word]
        for word in less:
            if word not in PARTS:
                raise StudyError(f"unknown part '{word}' in case '{spec}'")
            chosen.discard(word)
    else:
        chosen = set()
        for word in spec.split("+"):
            if word == "wires":
                wires = True
            elif word.startswith("wires:") and word[6:]:
                wires = wires if wires is True else wires | {word[6:].lower()}
            elif word == "gates":
                gates = True
            elif word in PARTS:
                chosen.add(word)
            else:
                raise StudyError(f"unknown part '{word}' in case '{spec}'")
    return {group for part in chosen for group in PARTS[part]}, wires or False, gates


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def device_path(words):
    name = words[0].lower()
    if words[0][0] in "rR":
        return None
    if len(words) > 5 and words[5].lower() in (NMOS, PMOS):
        return f"n.xdut.{name}.n{words[5].lower()}"
    return f"n.xdut.{name}.nr1"


def node_vector(node):
    """The bench's name of a node of the cell: a port on its bench net, others inside xdut."""
    if node.upper() in PORTS:
        bench = BENCH_NETS[PORTS.index(node.upper())]
        return None if bench == "0" else f"v({bench})"
    return f"v(xdut.{node.lower()})"


def terminals(words):
    return words[1:3] if model_of(words) == RPPD else words[1:5]


def op_vectors(text, names):
    table = devices(text)
    vectors, nodes = [], []
    for name in names:
        if name not in table:
            raise StudyError(f"no device {name} in the netlist")
        words = table[name][1]
        values = RPPD_VALUES if model_of(words) == RPPD else MOS_VALUES
        vectors += [f"@{device_path(words)}[{value}]" for value in values]
        nodes += [node_vector(node) for node in terminals(words)]
    return vectors + sorted({node for node in nodes if node} - set(vectors))


def voltage(op, node):
    vector = node_vector(node)
    if vector is None:
        return 0.0
    if vector not in op:
        raise StudyError(f"the op has no value of {vector}")
    return op[vector]


def nodesets(op, text, names):
    """.nodeset lines at the op of the full netlist for every terminal of the stand-ins."""
    table = devices(text)
    nodes = {node_vector(node) for name in names for node in terminals(table[name][1])}
    return [f".nodeset {vector}={op[vector]:.10g}" for vector in sorted(node for node in nodes if node)]


def read_op(text, vectors):
    """Values of the printed vectors from an ngspice log: every one must be there once."""
    found = {}
    for name, value in PRINT_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"op print of {name} is not a number: '{value}'") from None
        if not math.isfinite(number):
            raise StudyError(f"op print of {name} is {value}")
        found[name.lower()] = number
    missing = [vector for vector in vectors if vector.lower() not in found]
    if missing:
        raise StudyError(f"the op log lacks {len(missing)} values, first {missing[0]}")
    return {vector: found[vector.lower()] for vector in vectors}


# ----------------------------------------------------------------------------
# Linear stand-ins
# ----------------------------------------------------------------------------

def _value(op, path, name):
    return op[f"@{path}[{name}]"]


def mos_standin(words, op, tag):
    """Small-signal model of one MOSFET at its op: I_D, gm, gds, gmb, the full intrinsic
    charge matrix and the overlap and junction capacitances."""
    drain, gate, source, bulk = words[1:5]
    path = device_path(words)
    sign = 1.0 if words[5].lower() == NMOS else -1.0
    get = lambda name: _value(op, path, name)  # noqa: E731
    sdint = get("sdint")
    if sdint not in (1.0, -1.0):
        raise StudyError(f"{words[0]}: sdint {sdint} is neither 1 nor -1")

    # PSP reports every value in its own frame, with source and drain interchanged when
    # the instance runs backwards and with n-type signs for a PMOS.
    if sdint < 0:
        drain, source = source, drain
    nodes = {"d": drain, "g": gate, "s": source, "b": bulk}
    current = sign * get("ids")
    vgs, vds, vbs = sign * get("vgs"), sign * get("vds"), -sign * get("vsb")
    gm, gds, gmb = get("gm"), get("gds"), get("gmb")
    offset = current - gm * vgs - gds * vds - gmb * vbs

    lines = [
        f"Ilin_{tag} {drain} {source} {offset:.12g}",
        f"Glin_{tag}_m {drain} {source} {gate} {source} {gm:.12g}",
        f"Glin_{tag}_o {drain} {source} {drain} {source} {gds:.12g}",
        f"Glin_{tag}_b {drain} {source} {bulk} {source} {gmb:.12g}",
        f"Clin_{tag}_gso {gate} {source} {get('cgsol'):.12g}",
        f"Clin_{tag}_gdo {gate} {drain} {get('cgdol'):.12g}",
        f"Clin_{tag}_js {bulk} {source} {get('cjs'):.12g}",
        f"Clin_{tag}_jd {bulk} {drain} {get('cjd'):.12g}",
    ]

    # intrinsic charges
    # Charge is sensed on the three voltages against the source, so each F source takes
    # dQx/dVy of the reported matrix (cxx = dQx/dVx, cxy = -dQx/dVy) and S' gets the rest.
    for column in "dgb":
        lines += [f"Elin_{tag}_{column} lin_{tag}_e{column} 0 {nodes[column]} {source} 1",
                  f"Vlin_{tag}_{column} lin_{tag}_e{column} lin_{tag}_c{column} 0",
                  f"Clin_{tag}_{column} lin_{tag}_c{column} 0 {SENSE_CAP:g}"]
    for row in "dgb":
        for column in "dgb":
            slope = get(f"c{row}{column}") if row == column else -get(f"c{row}{column}")
            if slope:
                lines.append(f"Flin_{tag}_{row}{column} {nodes[row]} {source} "
                             f"Vlin_{tag}_{column} {slope / SENSE_CAP:.12g}")
    return lines


def rppd_standin(words, op, tag):
    """Linear resistor at the op: r_ac with the offset that keeps the op current."""
    path = device_path(words)
    first, second = words[1:3]
    drop, current, resistance = (_value(op, path, name) for name in RPPD_VALUES)
    if resistance <= 0:
        raise StudyError(f"{words[0]}: r_ac {resistance} is not positive")

    # r3_cmc reports the drop and the current as magnitudes, so the terminals give the sign.
    sign = 1.0 if voltage(op, first) >= voltage(op, second) else -1.0
    offset = sign * (current - drop / resistance)
    return [f"Rlin_{tag} {first} {second} {resistance:.12g}",
            f"Ilin_{tag} {first} {second} {offset:.12g}"]


def gate_drive(members, op, scale=1.0):
    """Ideal sources in place of the coupling network: each gate node at its op voltage
    plus the tone of its input times scale, with the cap and the bias resistor removed."""
    removed, lines = [], []
    for gate, port in COUPLING.items():
        chosen = members[f"coupling_{gate}"]
        removed += [name for name, _ in chosen]
        node = chosen[0][1]
        middle = op[node_vector(port)]
        lines.append(f"Bdrive_{gate} {node} 0 V = {op[node_vector(node)]:.10g} + "
                     f"{scale:g} * (v({port}) - {middle:.10g})")
    return removed, lines


def study_netlist(text, linear=(), op=None, wires=False, probes=(), top=TOP_CELL, extra=(), removed=()):
    """The cells with the named instances replaced by stand-ins, 0 V sources in the drains
    of the probed instances, and the wire resistors shorted when asked: all of them, or
    those of the nets in wires."""
    table = devices(text, top)
    for name in list(linear) + [name for name, _ in probes] + list(removed):
        if name not in table:
            raise StudyError(f"no device {name} in cell {top}")
    if linear and op is None:
        raise StudyError("stand-ins need the op values of their devices")

    lines = joined_lines(text)
    by_index = {index: (name, words) for name, (index, words) in table.items()}
    drains = dict(probes)
    added, out = [], []
    inside, done = False, False
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
        if inside and keyword == ".ends":
            out += added
            inside, done = False, True
        if not inside or index not in by_index:
            out.append(line)
            continue

        name, words = by_index[index]
        words = list(words)
        if name in removed:
            continue
        if name in drains:
            position = words.index(drains[name], 1)
            probe_node = f"{words[position]}_probe_{name.lower()}"
            added.append(f"Vprobe_{name.lower()} {words[position]} {probe_node} 0")
            words[position] = probe_node
        if name in linear:
            model = model_of(words)
            tag = name.lower()
            added += rppd_standin(words, op, tag) if model == RPPD else mos_standin(words, op, tag)
            continue
        if wires and keyword[0] == "r" and (wires is True or {net(words[1]), net(words[2])} & set(wires)):
            words[3] = f"{WIRE_SHORT:g}"
        out.append(" ".join(words))
    if not done:
        raise StudyError(f"cell {top} has no .ends")
    if extra:
        closing = max(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
        out[closing:closing] = list(extra)
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(template, header, cells, code, control, settings=()):
    lines = template.splitlines()
    body = "\n".join(lines[1:])
    found = re.search(r"^\.control\b.*?^\.endc\b", body, re.S | re.M | re.I)
    if not found:
        raise StudyError("the bench has no .control block")
    body = body[:found.start()] + control + body[found.end():]
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I)

    # KLU stalls when a probe source feeds a stand-in drain alone, so Sparse 1.3 is used.
    body = re.sub(r"^(\.options\b.*?)\bklu\b", r"\1sparse", body, flags=re.M | re.I)
    return (f"{lines[0]}\n.include {header}\n.include {cells}\n{body}\n"
            + "".join(f"{line}\n" for line in settings)
            + f".param code = {code}\n.end\n")


def op_control(vectors):
    return ".control\nset num_threads=1\nop\n" + "".join(f"print {vector}\n" for vector in vectors) + ".endc"


def tran_control(template, currents):
    found = re.search(r"^\.control\b.*?^\.endc\b", template, re.S | re.M | re.I)
    control = found.group(0)
    sums = [f"let {name} = " + " + ".join(f"i(v.xdut.vprobe_{member.lower()})" for member in members)
            for name, members in currents.items()]
    saved = " ".join(list(currents) + list(GATES))
    control = re.sub(r"^(tran .*)$", lambda match: match.group(1) + "\n" + "\n".join(sums), control, flags=re.M)
    control = re.sub(r"^(linearize .*)$", lambda match: f"{match.group(1)} {saved}", control, flags=re.M)
    control = re.sub(r"^(wrdata .*)$", lambda match: f"{match.group(1)} {saved}", control, flags=re.M)
    return control


def ngspice(folder, deck_text, name):
    (folder / name).write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("SPICE_USERINIT_DIR", str(folder))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    if result.returncode:
        raise StudyError(f"ngspice failed on {folder / name}: {log[-400:]}")
    return log


# ----------------------------------------------------------------------------
# Spectrum of the probe currents
# ----------------------------------------------------------------------------

def referred(product, tone, second):
    """A 1 MHz phasor referred to the output tones as the signed IM2 is."""
    return product * tone * np.conj(second) / (abs(tone) ** 2 * abs(second))


def current_phasors(columns, names):
    output = np.fft.rfft(columns["v(out)"]) / len(columns["v(out)"])
    tone, second = output[21], output[22]
    found = {}
    for name in names:
        if name not in columns:
            raise StudyError(f"the record has no column {name}")
        spectrum = np.fft.rfft(columns[name]) / len(columns[name])
        found[name] = complex(referred(spectrum[1], tone, second))
    return found, complex(tone)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def run_case(case, template, header, cells, code, folder, op, members, spiceinit, extra=(), scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    linear, wires, gates = expand_parts(case)
    names = [name for group in sorted(linear) for name, _ in members[group]]
    probes = [(name, drain) for group in PROBED for name, drain in members[group]]
    removed, drive = gate_drive(members, op, scale) if gates else ((), [])
    text = study_netlist(cells, names, op, wires, probes, extra=list(extra) + drive, removed=removed)
    (folder / "cells.spice").write_text(text)
    currents = {f"i_{group.lower()}": [name for name, _ in members[group]] for group in PROBED}
    control = tran_control(template, currents)
    os.environ.setdefault("SPICE_USERINIT_DIR", spiceinit)
    settings = nodesets(op, cells, names) if names else []
    ngspice(folder, deck(template, header, folder / "cells.spice", code, control, settings), "run.sp")
    _, columns, resolution = twotone.read_record(folder / "twotone.txt", settle=SETTLE)
    result = {"case": case}
    try:
        result.update(twotone.analyse(columns["v(out)"], resolution=resolution["v(out)"]))
    except twotone.TwoToneError as error:
        result["absent"] = str(error)
    phasors, tone = current_phasors(columns, list(currents) + list(GATES))
    result["tone"] = tone
    result.update(phasors)

    # gate tones, INN side against the inverted INP side
    positive, negative = (np.fft.rfft(columns[name])[21] for name in GATES)
    result["gates"] = complex(negative / -positive)
    return result


def core_terminals(op, text, members):
    """Lowest and highest drain and source voltages of the units of M1 to M4 at the op, the
    source being the side on VSS (NMOS) or VDD (PMOS)."""
    table = devices(text)
    found = {}
    for group in PROBED:
        supply = "vss" if group in ("M1", "M2") else "vdd"
        drains, sources = [], []
        for name, drain in members[group]:
            words = table[name][1]
            source = next(node for node in (words[1], words[3]) if node != drain)
            if net(source) != supply:
                raise StudyError(f"{name} of {group} has no side on {supply.upper()}")
            drains.append(voltage(op, drain))
            sources.append(voltage(op, source))
        found[group] = ((min(drains), max(drains)), (min(sources), max(sources)))
    return found


def check_dc(reference, study, limit=DC_LIMIT):
    """Largest shift of a probed node voltage of a study copy against the full netlist."""
    common = [name for name in reference if name in study]
    if not common:
        raise StudyError("no common node between the two op runs")
    worst = max(common, key=lambda name: abs(study[name] - reference[name]))
    shift = study[worst] - reference[worst]
    if abs(shift) > limit:
        raise StudyError(f"the stand-ins move {worst} by {shift * 1e3:.3f} mV at the op")
    return worst, shift


def dc_nodes(members):
    nodes = ["v(out)", "v(xdut.xbuf_d1)"]
    for group in ("M1", "M2", "M3", "M4"):
        nodes.append(f"i(v.xdut.vprobe_{members[group][0][0].lower()})")
    return nodes


def line(result):
    if "absent" in result:
        figures = f"{'products below the record floor':>40s}"
    else:
        figures = (f"im3 {result['im3_dbc']:8.2f} dBc  s {result['im2_signed'] * 1e4:8.2f}e-4  "
                   f"q {result['quadrature'] * 1e4:7.2f}e-4")
    tone = result["tone"]
    direct, mirrored = result["i_m2"], result["i_m4"]
    rest = direct + mirrored
    angle = math.degrees(cmath.phase(mirrored / -direct))
    currents = "  ".join(f"{name} {abs(value) * 1e6:6.3f} {math.degrees(cmath.phase(value)):7.2f}"
                         for name, value in (("i_m2", direct), ("i_m4", mirrored)))
    gates = result["gates"]
    drains = "  ".join(f"{name} {result[f'i_{name}'].real * 1e6:7.3f} {result[f'i_{name}'].imag * 1e6:7.3f}"
                       for name in ("m1", "m2", "m3", "m4"))
    nodes = "  ".join(f"{name} {result[column].real * 1e4:7.2f} {result[column].imag * 1e4:7.2f}"
                      for name, column in zip(("gp", "gn"), GATES))
    return (f"{result['case']:18s} {figures}  tone {2 * abs(tone) * 1e3:6.2f} mV  {currents}  "
            f"sum {rest.real * 1e6:7.3f} {rest.imag * 1e6:7.3f}  off {angle:6.2f} deg  "
            f"gn/gp {abs(gates):.4f} {math.degrees(cmath.phase(gates)):6.2f} deg\n"
            f"{'':18s} 1 MHz drains (uA/V, re im) {drains}  gates (1e-4, re im) {nodes}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="im2buf two-tone with parts replaced by linear stand-ins")
    parser.add_argument("folder", type=Path, help="holds header.spice and cells.spice of one corner")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--cases", default="none", help="comma list: none, pair+mirror, wires, all, all-pair ...")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--bench", type=Path, default=ROOT / "benches" / "im2buf_twotone.sp")
    parser.add_argument("--extra", action="append", default=[], help="a line added to the cell")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--drive-scale", type=float, default=1.0,
                        help="gate tone against the input tone when the gates are driven straight")
    parser.add_argument("--spiceinit", default=os.environ.get("SPICE_USERINIT_DIR", ""))
    args = parser.parse_args(argv)

    args.folder, args.out = args.folder.resolve(), args.out.resolve()
    header, cells_path = args.folder / "header.spice", args.folder / "cells.spice"
    template = args.bench.read_text()
    cells = cells_path.read_text()
    members = groups(cells)
    args.out.mkdir(parents=True, exist_ok=True)
    if args.spiceinit:
        os.environ["SPICE_USERINIT_DIR"] = args.spiceinit

    # op of the full netlist
    names = [name for group in GROUPS for name, _ in members[group]]
    vectors = op_vectors(cells, names)
    vectors += [node_vector(node) for gate, port in COUPLING.items()
                for node in (members[f"coupling_{gate}"][0][1], port)]
    probes = [(name, drain) for group in PROBED for name, drain in members[group]]
    probed = args.out / "op"
    probed.mkdir(exist_ok=True)
    (probed / "cells.spice").write_text(study_netlist(cells, probes=probes, extra=args.extra))
    nodes = dc_nodes(members)
    log = ngspice(probed, deck(template, header, probed / "cells.spice", args.code, op_control(vectors + nodes)), "op.sp")
    op = read_op(log, vectors)
    reference = read_op(log, nodes)
    for group in GROUPS:
        print(f"{group:5s} {len(members[group]):3d} instances")
    for group, ((low, high), (source_low, source_high)) in core_terminals(op, cells, members).items():
        print(f"{group:5s} drains {low * 1e3:8.2f} to {high * 1e3:8.2f} mV  "
              f"sources {source_low * 1e3:8.2f} to {source_high * 1e3:8.2f} mV")

    # op of every stand-in at once
    everything = args.out / "op_linear"
    everything.mkdir(exist_ok=True)
    (everything / "cells.spice").write_text(study_netlist(cells, names, op, probes=probes, extra=args.extra))
    settings = nodesets(op, cells, names)
    log = ngspice(everything, deck(template, header, everything / "cells.spice", args.code, op_control(nodes), settings),
                  "op.sp")
    worst, shift = check_dc(reference, read_op(log, nodes))
    print(f"stand-ins at the op: largest shift {shift:.3g} ({worst})")

    cases = [case.strip() for case in args.cases.split(",") if case.strip()]
    work = lambda case: run_case(case, template, header, cells, args.code,  # noqa: E731
                                 args.out / (case.replace("+", "_") or "none"), op, members,
                                 args.spiceinit, args.extra, args.drive_scale)
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(work, cases))
    for result in results:
        print(line(result))
    return results


if __name__ == "__main__":
    try:
        main()
    except (StudyError, twotone.TwoToneError) as error:
        sys.exit(f"linear_parts: {error}")
