import argparse
import copy
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import description as descriptions
from .. import rules as rule_table
from ..errors import AlkError, LayoutError
from ..primitives import cap, mirror
from ..validate import validate
from . import drive as drive_estimate
from . import routes as router
from .shapes import box, crossings, facings, grown, inside, overlap

CELL = "cells/si_memory.yaml"
DRIVE = "booster"
HELD = "ng"
HELD_LONGEST = 15.0
SWITCH_GATES = ("gsw", "gdum")
CLOCK_PORTS = ("phi1", "phi1a", "phi2")
DRIVEN_GATES = ("gin", "gsw", "gdum", "gout")
SUPPLIES = ("vdd", "vss")
REGIONS = ("memory", "bias", "drive")

# the memory region's own parts; the pcg branch's nfet stands with them, away from the bias well
MEMORY_PARTS = ("memory", "gate_switch", "input_switch", "output_switch", "ncg_diode", "ncg_tail", "pcg_source")
BIAS_PARTS = ("bias_mirror", "bias_cascode", "pcg_diode")


@dataclass
class Core:
    """A part's ringless core as its planned rows give it, in its own frame before it is placed."""

    name: str
    width: float
    height: float
    polarity: str
    pins: dict
    held: tuple = None
    x: float = 0.0
    y: float = 0.0
    turned: bool = False
    region: str = ""

    @property
    def size(self):
        return (self.height, self.width) if self.turned else (self.width, self.height)

    @property
    def box(self):
        width, height = self.size
        return box(self.x, self.y, self.x + width, self.y + height)

    def point(self, local):
        # turned clockwise: the row's first finger ends up at the top, its gate strap on the right
        px, py = local
        if self.turned:
            px, py = py, self.width - px
        return (round(self.x + px, 6), round(self.y + py, 6))

    def points(self, net):
        if net not in self.pins:
            raise LayoutError(f"core {self.name} has no pin on {net}")
        return [self.point(local) for local in self.pins[net]]


@dataclass
class Region:
    name: str
    box: tuple
    cores: list = field(default_factory=list)
    well: tuple = None

    @property
    def area(self):
        return (self.box[2] - self.box[0]) * (self.box[3] - self.box[1])


@dataclass
class Floorplan:
    cell: str
    box: tuple
    ring: tuple
    regions: dict
    cores: dict
    routes: list
    tiles: list
    drive: object
    drive_nets: set
    clocks: set
    boosted: set
    rules: object
    layout: object = None
    spacings: object = None
    axis: float = None

    @property
    def area(self):
        return (self.box[2] - self.box[0]) * (self.box[3] - self.box[1])

    def shapes(self):
        found = [shape for route in self.routes for shape in route.shapes]
        found += [shape for tile in self.tiles for shape in tile.shapes()]
        return found

    def route(self, net):
        return [route for route in self.routes if route.net == net]

    def length(self, net):
        return round(sum(route.length for route in self.route(net)), 6)

    def tile(self, name):
        for tile in self.tiles:
            if tile.name == name:
                return tile
        raise LayoutError(f"no capacitor {name} in the floorplan")

    def neighbours(self, halo, net=None):
        return facings(self.shapes(), halo, net)

    def device_rows(self):
        """Boxes of every placed core and of the drive's logic pairs and wells, in the cell's frame."""
        boxes = [core_.box for core_ in self.cores.values()]
        drive = self.regions["drive"].box
        for low, high in self.layout.pair_bands:
            boxes.append(box(drive[0], drive[1] + low, drive[0] + self.layout.width, drive[1] + high))
        for well in self.layout.wells:
            boxes.append(box(drive[0] + well.x, drive[1] + well.y, drive[0] + well.x + well.width,
                             drive[1] + well.y + well.height))
        return boxes


class Spacings:
    """The distances the floorplan keeps, each from the kit's rules."""

    def __init__(self, rules):
        self.rules = rules
        self.clearance = max(rules["diff/tap.3"], rules.bridge("NPC"), rules["poly.2"], rules["li.3"],
                             rules["met1.2"])
        self.vias = mirror.Vias(rules, rules.snap_up)
        self.enclosure = rules["diff/tap.8"]
        self.well_to_ndiff = rules["diff/tap.9"]
        self.well_space = rules["nwell.2a"]
        self.tap = rules.snap_up(rules["licon.1"] + 2 * rules["licon.7"])
        self.ring_space = max(rules["diff/tap.3"],
                              rules.bloat("baseNSDM", "allnactivenontap") + rules.bloat("basePSDM", "allpactivetap"))
        self.region_gap = rules.snap_up(self.well_to_ndiff + self.enclosure)
        self.caps = cap.Spacing(rules)
        self.shared_plate = rules["capm.2a"]
        self.other_plate = rules["capm.11"]
        self.plate_metal = rules["capm.3"]
        self.m4_space = rules["met4.2"]


