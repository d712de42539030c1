"""Layers, grid and the rule values that the generators need, for IHP SG13G2."""

import json
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 5


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    def __iter__(self):
        return iter((self.layer, self.datatype))


ACTIV = Layer("Activ", 1, 0)
GATPOLY = Layer("GatPoly", 5, 0)
CONT = Layer("Cont", 6, 0)
NSD = Layer("nSD", 7, 0)
METAL1 = Layer("Metal1", 8, 0)
METAL1_PIN = Layer("Metal1.pin", 8, 2)
METAL1_TEXT = Layer("Metal1.text", 8, 25)
METAL2 = Layer("Metal2", 10, 0)
METAL2_PIN = Layer("Metal2.pin", 10, 2)
METAL2_TEXT = Layer("Metal2.text", 10, 25)
PSD = Layer("pSD", 14, 0)
VIA1 = Layer("Via1", 19, 0)
VIA2 = Layer("Via2", 29, 0)
METAL3 = Layer("Metal3", 30, 0)
METAL3_PIN = Layer("Metal3.pin", 30, 2)
METAL3_TEXT = Layer("Metal3.text", 30, 25)
NWELL = Layer("NWell", 31, 0)
THICKGATEOX = Layer("ThickGateOx", 44, 0)
VIA3 = Layer("Via3", 49, 0)
METAL4 = Layer("Metal4", 50, 0)
METAL4_PIN = Layer("Metal4.pin", 50, 2)
METAL4_TEXT = Layer("Metal4.text", 50, 25)
EXTBLOCK = Layer("EXTBlock", 111, 0)
MIM = Layer("MIM", 36, 0)
VIA4 = Layer("Via4", 66, 0)
METAL5 = Layer("Metal5", 67, 0)
METAL5_PIN = Layer("Metal5.pin", 67, 2)
METAL5_TEXT = Layer("Metal5.text", 67, 25)
TOPVIA1 = Layer("TopVia1", 125, 0)
TOPMETAL1 = Layer("TopMetal1", 126, 0)
TOPMETAL1_PIN = Layer("TopMetal1.pin", 126, 2)
TOPMETAL1_TEXT = Layer("TopMetal1.text", 126, 25)

METALS = (METAL1, METAL2, METAL3, METAL4)
VIAS = (VIA1, VIA2, VIA3)
PINS = {
    METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN, METAL4: METAL4_PIN,
    METAL5: METAL5_PIN, TOPMETAL1: TOPMETAL1_PIN,
}
TEXTS = {
    METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT, METAL4: METAL4_TEXT,
    METAL5: METAL5_TEXT, TOPMETAL1: TOPMETAL1_TEXT,
}

# rules read from the kit's DRC deck, named as in the layout rules
NEEDED_RULES = (
    "Act.a", "Act.b", "Cnt.a", "Cnt.b", "Cnt.b1", "Cnt.c", "Cnt.d",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr", "M1.f", "M1.f_w", "M1.f_cr",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.d", "Mn.e", "Mn.e_w", "Mn.e_cr", "Mn.f", "Mn.f_w", "Mn.f_cr",
    "Vn.a", "Vn.b", "Vn.c", "Vn.c1",
    "pSD.c", "pSD.d", "NW.c1", "NW.d1", "NW.e1", "NW.f1", "TGO.a", "TGO.c",
    "Gat.a3", "Gat.a4", "LU.b",
    "TM1.a", "TM1.b", "TV1.a", "TV1.c", "TV1.d", "MIM.c",
)


# areas in um2, returned in dbu2
AREA_RULES = ("M1.d", "Mn.d")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT={root}")
    return kit


def rule_file():
    return pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def _rules(path):
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit's rule values from {path}: {error}") from error
    rules = {}
    # the deck spells a few names in another case (Mim_c for MIM.c)
    keys = {key.lower(): key for key in table}
    for name in NEEDED_RULES:
        key = keys.get(name.replace(".", "_").lower())
        if key is None:
            raise KitError(f"rule {name} missing from {path}")
        if name in AREA_RULES:
            rules[name] = round(float(table[key]) / DBU**2)
            continue
        value = round(float(table[key]) / DBU)
        if value % GRID:
            raise KitError(f"rule {name} = {table[key]} um is off the {GRID * DBU} um grid")
        rules[name] = value
    grid = round(float(table.get("grid", 0)) / DBU)
    if grid != GRID:
        raise KitError(f"kit grid is {table.get('grid')} um, the library draws on {GRID * DBU} um")
    return rules


def rule(name):
    """A rule value in database units (1 nm), or square units for an area rule."""
    rules = _rules(str(rule_file()))
    if name not in rules:
        raise KeyError(f"rule {name} is not one the library reads; add it to NEEDED_RULES")
    return rules[name]


def snap(value, grid=GRID):
    """Round database units up to the manufacturing grid."""
    return -(-int(value) // grid) * grid


def to_dbu(microns):
    return int(round(microns / DBU))


def to_um(dbu):
    return round(dbu * DBU, 6)
