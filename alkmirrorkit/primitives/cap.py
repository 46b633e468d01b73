from dataclasses import dataclass, field

from ..errors import LayoutError
from ..geometry import Canvas, cuts_along
from .core import Core

# top plates of neighbouring units are joined by met4 straps this wide, narrow to keep met4 off the bottom sheet
STRAP_WIDTH = 1.0


@dataclass
class Unit:
    row: int
    column: int
    plate: tuple
    cuts: list
    metal: tuple


@dataclass
class CapPlan:
    unit: float
    pitch: float
    sheet: tuple
    landing: tuple
    units: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)

    def unit_at(self, row, column):
        for unit in self.units:
            if (unit.row, unit.column) == (row, column):
                return unit
        raise LayoutError(f"no unit at row {row}, column {column}")


class Spacing:
    def __init__(self, rules):
        snap_up = rules.snap_up
        border, self.cut, self.cut_space = rules.squares("VIA3")
        self.cut_in_plate = snap_up(rules["capm.4 - via3.4"] + border)
        self.m4_over_cut = snap_up(rules["met4.3 - via3.4"] + border)
        self.m3_over_cut = snap_up(rules["via3.5 - via3.4"] + border)
        self.cut_to_plate = snap_up(rules["capm.5 - via3.4"] + border)
        self.m3_over_plate = snap_up(rules["capm.3"])
        self.m4_space = rules["met4.2"]
        self.strap = snap_up(max(STRAP_WIDTH, rules["met4.1"]))
        m4_inset = self.cut_in_plate - self.m4_over_cut

        # a strap between two wide plates counts as met4 attached to large met4 at both ends (met4.5a), so the
        # plates are kept far enough apart that the two attached stretches of the strap obey the rule too
        halo = rules["met4.5a"]
        self.plate_space = snap_up(max(rules["capm.2a"], 3 * halo - 2 * m4_inset))

        # the top plate's met4 sits inside the capm, so a block's via3 on the landing must clear that metal too
        clearance = max(self.cut_to_plate, self.m4_space + self.m4_over_cut - m4_inset)
        self.landing = snap_up(clearance + self.cut + self.m3_over_cut)


def plan(description, rules):
    spacing = Spacing(rules)
    unit = description.unit
    pitch = rules.snap_up(unit + spacing.plate_space)
    left = spacing.landing
    bottom = spacing.m3_over_plate
    width = left + (description.columns - 1) * pitch + unit + spacing.m3_over_plate
    height = bottom + (description.rows - 1) * pitch + unit + spacing.m3_over_plate
    layout = CapPlan(
        unit=unit,
        pitch=pitch,
        sheet=(0.0, 0.0, round(width, 6), round(height, 6)),
        landing=(0.0, 0.0, left, round(height, 6)),
    )

    # units from the bottom left, a row at a time
    for row in range(description.rows):
        for column in range(description.columns):
            x0 = round(left + column * pitch, 6)
            y0 = round(bottom + row * pitch, 6)
            plate = (x0, y0, round(x0 + unit, 6), round(y0 + unit, 6))
            xs = cuts_along(plate[0], plate[2], spacing.cut, spacing.cut_space, spacing.cut_in_plate, rules.grid)
            ys = cuts_along(plate[1], plate[3], spacing.cut, spacing.cut_space, spacing.cut_in_plate, rules.grid)
            if not xs or not ys:
                raise LayoutError(f"{description.cell}: unit: {unit} um holds no via3")
            cuts = [(x, y, round(x + spacing.cut, 6), round(y + spacing.cut, 6)) for y in ys for x in xs]
            grow = spacing.m4_over_cut
            metal = (
                round(xs[0] - grow, 6),
                round(ys[0] - grow, 6),
                round(xs[-1] + spacing.cut + grow, 6),
                round(ys[-1] + spacing.cut + grow, 6),
            )
            layout.units.append(Unit(row, column, plate, cuts, metal))

    # met4 straps between neighbours along rows and columns
    half = spacing.strap / 2
    for unit_here in layout.units:
        for row, column in ((unit_here.row, unit_here.column + 1), (unit_here.row + 1, unit_here.column)):
            if row >= description.rows or column >= description.columns:
                continue
            there = layout.unit_at(row, column).metal
            here = unit_here.metal
            if row == unit_here.row:
                middle = rules.snap((here[1] + here[3]) / 2)
                strap = (here[2], round(middle - half, 6), there[0], round(middle + half, 6))
            else:
                middle = rules.snap((here[0] + here[2]) / 2)
                strap = (round(middle - half, 6), here[3], round(middle + half, 6), there[1])
            layout.straps.append(strap)

    # bottom on the landing beside the first column, top on the first unit's met4
    landing = layout.landing
    side = min(landing[2], landing[3])
    layout.labels["bottom"] = ("met3", (0.0, 0.0, side, side))
    layout.labels["top"] = ("met4", layout.unit_at(0, 0).metal)
    return layout


def core(description, parent=None):
    name = f"{description.cell}_core"
    canvas = parent.child(name) if parent else Canvas(name, description.kit)
    layout = plan(description, canvas.rules)
    view = Core(canvas, None, list(description.ports), None, plan=layout)

    def record(layer, box, net):
        canvas.box(layer, *box)
        view.shapes.append((layer, box, net))

    record("met3.drawing", layout.sheet, "bottom")
    for unit in layout.units:
        record("capm.drawing", unit.plate, "top")
        record("met4.drawing", unit.metal, "top")
        for cut in unit.cuts:
            canvas.box("via3.drawing", *cut)
    for strap in layout.straps:
        record("met4.drawing", strap, "top")
    canvas.merge("met4.drawing")

    for net in description.ports:
        metal, box = layout.labels[net]
        canvas.label(metal, net, *box)
        view.labels[net] = box
    return view


def draw(description):
    canvas = Canvas(description.cell, description.kit)
    drawn = core(description, canvas)
    canvas.place(drawn.canvas)

    # port labels must sit on shapes of the top cell for extraction
    canvas.flatten()
    return canvas
