import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import DescriptionError

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
KITS = ("sky130A",)
KINDS = ("device", "mirror", "pair", "array", "switch", "cap", "netlist", "block")
PRIMITIVE_KINDS = ("device", "mirror", "pair", "array", "switch")
RINGS = ("ptap", "ntap", "double")
RINGS_OF = {"n": ("ptap",), "p": ("ntap", "double")}
SUPPLY = {"n": "vss", "p": "vdd"}
MIN_W = 0.42
MIN_L = 0.35
MAX_W = 20.0
MAX_L = 20.0
MAX_FINGERS = 32
MAX_DUMMIES = 8
MAX_GATES = 512

REQUIRED = ("cell", "kind", "device", "w", "l", "ring")
REQUIRED_BY_KIND = {
    "mirror": ("ratio", "pattern"),
    "pair": ("ratio", "pattern"),
    "array": ("ratio", "pattern"),
    "switch": ("dummy_w",),
}
OPTIONAL = {
    "kit": "sky130A",
    "fingers": 1,
    "dummies": 1,
    "ratio": None,
    "pattern": None,
    "cascode": None,
    "dummy_w": None,
    "source": False,
}
AUTO = "auto"
SWITCH_PATTERN = "BA"
CASCODE_KEYS = ("w", "l", "gate", "pattern")

CELL_RE = re.compile(r"^[a-z][a-z0-9_]*$")
NET_RE = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass
class Cascode:
    w: float
    l: float
    gate: str


@dataclass
class Description:
    cell: str
    kind: str
    device: str
    w: float
    l: float
    ring: str
    kit: str = "sky130A"
    fingers: int = 1
    dummies: int = 1
    ratio: list = field(default_factory=lambda: [1])
    pattern: list = field(default_factory=lambda: ["A"])
    cascode: Cascode = None
    dummy_w: float = None
    auto: bool = False
    source_port: bool = False
    source: str = ""

    @property
    def letters(self):
        return [chr(ord("A") + index) for index in range(len(self.ratio))]

    @property
    def polarity(self):
        return self.device[0]

    @property
    def supply(self):
        return SUPPLY[self.polarity]

    @property
    def outputs(self):
        count = len(self.ratio) - 1
        return ["iout"] if count == 1 else [f"iout{index}" for index in range(1, count + 1)]

    @property
    def rows(self):
        return len(self.pattern) if self.pattern else 1

    @property
    def widths(self):
        if self.kind == "switch":
            return {"A": self.w, "B": self.dummy_w}
        return {letter: self.w for letter in self.letters}

    @property
    def ports(self):
        if self.kind == "device":
            names = ["d", "g"] + (["s"] if self.source_port else [])
            if self.cascode and self.cascode.gate != "g":
                names.append(self.cascode.gate)
        elif self.kind in ("pair", "array"):
            names = ["d1", "d2", "g1", "g2", "s"]
        elif self.kind == "switch":
            names = ["d", "s", "g", "gd"]
        else:
            names = ["iin"] + self.outputs
            if self.cascode and self.cascode.gate != "iin":
                names.append(self.cascode.gate)
        names.append(self.supply)
        if self.ring == "double" and self.supply != "vss":
            names.append("vss")
        return names


def _fail(cell, key, message):
    raise DescriptionError(f"{cell}: {key}: {message}")


def _number(cell, data, key, minimum, maximum):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(cell, key, f"expected a number in um, got {value!r}")
    if not math.isfinite(value):
        _fail(cell, key, f"expected a finite number in um, got {value!r}")
    if value < minimum:
        _fail(cell, key, f"{value} um is under the {minimum} um minimum")
    if value > maximum:
        _fail(cell, key, f"{value} um is over the {maximum} um maximum")
    return float(value)


def _count(cell, data, key, minimum, maximum):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        _fail(cell, key, f"expected a whole number of at least {minimum}, got {value!r}")
    if value > maximum:
        _fail(cell, key, f"{value} is over the maximum of {maximum}")
    return value


def check_pattern(cell, rows, ratio):
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    for number, text in enumerate(rows, 1):
        if not isinstance(text, str) or not text:
            _fail(cell, "pattern", f"row {number} is not a string of unit letters")
        stray = sorted(set(text) - set(letters))
        if stray:
            _fail(cell, "pattern", f"row {number} {text!r} has letters {''.join(stray)} outside {''.join(letters)}")
    if len({len(text) for text in rows}) > 1:
        _fail(cell, "pattern", "rows differ in length")
    for letter, units in zip(letters, ratio):
        found = sum(text.count(letter) for text in rows)
        if found != units:
            row = max(range(len(rows)), key=lambda index: abs(rows[index].count(letter) * len(rows) - units))
            _fail(
                cell,
                "pattern",
                f"{found} units of {letter} against {units} in the ratio (row {row + 1} {rows[row]!r})",
            )


