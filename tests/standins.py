# ============================================================================
# standins.py   benches run on stand-in cells from tests/cases
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$")


def wrapped(case, name, ports, **values):
    """The stand-in subcircuit of a case file, and a cell of the bench's name that places it."""
    settings = " ".join(f"{key}={value}" for key, value in values.items())
    return ((CASES / f"{case}.spice").read_text()
            + f".subckt {name} {ports}\nxstandin {ports} {case} {settings}\n.ends {name}\n")


def figures(output):
    """Numeric "name = number" lines; an empty or garbled value is left out."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return found


# The cells are appended to an unchanged copy of the deck, so its instances bind
# to the stand-ins and the deck's own measurement lines are the ones under test.
def run_deck(deck, folder, cells):
    """ngspice -b on a copy of deck in folder, with the cells before its .end."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    deck = Path(deck)
    lines = deck.read_text().rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{deck.name} does not end with .end"
    (folder / deck.name).write_text("\n".join(lines[:-1] + ["".join(cells).strip(), ".end"]) + "\n")

    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    return SimpleNamespace(returncode=result.returncode, output=output, figures=figures(output))


def one_pole(transconductance, conductance, cload, carrier):
    """Gain at the carrier (dB) and the frequency 3.000 dB below it (MHz) of a transconductance
    into a conductance and a load capacitance."""
    corner = conductance / (2 * math.pi * cload)
    gain = transconductance / conductance / math.sqrt(1 + (carrier / corner) ** 2)
    drop = 10 ** 0.3
    edge = corner * math.sqrt(drop * (1 + (carrier / corner) ** 2) - 1)
    return 20 * math.log10(gain), edge / 1e6


def schematic_run(config, bench, name):
    """signoff sim of one bench at tt on the schematic, from the project root. Returns the finished
    process and the run log, whose folder is named after the configuration's name."""
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    return result, ROOT / f"build/signoff/{name}.sim.{bench}/spec/{bench}/tt/run.log"
