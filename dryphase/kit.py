"""Process kit paths, layer numbers and device limits, read from the kit's own files."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class DeviceLimits:
    min_width: float
    max_width: float
    min_length: float
    max_length: float
    max_fingers: int


@dataclass
class Kit:
    name: str
    root: Path
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

    @property
    def tech(self):
        return self.root / "libs.tech"

    @property
    def magicrc(self):
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def xschemrc(self):
        return self.tech / "xschem" / "xschemrc"

    @property
    def spiceinit(self):
        return self.tech / "ngspice" / ".spiceinit"

    def layer(self, name):
        """(layer, datatype) of a name such as 'Metal1.drawing' or 'Metal1' for drawing."""
        key = name if "." in name else f"{name}.drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {key}") from None

    def rule(self, name):
        """A design rule value in um, such as 'M1_b' for the Metal1 spacing."""
        try:
            return float(self.rules[name])
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name}") from None

    def mos_limits(self, device):
        """Width per finger, length and finger limits of a MOS device, from the kit's PCell data."""
        prefix = {
            "sg13_lv_nmos": "nmos",
            "sg13_lv_pmos": "pmos",
            "sg13_hv_nmos": "nmosHV",
            "sg13_hv_pmos": "pmosHV",
        }.get(device)
        if prefix is None:
            raise KitError(f"kit {self.name} has no MOS device {device}")
        data = self._pcell_data()
        try:
            return DeviceLimits(
                min_width=_microns(data[f"{prefix}_minW"]),
                max_width=_microns(data[f"{prefix}_maxW"]),
                min_length=_microns(data[f"{prefix}_minL"]),
                max_length=_microns(data[f"{prefix}_maxL"]),
                max_fingers=int(data[f"{prefix}_maxNG"]),
            )
        except KeyError as missing:
            raise KitError(f"kit {self.name}: PCell data has no {missing.args[0]}") from None

    def _pcell_data(self):
        path = self.tech / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
        try:
            with open(path) as handle:
                return json.load(handle)["pcells"]
        except (OSError, ValueError, KeyError) as error:
            raise KitError(f"kit {self.name}: cannot read device data from {path}: {error}") from None


def _microns(text):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([munp]?)\s*", str(text))
    if not match:
        raise KitError(f"cannot read a length from {text!r}")
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def load(name=DEFAULT_KIT):
    """The kit of this name under PDK_ROOT, with its layer map and design rules."""
    if name != DEFAULT_KIT:
        raise KitError(f"unknown kit {name!r}: dryphase supports only {DEFAULT_KIT}")
    root = pdk_root() / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under {root.parent}")
    kit = Kit(name=name, root=root)
    kit.layers = _read_layer_properties(kit.tech / "klayout" / "tech" / "sg13g2.lyp")
    kit.rules = _read_rules(kit.tech / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")
    return kit


def _read_layer_properties(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the layer properties {path}: {error}") from None
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Metal1.drawing" not in layers:
        raise KitError(f"the layer properties {path} name no Metal1.drawing")
    return layers


def _read_rules(path):
    try:
        with open(path) as handle:
            return json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the design rules {path}: {error}") from None
