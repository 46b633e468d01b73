from dataclasses import dataclass

from ..errors import LayoutError
from ..geometry import Canvas
from .core import Core
from .ring import wrap
from .row import Dimensions, RowDrawer, plan

DEVICE_IMPLANT = {
    "n": ("baseNSDM", "allnactivenontap", "nsdm.drawing"),
    "p": ("basePSDM", "allpactivenontap", "psdm.drawing"),
}
CONDUCTORS = ("diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing", "npc.drawing", "pcut")


@dataclass
class RowSpec:
    name: str
    nets: dict
    w: float
    l: float


def row_specs(description):
    supply = description.supply
    kind = description.kind
    if kind == "device":
        cascode = description.cascode
        if cascode is None:
            source = "s" if description.source_port else supply
            return [RowSpec("main", {"A": ("d", "g", source)}, description.w, description.l)]
        return [
            RowSpec("main", {"A": ("mid_a", "g", supply)}, description.w, description.l),
            RowSpec("cascode", {"A": ("d", cascode.gate, "mid_a")}, cascode.w, cascode.l),
        ]
    if kind in ("pair", "array"):
        nets = {"A": ("d1", "g1", "s"), "B": ("d2", "g2", "s")}
        names = ["main"] if kind == "pair" else [f"row{index + 1}" for index in range(description.rows)]
        return [RowSpec(name, nets, description.w, description.l) for name in names]
    if kind == "switch":
        return [RowSpec("main", {"A": ("d", "g", "s"), "B": ("s", "gd", "s")}, description.w, description.l)]
    drains = dict(zip(description.letters, ["iin"] + description.outputs))
    cascode = description.cascode
    if cascode is None:
        nets = {letter: (drain, "iin", supply) for letter, drain in drains.items()}
        return [RowSpec("main", nets, description.w, description.l)]
    middle = {letter: f"mid_{letter.lower()}" for letter in drains}
    main = {letter: (middle[letter], "iin", supply) for letter in drains}
    upper = {letter: (drain, cascode.gate, middle[letter]) for letter, drain in drains.items()}
    return [
        RowSpec("main", main, description.w, description.l),
        RowSpec("cascode", upper, cascode.w, cascode.l),
    ]


def planned(description, rules, pattern=None):
    rows = []
    specs = row_specs(description)
    texts = pattern or description.pattern
    for index, spec in enumerate(specs):
        text = texts[index] if description.kind == "array" else texts[0]
        widths = description.widths if spec.name == "main" else {}
        if spec.name == "cascode":
            widths = {letter: spec.w for letter in description.letters}
        row = plan(text, description.fingers, description.dummies, spec.nets, description.supply, widths)
        dimensions = Dimensions(rules, spec.w, spec.l, description.polarity)
        dimensions.place(row, description.fingers)
        rows.append((spec, row, dimensions))
    return rows


class Vias:
    def __init__(self, rules, grid_snap):
        border, self.via, _ = rules.squares("VIA1")
        self.pad_height = grid_snap(self.via + 2 * border)
        self.pad_width = grid_snap(self.via + 2 * (border + rules["via.5a - via.4a"]))
        self.column = grid_snap(self.via + 2 * border)
        self.column_end = border + rules["met2.5 - met2.4"]
        self.m1_space = rules["met1.2"]
        self.m2_space = rules["met2.2"]
        self.pitch = grid_snap(max(self.pad_width + self.m1_space, self.column + self.m2_space))
        self.overhang = max(0.0, (self.pad_height - (rules["mcon.1"] + 2 * rules["met1.4"])) / 2)


def rail_order(nets, gate_nets, supply, outside):
    gates = set(gate_nets.values())
    if outside:
        return sorted(nets, key=lambda net: (net not in gates, net != supply))
    return sorted(nets, key=lambda net: (net not in gates, net == supply))


def _draw_row(canvas, description, spec, row, dimensions, index, rail_gap):
    polarity = description.polarity
    supply = description.supply
    drawer = RowDrawer(
        canvas,
        dimensions,
        polarity,
        supply,
        DEVICE_IMPLANT[polarity],
        tie="ring" if index == 0 else "local",
        rail_gap=rail_gap,
    )
    gate_nets = {letter: gate for letter, (_, gate, _) in spec.nets.items()}
    present = []
    for net in row.regions:
        if net not in present:
            present.append(net)
    order = rail_order(present, gate_nets, supply, outside=False)
    if not drawer.fits(len(order), min(row.strip_widths)):
        order = rail_order(present, gate_nets, supply, outside=True)
    rails = drawer.draw(row, gate_nets, order)
    return drawer, rails


def _shift(box, dy):
    return (box[0], round(box[1] + dy, 6), box[2], round(box[3] + dy, 6))


