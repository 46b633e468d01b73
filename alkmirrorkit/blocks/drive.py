import math
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import LayoutError
from ..primitives import channel
from ..primitives.row import Dimensions

# diffusion height of a logic row; a wider device is folded into fingers no taller than this
FINGER_HEIGHT = {"n": 1.0, "p": 2.0}
SUPPLIES = {"n": "vss", "p": "vdd"}


@dataclass
class Finger:
    device: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    x: float = 0.0


@dataclass
class Stack:
    """Fingers of one instance on one piece of shared diffusion."""

    instance: str
    polarity: str
    bulk: str
    fingers: list
    length: float
    height: float

    @property
    def nets(self):
        return {net for finger in self.fingers for net in (finger.drain, finger.gate, finger.source)}


@dataclass
class Column:
    """One instance's logic: its pfet stacks over its nfet stacks."""

    instance: str
    pfets: list
    nfets: list
    width: float
    x: float = 0.0
    pair: int = 0


@dataclass
class Well:
    """A boosted node's n-well: the pfets whose bulk is the node, and the node's own n-tap."""

    net: str
    stacks: list
    width: float
    height: float
    x: float = 0.0
    y: float = 0.0


@dataclass
class Estimate:
    cell: str
    ports: list
    devices: list
    capacitors: list
    columns: list
    wells: list
    pitches: object

    @property
    def transistors(self):
        return [device for device in self.devices if isinstance(device, channel.Mos)]

    @property
    def total_width(self):
        return sum(device.w for device in self.transistors)


@dataclass
class Pitches:
    end: float
    inner: float
    gap: float
    tap: float
    tap_space: float
    enclosure: float
    well_to_ndiff: float
    well_space: float
    track: float
    contact_gap: float
    row: dict = field(default_factory=dict)

    def row_height(self, polarity):
        return self.row[polarity]


def pitches(rules):
    rows = {}
    values = {}
    for polarity in "np":
        dimensions = Dimensions(rules, FINGER_HEIGHT[polarity], 0.35, polarity)
        rows[polarity] = round(FINGER_HEIGHT[polarity] + 2 * (dimensions.strap_gap + dimensions.pad), 6)
        values = dimensions
    return Pitches(
        end=values.end,
        inner=values.inner,
        gap=values.gap,
        tap=rules.snap_up(rules["licon.1"] + 2 * rules["licon.7"]),
        tap_space=rules["diff/tap.3"],
        enclosure=rules["diff/tap.8"],
        well_to_ndiff=rules["diff/tap.9"],
        well_space=rules["nwell.2a"],
        track=round(rules["met2.1"] + rules["met2.2"], 6),
        contact_gap=max(rules["diff/tap.8"] + rules["diff/tap.9"], values.pad + 2 * values.strap_gap),
        row=rows,
    )


def read(path, subckt="clock_booster"):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: drive netlist not found")
    return channel.flatten(subckt, path.read_text(), subckt)


def _folded(device, height):
    count = max(1, math.ceil(device.w / height - 1e-9))
    w = round(device.w / count, 4)
    return [Finger(device.name, w, device.l, device.drain, device.gate, device.source) for _ in range(count)]


def _chains(devices, supply):
    """Devices joined by a shared source or drain net; the supply joins them too, as in a NOR's pull-down."""
    groups = []
    for device in devices:
        nets = {device.drain, device.source}
        joined = [group for group in groups if nets & group[0]]
        merged = (set(nets), [device])
        for group in joined:
            merged[0].update(group[0])
            merged[1][:0] = group[1]
            groups.remove(group)
        groups.append(merged)
    return [members for _, members in groups]


def _order(members, supply):
    """A walk through the fingers that keeps shared nets next to each other, starting on the supply."""
    left = list(members)
    start = next((device for device in left if supply in (device.drain, device.source)), left[0])
    order = [start]
    left.remove(start)
    exposed = start.drain if start.source == supply else start.source
    while left:
        nearby = next((device for device in left if exposed in (device.drain, device.source)), left[0])
        order.append(nearby)
        left.remove(nearby)
        exposed = nearby.source if nearby.drain == exposed else nearby.drain
    return order


def stack(instance, polarity, bulk, members, lengths, height):
    fingers = [finger for device in _order(members, SUPPLIES[polarity]) for finger in _folded(device, height)]
    x = lengths.end
    for index, finger in enumerate(fingers):
        if index:
            x += lengths.inner
        finger.x = round(x + finger.l / 2, 6)
        x += finger.l
    length = round(x + lengths.end, 6)
    return Stack(instance, polarity, bulk, fingers, length, max(finger.w for finger in fingers))


def estimate(path="cells/clock_booster.spice", subckt="clock_booster", rules=None):
    """The drive's devices as stacks in logic columns and boosted wells, from whatever netlist is given."""
    if rules is None:
        from .. import rules as rule_table

        rules = rule_table.load()
    lengths = pitches(rules)
    ports, devices = read(path, subckt)
    transistors = [device for device in devices if isinstance(device, channel.Mos)]
    capacitors = [device for device in devices if isinstance(device, channel.Mim)]
    if not transistors:
        raise LayoutError(f"{path}: {subckt} has no transistor")

    # group by instance, polarity and bulk, and within a group by shared diffusion
    groups = {}
    for device in transistors:
        instance = device.name.split("/")[0]
        groups.setdefault((instance, device.polarity, device.bulk), []).append(device)
    stacks = []
    for (instance, polarity, bulk), members in groups.items():
        for chain in _chains(members, SUPPLIES[polarity]):
            stacks.append(stack(instance, polarity, bulk, chain, lengths, FINGER_HEIGHT[polarity]))

    boosted = sorted({item.bulk for item in stacks if item.polarity == "p" and item.bulk != "vdd"})
    strays = [item for item in stacks if item.polarity == "n" and item.bulk != "vss"]
    if strays:
        raise LayoutError(f"{path}: nfet {strays[0].fingers[0].device} has its bulk on {strays[0].bulk}, not vss")

    columns = []
    for instance in dict.fromkeys(item.instance for item in stacks):
        pfets = [item for item in stacks if item.instance == instance and item.polarity == "p" and item.bulk == "vdd"]
        nfets = [item for item in stacks if item.instance == instance and item.polarity == "n"]
        if not pfets and not nfets:
            continue
        width = max(_span(pfets, lengths.gap), _span(nfets, lengths.gap))
        columns.append(Column(instance, pfets, nfets, width))

    wells = []
    for net in boosted:
        members = [item for item in stacks if item.polarity == "p" and item.bulk == net]
        width = _span(members, lengths.gap) + lengths.tap_space + lengths.tap + 2 * lengths.enclosure
        height = max(item.height for item in members) + (lengths.row["p"] - FINGER_HEIGHT["p"]) + 2 * lengths.enclosure
        wells.append(Well(net, members, round(width, 6), round(height, 6)))
    return Estimate(subckt, ports, devices, capacitors, columns, wells, lengths)


def _span(stacks, gap):
    if not stacks:
        return 0.0
    return round(sum(item.length for item in stacks) + gap * (len(stacks) - 1), 6)
