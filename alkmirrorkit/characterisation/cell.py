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


REFERENCE_LINE = re.compile(r"^\.param\s+vref\s*=\s*([0-9.]+)u\s*$", re.M)


def reference(bench=f"{BENCHES}/transfer.sp"):
    """The bias reference current of the benches, in A, from the transfer bench's '.param vref' line."""
    path = Path(bench)
    if not path.is_file():
        raise SizingError(f"{path}: bench not found")
    found = REFERENCE_LINE.findall(path.read_text())
    if len(found) != 1:
        raise SizingError(f"{path}: expected one '.param vref = <number>u' line, found {len(found)}")
    return float(found[0]) * 1e-6


GATES = ["gin", "gsw", "gdum", "gout"]
DRIVE = "booster"
LOAD = "si_memory_load"
HELD_DRIVE = {"file": "benches/held_drive.spice", "subckt": "held_drive"}

# the study's benches drive the switch gates directly, at ideal levels, in place of the cell's own drive
IDEAL_DRIVE = """xdut iin iout ibias gin gsw gdum gout vdd vss si_memory
vgin gin 0 PULSE(0 {vh} 0.2n 0.2n 0.2n 24.6n 50n)
vgsw gsw 0 PULSE(0 {vh} 0.2n 0.2n 0.2n 23.6n 50n)
vgdum gdum 0 PULSE({vdum_on} 0 0.2n 0.2n 0.2n 23.6n 50n)
vgout gout 0 PULSE(0 {vh} 28n 0.2n 0.2n 21.8n 50n)
xload liin lout ibiasl lgin lgsw lgdum lgout vddl vss si_memory
vlgin lgin 0 PULSE(0 {vh} 25.2n 0.2n 0.2n 24.6n 50n)
vlgsw lgsw 0 PULSE(0 {vh} 25.2n 0.2n 0.2n 23.6n 50n)
vlgdum lgdum 0 PULSE({vh} 0 25.2n 0.2n 0.2n 23.6n 50n)
vlgout lgout 0 PULSE(0 {vh} 3n 0.2n 0.2n 21.8n 50n)
.param vh = {1.32 * vdd}
.param vdum_on = {vh}
"""
DRIVE_START = "* cell and load"
DRIVE_END = "* end of cell and load"


def sized(changes=None, path=CELL, ideal=False, held=False, name=None):
    """The memory cell with some parts' values changed, e.g. {"gate_switch": {"w": 1.0}}.

    With ideal set, the switch drive is left out and the switch gates become pins. With held set, the drive
    keeps its pins but holds the input and gate switches at vh and the others off. A name renames the cell and
    so its parts' subcircuits."""
    if ideal and held:
        raise SizingError("a cell's drive is either left out (ideal) or held, not both")
    data = copy.deepcopy(load_mapping(path))
    if name is not None:
        data["cell"] = name
    if held:
        drives = [part for part in data["parts"] if part.get("name") == DRIVE]
        if len(drives) != 1:
            raise SizingError(f"{data['cell']}: no single part named {DRIVE!r} to hold")
        drives[0].update(HELD_DRIVE)
    if ideal:
        data["parts"] = [part for part in data["parts"] if part.get("name") != DRIVE]
        data["ports"] = [port for port in data["ports"] if port not in ("phi1", "phi1a", "phi2")]
        data["ports"][3:3] = GATES
    names = [part.get("name") for part in data["parts"]]
    for name, values in (changes or {}).items():
        if name not in names:
            raise SizingError(f"{data['cell']}: no part named {name!r}")
        data["parts"][names.index(name)].update(values)
    return validate(descriptions.from_mapping(data, str(path)))


def cell_netlist(changes=None, path=CELL, ideal=False, held=False):
    return netlist.write(sized(changes, path, ideal, held))


def load_netlist(changes=None, path=CELL):
    """The transfer bench's load: the memory cell without its drive, its switch gates as pins, named LOAD.

    A change to the drive does not reach it, since the load has none."""
    kept = {part: values for part, values in (changes or {}).items() if part != DRIVE}
    return netlist.write(sized(kept, path, ideal=True, name=LOAD))


def bench(name, folder=BENCHES):
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise SizingError(f"{path}: bench not found")
    return path.read_text()


def deck(name, changes=None, params=None, path=CELL, folder=BENCHES, ideal=False, held=False):
    """A bench deck with the cell's netlist in front and its parameters overridden at the end."""
    text = bench(name, folder)
    title, body = text.split("\n", 1)
    if ideal:
        start, end = body.find(DRIVE_START), body.find(DRIVE_END)
        if start < 0 or end < start:
            raise SizingError(f"bench {name}: no block between '{DRIVE_START}' and '{DRIVE_END}'")
        body = body[: start + len(DRIVE_START)] + "\n" + IDEAL_DRIVE + body[end:]
    overrides = "".join(f".param {key} = {value}\n" for key, value in (params or {}).items())
    body, count = re.subn(r"(?im)^\.end\s*\Z", overrides + ".end\n", body.rstrip() + "\n")
    if count != 1:
        raise SizingError(f"bench {name}: no closing .end line")
    load = load_netlist(changes, path) if re.search(rf"(?m)^x\S*\s.*\s{LOAD}\s*$", body, re.I) else ""
    return cell_netlist(changes, path, ideal, held) + load + body