def from_mapping(data, source=""):
    if not isinstance(data, dict):
        raise DescriptionError(f"{source or 'description'}: expected a mapping of keys, got {type(data).__name__}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not CELL_RE.match(cell):
        raise DescriptionError(f"{source or 'description'}: cell: missing or not a lower-case name ({cell!r})")
    if data.get("kind") == "block":
        return _block(cell, data, source)
    if data.get("kind") == "cap":
        return _cap(cell, data, source)
    if data.get("kind") == "netlist":
        return _netlist(cell, data, source)
    unknown = sorted(set(data) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        _fail(cell, unknown[0], f"unknown key; known keys: {', '.join(sorted(set(REQUIRED) | set(OPTIONAL)))}")
    for key in REQUIRED:
        if key not in data:
            _fail(cell, key, "missing key")
    kind = data["kind"]
    if kind not in KINDS:
        _fail(cell, "kind", f"unknown kind {kind!r}; allowed: {', '.join(KINDS)}")
    for key in REQUIRED_BY_KIND.get(kind, ()):
        if key not in data:
            _fail(cell, key, f"missing key (a {kind} needs it)")
    kit = data.get("kit", OPTIONAL["kit"])
    if kit not in KITS:
        _fail(cell, "kit", f"unknown kit {kit!r}; allowed: {', '.join(KITS)}")
    device = data["device"]
    if device not in DEVICES:
        _fail(cell, "device", f"unknown device {device!r}; allowed: {', '.join(DEVICES)}")
    w = _number(cell, data, "w", MIN_W, MAX_W)
    l = _number(cell, data, "l", MIN_L, MAX_L)
    ring = data["ring"]
    if ring not in RINGS:
        _fail(cell, "ring", f"unknown ring {ring!r}; allowed: {', '.join(RINGS)}")
    fitting = RINGS_OF[device[0]]
    if ring not in fitting:
        _fail(cell, "ring", f"{ring} does not fit {device}; allowed: {', '.join(fitting)}")
    values = {key: data.get(key, default) for key, default in OPTIONAL.items()}
    fingers = _count(cell, values, "fingers", 1, MAX_FINGERS)
    dummies = _count(cell, values, "dummies", 0, MAX_DUMMIES)

    ratio = values["ratio"] if values["ratio"] is not None else [1]
    if (
        not isinstance(ratio, list)
        or not ratio
        or any(isinstance(units, bool) or not isinstance(units, int) or units < 1 for units in ratio)
    ):
        _fail(cell, "ratio", f"expected a list of whole unit counts, got {ratio!r}")
    if kind == "mirror" and len(ratio) < 2:
        _fail(cell, "ratio", "a mirror needs at least two devices")
    if kind == "device" and len(ratio) != 1:
        _fail(cell, "ratio", "a unit device has one device")
    if kind in ("pair", "array") and len(ratio) != 2:
        _fail(cell, "ratio", f"a {kind} has two devices")
    if kind == "switch" and values["ratio"] is not None:
        _fail(cell, "ratio", "a switch has one switch unit and one dummy unit, and takes no ratio")
    if len(ratio) > 26:
        _fail(cell, "ratio", "at most 26 devices")

    dummy_w = None
    if kind == "switch":
        dummy_w = _number(cell, data, "dummy_w", MIN_W, MAX_W)
        if values["pattern"] is not None:
            _fail(cell, "pattern", "a switch is drawn dummy first, on its held side, and takes no pattern")
        ratio = [1, 1]
    elif values["dummy_w"] is not None:
        _fail(cell, "dummy_w", f"only a switch takes a dummy width, not a {kind}")

    pattern = values["pattern"]
    auto = pattern == AUTO
    if kind == "switch":
        pattern = [SWITCH_PATTERN]
    elif auto:
        if kind not in ("mirror", "pair"):
            _fail(cell, "pattern", f"auto placement is for one-row mirrors and pairs, not a {kind}")
        pattern = []
    elif pattern is None:
        pattern = ["A" * ratio[0]] if kind == "device" else None
    if isinstance(pattern, str):
        pattern = [pattern]
    if not isinstance(pattern, list) or (not pattern and not auto):
        _fail(cell, "pattern", f"expected a string, a list of row strings or auto, got {pattern!r}")
    rows = [text.replace(" ", "") if isinstance(text, str) else text for text in pattern]
    if not auto:
        check_pattern(cell, rows, ratio)
    if kind == "array" and len(rows) < 2:
        _fail(cell, "pattern", "an array has two or more rows")
    if kind != "array" and len(rows) > 1:
        _fail(cell, "pattern", f"a {kind} has one row; patterns of more rows are drawn as an array")
    gates = sum(ratio) * fingers + 2 * dummies * max(len(rows), 1)
    if gates > MAX_GATES:
        _fail(cell, "ratio", f"{gates} gates in all, over the maximum of {MAX_GATES}")
    cascode = _cascode(cell, kind, values["cascode"], rows, len(ratio))
    source_port = values["source"]
    if not isinstance(source_port, bool):
        _fail(cell, "source", f"expected true or false, got {source_port!r}")
    if source_port and kind != "device":
        _fail(cell, "source", f"only a unit device takes a source pin, not a {kind}")
    if source_port and cascode:
        _fail(cell, "source", "a cascoded device has its source on the supply")

    return Description(
        cell=cell,
        kind=kind,
        device=device,
        w=w,
        l=l,
        ring=ring,
        kit=kit,
        fingers=fingers,
        dummies=dummies,
        ratio=list(ratio),
        pattern=rows,
        cascode=cascode,
        dummy_w=dummy_w,
        auto=auto,
        source_port=source_port,
        source=source,
    )


def _cascode(cell, kind, data, rows, devices):
    if data is None:
        return None
    if kind not in ("mirror", "device"):
        _fail(cell, "cascode", f"only a mirror or a unit device takes a cascode row, not a {kind}")
    if not isinstance(data, dict):
        _fail(cell, "cascode", f"expected a mapping with w, l and gate, got {data!r}")
    unknown = sorted(set(data) - set(CASCODE_KEYS))
    if unknown:
        _fail(cell, f"cascode.{unknown[0]}", f"unknown key; known keys: {', '.join(CASCODE_KEYS)}")
    for key in ("w", "l", "gate"):
        if key not in data:
            _fail(cell, f"cascode.{key}", "missing key")
    w = _number(cell, {"cascode.w": data["w"]}, "cascode.w", MIN_W, MAX_W)
    l = _number(cell, {"cascode.l": data["l"]}, "cascode.l", MIN_L, MAX_L)
    gate = data["gate"]
    if kind == "device":
        taken, own = {"d", "s", "vdd", "vss"}, "g"
    else:
        taken, own = {"iout", "vdd", "vss"} | {f"iout{index}" for index in range(1, devices)}, "iin"
    if not isinstance(gate, str) or not NET_RE.match(gate) or gate in taken or gate.startswith("mid_"):
        _fail(cell, "cascode.gate", f"expected {own} or a pin name of its own, got {gate!r}")
    if "pattern" in data:
        if not rows:
            _fail(cell, "cascode.pattern", "an automatic pattern is shared by the cascode row and takes none of its own")
        pattern = data["pattern"]
        pattern = [pattern] if isinstance(pattern, str) else pattern
        if not isinstance(pattern, list) or [text.replace(" ", "") if isinstance(text, str) else text for text in pattern] != rows:
            _fail(cell, "cascode.pattern", f"{data['pattern']!r} differs from the row's pattern; a cascode row repeats it")
    return Cascode(w, l, gate)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: description not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DescriptionError(f"{path}: not YAML ({str(error).splitlines()[0]})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DescriptionError(f"{path}: cannot read ({error})") from None
    description = from_mapping(data, str(path))
    if path.stem != description.cell:
        raise DescriptionError(f"{description.cell}: cell: the file is named {path.name}, not {description.cell}.yaml")
    return description


CAP_KEYS = ("cell", "kind", "kit", "unit", "rows", "columns")
MAX_CAP_UNIT = 30.0
MIN_CAP_UNIT = 2.0
MAX_CAP_UNITS = 64


@dataclass
class Cap:
    cell: str
    unit: float
    rows: int
    columns: int
    kit: str = "sky130A"
    kind: str = "cap"
    source: str = ""
    auto: bool = False

    @property
    def ports(self):
        return ["top", "bottom"]


def _keys(cell, data, known, required, what):
    """Unknown and missing keys of a description, and its kit."""
    unknown = sorted(set(data) - set(known))
    if unknown:
        _fail(cell, unknown[0], f"unknown key; known keys for a {what}: {', '.join(known)}")
    for key in required:
        if key not in data:
            _fail(cell, key, "missing key")
    kit = data.get("kit", "sky130A")
    if kit not in KITS:
        _fail(cell, "kit", f"unknown kit {kit!r}; allowed: {', '.join(KITS)}")
    return kit


def _cap(cell, data, source):
    kit = _keys(cell, data, CAP_KEYS, ("unit", "rows", "columns"), "cap")
    unit = _number(cell, data, "unit", MIN_CAP_UNIT, MAX_CAP_UNIT)
    rows = _count(cell, data, "rows", 1, MAX_CAP_UNITS)
    columns = _count(cell, data, "columns", 1, MAX_CAP_UNITS)
    if rows * columns > MAX_CAP_UNITS:
        _fail(cell, "columns", f"{rows * columns} units in all, over the maximum of {MAX_CAP_UNITS}")
    return Cap(cell, unit, rows, columns, kit, source=source)


BLOCK_KEYS = ("cell", "kind", "kit", "ports", "parts")
PART_KEYS = ("name", "nets")


@dataclass
class Part:
    name: str
    description: object
    nets: dict


@dataclass
class Block:
    cell: str
    ports: list
    parts: list
    kit: str = "sky130A"
    kind: str = "block"
    source: str = ""
    auto: bool = False
    ring: str = "ptap"

    def part(self, name):
        for part in self.parts:
            if part.name == name:
                return part
        raise DescriptionError(f"{self.cell}: parts: no part named {name!r}")


def _block(cell, data, source):
    kit = _keys(cell, data, BLOCK_KEYS, ("ports", "parts"), "block")
    ports = data["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(net, str) and NET_RE.match(net) for net in ports):
        _fail(cell, "ports", f"expected a list of net names, got {ports!r}")
    if len(set(ports)) != len(ports):
        _fail(cell, "ports", "a port is named twice")
    entries = data["parts"]
    if not isinstance(entries, list) or not entries:
        _fail(cell, "parts", f"expected a list of part descriptions, got {entries!r}")

    parts = []
    used = set()
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            _fail(cell, f"parts[{number}]", f"expected a mapping, got {entry!r}")
        name = entry.get("name")
        if not isinstance(name, str) or not NET_RE.match(name):
            _fail(cell, f"parts[{number}].name", f"missing or not a lower-case name ({name!r})")
        if any(part.name == name for part in parts):
            _fail(cell, f"parts.{name}", "a part is named twice")
        if entry.get("kind") == "block":
            _fail(cell, f"parts.{name}.kind", "a block does not hold blocks")
        values = {key: value for key, value in entry.items() if key not in PART_KEYS}
        values["cell"] = f"{cell}_{name}"
        if values.get("kind") in PRIMITIVE_KINDS and "device" in values and "ring" not in values:
            device = values["device"]
            if device in DEVICES:
                values["ring"] = RINGS_OF[device[0]][0]
        try:
            description = from_mapping(values, source)
        except DescriptionError as error:
            raise DescriptionError(f"{cell}: parts.{name}: {str(error).split(': ', 1)[1]}") from None
        nets = entry.get("nets")
        if not isinstance(nets, dict):
            _fail(cell, f"parts.{name}.nets", f"expected a mapping of part ports to nets, got {nets!r}")
        missing = [port for port in description.ports if port not in nets]
        if missing:
            _fail(cell, f"parts.{name}.nets", f"port {missing[0]} is not connected")
        stray = sorted(set(nets) - set(description.ports))
        if stray:
            _fail(cell, f"parts.{name}.nets", f"{stray[0]} is not a port of the part; its ports: {' '.join(description.ports)}")
        for port, net in nets.items():
            if not isinstance(net, str) or not NET_RE.match(net):
                _fail(cell, f"parts.{name}.nets.{port}", f"expected a net name, got {net!r}")
            used.add(net)
        parts.append(Part(name, description, dict(nets)))

    unused = [net for net in ports if net not in used]
    if unused:
        _fail(cell, "ports", f"port {unused[0]} reaches no part")
    return Block(cell, list(ports), parts, kit, source=source)


NETLIST_KEYS = ("cell", "kind", "kit", "file", "subckt")


@dataclass
class Netlist:
    """A hand-written subcircuit, taken as it stands into a block's schematic."""

    cell: str
    path: Path
    subckt: str
    ports: list
    text: str
    kit: str = "sky130A"
    kind: str = "netlist"
    source: str = ""
    auto: bool = False


def _netlist(cell, data, source):
    kit = _keys(cell, data, NETLIST_KEYS, (), "netlist")
    for key in ("file", "subckt"):
        if not isinstance(data.get(key), str):
            _fail(cell, key, "missing key or not a string")
    path = Path(data["file"])
    if not path.is_file():
        _fail(cell, "file", f"{path} not found")
    text = path.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(data['subckt'])}\s+([^\n]*)$", text)
    if not match:
        _fail(cell, "subckt", f"{path} has no subcircuit {data['subckt']!r}")
    ports = match.group(1).split()
    if not ports or not all(NET_RE.match(port) for port in ports):
        _fail(cell, "subckt", f"{data['subckt']}: ports {' '.join(ports)!r} are not plain net names")
    return Netlist(cell, path, data["subckt"], ports, text, kit, source=source)
