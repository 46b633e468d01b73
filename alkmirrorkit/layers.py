import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .errors import KitError
from .kit import cached_loader, kit_file

ENTRY_RE = re.compile(r"^\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s+-\s+(\d+)/(\d+)\s*$")


class LayerMap:
    def __init__(self, path, layers):
        self.path = path
        self.layers = layers

    def __getitem__(self, name):
        if name not in self.layers:
            raise KitError(f"{self.path}: no layer {name!r}")
        return self.layers[name]

    def __contains__(self, name):
        return name in self.layers

    def name_of(self, layer, datatype):
        for name, numbers in self.layers.items():
            if numbers == (layer, datatype):
                return name
        return None


def properties_file(kit="sky130A", pdk_root=None):
    return kit_file(kit, "layers", pdk_root)


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: layer properties file not found")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise KitError(f"{path}: cannot read the layer properties ({error})") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        if name is None:
            continue
        match = ENTRY_RE.match(name)
        if not match:
            continue
        key = f"{match.group(1)}.{match.group(2)}"
        numbers = (int(match.group(3)), int(match.group(4)))
        if key in layers and layers[key] != numbers:
            raise KitError(f"{path}: layer {key} is given as both {layers[key]} and {numbers}")
        layers[key] = numbers
    if not layers:
        raise KitError(f"{path}: no layer entries")
    return LayerMap(path, layers)


load = cached_loader("layers", parse)
