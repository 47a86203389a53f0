import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class LayoutError(ValueError):
    """A generator was asked for something that it can't draw."""


def check_kit(kit):
    if kit != KIT:
        raise LayoutError(f"kit {kit!r} is not supported: molcap draws on {KIT} only")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise LayoutError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def klayout_path():
    return kit_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def rules():
    path = klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name):
    """A rule value in um, from the kit's technology file."""
    values = rules()
    if name not in values:
        raise LayoutError(f"rule {name} is not in the kit's technology file")
    return float(values[name])


@lru_cache(maxsize=None)
def layer_numbers():
    text = (klayout_path() / "tech" / "sg13g2.lyp").read_text()
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        found[name] = (int(layer), int(datatype))
    return found


@lru_cache(maxsize=None)
def deck_rules():
    path = klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def deck_rule(name):
    """A rule value in um from the rule values of the kit's DRC deck, which also hold the rules
    that the technology file leaves out, TM2.bR among them."""
    values = deck_rules()
    if name not in values:
        raise LayoutError(f"rule {name} is not in the kit's DRC rule values")
    return float(values[name])


def layer(layout, name, purpose="drawing"):
    """Index of a kit layer such as ('Metal1', 'pin') in the layout."""
    key = f"{name}.{purpose}"
    numbers = layer_numbers()
    if key not in numbers:
        raise LayoutError(f"layer {key} is not in the kit's layer properties")
    return layout.layer(*numbers[key])


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def metal_index(name):
    if name not in METALS:
        raise LayoutError(f"{name!r} is not a metal of {KIT} ({', '.join(METALS)})")
    return METALS.index(name)


def new_layout():
    import klayout.db as db

    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def to_dbu(value):
    return int(round(value * 1000))
