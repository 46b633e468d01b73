from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import layers as layer_map
from . import rules as rule_table
from .errors import AlkError

IMPLANT = {"ptap": "psdm.drawing", "ntap": "nsdm.drawing"}
DECLARED = {"ptap": ("ptap",), "ntap": ("ntap",), "double": ("ptap", "ntap")}
INSIDE = ("diff.drawing", "poly.drawing")


class RingCheckError(AlkError):
    pass


@dataclass
class Verdict:
    cell: str
    faults: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def line(self):
        if self.passed:
            return f"ring   {self.cell}  ok: {'; '.join(self.notes)}"
        return f"ring   {self.cell}  FAIL: {'; '.join(self.faults)}"


def max_pitches(table):
    # one missing contact in a side is tolerated, two are not
    return {
        "licon1.drawing": round(2 * (table["licon.1"] + table["licon.2"]), 6),
        "mcon.drawing": round(2 * (table["mcon.1"] + table["mcon.2"]), 6),
    }


class Reader:
    def __init__(self, path, kit="sky130A"):
        self.path = Path(path)
        if not self.path.is_file():
            raise RingCheckError(f"{self.path}: layout not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise RingCheckError(f"{self.path}: cannot read the layout ({str(error).splitlines()[0]})") from None
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            raise RingCheckError(f"{self.path}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        self.layers = layer_map.load(kit)
        self.dbu = self.layout.dbu

    def region(self, name):
        number, datatype = self.layers[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, value):
        return round(value * self.dbu, 6)


def _hole(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def _rectangular(polygon):
    hull = db.Polygon(list(polygon.each_point_hull()))
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    return hull.is_box() and hole.is_box(), hull.bbox(), hole.bbox()


def _closed_on(region, band):
    return any(polygon.holes() > 0 for polygon in (region & band).merged().each())


def _largest_gap(positions, start, stop):
    if not positions:
        return stop - start
    positions = sorted(positions)
    gaps = [positions[0] - start, stop - positions[-1]]
    gaps += [after - before for before, after in zip(positions, positions[1:])]
    return max(gaps)


def _side_gaps(cuts, outer, hole):
    sides = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x", outer.left, outer.right),
        "top": (db.Box(outer.left, hole.top, outer.right, outer.top), "x", outer.left, outer.right),
        "left": (db.Box(outer.left, hole.bottom, hole.left, hole.top), "y", hole.bottom, hole.top),
        "right": (db.Box(hole.right, hole.bottom, outer.right, hole.top), "y", hole.bottom, hole.top),
    }
    gaps = {}
    for side, (box, axis, start, stop) in sides.items():
        centres = [
            (cut.bbox().center().x if axis == "x" else cut.bbox().center().y)
            for cut in cuts.each()
            if box.contains(cut.bbox().center())
        ]
        gaps[side] = _largest_gap(centres, start, stop)
    return gaps


def check(path, ring, kit="sky130A"):
    if ring not in DECLARED:
        raise RingCheckError(f"{path}: unknown ring {ring!r}; allowed: {', '.join(DECLARED)}")
    reader = Reader(path, kit)
    verdict = Verdict(reader.top.name)
    table = rule_table.load(kit)
    tap = reader.region("tap.drawing")

    rings = {}
    islands = db.Region()
    for kind, implant in IMPLANT.items():
        found = []
        for polygon in (tap & reader.region(implant)).merged().each():
            if polygon.holes() == 1:
                found.append(polygon)
            elif polygon.holes() == 0:
                islands.insert(polygon)
            else:
                verdict.faults.append(f"{kind} tap polygon with {polygon.holes()} holes")
        expected = DECLARED[ring].count(kind)
        if len(found) != expected:
            state = "open" if len(found) < expected else "not declared"
            verdict.faults.append(f"{kind} tap ring {state} ({len(found)} closed, {expected} declared)")
        rings[kind] = found
    if verdict.faults:
        return verdict

    outer_kind = DECLARED[ring][0]
    outer = rings[outer_kind][0]
    inside = _hole(outer)

    # devices, well taps and inner rings inside the outer hole
    for name in INSIDE:
        stray = reader.region(name) - inside
        if not stray.is_empty():
            box = stray.bbox()
            verdict.faults.append(
                f"{name.split('.')[0]} outside the {outer_kind} ring at ({reader.um(box.left)}, {reader.um(box.bottom)})"
            )
    if not (islands - inside).is_empty():
        verdict.faults.append(f"tap island outside the {outer_kind} ring")
    for kind in DECLARED[ring][1:]:
        if not (db.Region(rings[kind][0]) - inside).is_empty():
            verdict.faults.append(f"{kind} ring not inside the {outer_kind} ring")

    pitches = max_pitches(table)
    for kind in DECLARED[ring]:
        polygon = rings[kind][0]
        band = db.Region(polygon)
        for name in ("li1.drawing", "met1.drawing"):
            if not _closed_on(reader.region(name), band):
                verdict.faults.append(f"{name.split('.')[0]} over the {kind} ring open")
        rectangular, hull, hole = _rectangular(polygon)
        if not rectangular:
            verdict.faults.append(f"{kind} ring is not rectangular, so its contact pitch is not checked")
            continue
        for name, limit in pitches.items():
            gaps = _side_gaps(reader.region(name) & band, hull, hole)
            side = max(gaps, key=lambda key: gaps[key])
            worst = reader.um(gaps[side])
            label = name.split(".")[0].rstrip("1")
            if worst > limit + 1e-9:
                verdict.faults.append(f"{label} on the {kind} ring {worst} um apart on the {side} side (at most {limit} um)")
            else:
                verdict.notes.append(f"{kind} {label} at most {worst} um apart")
    if verdict.passed:
        verdict.notes.insert(0, f"{ring} ring closed in tap, li1 and met1")
    return verdict
