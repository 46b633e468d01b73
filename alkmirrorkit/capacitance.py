import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError
from .kit import kit_file
from .rules import _logical_lines, _sections, read_technology

# magic's own type lists for each conductor of the kit's extract section
TYPES = {
    "allli": "li",
    "allm1": "m1",
    "allm2": "m2",
    "allm3": "m3",
    "allm4": "m4",
    "allm5": "m5",
}
METALS = ("li", "m1", "m2", "m3", "m4", "m5")

# magic scales the fringe that a neighbour shields by 0.02 of the edge's area capacitance (FRINGE_MULT in its
# ExtTech.c); the constant is magic's and not the kit's, so it is kept here
FRINGE_MULT = 0.02


@dataclass(frozen=True)
class Conductor:
    """One layer's capacitance to the substrate and to its own neighbours, aF/um^2 and aF/um."""

    name: str
    area: float
    perimeter: float
    sidewall: float
    offset: float

    def coupling(self, spacing, length):
        """Sidewall capacitance in aF between two parallel edges, as magic extracts it."""
        return self.sidewall * length / (spacing + self.offset)

    def shielded(self, spacing):
        """The share of an edge's fringe to the substrate that a neighbour at this spacing takes away."""
        return 1.0 - 2.0 / math.pi * math.atan(FRINGE_MULT * self.area * spacing)


class CapacitanceTable:
    def __init__(self, path, variant, conductors, overlaps, side_overlaps, halo):
        self.path = path
        self.variant = variant
        self.conductors = conductors
        self.overlaps = overlaps
        self.side_overlaps = side_overlaps
        self.halo = halo

    def __getitem__(self, name):
        if name not in self.conductors:
            raise KitError(f"{self.path}: no capacitance of {name} in extract variant ({self.variant})")
        return self.conductors[name]

    def overlap(self, upper, lower):
        """Area capacitance in aF/um^2 from a layer to one below it."""
        if (upper, lower) not in self.overlaps:
            raise KitError(f"{self.path}: no overlap capacitance of {upper} over {lower} in extract variant "
                           f"({self.variant})")
        return self.overlaps[(upper, lower)]

    def side_overlap(self, upper, lower):
        """Fringe capacitance in aF/um from an edge of a layer to one below it."""
        if (upper, lower) not in self.side_overlaps:
            raise KitError(f"{self.path}: no side overlap capacitance of {upper} over {lower} in extract variant "
                           f"({self.variant})")
        return self.side_overlaps[(upper, lower)]


def _value(path, number, text, what):
    if not re.fullmatch(r"[0-9]+(\.[0-9]*)?|\.[0-9]+", text or ""):
        found = f"{text!r} is not a number" if text else "no number"
        raise KitError(f"{path}:{number}: unparsed {what}: {found}")
    return float(text)


def _applies(variants, variant):
    return variants is None or "*" in variants or f"({variant})" in variants


def parse(path, variant=""):
    path = Path(path)
    text = read_technology(path)

    body = None
    for section, _, lines in _sections(_logical_lines(text)):
        if section == "extract":
            body = lines
            break
    if body is None:
        raise KitError(f"{path}: no extract section")

    found = {}
    overlaps = {}
    side_overlaps = {}
    units = None
    halo = None
    variants = None
    styles = 0
    for number, line in body:
        tokens = line.split()
        keyword = tokens[0]
        if keyword == "style":
            styles += 1
            if styles > 1:
                break
            declared = re.findall(r"\(([^()]*)\)", line)
            if variant not in declared:
                raise KitError(f"{path}:{number}: extract style has no variant ({variant}); it has "
                               f"{', '.join(f'({name})' for name in declared)}")
            continue
        if keyword == "variants":
            variants = {name.strip() for name in "".join(tokens[1:]).split(",")}
            continue
        if not _applies(variants, variant):
            continue
        if keyword == "units":
            units = tokens[1] if len(tokens) > 1 else ""
        elif keyword == "sidehalo":
            halo = _value(path, number, tokens[1] if len(tokens) > 1 else "", "sidehalo")
        elif keyword in ("defaultareacap", "defaultperimeter") and tokens[1:2] and tokens[1] in TYPES:
            if len(tokens) != 4:
                raise KitError(f"{path}:{number}: unparsed {keyword}: expected types, plane and one value")
            found.setdefault(TYPES[tokens[1]], {})[keyword] = _value(path, number, tokens[3], keyword)
        elif keyword == "defaultsidewall" and tokens[1:2] and tokens[1] in TYPES:
            if len(tokens) not in (4, 5):
                raise KitError(f"{path}:{number}: unparsed defaultsidewall: expected types, plane, value and offset")
            values = found.setdefault(TYPES[tokens[1]], {})
            values["sidewall"] = _value(path, number, tokens[3], "defaultsidewall")
            values["offset"] = _value(path, number, tokens[4], "sidewall offset") if len(tokens) == 5 else 0.0
        elif keyword in ("defaultoverlap", "defaultsideoverlap") and tokens[1:2] and tokens[1] in TYPES:
            if len(tokens) != 6:
                raise KitError(f"{path}:{number}: unparsed {keyword}: expected two types, two planes and a value")
            if tokens[3] not in TYPES:
                continue
            table = overlaps if keyword == "defaultoverlap" else side_overlaps
            table[(TYPES[tokens[1]], TYPES[tokens[3]])] = _value(path, number, tokens[5], keyword)

    if styles == 0:
        raise KitError(f"{path}: the extract section names no style")
    if units != "microns":
        raise KitError(f"{path}: the extract style is not in microns (units {units!r}), so its capacitances are "
                       "not aF/um^2 and aF/um")
    if halo is None:
        raise KitError(f"{path}: the extract style gives no sidehalo")

    conductors = {}
    needed = ("defaultareacap", "defaultperimeter", "sidewall")
    for name in METALS:
        values = found.get(name, {})
        missing = [key for key in needed if key not in values]
        if missing:
            raise KitError(f"{path}: no {missing[0]} for {name} in extract variant ({variant})")
        conductors[name] = Conductor(name, values["defaultareacap"], values["defaultperimeter"], values["sidewall"],
                                     values["offset"])
    return CapacitanceTable(path, variant, conductors, overlaps, side_overlaps, halo)


_cache = {}


def load(kit="sky130A", pdk_root=None, variant=""):
    path = kit_file(kit, "technology", pdk_root)
    if (path, variant) not in _cache:
        _cache[(path, variant)] = parse(path, variant)
    return _cache[(path, variant)]
