from dataclasses import dataclass

import klayout.db as db

from ..errors import LayoutError
from ..geometry import Canvas
from .ring import wrap
from .row import Dimensions, RowDrawer, plan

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


def planned(description, rules):
    supply = SUPPLY[description.polarity]
    nets = nets_of(description)
    row = plan(description.pattern[0], description.fingers, description.dummies, nets, supply)
    dimensions = Dimensions(rules, description.w, description.l, description.polarity)
    dimensions.place(row, description.fingers)
    return row, dimensions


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
    row, dimensions = planned(description, canvas.rules)
    drawer = RowDrawer(canvas, dimensions, polarity, supply, DEVICE_IMPLANT[polarity])

    ports = port_names(description)
    order = [net for net in ports if net in set(row.regions)]
    gate_first = sorted(order, key=lambda net: (net not in gate_nets.values(), net == supply))
    if not drawer.fits(len(gate_first)):
        gate_first = sorted(order, key=lambda net: (net not in gate_nets.values(), net != supply))
    rails = drawer.draw(row, gate_nets, gate_first)

    for net in ports:
        if net == supply:
            continue
        if net in rails:
            left, bottom, right, top = rails[net]
            middle = canvas.snap((left + right) / 2)
            reach = min(drawer.dims.rail, middle - left, right - middle)
            canvas.label("met1", net, middle - reach, bottom, middle + reach, top)
        elif net == drawer.gate_net:
            canvas.label("met1", net, *drawer.gate_strip)
        else:
            raise LayoutError(f"{description.cell}: port {net} has no metal")
    return Core(canvas, drawer, rails, supply, ports)


def draw(description):
    polarity = description.polarity
    if description.ring != RING_OF.get(polarity):
        raise LayoutError(f"{description.cell}: ring: a {description.ring} ring is not drawn yet for {description.device}")
    drawn = core(description)
    wrap(drawn.canvas, drawn.drawer, drawn.rails, drawn.supply, RING_OF[polarity])
    canvas = drawn.canvas
    for name in ("met1.drawing", "li1.drawing"):
        canvas.merge(name)
    bounds = canvas.top.bbox()
    canvas.top.transform(db.Trans(-bounds.left, -bounds.bottom))
    return canvas
