# ============================================================================
# tech.py   SG13G2 layers, grid and layout rules
# ============================================================================

import json
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


class RuleError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; sg13layout draws on {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({root} is missing)")
    return root


def klayout_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def _read_layers(lyp_path):
    layers = {}
    tree = ElementTree.parse(lyp_path)
    for props in tree.getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers


def _read_rules(json_path):
    with open(json_path) as handle:
        params = json.load(handle)["techParams"]
    return {key: value for key, value in params.items() if isinstance(value, (int, float))}


def _read_params(json_path):
    with open(json_path) as handle:
        return json.load(handle)["techParams"]


SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def si_value(text):
    """A kit value such as '0.02u', '1.5m' or '35e-6' in SI units."""
    number = str(text).strip()
    scale = 1.0
    if number and number[-1] in SI_PREFIX:
        scale = SI_PREFIX[number[-1]]
        number = number[:-1]
    try:
        return float(number) * scale
    except ValueError:
        raise KitError(f"kit value '{text}' is not a number") from None


# ----------------------------------------------------------------------------
# Tech
# ----------------------------------------------------------------------------

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}


@dataclass(frozen=True)
class MetalRules:
    width: float        # minimum width
    space: float        # minimum space or notch
    wide_space: float   # space beside a wide line
    wide_width: float   # width above which wide_space applies
    min_area: float     # um2


@dataclass(frozen=True)
class MimRules:
    width: float             # MIM.a
    space: float             # MIM.b
    metal5_enclosure: float  # MIM.c
    via_enclosure: float     # MIM.d, MIM enclosure of Vmim
    topmetal_space: float    # MIM.e, TopMetal1 to an unrelated MIM
    min_area: float          # MIM.f, um2
    max_area: float          # MIM.g, um2


@dataclass(frozen=True)
class ViaRules:
    size: float          # exact cut size
    space: float         # cut space; arrays of cuts keep the larger array space
    lower: float         # lower metal enclosure, every side
    lower_end: float     # lower metal enclosure, two opposite sides
    upper: float         # upper metal enclosure, every side
    upper_end: float     # upper metal enclosure, two opposite sides


class Tech:
    """Layer numbers and rule values of the kit, read from its KLayout files."""

    def __init__(self, kit=KIT):
        base = klayout_dir(kit)
        lyp = base / "tech" / "sg13g2.lyp"
        rules = base / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        for path in (lyp, rules):
            if not path.is_file():
                raise KitError(f"kit file {path.name} is missing from {path.parent}")
        self.kit = kit
        self.layers = _read_layers(lyp)
        self.rules = _read_rules(rules)
        self.grid = self.rule("grid")
        self.dbu = 0.001

        self.metal = {
            "Metal1": MetalRules(self.rule("M1_a"), self.rule("M1_b"), self.rule("M1_e"),
                                 self.rule("M1_e_w"), self.rule("M1_d")),
        }
        for name in ROUTING_LAYERS[1:]:
            self.metal[name] = MetalRules(self.rule("Mn_a"), self.rule("Mn_b"), self.rule("Mn_e"),
                                          self.rule("Mn_e_w"), self.rule("Mn_d"))
        upper = (self.rule("Mn_c"), self.rule("Mn_c1"))
        self.via = {
            "Via1": ViaRules(self.rule("V1_a"), self.rule("V1_b"), self.rule("V1_c"), self.rule("V1_c1"), *upper),
        }
        for name in ("Via2", "Via3", "Via4"):
            self.via[name] = ViaRules(self.rule("Vn_a"), self.rule("Vn_b"), self.rule("Vn_c"), self.rule("Vn_c1"),
                                      *upper)

        # stack above the router, for MIM plates only
        # The kit has no area or wide-line rule for TopMetal1, so its wide values repeat TM1.a and TM1.b.
        self.params = _read_params(rules)
        self.upper_metal = {
            "Metal5": MetalRules(self.rule("Mn_a"), self.rule("Mn_b"), self.rule("Mn_e"),
                                 self.rule("Mn_e_w"), self.rule("Mn_d")),
            "TopMetal1": MetalRules(self.rule("TM1_a"), self.rule("TM1_b"), self.rule("TM1_b"),
                                    self.rule("TM1_a"), 0.0),
        }
        self.upper_via = {
            "Via4": ViaRules(self.rule("Vn_a"), self.rule("Vn_b"), self.rule("Vn_c"), self.rule("Vn_c1"), *upper),
            "TopVia1": ViaRules(self.rule("TV1_a"), self.rule("TV1_b"), self.rule("TV1_c"), self.rule("TV1_c"),
                                self.rule("TV1_d"), self.rule("TV1_d")),
        }
        self.mim = MimRules(self.rule("Mim_a"), self.rule("Mim_b"), self.rule("Mim_c"), self.rule("Mim_d"),
                            self.rule("Mim_e"), self.rule("Mim_f"), self.rule("Mim_g"))

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"rule {name} is not in the kit's rule table")
        return self.rules[name]

    def value(self, name):
        """A device parameter of the kit's table, such as rppdG2_rspec, in SI units."""
        if name not in self.params:
            raise KitError(f"parameter {name} is not in the kit's rule table")
        return si_value(self.params[name])

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise RuleError(f"layer {key} does not exist in {self.kit}")
        return self.layers[key]

    def label_layer(self, metal):
        return self.layer(metal, "text")

    def pin_layer(self, metal):
        return self.layer(metal, "pin")

    # grid helpers in database units
    def dbu_of(self, microns):
        return int(round(microns / self.dbu))

    def on_grid(self, microns):
        steps = microns / self.grid
        return abs(steps - round(steps)) < 1e-6

    def snap_up(self, microns):
        grid = self.dbu_of(self.grid)
        value = self.dbu_of(microns)
        return -(-value // grid) * grid

    def check_grid(self, what, microns):
        if not self.on_grid(microns):
            raise RuleError(f"{what} = {microns} um is off the {self.grid} um grid")


_TECH = {}


def tech(kit=KIT):
    if kit not in _TECH:
        _TECH[kit] = Tech(kit)
    return _TECH[kit]
