from dataclasses import dataclass

import klayout.db as db

from ..errors import LayoutError
from ..geometry import Canvas
from .ring import Ring
from .row import RowDrawer, plan

SUPPLY = {"n": "vss", "p": "vdd"}
DEVICE_IMPLANT = {"n": ("baseNSDM", "allnactivenontap", "nsdm.drawing")}
RING_OF = {"n": "ptap"}


def port_names(description):
    if description.kind == "device":
        return ["d", "g", SUPPLY[description.polarity]]
    outputs = len(description.ratio) - 1
    names = ["iin"] + (["iout"] if outputs == 1 else [f"iout{index}" for index in range(1, outputs + 1)])
    return names + [SUPPLY[description.polarity]]


def nets_of(description):
    supply = SUPPLY[description.polarity]
    ports = port_names(description)
    if description.kind == "device":
        return {"A": ("d", "g", supply)}
    nets = {}
    for index, letter in enumerate(description.letters):
        nets[letter] = (ports[index], "iin", supply)
    return nets


@dataclass
class Core:
    canvas: Canvas
    drawer: RowDrawer
    rails: dict
    supply: str
    ports: list


def core(description):
    polarity = description.polarity
    if polarity not in DEVICE_IMPLANT:
        raise LayoutError(f"{description.cell}: device: {description.device} rows are not drawn yet")
    if len(description.pattern) != 1:
        raise LayoutError(f"{description.cell}: pattern: rows of more than one line are not drawn yet")

    canvas = Canvas(description.cell, description.kit)
    supply = SUPPLY[polarity]
    nets = nets_of(description)
    gate_nets = {letter: gate for letter, (_, gate, _) in nets.items()}
    row_plan = plan(description.pattern[0], description.fingers, description.dummies, nets, supply)
    drawer = RowDrawer(canvas, description.w, description.l, polarity, nets, supply, DEVICE_IMPLANT[polarity])
    drawer.draw(row_plan, gate_nets)

    ports = port_names(description)
    order = [net for net in ports if net in set(row_plan.regions)]
    gate_first = sorted(order, key=lambda net: (net not in gate_nets.values(), net == supply))
    rails = drawer.rails(gate_first)

    label_width = drawer.rail
    for net in ports:
        if net == supply:
            continue
        if net in rails:
            left, bottom, right, top = rails[net]
            middle = canvas.snap((left + right) / 2)
            canvas.label("met1", net, middle - label_width, bottom, middle + label_width, top)
        elif net == getattr(drawer, "gate_net", None):
            canvas.label("met1", net, *drawer.gate_strip)
        else:
            raise LayoutError(f"{description.cell}: port {net} has no metal")
    return Core(canvas, drawer, rails, supply, ports)


def draw(description):
    polarity = description.polarity
    if description.ring != RING_OF.get(polarity):
        raise LayoutError(f"{description.cell}: ring: a {description.ring} ring is not drawn yet for {description.device}")
    drawn = core(description)
    wrap(drawn, RING_OF[polarity])
    canvas = drawn.canvas
    for name in ("met1.drawing", "li1.drawing"):
        canvas.merge(name)
    bounds = canvas.top.bbox()
    canvas.top.transform(db.Trans(-bounds.left, -bounds.bottom))
    return canvas


def wrap(drawn, tap):
    canvas = drawn.canvas
    drawer = drawn.drawer
    supply = drawn.supply
    ring = Ring(canvas, tap, supply)
    inner = ring_inner(canvas, drawer, ring, supply)
    ring.draw(inner)

    if supply in drawn.rails:
        left, bottom, right, top = drawn.rails[supply]
        canvas.box("met1.drawing", inner[0], bottom, left, top)
        canvas.box("met1.drawing", right, bottom, inner[2], top)
    for layer, x0, x1, y_top, net in drawer.ring_links:
        canvas.box(layer, x0, inner[1], x1, y_top)
    side = ring.sides(inner)[0]
    canvas.label("met1", supply, side[0] + ring.width, side[1], side[0] + 2 * ring.width, side[3])
    return ring


def ring_inner(canvas, drawer, ring, supply):
    rules = canvas.rules
    tap_bloat = ring.implant_bloat
    device_bloat = rules.bloat(*drawer.implant[:2])
    spacing = {
        "diff.drawing": max(rules["diff/tap.3"], device_bloat + tap_bloat),
        drawer.implant[2]: tap_bloat,
        "lvtn.drawing": 0.0,
        "poly.drawing": rules["poly.5"],
        "npc.drawing": 0.0,
        "pcut": max(rules["licon.14"], rules["licon.9 + psdm.5a"]),
        "li1.drawing": rules["li.3"],
        "met1.drawing": rules["met1.2"],
    }
    left = bottom = float("inf")
    right = top = float("-inf")
    for layer, box, net in drawer.owned:
        if net == supply:
            continue
        space = spacing[layer]
        left = min(left, box[0] - space)
        bottom = min(bottom, box[1] - space)
        right = max(right, box[2] + space)
        top = max(top, box[3] + space)
    return (canvas.snap_down(left), canvas.snap_down(bottom), canvas.snap_up(right), canvas.snap_up(top))
