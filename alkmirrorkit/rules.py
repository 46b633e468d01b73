import math
import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError
from .kit import cached_loader, kit_file

VALUE_FIELD = {
    "width": 2,
    "spacing": 3,
    "surround": 3,
    "overhang": 3,
    "extend": 3,
    "edge4way": 3,
    "widespacing": 4,
    "cifwidth": 2,
    "cifspacing": 3,
}

SCALE_UNITS_UM = {"": 0.01, "nanometers": 0.001, "angstroms": 0.0001}

@dataclass
class Rule:
    name: str
    kind: str
    layers: tuple
    value: float
    line: int
    text: str


@dataclass
class CifLayer:
    name: str
    sources: str
    operations: list = field(default_factory=list)


class RuleTable:
    def __init__(self, path, rules, cif_layers, cif_unit_um, grid):
        self.path = path
        self.rules = rules
        self.cif_layers = cif_layers
        self.cif_unit_um = cif_unit_um
        self.grid = grid

    def names(self):
        return sorted(self.rules)

    def entries(self, name):
        if name not in self.rules:
            raise KitError(f"{self.path}: no rule named {name!r} in the drc section")
        return self.rules[name]

    def __getitem__(self, name):
        return self.value(name)

    def value(self, name, kind=None, layer=None):
        found = [
            rule
            for rule in self.entries(name)
            if (kind is None or rule.kind == kind)
            and (layer is None or any(layer in part.split(",") for part in rule.layers))
        ]
        if not found:
            raise KitError(f"{self.path}: rule {name!r} has no {kind or ''} entry on {layer or 'any layer'}")
        values = {rule.value for rule in found}
        if len(values) > 1:
            raise KitError(
                f"{self.path}: rule {name!r} has values {sorted(values)}; name the kind or layer"
            )
        return values.pop()

    def cif(self, layer, operation):
        return self._step(layer, operation)[1]

    def _step(self, layer, operation):
        if layer not in self.cif_layers:
            raise KitError(f"{self.path}: no cifoutput layer {layer!r}")
        for step in self.cif_layers[layer].operations:
            if step[0] == operation:
                return step
        raise KitError(f"{self.path}: cifoutput layer {layer!r} has no {operation!r} step")

    def grow(self, layer):
        return self._units(self._step(layer, "grow"), 0)

    def squares(self, layer):
        step = self._step(layer, "squares-grid")
        return tuple(self._units(step, index) for index in range(3))

    def bridge(self, layer):
        return self._units(self._step(layer, "bridge"), 0)

    def bloat(self, layer, source):
        for step in self.cif_layers[layer].operations if layer in self.cif_layers else []:
            if step[0] == "bloat-or" and source in step[1][0].split(","):
                return self._units(step, 2)
        raise KitError(f"{self.path}: cifoutput layer {layer!r} bloats no {source!r}")

    def _units(self, step, index):
        op, arguments, number = step
        value = _number(self.path, number, arguments, index, f"{op} step")
        return round(value * self.cif_unit_um, 6)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def snap_down(self, value):
        return round(math.floor(value / self.grid + 1e-6) * self.grid, 6)


def technology_file(kit="sky130A", pdk_root=None):
    return kit_file(kit, "technology", pdk_root)


def _logical_lines(text):
    pending = ""
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        if not pending:
            start = number
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        pending += line
        if pending.strip():
            yield start, pending.strip()
        pending = ""
    if pending.strip():
        yield start, pending.strip()


def _sections(lines):
    section = None
    body = []
    for number, line in lines:
        word = line.split()[0]
        if section is None:
            section = (word, number)
            body = []
        elif word == "end" and len(line.split()) == 1:
            yield section[0], section[1], body
            section = None
        else:
            body.append((number, line))


def _number(path, number, tokens, index, what, positive=False):
    text = tokens[index] if index < len(tokens) else ""
    if not re.fullmatch(r"[0-9]*[1-9][0-9]*" if positive else r"[+-]?[0-9]+", text):
        found = f"{text!r} is not a {'positive ' * positive}number" if text else "no number"
        raise KitError(f"{path}:{number}: unparsed {what}: {found}")
    return int(text)


def _rule_names(message):
    match = re.search(r"\(([^()]*)\)\s*$", message)
    return [match.group(1).strip()] if match else []


def read_technology(path):
    """The text of a technology file, or a KitError naming it."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: technology file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read the technology file ({error})") from None
    return text


def parse(path):
    path = Path(path)
    text = read_technology(path)

    rules = {}
    cif_layers = {}
    drc_scale = None
    cif_scale = None
    grid = None
    seen_drc = False

    for section, start, body in _sections(_logical_lines(text)):
        if section == "drc":
            seen_drc = True
            for number, line in body:
                kind = line.split()[0]
                if kind == "scalefactor":
                    drc_scale = _number(path, number, line.split(), 1, "drc scalefactor", True)
                    continue
                if kind not in VALUE_FIELD and kind != "area":
                    continue
                try:
                    tokens = shlex.split(line)
                except ValueError:
                    raise KitError(f"{path}:{number}: unparsed {kind} rule: {line}") from None
                message = tokens[-1]
                index = VALUE_FIELD.get(kind, 2)
                raw = _number(path, number, tokens, index, f"{kind} rule")
                for name in _rule_names(message):
                    rules.setdefault(name, []).append(
                        Rule(name, kind, tuple(tokens[1:index]), raw, number, message)
                    )
        elif section == "cifoutput":
            style = None
            current = None
            for number, line in body:
                tokens = line.split()
                if tokens[0] in ("style", "layer", "templayer") and len(tokens) < 2:
                    raise KitError(f"{path}:{number}: unparsed {tokens[0]} line: no name")
                if tokens[0] == "style":
                    style = tokens[1]
                    current = None
                    continue
                if style != "gdsii":
                    continue
                if tokens[0] == "scalefactor":
                    cif_scale = _number(path, number, tokens, 1, "gdsii scalefactor", True)
                    unit = " ".join(tokens[2:])
                    if unit not in SCALE_UNITS_UM:
                        raise KitError(
                            f"{path}:{number}: unknown scalefactor unit {unit!r}; "
                            "known: nanometers, angstroms, or none for centimicrons"
                        )
                    cif_unit_um = SCALE_UNITS_UM[unit]
                elif tokens[0] == "gridlimit":
                    grid = _number(path, number, tokens, 1, "gridlimit", True)
                elif tokens[0] in ("layer", "templayer"):
                    name = tokens[1]
                    current = CifLayer(name, " ".join(tokens[2:]))
                    cif_layers.setdefault(name, current)
                    if cif_layers[name] is not current:
                        current = None
                elif current is not None and tokens[0] not in ("calma", "mask-hints", "labels"):
                    current.operations.append((tokens[0], tokens[1:], number))

    if not seen_drc:
        raise KitError(f"{path}: no drc section")
    if drc_scale is None:
        raise KitError(f"{path}: the drc section gives no scalefactor")
    if cif_scale is None or grid is None:
        raise KitError(f"{path}: the gdsii output style gives no scalefactor or gridlimit")

    unit_um = cif_scale * cif_unit_um / drc_scale
    for entries in rules.values():
        for rule in entries:
            scale = unit_um * unit_um if rule.kind == "area" else unit_um
            rule.value = round(rule.value * scale, 9)
    return RuleTable(path, rules, cif_layers, cif_unit_um, round(grid * cif_unit_um, 9))


load = cached_loader("technology", parse)
