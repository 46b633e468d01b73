import copy
import re
from pathlib import Path

import yaml

from .. import description as descriptions
from .. import netlist
from ..validate import validate
from .runner import SizingError

CELL = "cells/si_memory.yaml"
BENCHES = "benches"


def load_mapping(path=CELL):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: description not found")
    return yaml.safe_load(path.read_text())


def sized(changes=None, path=CELL):
    """The memory cell with some parts' values changed, e.g. {"gate_switch": {"w": 1.0}}."""
    data = copy.deepcopy(load_mapping(path))
    names = [part.get("name") for part in data["parts"]]
    for name, values in (changes or {}).items():
        if name not in names:
            raise SizingError(f"{data['cell']}: no part named {name!r}")
        data["parts"][names.index(name)].update(values)
    return validate(descriptions.from_mapping(data, str(path)))


def cell_netlist(changes=None, path=CELL):
    return netlist.write(sized(changes, path))


def bench(name, folder=BENCHES):
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise SizingError(f"{path}: bench not found")
    return path.read_text()


def deck(name, changes=None, params=None, path=CELL, folder=BENCHES):
    """A bench deck with the cell's netlist in front and its parameters overridden at the end."""
    text = bench(name, folder)
    title, body = text.split("\n", 1)
    overrides = "".join(f".param {key} = {value}\n" for key, value in (params or {}).items())
    body, count = re.subn(r"(?im)^\.end\s*\Z", overrides + ".end\n", body.rstrip() + "\n")
    if count != 1:
        raise SizingError(f"bench {name}: no closing .end line")
    return cell_netlist(changes, path) + body