# cores from planned rows


def core(part, rules, spacings):
    """A part's core from the generator's planned rows, with a pin for each of its nets at its gates and regions."""
    description = part.description
    rows = mirror.planned(description, rules)
    heights, lengths = [], []
    for spec, row, dimensions in rows:
        lengths.append(row.strips[-1][1] - row.strips[0][0])
        heights.append(max(row.strip_widths) + 2 * (dimensions.strap_gap + dimensions.pad))

    # nets that more than one row carries are joined on metal 2 columns beside the rows
    seen = {}
    for spec, row, _ in rows:
        for net in set(row.regions) | {nets[1] for nets in spec.nets.values()}:
            gate = any(nets[1] == net for nets in spec.nets.values())
            seen.setdefault(net, []).append(gate)
    joined = {net: any(gates) for net, gates in seen.items() if len(gates) > 1}
    left = sum(1 for gate in joined.values() if gate)
    right = len(joined) - left
    pitch = spacings.vias.pitch
    left_width = (spacings.clearance + left * pitch) if left else 0.0
    right_width = (spacings.clearance + right * pitch) if right else 0.0

    pins = {}
    held = None
    base = 0.0
    for (spec, row, dimensions), height in zip(rows, heights):
        bottom = base + dimensions.strap_gap + dimensions.pad
        middle = bottom + max(row.strip_widths) / 2
        strap = bottom + max(row.strip_widths) + dimensions.strap_gap + dimensions.pad / 2
        for letter, (drain, gate, source) in spec.nets.items():
            xs = [left_width + item.x + description.l / 2 for item in row.gates if item.device == letter]
            if xs:
                pins.setdefault(gate, []).extend((round(x, 6), round(strap, 6)) for x in xs)
        for net, x in zip(row.regions, row.region_x):
            pins.setdefault(net, []).append((round(left_width + x + dimensions.cut / 2, 6), round(middle, 6)))
        if description.kind == "switch":
            # the held node is reached between the dummy's and the switch's gates, where both of its regions meet
            gates = {item.device: left_width + item.x + description.l / 2 for item in row.gates if item.device in "AB"}
            held = (round((gates["A"] + gates["B"]) / 2, 6), round(middle, 6))
        base += height + spacings.clearance

    nets = {}
    for port, net in part.nets.items():
        if port in pins:
            nets.setdefault(net, []).extend(pins[port])
    width = round(left_width + max(lengths) + right_width, 6)
    height = round(sum(heights) + spacings.clearance * (len(rows) - 1), 6)
    return Core(part.name, width, height, description.polarity, nets, held)


# packing


def pack(items, container, gap, placed=(), forbidden=(), turn=True, score=None):
    """Greedy bottom-left placement of each item in turn, largest first, in either orientation."""
    placed = list(placed)
    occupied = [item.box for item in placed] + list(forbidden)

    def fits(candidate):
        if not inside(candidate, container):
            return False
        return all(overlap(candidate, grown(other, gap - 1e-9)) is None for other in occupied)

    for item in sorted(items, key=lambda entry: -entry.width * entry.height):
        best = None
        xs = {container[0]} | {other[2] + gap for other in occupied} | {other[0] for other in occupied}
        ys = {container[1]} | {other[3] + gap for other in occupied} | {other[1] for other in occupied}
        for turned in ((False, True) if turn else (False,)):
            item.turned = turned
            width, height = item.size
            for x in sorted(xs):
                for y in sorted(ys):
                    candidate = box(x, y, x + width, y + height)
                    if not fits(candidate):
                        continue
                    boxes = occupied + [candidate]
                    extent = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                              max(b[2] for b in boxes), max(b[3] for b in boxes))
                    rank = score(candidate, extent) if score else (
                        (extent[2] - extent[0]) * (extent[3] - extent[1]), y, x)
                    if best is None or rank < best[0]:
                        best = (rank, turned, x, y)
        if best is None:
            raise LayoutError(f"{item.name} does not fit in {container}")
        _, item.turned, item.x, item.y = best
        placed.append(item)
        occupied.append(item.box)
    return placed