def core(description, parent=None):
    polarity = description.polarity
    if polarity not in DEVICE_IMPLANT:
        raise LayoutError(f"{description.cell}: device: {description.device} rows are not drawn yet")
    if len(description.pattern) != 1 and description.kind != "array":
        raise LayoutError(f"{description.cell}: pattern: only an array is drawn in more than one row")

    name = f"{description.cell}_core"
    canvas = parent.child(name) if parent else Canvas(name, description.kit)
    rules = canvas.rules
    vias = Vias(rules, canvas.snap_up)
    rows = planned(description, rules)
    rail_gap = canvas.snap_up(rules["met1.2"] + 2 * vias.overhang) if len(rows) > 1 else None
    clearance = max(rules["diff/tap.3"], rules.bridge("NPC"), rules["poly.2"], rules["li.3"], rules["met1.2"])

    # rows stacked upwards, each drawn in its own cell and flattened into the core
    core_view = Core(canvas, description.supply, description.ports, DEVICE_IMPLANT[polarity])
    drawn = []
    top = None
    for index, (spec, row, dimensions) in enumerate(rows):
        child = canvas.child(f"{description.cell}_{spec.name}")
        drawer, rails = _draw_row(child, description, spec, row, dimensions, index, rail_gap)
        low = drawer.extent(CONDUCTORS)[1]
        dy = 0.0 if top is None else canvas.snap_up(top + clearance - low)
        canvas.place(child, 0.0, dy)
        top = dy + drawer.extent(CONDUCTORS)[3]
        drawn.append((spec, drawer, rails, dy))
    canvas.flatten()
    core_view.rows = drawn

    metal = {}
    for spec, drawer, rails, dy in drawn:
        core_view.shapes.extend((layer, _shift(box, dy), net) for layer, box, net in drawer.owned)
        core_view.ring_links.extend(
            (layer, x0, x1, round(y_top + dy, 6), net) for layer, x0, x1, y_top, net in drawer.ring_links
        )
        for net, box in rails.items():
            metal.setdefault(net, []).append(("rail", _shift(box, dy)))
        for net, strip in drawer.gate_strips.items():
            metal.setdefault(net, []).append(("gate", _shift(strip, dy)))
        if description.supply in rails:
            core_view.supply_rails.append(_shift(rails[description.supply], dy))

    _join_rows(canvas, core_view, metal, vias, clearance, len(drawn))
    _labels(description, core_view, metal)
    _wells(description, core_view, drawn)
    for layer in ("met1.drawing", "li1.drawing"):
        canvas.merge(layer)
    return core_view


def _join_rows(canvas, core_view, metal, vias, clearance, count):
    if count < 2:
        return
    joined = {net: shapes for net, shapes in metal.items() if len(shapes) > 1}
    extent = core_view.extent(CONDUCTORS)
    sides = {"left": [], "right": []}
    for net in sorted(joined):
        side = "left" if any(kind == "gate" for kind, _ in joined[net]) else "right"
        sides[side].append(net)

    for side, nets in sides.items():
        for order, net in enumerate(nets):
            offset = clearance + vias.pad_width / 2 + order * vias.pitch
            centre = canvas.snap(extent[0] - offset if side == "left" else extent[2] + offset)
            half_pad = vias.pad_width / 2
            centres = []
            for _, box in joined[net]:
                if side == "left":
                    reach = (round(centre - half_pad, 6), box[1], box[0], box[3])
                else:
                    reach = (box[2], box[1], round(centre + half_pad, 6), box[3])
                _record(canvas, core_view, "met1.drawing", reach, net)
                middle = canvas.snap((box[1] + box[3]) / 2)
                pad = (
                    round(centre - half_pad, 6),
                    round(middle - vias.pad_height / 2, 6),
                    round(centre + half_pad, 6),
                    round(middle + vias.pad_height / 2, 6),
                )
                _record(canvas, core_view, "met1.drawing", pad, net)
                half_via = vias.via / 2
                canvas.box("via.drawing", centre - half_via, middle - half_via, centre + half_via, middle + half_via)
                centres.append(middle)
            half = vias.column / 2
            reach = vias.via / 2 + vias.column_end
            column = (round(centre - half, 6), round(min(centres) - reach, 6), round(centre + half, 6), round(max(centres) + reach, 6))
            canvas.box("met2.drawing", *column)
            core_view.columns[net] = (side, column, centres)


def _record(canvas, core_view, layer, box, net):
    canvas.box(layer, *box)
    core_view.shapes.append((layer, box, net))


def _labels(description, core_view, metal):
    for net in description.ports:
        if net in (description.supply, "vss") and net not in metal:
            continue
        if net == description.supply:
            continue
        if net not in metal:
            raise LayoutError(f"{description.cell}: port {net} has no metal")
        kind, box = metal[net][0]
        left, bottom, right, top = box
        if kind == "rail":
            middle = core_view.canvas.snap((left + right) / 2)
            reach = min(top - bottom, middle - left, right - middle)
            box = (round(middle - reach, 6), bottom, round(middle + reach, 6), top)
        core_view.canvas.label("met1", net, *box)
        core_view.labels[net] = box


def _wells(description, core_view, drawn):
    if description.polarity != "p":
        return
    rules = core_view.canvas.rules
    enclosure = rules["diff/tap.8"]
    diff = core_view.extent(["diff.drawing"])
    well = (diff[0] - enclosure, diff[1] - enclosure, diff[2] + enclosure, diff[3] + enclosure)
    core_view.wells.append(("nwell.drawing", well, description.supply))

    # where a block that shares the well must put its n-taps: beside each row's diffusion
    for _, drawer, _, dy in drawn:
        low, high = 0.0, drawer.w
        for strip in (drawer.extent(["diff.drawing"]),):
            core_view.well_taps.append((well[0], round(low + dy, 6), well[0] + enclosure, round(high + dy, 6)))
            core_view.well_taps.append((well[2] - enclosure, round(low + dy, 6), well[2], round(high + dy, 6)))


def draw(description):
    canvas = Canvas(description.cell, description.kit)
    drawn = core(description, canvas)
    wrap(canvas, drawn, description.ring)

    # port labels must sit on shapes of the top cell for extraction
    canvas.flatten()
    return canvas
