# Kit layers and rule values

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(RuntimeError):
    """A kit file is missing, unreadable or lacks what the library needs."""


def kit_root(kit=KIT, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"no kit {kit} under {pdk_root}")
    return root


def read_rules(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the rule file {path}: {error.strerror}") from None
    try:
        rules = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise KitError(f"{path} is not a rule file with a drc_rules table") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path} has an empty drc_rules table")

    # Keep only numbers; a few entries are flags or names
    values = {}
    for name, value in rules.items():
        if isinstance(value, bool):
            continue
        if isinstance(value, (int, float)) and math.isfinite(value):
            values[name] = float(value)
    if "grid" not in values:
        raise KitError(f"{path} gives no grid")
    return values


def read_layers(path):
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise KitError(f"cannot read the layer file {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise KitError(f"{path} is not a layer properties file: {error}") from None

    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if "." not in name or "/" not in source:
            continue
        number, _, datatype = source.partition("@")[0].partition("/")
        try:
            layers[name] = (int(number), int(datatype))
        except ValueError:
            raise KitError(f"{path}: layer {name} has the source {source!r}") from None
    if not layers:
        raise KitError(f"{path} names no layers")
    return layers


class Tech:
    """Layer numbers and rule values of one kit, as its KLayout files give them."""

    def __init__(self, kit=KIT, pdk_root=None):
        self.kit = kit
        self.root = kit_root(kit, pdk_root)
        self.rules = read_rules(self.root / RULES_FILE)
        self.layers = read_layers(self.root / LAYERS_FILE)
        self.grid = self.rules["grid"]

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"the kit's rule file has no rule {name}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"the kit's layer table has no layer {name}") from None

    def snap(self, value, up=True):
        """Round a length in um onto the manufacturing grid."""
        steps = value / self.grid
        steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
        return round(steps * self.grid, 6)