def extent(boxes):
    boxes = list(boxes)
    return box(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shifted(items, dx, dy):
    for item in items:
        item.x = round(item.x + dx, 6)
        item.y = round(item.y + dy, 6)


# regions


def memory_region(cores, spacings):
    memory = cores["memory"]
    switch = cores["gate_switch"]
    gap = spacings.clearance
    memory.x = memory.y = 0.0
    held = max(memory.points(HELD), key=lambda point: point[0])

    # the gate switch stands turned beside the memory's gate, its held node level with the gate strap
    switch.turned = True
    switch.x = round(memory.box[2] + gap, 6)
    switch.y = 0.0
    switch.y = round(held[1] - switch.point(switch.held)[1], 6)
    fixed = [memory, switch]
    if switch.box[1] < 0:
        shifted(fixed, 0.0, -switch.box[1])
    free = [cores[name] for name in MEMORY_PARTS if name not in ("memory", "gate_switch")]
    wide = sum(item.width + item.height for item in free) + memory.box[2] + switch.box[2]
    container = (0.0, 0.0, wide, wide)
    placed = pack(free, container, gap, placed=fixed)
    area = extent(item.box for item in placed)
    return placed, area


def bias_region(cores, spacings):
    gap = spacings.clearance
    mirror_core = cores["bias_mirror"]
    items = [cores[name] for name in BIAS_PARTS]
    wide = sum(item.width for item in items) + 1.0
    container = (0.0, 0.0, max(mirror_core.width, mirror_core.height) * 1.05, wide)

    def flat(candidate, area):
        return ((area[3] - area[1]) * (area[2] - area[0]), candidate[1], candidate[0])

    placed = pack(items, container, gap, score=flat)
    content = extent(item.box for item in placed)

    # the well holds every pfet with its n-tap strip along the top
    enclosure = spacings.enclosure
    well = (content[0] - enclosure, content[1] - enclosure, content[2] + enclosure,
            content[3] + spacings.clearance + spacings.tap + enclosure)
    shifted(placed, -well[0], -well[1])
    well = box(0.0, 0.0, well[2] - well[0], well[3] - well[1])
    return placed, well


def place(block, rules, spacings, estimate, drive_width):
    cores = {}
    for part in block.parts:
        if part.description.kind in descriptions.PRIMITIVE_KINDS:
            cores[part.name] = core(part, rules, spacings)
    memory_cores, memory_box = memory_region(cores, spacings)
    bias_cores, bias_box = bias_region(cores, spacings)
    layout = drive_layout(estimate, drive_width, spacings)
    return memory_cores, memory_box, bias_cores, bias_box, layout


# the switch drive


@dataclass
class DriveLayout:
    width: float
    height: float
    pairs: list
    wells: list
    pins: dict
    rails: dict
    pair_bands: list


def drive_layout(estimate, width, spacings):
    """Logic columns in pfet-over-nfet pairs no wider than the width, and the boosted wells in shelves below."""
    pitches = estimate.pitches
    columns = copy.deepcopy(estimate.columns)
    wells = copy.deepcopy(estimate.wells)
    if any(column.width > width for column in columns):
        raise LayoutError(f"drive: a logic column is wider than {width:.2f} um")
    if any(well.width > width for well in wells):
        raise LayoutError(f"drive: a boosted well is wider than {width:.2f} um")

    # wells first, in shelves from the bottom
    shelves = []
    for well in wells:
        if shelves and shelves[-1][1] + pitches.well_space + well.width <= width + 1e-9:
            shelf = shelves[-1]
            well.x = round(shelf[1] + pitches.well_space, 6)
            shelf[0].append(well)
            shelf[1] = well.x + well.width
        else:
            well.x = 0.0
            shelves.append([[well], well.width])
    y = 0.0
    for index, (members, _) in enumerate(shelves):
        if index:
            y += pitches.well_space
        for well in members:
            well.y = round(y, 6)
        y += max(well.height for well in members)
    wells_top = y

    # logic pairs above the wells, alternately flipped so that neighbours share a tap strip
    pairs = []
    x = width + 1
    for column in columns:
        if x + column.width > width + 1e-9:
            pairs.append([])
            x = 0.0
        column.x = round(x, 6)
        column.pair = len(pairs) - 1
        pairs[-1].append(column)
        x += column.width + pitches.gap
    heights = {"n": _tallest(columns, "nfets"), "p": _tallest(columns, "pfets")}
    middle = pitches.contact_gap
    least = heights["n"] + heights["p"] + middle + 2 * pitches.tap_space

    # a pair is as tall as its rows, or as the metal 2 tracks of its nets over it need
    inner = set(_inner_nets(estimate)) | {"vdd", "vss"}
    well_nets = {net for well in wells for item in well.stacks for net in item.nets} - inner
    tall = []
    for index, members in enumerate(pairs):
        nets = {net for column in members for item in column.pfets + column.nfets for net in item.nets} - inner
        if index == 0:
            nets |= well_nets | {well.net for well in wells}
        tall.append(max(least, (len(nets) + 1) * pitches.track))
    base = wells_top + (max(pitches.well_to_ndiff, pitches.tap_space) if wells else 0.0)
    bands = []
    rows = {}
    bottom = base + pitches.tap
    for index, pair_height in enumerate(tall):
        flipped = index % 2 == 1
        if flipped:
            p_low = bottom + pitches.tap_space
            n_low = p_low + heights["p"] + middle
        else:
            n_low = bottom + pitches.tap_space
            p_low = n_low + heights["n"] + middle
        rows[index] = {"n": (n_low, heights["n"]), "p": (p_low, heights["p"])}
        bands.append((round(bottom, 6), round(bottom + pair_height, 6)))
        bottom += pair_height + pitches.tap
    height = bottom if pairs else wells_top

    # a gate is reached on its poly in the gap between the rows, its source and drain on their own regions
    pins = {}
    rails = {}
    side = pitches.inner / 2

    def add(finger, x, y, gate_y, skip=()):
        half = finger.l / 2 + side
        for net, point in ((finger.source, (x - half, y)), (finger.drain, (x + half, y)), (finger.gate, (x, gate_y))):
            if net not in skip:
                pins.setdefault(net, []).append((round(point[0], 6), round(point[1], 6)))

    for column in columns:
        gap_y = rows[column.pair]["n"][0] + rows[column.pair]["n"][1] + middle / 2
        if column.pair % 2:
            gap_y = rows[column.pair]["p"][0] + rows[column.pair]["p"][1] + middle / 2
        for polarity, stacks in (("p", column.pfets), ("n", column.nfets)):
            low, tall = rows[column.pair][polarity]
            x = column.x
            for item in stacks:
                for finger in item.fingers:
                    add(finger, x + finger.x, low + tall / 2, gap_y)
                x += item.length + pitches.gap
    for well in wells:
        x = well.x + pitches.enclosure
        middle_y = round(well.y + well.height / 2, 6)
        for item in well.stacks:
            for finger in item.fingers:
                add(finger, x + finger.x, middle_y, well.y + well.height - pitches.enclosure, skip=(well.net,))
            x += item.length + pitches.gap
        rails[well.net] = (round(well.x + pitches.enclosure, 6), middle_y,
                           round(well.x + well.width - pitches.enclosure, 6))
    for net in _inner_nets(estimate):
        pins.pop(net, None)
    used = max([column.x + column.width for column in columns] + [well.x + well.width for well in wells])
    return DriveLayout(round(used, 6), round(height, 6), pairs, wells, pins, rails, bands)


def _inner_nets(estimate):
    """Nets that join fingers on one stack's shared diffusion only, which need no route."""
    stacks = [item for column in estimate.columns for item in column.pfets + column.nfets]
    stacks += [item for well in estimate.wells for item in well.stacks]
    places = {}
    gates = set()
    for number, item in enumerate(stacks):
        for finger in item.fingers:
            places.setdefault(finger.drain, set()).add(number)
            places.setdefault(finger.source, set()).add(number)
            gates.add(finger.gate)
    outside = gates | set(estimate.ports) | {net for device in estimate.capacitors for net in (device.top, device.bottom)}
    return [net for net, found in places.items() if len(found) == 1 and net not in outside]


def _tallest(columns, side):
    heights = [item.height for column in columns for item in getattr(column, side)]
    return max(heights) if heights else 0.0


# the whole cell


def load(path=CELL, changes=None, drive=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: description not found")
    data = yaml.safe_load(path.read_text())
    names = [part.get("name") for part in data.get("parts", [])]
    for name, values in (changes or {}).items():
        if name not in names:
            raise LayoutError(f"{path}: no part named {name!r}")
        data["parts"][names.index(name)].update(values)
    if drive is not None:
        data["parts"][names.index(DRIVE)]["file"] = str(drive)
    return validate(descriptions.from_mapping(data, str(path)))


def plan(path=CELL, changes=None, drive=None, kit="sky130A", widths=None):
    """The floorplan of the memory cell: the narrowest drive that gives the least cell area is kept."""
    rules = rule_table.load(kit)
    spacings = Spacings(rules)
    block = load(path, changes, drive)
    booster = block.part(DRIVE).description
    estimate = drive_estimate.estimate(booster.path, booster.subckt, rules)
    narrowest = max([column.width for column in estimate.columns] + [well.width for well in estimate.wells])
    candidates = widths or [round(narrowest + step * 0.5, 6) for step in range(0, 80)]
    best = None
    failures = []
    for width in candidates:
        try:
            candidate = assemble(block, rules, spacings, estimate, width)
        except LayoutError as error:
            failures.append(f"{width:.2f} um: {error}")
            continue
        if best is None or candidate.area < best.area - 1e-9:
            best = candidate
    if best is None:
        raise LayoutError(f"{block.cell}: no drive width gives a floorplan ({failures[-1] if failures else 'none tried'})")
    return best


def assemble(block, rules, spacings, estimate, drive_width):
    memory_cores, memory_box, bias_cores, bias_well, layout = place(block, rules, spacings, estimate, drive_width)
    gap = spacings.region_gap
    ring = spacings.tap
    origin = ring + spacings.ring_space

    # memory at the bottom left, the drive beside it, the bias well across the top
    shifted(memory_cores, origin, origin)
    memory_box = box(memory_box[0] + origin, memory_box[1] + origin, memory_box[2] + origin, memory_box[3] + origin)
    drive_x = memory_box[2] + gap
    drive_box = box(drive_x, origin, drive_x + layout.width, origin + layout.height)
    bottom_top = max(memory_box[3], drive_box[3])
    bias_y = bottom_top + gap
    bias_box = box(origin, bias_y, origin + bias_well[2], bias_y + bias_well[3])
    shifted(bias_cores, origin, bias_y)

    # a band shorter than its neighbour is stretched, so that every region is a rectangle of the cell's width
    right = max(drive_box[2], bias_box[2])
    drive_box = box(drive_box[0], drive_box[1], right, bottom_top)
    memory_box = box(memory_box[0], memory_box[1], memory_box[2], bottom_top)
    bias_box = box(bias_box[0], bias_box[1], right, bias_box[3])
    inner = box(origin - spacings.ring_space, origin - spacings.ring_space, right + spacings.ring_space,
                bias_box[3] + spacings.ring_space)
    outer = grown(inner, ring)
    for item in memory_cores:
        item.region = "memory"
    for item in bias_cores:
        item.region = "bias"
    regions = {
        "memory": Region("memory", memory_box, [item.name for item in memory_cores]),
        "bias": Region("bias", bias_box, [item.name for item in bias_cores],
                       well=box(origin, bias_y, origin + bias_well[2], bias_y + bias_well[3])),
        "drive": Region("drive", drive_box, [DRIVE]),
    }
    placed = {item.name: item for item in memory_cores + bias_cores}

    drive_nets = _drive_nets(estimate)
    clocks = set(CLOCK_PORTS) | set(DRIVEN_GATES) | {net for net in drive_nets}
    boosted = {well.net for well in estimate.wells}
    clocks -= boosted | set(SUPPLIES)
    floorplan = Floorplan(block.cell, outer, inner, regions, placed, [], [], estimate, drive_nets, clocks, boosted,
                          rules, layout, spacings)
    router.route(floorplan, block)
    return floorplan


def _drive_nets(estimate):
    nets = set()
    for device in estimate.devices:
        terminals = (device.drain, device.gate, device.source, device.bulk) if hasattr(device, "gate") else (
            device.top, device.bottom)
        nets.update(terminals)
    return (nets - set(estimate.ports)) | set(CLOCK_PORTS)


# the rules the plan keeps


def check(floorplan, halo=None):
    """Refuse a plan that breaks a rule of the floorplan; returns the plan."""
    halo = halo or _halo()
    regions = floorplan.regions
    memory = regions["memory"].box
    names = list(regions)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if overlap(regions[first].box, regions[second].box) is not None:
                raise LayoutError(f"regions {first} and {second} overlap")
    for core_ in floorplan.cores.values():
        if not inside(core_.box, regions[core_.region].box):
            raise LayoutError(f"core {core_.name} lies outside its region {core_.region}")
    placed = list(floorplan.cores.values())
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            if overlap(first.box, second.box) is not None:
                raise LayoutError(f"cores {first.name} and {second.name} overlap")

    check_held(floorplan)
    shapes = floorplan.shapes()

    allowed = set(DRIVEN_GATES) | set(SUPPLIES)
    for shape in shapes:
        if shape.net in floorplan.drive_nets | floorplan.boosted and shape.net not in allowed:
            if overlap(shape.box, memory) is not None:
                raise LayoutError(f"drive net {shape.net} crosses the memory region at {shape.box}")

    noisy = floorplan.clocks | floorplan.boosted
    for facing in facings(shapes, halo, HELD):
        held_shape, other = (facing.first, facing.second) if facing.first.net == HELD else (facing.second, facing.first)
        if other.net in noisy and facing.alongside(held_shape):
            raise LayoutError(f"{other.net} runs beside {HELD} on {other.layer} for {facing.length:.2f} um, "
                              f"{facing.spacing:.2f} um away, with no vss between")
    for upper, lower, _ in crossings(shapes):
        if HELD in (upper.net, lower.net) and (upper.net in noisy or lower.net in noisy):
            raise LayoutError(f"{upper.net} crosses {lower.net}")

    mirrored = _mirrored(shapes, floorplan.axis, memory)
    if mirrored:
        raise LayoutError(mirrored)

    tiles = floorplan.tiles
    for index, first in enumerate(tiles):
        for second in tiles[index + 1:]:
            if not router.tiles_clear(first, second, floorplan.spacings):
                raise LayoutError(f"capacitors {first.name} and {second.name} are closer than capm allows")
        if first.top == HELD:
            if not inside(first.plate, memory):
                raise LayoutError(f"hold capacitor {first.name} lies outside the memory region")
        elif overlap(first.sheet, memory) is not None:
            raise LayoutError(f"capacitor {first.name} of the drive lies over the memory region")

    # metal 1 carries only the straight stubs from pins to trunks, lengths for the estimate rather than placed
    # wires, so shorts are looked for on the trunks and plates above it
    by_layer = {}
    for shape in shapes:
        if shape.layer != "m1":
            by_layer.setdefault(shape.layer, []).append(shape)
    for layer_shapes in by_layer.values():
        for index, first in enumerate(layer_shapes):
            for second in layer_shapes[index + 1:]:
                if first.net != second.net and overlap(first.box, second.box) is not None:
                    raise LayoutError(f"{first.net} and {second.net} short on {first.layer} at "
                                      f"{overlap(first.box, second.box)}")
    return floorplan


def check_held(floorplan):
    """The held gate inside the memory region, and no longer than its limit."""
    memory = floorplan.regions["memory"].box
    held = [shape for shape in floorplan.shapes() if shape.net == HELD]
    if not held:
        raise LayoutError(f"no route of {HELD}")
    for shape in held:
        if not inside(shape.box, memory):
            raise LayoutError(f"{HELD} leaves the memory region at {shape.box}")
    length = floorplan.length(HELD)
    if length > HELD_LONGEST + 1e-9:
        raise LayoutError(f"{HELD} is {length:.2f} um long, over {HELD_LONGEST:g} um")
    return floorplan


def _mirrored(shapes, axis, memory):
    """gsw and gdum inside the memory region, each the other's mirror image about the held gate's line."""
    def inner(net):
        return sorted((shape.layer, tuple(round(value, 4) for value in shape.box)) for shape in shapes
                      if shape.net == net and overlap(shape.box, memory) is not None)

    first, second = (inner(net) for net in SWITCH_GATES)
    flipped = sorted((layer, (b[0], round(2 * axis - b[3], 4), b[2], round(2 * axis - b[1], 4))) for layer, b in first)
    if not first or flipped != second:
        return f"{SWITCH_GATES[0]} and {SWITCH_GATES[1]} are not symmetric about {HELD} (y = {axis:.3f} um)"
    return None


def _halo():
    from .. import capacitance

    return capacitance.load().halo


# the plan's own report: regions, levers and the plot


OUT = "build/floorplan"
UNMATCHED = ("input_switch", "output_switch", "pcg_source", "pcg_diode", "ncg_diode", "ncg_tail", "bias_cascode")
LEVERS = (
    ("bias mirror in units of one 1.87 um finger (20 fingers)", {"bias_mirror": {"fingers": 1, "w": 1.87}}),
    ("bias mirror in units of two 0.935 um fingers (40 fingers)", {"bias_mirror": {"fingers": 2, "w": 0.935}}),
    ("bias cascode in 8 fingers of 3.95 um", {"bias_cascode": {"fingers": 8, "w": 3.95}}),
    ("no row-end dummies on the parts that match nothing", {name: {"dummies": 0} for name in UNMATCHED}),
)


def planned_rows(floorplan, region):
    """The area of the planned rows of a region's cores, or of the drive's pairs and wells."""
    if region == "drive":
        layout = floorplan.layout
        pairs = sum((high - low) * layout.width for low, high in layout.pair_bands)
        return pairs + sum(well.width * well.height for well in layout.wells)
    return sum(floorplan.cores[name].width * floorplan.cores[name].height for name in floorplan.regions[region].cores)


def region_lines(floorplan):
    lines = ["| region | rectangle (um) | area um^2 | cores um^2 |", "|---|---|---:|---:|"]
    for name in REGIONS:
        region = floorplan.regions[name]
        x0, y0, x1, y1 = region.box
        lines.append(f"| {name} | {x1 - x0:.2f} by {y1 - y0:.2f} at ({x0:.2f}, {y0:.2f}) | {region.area:.1f} | "
                     f"{planned_rows(floorplan, name):.1f} |")
    inside = sum(region.area for region in floorplan.regions.values())
    x0, y0, x1, y1 = floorplan.box
    lines.append(f"| ring and space between regions | | {floorplan.area - inside:.1f} | |")
    lines.append(f"| cell | {x1 - x0:.2f} by {y1 - y0:.2f} | {floorplan.area:.1f} | |")
    return lines


def merged(changes):
    found = {}
    for change in changes:
        for part, values in change.items():
            found.setdefault(part, {}).update(values)
    return found


def lever_lines(path=CELL, drive=None, base=None):
    base = base or plan(path, drive=drive)
    lines = ["| lever | cell um^2 | against the present sizes um^2 |", "|---|---:|---:|",
             f"| present sizes | {base.area:.1f} | |"]
    combined = (("the first and fourth together", merged([LEVERS[0][1], LEVERS[3][1]])),
                ("the first, third and fourth together", merged([LEVERS[0][1], LEVERS[2][1], LEVERS[3][1]])))
    for name, changes in LEVERS + combined:
        try:
            found = check(plan(path, changes, drive))
        except LayoutError as error:
            lines.append(f"| {name} | refused: {error} | |")
            continue
        lines.append(f"| {name} | {found.area:.1f} | {found.area - base.area:+.1f} |")
    return lines


def report(floorplan, levers, command):
    estimate = floorplan.drive
    lines = [
        "# Floorplan of si_memory",
        "",
        f"Written by `{command}`.",
        "",
    ] + region_lines(floorplan) + [
        "",
        f"Drive estimate: {len(estimate.transistors)} transistors, {estimate.total_width:.2f} um of gate width, "
        f"{len(estimate.capacitors)} MIM capacitors, {len(floorplan.layout.pair_bands)} logic pairs and "
        f"{len(estimate.wells)} boosted wells.",
        "",
        f"Held gate: {floorplan.length(HELD):.2f} um of route, at most {HELD_LONGEST:g} um.",
        "",
        "## Levers",
        "",
    ] + levers
    return "\n".join(lines) + "\n"


def main(argv=None):
    from . import plot

    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.blocks.floorplan",
                                     description="the memory cell's floorplan, its regions, levers and plot")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--drive", default=None, help="another drive netlist for the estimate")
    arguments = parser.parse_args(argv)
    command = "python -m alkmirrorkit.blocks.floorplan" + (f" --drive {arguments.drive}" if arguments.drive else "")
    try:
        floorplan = check(plan(drive=arguments.drive))
        out = Path(arguments.out)
        picture = plot.draw(floorplan, out / "floorplan.png")
        text = report(floorplan, lever_lines(drive=arguments.drive, base=floorplan), command)
    except AlkError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        return 1
    (out / "floorplan.md").write_text(text)
    print(text, end="")
    print(f"plot {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
