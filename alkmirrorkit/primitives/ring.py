import klayout.db as db

from ..geometry import cuts_along

TAPS = {
    "ptap": {"implant": "psdm.drawing", "cif": ("basePSDM", "allpactivetap"), "well": None},
    "ntap": {"implant": "nsdm.drawing", "cif": ("baseNSDM", "allnactivetap"), "well": "nwell.drawing"},
}


class Ring:
    def __init__(self, canvas, tap, net):
        self.canvas = canvas
        self.tap = tap
        self.net = net
        rules = canvas.rules
        self.cut = rules["licon.1"]
        self.cut_space = rules["licon.2"]
        self.tap_over_cut = rules["licon.7"]
        self.mcon = rules["mcon.1"]
        self.mcon_space = rules["mcon.2"]
        self.m1_over_mcon_end = rules["met1.5"]
        self.width = canvas.snap_up(self.cut + 2 * self.tap_over_cut)
        self.implant_bloat = rules.bloat(*TAPS[tap]["cif"])

    def inner_around(self, core):
        canvas = self.canvas
        rules = canvas.rules
        device_bloat = rules.bloat(*core.implant[:2])
        spacing = {
            "diff.drawing": max(rules["diff/tap.3"], device_bloat + self.implant_bloat),
            core.implant[2]: self.implant_bloat,
            "lvtn.drawing": 0.0,
            "poly.drawing": rules["poly.5"],
            "npc.drawing": 0.0,
            "pcut": max(rules["licon.14"], rules["licon.9 + psdm.5a"]),
            "li1.drawing": rules["li.3"],
            "met1.drawing": rules["met1.2"],
        }
        left = bottom = float("inf")
        right = top = float("-inf")
        for layer, box, net in core.shapes:
            if net == self.net:
                continue
            space = spacing[layer]
            left = min(left, box[0] - space)
            bottom = min(bottom, box[1] - space)
            right = max(right, box[2] + space)
            top = max(top, box[3] + space)
        return (canvas.snap_down(left), canvas.snap_down(bottom), canvas.snap_up(right), canvas.snap_up(top))

    def sides(self, inner):
        left, bottom, right, top = inner
        width = self.width
        return [
            (left - width, bottom - width, right + width, bottom),
            (left - width, top, right + width, top + width),
            (left - width, bottom, left, top),
            (right, bottom, right + width, top),
        ]

    def draw(self, inner):
        canvas = self.canvas
        sides = self.sides(inner)
        for side in sides:
            canvas.box("tap.drawing", *side)
            canvas.box("li1.drawing", *side)
            canvas.box("met1.drawing", *side)
            bloat = self.implant_bloat
            canvas.box(TAPS[self.tap]["implant"], side[0] - bloat, side[1] - bloat, side[2] + bloat, side[3] + bloat)
        for index, side in enumerate(sides):
            self._cuts(side, horizontal=index < 2)
        self.outer = (inner[0] - self.width, inner[1] - self.width, inner[2] + self.width, inner[3] + self.width)
        self.inner = inner
        return self.outer

    def label(self):
        side = self.sides(self.inner)[0]
        self.canvas.label("met1", self.net, side[0] + self.width, side[1], side[0] + 2 * self.width, side[3])

    def _cuts(self, side, horizontal):
        canvas = self.canvas
        x0, y0, x1, y1 = side
        if horizontal:
            along = (x0, x1)
            across = canvas.snap((y0 + y1 - self.cut) / 2)
        else:
            along = (y0, y1)
            across = canvas.snap((x0 + x1 - self.cut) / 2)
        for layer, size, space, margin in (
            ("licon1.drawing", self.cut, self.cut_space, self.tap_over_cut),
            ("mcon.drawing", self.mcon, self.mcon_space, self.m1_over_mcon_end),
        ):
            start, stop = along
            if not horizontal:
                start -= self.width
                stop += self.width
                margin = self.width + space
            for position in cuts_along(start, stop, size, space, margin, canvas.grid):
                if horizontal:
                    canvas.box(layer, position, across, position + size, across + size)
                else:
                    canvas.box(layer, across, position, across + size, position + size)


RINGS = {"ptap": ("ptap",), "ntap": ("ntap",), "double": ("ntap", "ptap")}


def wrap(canvas, core, ring):
    canvas.place(core.canvas)
    rules = canvas.rules
    kinds = RINGS[ring]

    # the ring nearest the core carries the core's supply, rails and dummy ties
    first = Ring(canvas, kinds[0], core.supply)
    inner = first.inner_around(core)
    first.draw(inner)
    for left, bottom, right, top in core.supply_rails:
        canvas.box("met1.drawing", inner[0], bottom, left, top)
        canvas.box("met1.drawing", right, bottom, inner[2], top)
    for layer, x0, x1, y_top, _ in core.ring_links:
        canvas.box(layer, x0, inner[1], x1, y_top)
    first.label()

    outer = first.outer
    if kinds[0] == "ntap":
        grow = rules["diff/tap.10"]
        well = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        for _, box, _ in core.wells:
            well = (min(well[0], box[0]), min(well[1], box[1]), max(well[2], box[2]), max(well[3], box[3]))
        canvas.box("nwell.drawing", *well)
        outer = well

    if len(kinds) > 1:
        second = Ring(canvas, kinds[1], "vss")
        space = canvas.snap_up(rules["diff/tap.11"])
        second.draw((outer[0] - space, outer[1] - space, outer[2] + space, outer[3] + space))
        second.label()

    for name in ("tap.drawing", "li1.drawing", "met1.drawing", "psdm.drawing", "nsdm.drawing"):
        if name in canvas.layers:
            canvas.merge(name)
    bounds = canvas.top.bbox()
    canvas.top.transform(db.Trans(-bounds.left, -bounds.bottom))
    return canvas
