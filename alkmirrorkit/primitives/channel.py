import math
from dataclasses import dataclass, field

from .. import netlist
from ..description import Cap
from ..errors import LayoutError
from ..geometry import Canvas, cuts_along
from . import cap
from .ring import Ring
from .row import Dimensions

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MERGED = ("li1.drawing", "met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "nwell.drawing")
IMPLANTS = {
    "n": ("baseNSDM", "allnactivenontap", "nsdm.drawing"),
    "p": ("basePSDM", "allpactivenontap", "psdm.drawing"),
}
TAP_IMPLANTS = {
    "ptap": ("basePSDM", "allpactivetap", "psdm.drawing"),
    "ntap": ("baseNSDM", "allnactivetap", "nsdm.drawing"),
}


@dataclass
class Mos:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    part: str = ""


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    part: str = ""


@dataclass
class Pin:
    net: str
    column: int
    side: str
    owner: str
    y: float = 0.0


@dataclass
class Placed:
    device: object
    gate_column: int = 0
    segment: str = ""
    pins: list = field(default_factory=list)
    diff: tuple = None
    tied: dict = field(default_factory=dict)
    flipped: bool = False
    abutted: set = field(default_factory=set)

    def side(self, role):
        return "left" if (role == "source") != self.flipped else "right"

    def net_on(self, side):
        device = self.device
        return device.source if (side == "left") != self.flipped else device.drain


@dataclass
class Slot:
    net: str
    column: int
    segment: str


@dataclass
class Segment:
    net: str
    items: list = field(default_factory=list)
    slots: list = field(default_factory=list)
    left: float = 0.0
    right: float = 0.0


@dataclass
class PlacedCap:
    device: Mim
    plan: object
    landing: int
    x: float = 0.0
    y: float = 0.0


@dataclass
class Group:
    net: str
    caps: list = field(default_factory=list)
    island: int = None
    riser: float = None
    well: bool = True
    contact: int = None


@dataclass
class ChannelPlan:
    cell: str
    ground: str
    nfets: list
    segments: list
    groups: list
    points: list
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)

    @property
    def devices(self):
        placed = [item for segment in self.segments for item in segment.items]
        return placed + self.nfets

    def pins(self):
        found = [pin for item in self.devices for pin in item.pins]
        for segment in self.segments:
            found.extend(Pin(slot.net, slot.column, "top", f"slot {slot.net}") for slot in segment.slots)
        for slot in self.ground_slots:
            found.append(Pin(slot.net, slot.column, "bottom", f"slot {slot.net}"))
        return found + self.points + self.links

    ground_slots: list = field(default_factory=list)
    links: list = field(default_factory=list)


# netlist reading


def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in _statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = ([word for word in words[2:] if "=" not in word], [])
            found[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def _value(cell, name, text):
    try:
        return float(text)
    except ValueError:
        raise LayoutError(f"{cell}: {name}: size {text!r} is not a number in um") from None


def flatten(cell, text, top, fingers=False):
    """The devices of subcircuit top, with instance paths as names and inner nets as path/net.

    With fingers, a device of m fingers becomes m devices, and a transistor with every terminal on one net is
    left out, as LVS drops it.
    """
    found = subcircuits(text)
    if top not in found:
        raise LayoutError(f"{cell}: no subcircuit {top!r}")
    devices = []

    def expand(name, nets, prefix):
        ports, body = found[name]
        for words in body:
            element = words[0]
            if element[0].lower() != "x":
                raise LayoutError(f"{cell}: {prefix}{element}: only subcircuit instances are drawn")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, terminals = plain[-1], plain[:-1]
            path = f"{prefix}{element}"
            local = [nets.get(net, f"{prefix}{net}") for net in terminals]
            if model in found:
                inner_ports = found[model][0]
                if len(inner_ports) != len(local):
                    raise LayoutError(f"{cell}: {path}: {len(local)} nets for the {len(inner_ports)} ports of {model}")
                expand(model, dict(zip(inner_ports, local)), f"{path}/")
                continue
            count = 1
            for key in ("m", "nf", "mult"):
                if key not in parameters:
                    continue
                value = _value(cell, path, parameters[key])
                if fingers and value == int(value) >= 1 and (key, count) in (("m", 1), ("mult", value)):
                    count = int(value)
                elif value != 1:
                    raise LayoutError(f"{cell}: {path}: {key}={parameters[key]}, but every device is drawn as one finger")
            names = [path] if count == 1 else [f"{path}_{index}" for index in range(1, count + 1)]
            if model in MOS_MODELS:
                if len(local) != 4:
                    raise LayoutError(f"{cell}: {path}: a transistor needs four nets, got {len(local)}")
                w = _value(cell, path, parameters.get("w", ""))
                l = _value(cell, path, parameters.get("l", ""))
                if fingers and len(set(local)) == 1:
                    continue
                devices.extend(Mos(name, MOS_MODELS[model], *local, w, l) for name in names)
            elif model == MIM_MODEL:
                if len(local) != 2:
                    raise LayoutError(f"{cell}: {path}: a MIM capacitor needs two nets, got {len(local)}")
                w = _value(cell, path, parameters.get("w", ""))
                l = _value(cell, path, parameters.get("l", ""))
                devices.extend(Mim(name, *local, w, l) for name in names)
            else:
                raise LayoutError(f"{cell}: {path}: no drawing for {model}")

    ports = found[top][0]
    expand(top, {port: port for port in ports}, "")
    touched = set()
    for device in devices:
        if isinstance(device, Mos):
            touched.update((device.drain, device.gate, device.source, device.bulk))
        else:
            touched.update((device.top, device.bottom))
    for port in ports:
        if port not in touched:
            raise LayoutError(f"{cell}: port {port} reaches no device")
    return ports, devices


def flatten_block(block):
    """A block's parts flattened into one list, each part opened so that its own instances and fingers stand as the block's."""
    devices = []
    for part in block.parts:
        description = part.description
        if description.kind == "netlist":
            text, top = description.text, description.subckt
        else:
            text, top = netlist.write(description), description.cell
        ports, found = flatten(block.cell, text, top, fingers=True)
        nets = dict(zip(ports, (part.nets[port] for port in ports)))

        def rename(net):
            return nets.get(net, f"{part.name}/{net}")

        for device in found:
            device.name = f"{part.name}_{device.name}"
            device.part = part.name
            if isinstance(device, Mos):
                device.drain, device.gate, device.source, device.bulk = map(rename, (device.drain, device.gate, device.source, device.bulk))
            else:
                device.top, device.bottom = rename(device.top), rename(device.bottom)
            devices.append(device)
    return list(block.ports), devices


# pitches of the routing


class Pitches:
    def __init__(self, rules):
        snap_up = rules.snap_up
        border1, self.via1, _ = rules.squares("VIA1")
        border2, self.via2, _ = rules.squares("VIA2")
        border3, self.via3, _ = rules.squares("VIA3")
        self.m1_space = rules["met1.2"]
        self.m2_space = rules["met2.2"]
        self.stub = snap_up(self.via1 + 2 * border1)
        self.via1_end = border1 + rules["met2.5 - met2.4"]
        self.m1_via_end = border1 + rules["via.5a - via.4a"]
        self.pad2 = snap_up(self.via2 + 2 * border2)
        self.pad2_long = snap_up(self.via2 + 2 * (border2 + rules["via2.4a - via2.4"]))
        self.column = snap_up(max(self.stub + self.m2_space, (self.stub + self.pad2) / 2 + self.m2_space))
        reach = self.via1 / 2 + self.via1_end
        self.reach = reach
        self.track = snap_up(max(self.stub + self.m1_space, reach + self.m2_space + self.pad2_long / 2))

        # a met3 island holding via2 and via3 at the well strip, and the met4 riser above it
        m3_over_via2 = border2 + rules["met3.4"]
        m3_over_via3 = border3 + rules["via3.5 - via3.4"]
        self.island = snap_up(max(self.via2 + 2 * m3_over_via2, self.via3 + 2 * m3_over_via3, math.sqrt(rules["met3.6"]) + rules.grid))
        self.m3_over_via2 = m3_over_via2
        self.riser = snap_up(max(rules["met4.1"], self.via3 + 2 * (border3 + rules["met4.3 - via3.4"])))
        self.capm_to_metal3 = rules["capm.11"]
        self.capm_to_via2 = border2 + rules["capm.8 - via2.4"]
        self.wide_m3_space = rules["met3.3d"]
        self.m4_space = rules["met4.5b"]


# placement


def _column_of(x, pitch):
    return int(round(x / pitch))


class Planner:
    def __init__(self, cell, kit, ports, devices, rules, ground=None, main=None, shared=(), share=()):
        self.cell = cell
        self.share = set(share)
        self.rules = rules
        self.ports = ports
        self.pitches = Pitches(rules)
        self.mos = [device for device in devices if isinstance(device, Mos)]
        self.mims = [device for device in devices if isinstance(device, Mim)]
        self.nfets = [device for device in self.mos if device.polarity == "n"]
        self.pfets = [device for device in self.mos if device.polarity == "p"]
        # each gate is drawn centred on its column, so a length of an odd number of grid steps would put both
        # of its edges off the grid
        for device in self.mos:
            steps = device.l / rules.grid
            if abs(steps - round(steps)) > 1e-6 or round(steps) % 2:
                raise LayoutError(f"{cell}: {device.name}: length {device.l:g} um is not a multiple of "
                                  f"{2 * rules.grid:g} um, which a gate centred on its column needs")
        self.main = main
        self.shared = set(shared)
        self.split = False
        self.dims = {}
        if ground is not None:
            self.ground = ground
            return
        if not self.nfets:
            raise LayoutError(f"{cell}: no nfet, so no substrate tap net")
        grounds = sorted({device.bulk for device in self.nfets})
        if len(grounds) > 1:
            raise LayoutError(f"{cell}: nfet bulks on {', '.join(grounds)}; one substrate net is drawn")
        self.ground = grounds[0]

    def dimensions(self, device):
        key = (device.polarity, device.w, device.l)
        if key not in self.dims:
            self.dims[key] = Dimensions(self.rules, device.w, device.l, device.polarity)
        return self.dims[key]

    def pin_offsets(self, device):
        dims = self.dimensions(device)
        pitch = self.pitches.column
        to_contact = device.l / 2 + dims.cut_to_gate + dims.cut / 2
        steps = max(1, math.ceil(to_contact / pitch - 1e-6))
        return steps

    def wells(self):
        counts = {}
        for device in self.pfets:
            counts[device.bulk] = counts.get(device.bulk, 0) + 1
        order = list(dict.fromkeys(device.bulk for device in self.pfets))
        if self.main is not None:
            return self.main, [net for net in order if net != self.main]
        if not order:
            return None, []
        main = max(order, key=lambda net: (counts[net], -order.index(net)))
        return main, [net for net in order if net != main]

    def plan(self):
        plan = self.place()
        self.route(plan)
        return plan

    def place(self):
        main, boosted = self.wells()
        groups = self._groups(boosted)
        self._pack_groups(groups)

        # the main well is cut into parts so that each boosted well comes under its capacitors
        segments = []
        main_devices = [device for device in self.pfets if device.bulk == main]
        chunks = [[] for _ in range(len(boosted) + 1)]
        targets = [self._group_centre(group) for group in groups if group.well]
        widths = [self._estimate([device for device in self.pfets if device.bulk == net]) for net in boosted]
        budget = []
        cursor = 0.0
        for target, width in zip(targets, widths):
            budget.append(max(0.0, target - width / 2 - cursor))
            cursor = max(cursor, target + width / 2)
        part = 0
        used = 0.0
        for device in main_devices:
            step = self._estimate([device])
            while (len(budget) > 1 or self.split) and part < len(budget) and used + step > budget[part] and (chunks[part] or budget[part] < step):
                part += 1
                used = 0.0
            chunks[part].append(device)
            used += step
        for index, chunk in enumerate(chunks):
            if chunk:
                segments.append(Segment(main, [Placed(device, segment=main) for device in chunk]))
            if index < len(boosted):
                net = boosted[index]
                segments.append(Segment(net, [Placed(device, segment=net) for device in self.pfets if device.bulk == net]))

        # strip nets needed in the channel get a slot in every segment of theirs
        pin_nets = self._channel_nets()
        for segment in segments:
            parts = sum(1 for other in segments if other.net == segment.net)
            if segment.net in pin_nets or parts > 1 or segment.net in self.shared:
                segment.slots.append(Slot(segment.net, 0, segment.net))

        self._place_pfets(segments, targets, main)
        points = self._place_groups(groups, segments)
        plan = ChannelPlan(self.cell, self.ground, [], segments, groups, points)
        if self.ground in pin_nets:
            plan.ground_slots.append(Slot(self.ground, 0, self.ground))
        self._place_nfets(plan)
        return plan

    def _estimate(self, devices):
        total = 0.0
        previous = None
        for device in devices:
            dims = self.dimensions(device)
            steps = self.pin_offsets(device)
            if previous is not None and self._may_join(previous, device):
                total += 2 * steps * self.pitches.column
            else:
                total += max(2 * dims.end + device.l + dims.gap, (2 * steps + 1) * self.pitches.column)
            previous = device
        return total

    def _may_join(self, first, second):
        if first.part not in self.share or second.part != first.part:
            return False
        same = (first.w, first.bulk, first.polarity) == (second.w, second.bulk, second.polarity)
        return same and bool({first.source, first.drain} & {second.source, second.drain})

    def _channel_nets(self):
        nets = set()
        for device in self.mos:
            strip = self.ground if device.polarity == "n" else device.bulk
            nets.add(device.gate)
            nets.update(net for net in (device.drain, device.source) if net != strip)
        return nets

    def _groups(self, boosted):
        groups = {net: Group(net) for net in boosted}
        main, _ = self.wells()
        for device in self.mims:
            if device.top in (self.ground, main):
                raise LayoutError(
                    f"{self.cell}: {device.name}: top plate on {device.top}, but a MIM is drawn only with its top plate on a boosted well or a channel net"
                )
            if device.top not in groups:
                groups[device.top] = Group(device.top, well=False)
            if abs(device.w - device.l) > 1e-9:
                raise LayoutError(f"{self.cell}: {device.name}: a MIM is drawn square, not {device.w} by {device.l} um")
            groups[device.top].caps.append(device)
        return [group for group in groups.values()]

    def _cap_plan(self, device):
        return cap.plan(Cap(f"{self.cell}_{device.name}", device.w, 1, 1), self.rules)

    def _cap_frame(self, device):
        # sheet and plate around the bottom via2 column at x = 0
        pitches = self.pitches
        snap_up = self.rules.snap_up
        half = pitches.pad2 / 2
        plate_left = snap_up(half + pitches.capm_to_via2)
        plate_right = plate_left + device.w
        sheet_left = -snap_up(pitches.via2 / 2 + pitches.m3_over_via2)
        sheet_right = plate_right + self.rules["capm.3"]
        return sheet_left, plate_left, plate_right, sheet_right

    def _pack_groups(self, groups):
        pitch = self.pitches.column
        cursor = 0.0
        for group in groups:
            placed = []
            for device in group.caps:
                sheet_left, _, plate_right, sheet_right = self._cap_frame(device)
                column = math.ceil((cursor - sheet_left) / pitch - 1e-6)
                placed.append(PlacedCap(device, self._cap_plan(device), column))
                cursor = column * pitch + plate_right + self.pitches.capm_to_metal3 + self.pitches.wide_m3_space
            group.caps = placed

            # a channel net's plates reach its track through an island right of the last sheet
            if not group.well:
                last = placed[-1]
                edge = last.landing * pitch + self._cap_frame(last.device)[2] + self.pitches.capm_to_metal3
                group.contact = math.ceil((edge + self.pitches.island / 2) / pitch - 1e-6)
                cursor = group.contact * pitch + self.pitches.island / 2 + self.pitches.capm_to_metal3

    def _group_centre(self, group):
        pitch = self.pitches.column
        left = group.caps[0].landing * pitch
        last = group.caps[-1]
        right = last.landing * pitch + self._cap_frame(last.device)[3]
        return (left + right) / 2

    def _place_pfets(self, segments, targets, main):
        pitch = self.pitches.column
        rules = self.rules
        well_gap = 2 * rules["diff/tap.8"] + rules["nwell.2a"]
        used = -1
        diff_right = None
        boosted = 0
        for index, segment in enumerate(segments):
            if diff_right is not None and segment.net != segments[index - 1].net:
                floor = diff_right + well_gap
            else:
                floor = None
            if segment.net != main and boosted < len(targets):
                width = self._estimate([item.device for item in segment.items])
                start = targets[boosted] - width / 2
                floor = max(floor or start, start)
                boosted += 1
            used, diff_right = self._place_items(segment, segment.items, used, diff_right, floor)
            for slot in segment.slots:
                used += 1
                slot.column = used
            segment.left = self.rules.snap(min([item.diff[0] for item in segment.items] + [slot.column * pitch - pitch / 2 for slot in segment.slots]))
            segment.right = self.rules.snap(max([item.diff[2] for item in segment.items] + [slot.column * pitch + pitch / 2 for slot in segment.slots]))
            diff_right = max(diff_right, segment.right) if diff_right is not None else segment.right

    def _joinable(self, previous, item):
        return "left" not in item.abutted and self._may_join(previous.device, item.device)

    def _join(self, previous, item, check):
        # fingers of one part abut on a shared source or drain column, either finger turned round to meet
        device = item.device
        turns = [previous.flipped]
        if "left" not in previous.abutted and check is None:
            turns.append(not previous.flipped)
        for turn in turns:
            meeting = previous.device.source if turn else previous.device.drain
            for flipped in (False, True):
                if (device.drain if flipped else device.source) != meeting:
                    continue
                if turn != previous.flipped:
                    previous.flipped = turn
                    self._pins(previous, self.pin_offsets(previous.device))
                item.flipped = flipped
                item.abutted = {"left"}
                item.gate_column = previous.gate_column + self.pin_offsets(previous.device) + self.pin_offsets(device)
                self._pins(item, self.pin_offsets(device))
                if check is None or check(item):
                    previous.abutted.add("right")
                    return True
        item.flipped = False
        item.abutted = set()
        return False

    def _place_items(self, owner, items, used, diff_right, floor=None, check=None, previous=None):
        pitch = self.pitches.column
        for item in items:
            device = item.device
            dims = self.dimensions(device)
            steps = self.pin_offsets(device)
            half = dims.end + device.l / 2
            if previous is not None and self._joinable(previous, item) and self._join(previous, item, check):
                previous.diff = self._diff(previous)
                item.diff = self._diff(item)
                diff_right = item.diff[2]
                used = max([pin.column for pin in item.pins] + [used])
                previous = item
                continue
            column = used + 1 + steps
            while True:
                gx = column * pitch
                left = gx - half
                if diff_right is not None and left < diff_right + dims.gap - 1e-9:
                    column += 1
                    continue
                if floor is not None and left < floor - 1e-9:
                    column += 1
                    continue
                item.gate_column = column
                self._pins(item, steps)
                if check is not None and not check(item):
                    column += 1
                    continue
                break
            item.diff = self._diff(item)
            diff_right = item.diff[2]
            used = max(pin.column for pin in item.pins) if item.pins else column
            previous = item
        return used, diff_right

    def _diff(self, item):
        # a shared side ends past its contact column, so the two fingers' diffusions overlap there
        device = item.device
        dims = self.dimensions(device)
        pitch = self.pitches.column
        steps = self.pin_offsets(device)
        gx = item.gate_column * pitch
        half = dims.end + device.l / 2
        shared = dims.cut / 2 + dims.diff_over_cut
        left = (gx - steps * pitch - shared) if "left" in item.abutted else gx - half
        right = (gx + steps * pitch + shared) if "right" in item.abutted else gx + half
        return (self.rules.snap(left), 0.0, self.rules.snap(right), device.w)

    def _pins(self, item, steps):
        device = item.device
        strip = self.ground if device.polarity == "n" else device.bulk
        side = "bottom" if device.polarity == "n" else "top"
        column = item.gate_column
        item.pins = [Pin(device.gate, column, side, device.name)]
        item.tied = {}
        for role, net in (("source", device.source), ("drain", device.drain)):
            offset = -steps if item.side(role) == "left" else steps
            item.tied[role] = net == strip
            if net != strip:
                item.pins.append(Pin(net, column + offset, side, device.name))

    def _place_groups(self, groups, segments):
        pitch = self.pitches.column
        points = []
        slot_columns = {slot.column for segment in segments for slot in segment.slots}
        for group in groups:
            if not group.well:
                points.append(Pin(group.net, group.contact, "point", group.caps[0].device.name))
                for placed in group.caps:
                    if placed.device.bottom != self.ground:
                        points.append(Pin(placed.device.bottom, placed.landing, "point", placed.device.name))
                continue
            strips = [segment for segment in segments if segment.net == group.net]
            allowed = []
            for segment in strips:
                low = math.ceil((segment.left + pitch) / pitch)
                high = math.floor((segment.right - pitch) / pitch)
                allowed.extend(column for column in range(low, high + 1) if column not in slot_columns)
            if not allowed:
                raise LayoutError(f"{self.cell}: the {group.net} well has no room for its capacitor contact")
            plates = []
            for placed in group.caps:
                _, plate_left, plate_right, _ = self._cap_frame(placed.device)
                metal = placed.plan.units[0].metal
                base = placed.landing * pitch + plate_left - placed.plan.units[0].plate[0]
                plates.append((base + metal[0], base + metal[2]))
                if placed.device.bottom != self.ground:
                    points.append(Pin(placed.device.bottom, placed.landing, "point", placed.device.name))
            half = self.pitches.riser / 2
            best = None
            for column in allowed:
                x = column * pitch
                for left, right in plates:
                    riser = min(max(x, left + half), right - half)
                    distance = abs(riser - x)
                    if best is None or distance < best[0]:
                        best = (distance, column, self.rules.snap(riser))
            group.island = best[1]
            group.riser = best[2]
        return points

    def _place_nfets(self, plan):
        pitch = self.pitches.column
        places = {}
        for item in plan.devices:
            for pin in item.pins:
                places.setdefault(pin.net, []).append(pin.column * pitch)
        for point in plan.points:
            places.setdefault(point.net, []).append(point.column * pitch)
        order = []
        last = 0.0
        for device in self.nfets:
            xs = [x for net in (device.gate, device.drain, device.source) if net != self.ground for x in places.get(net, [])]
            target = sum(xs) / len(xs) if xs else last
            last = target
            order.append((target, len(order), device))
        order.sort(key=lambda entry: (entry[0], entry[1]))

        # a held bank runs from its capacitor's net outwards: the held gates under the plate, then the
        # switches onto the held net, then the rest, so the held net's track ends where the others start
        held = {group.net for group in plan.groups if not group.well}
        if held and not self.pfets:
            def rank(device):
                touching = sum(net in held for net in (device.drain, device.source))
                return 0 if device.gate in held else 1 if touching == 2 else 2 if touching else 3

            order = [(0.0, index, device) for index, (_, _, device) in enumerate(sorted(order, key=lambda entry: rank(entry[2])))]
        plan.nfets = [Placed(device, segment=self.ground) for _, _, device in order]

        # held gates on shared diffusion are narrower than the plate, so the switches wait past its contact
        beyond = {}
        if held and not self.pfets:
            contact = max(group.contact for group in plan.groups if not group.well) * pitch
            beyond = {id(device): contact for device in self.nfets if device.gate not in held}
        top = [pin for pin in plan.pins() if pin.side in ("top", "point")]

        def acyclic(item):
            pins = top + [pin for other in plan.nfets if other.diff is not None for pin in other.pins] + item.pins
            return _order_of(_constraints(pins)) is not None

        used = -1
        diff_right = None
        previous = None
        for item in plan.nfets:
            target = next(entry[0] for entry in order if entry[2] is item.device)
            floor = max(target - self._estimate([item.device]) / 2, beyond.get(id(item.device), -math.inf))
            used, diff_right = self._place_items(self.ground, [item], used, diff_right, floor, acyclic, previous)
            previous = item
        for slot in plan.ground_slots:
            used += 1
            slot.column = used

    def route(self, plan):
        pitches = self.pitches
        pins = plan.pins()
        spans = {}
        for pin in pins:
            x = pin.column * pitches.column
            low, high = spans.get(pin.net, (x, x))
            spans[pin.net] = (min(low, x), max(high, x))
        end = pitches.via1 / 2 + pitches.m1_via_end
        shortest = self.rules.snap_up(self.rules["met1.6"] / pitches.stub)
        for net, (low, high) in spans.items():
            left, right = low - end, high + end
            grow = max(0.0, shortest - (right - left)) / 2
            spans[net] = (self.rules.snap(left - grow), self.rules.snap(right + grow))
        above = _constraints(pins)
        order = _order_of(above)
        if order is None:
            raise LayoutError(f"{self.cell}: the channel's vertical constraints form a cycle")
        tracks = {}
        rows = []
        remaining = [net for net in order]
        while remaining:
            placed = set(tracks)
            ready = [net for net in remaining if all(before in placed for before in above.get(net, ()))]
            ready.sort(key=lambda net: spans[net][0])
            row = []
            for net in ready:
                left, right = spans[net]
                if all(left >= other_right + pitches.m1_space - 1e-9 or right <= other_left - pitches.m1_space + 1e-9
                       for other_left, other_right in (spans[other] for other in row)):
                    row.append(net)
            for net in row:
                tracks[net] = len(rows)
            rows.append(row)
            remaining = [net for net in remaining if net not in tracks]
        plan.tracks = tracks
        plan.spans = spans


def _constraints(pins):
    """Net a must run above net b wherever a top stub, a point or a bottom stub share a column."""
    columns = {}
    for pin in pins:
        columns.setdefault(pin.column, {"top": set(), "point": set(), "bottom": set()})[pin.side].add(pin.net)
    above = {}
    for pin in pins:
        above.setdefault(pin.net, set())
    for sides in columns.values():
        for upper, lower in (("top", "point"), ("top", "bottom"), ("point", "bottom")):
            for first in sides[upper]:
                for second in sides[lower]:
                    if first != second:
                        above[second].add(first)
        if len(sides["point"]) > 1:
            above.setdefault("", set())
            return {"": {""}}
    return above


def _order_of(above):
    order = []
    done = set()
    pending = dict(above)
    while pending:
        ready = [net for net, befores in pending.items() if befores <= done]
        if not ready:
            return None
        for net in sorted(ready):
            order.append(net)
            done.add(net)
            del pending[net]
    return order


# banks


@dataclass
class Bank:
    planner: object
    plan: ChannelPlan
    offset: float = 0.0


@dataclass
class CellPlan:
    cell: str
    ground: str
    banks: list
    links: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    ring: tuple = None

    @property
    def devices(self):
        return [item for bank in self.banks for item in bank.plan.devices]

    @property
    def segments(self):
        return [segment for bank in self.banks for segment in bank.plan.segments]

    @property
    def groups(self):
        return [group for bank in self.banks for group in bank.plan.groups]

    @property
    def points(self):
        return [point for bank in self.banks for point in bank.plan.points]


def _unit(device):
    return device.name.split("/")[0]


def _nets(device):
    if isinstance(device, Mim):
        return {device.top, device.bottom}
    return {device.drain, device.gate, device.source, device.bulk}


def partition(devices, main, ground, estimate, slack=1.25):
    """Devices split into one bank a boosted well, each top-level instance kept whole."""
    wells = list(dict.fromkeys(device.bulk for device in devices
                               if isinstance(device, Mos) and device.polarity == "p" and device.bulk != main))
    if len(wells) < 2:
        return [list(devices)]
    units = {}
    for device in devices:
        units.setdefault(_unit(device), []).append(device)

    def nets(members):
        return set().union(*(_nets(device) for device in members)) - {main, ground}

    def widths(members):
        mos = [device for device in members if isinstance(device, Mos)]
        return tuple(estimate([device for device in mos if device.polarity == polarity]) for polarity in "np")

    banks = [[] for _ in wells]
    reached = [set() for _ in wells]
    loads = [[0.0, 0.0] for _ in wells]

    def assign(name, index):
        banks[index].append(name)
        reached[index] |= nets(units[name])
        for side, width in enumerate(widths(units[name])):
            loads[index][side] += width

    free = []
    for name, members in units.items():
        homes = [device.top if isinstance(device, Mim) else device.bulk for device in members
                 if isinstance(device, Mim) or device.polarity == "p"]
        home = next((wells.index(net) for net in homes if net in wells), None)
        if home is None:
            free.append(name)
        else:
            assign(name, home)

    # the rest follow their connections, a net of few instances binding hardest, while both rows of a bank
    # stay within a quarter of an even share
    fanout = {}
    for members in units.values():
        for net in nets(members):
            fanout[net] = fanout.get(net, 0) + 1
    total = [sum(widths(members)[side] for members in units.values()) for side in (0, 1)]
    share = [slack * width / len(wells) for width in total]
    while free:
        best = None
        for name in free:
            size = widths(units[name])
            for index in range(len(wells)):
                room = all(loads[index][side] + size[side] <= share[side] + 1e-9 for side in (0, 1))
                bond = sum(1 / (fanout[net] - 1) for net in nets(units[name]) & reached[index])
                key = (room, bond, -sum(loads[index]), -index)
                if best is None or key > best[0]:
                    best = (key, name, index)
        _, name, index = best
        free.remove(name)
        assign(name, index)
    return [[device for device in devices if _unit(device) in bank] for bank in banks]


def plan_cell(cell, kit, ports, devices, rules, slack=1.25, core=(), share=()):
    overall = Planner(cell, kit, ports, devices, rules, share=share)
    main, _ = overall.wells()
    inside = {id(device) for device in core}
    rest = [device for device in devices if id(device) not in inside]
    parts = partition(rest, main, overall.ground, overall._estimate, slack)
    if core:
        parts.insert(0, list(core))
    touched = [set().union(*(_nets(device) for device in part)) - {overall.ground} for part in parts]
    shared = {net for net in set().union(*touched) if sum(net in nets for nets in touched) > 1}
    # a bank's supply well goes whole beside its boosted well or split around it, whichever wires less
    banks = []
    for part in parts:
        tries = []
        for split in (False, True):
            planner = Planner(cell, kit, ports, part, rules, overall.ground, main, shared, share)
            planner.split = split
            trial = planner.place()
            planner.route(trial)
            length = sum(right - left for left, right in trial.spans.values())
            tries.append((max(trial.tracks.values(), default=0), length, split))
        planner = Planner(cell, kit, ports, part, rules, overall.ground, main, shared, share)
        planner.split = min(tries)[2]
        banks.append(Bank(planner, planner.place()))
    plan = CellPlan(cell, overall.ground, banks)

    # nets in several banks run on met2 columns beyond every other column
    present = [{pin.net for pin in bank.plan.pins()} - {overall.ground} for bank in banks]
    columns = []
    for bank in banks:
        columns.extend(pin.column for pin in bank.plan.pins())
        for group in bank.plan.groups:
            columns.append(group.island if group.well else group.contact)
            columns.extend(placed.landing for placed in group.caps)
    if columns:
        left, right = min(columns), max(columns)
        middle = (left + right) / 2
        for net in dict.fromkeys(net for nets in present for net in sorted(nets)):
            holders = [index for index, nets in enumerate(present) if net in nets]
            if len(holders) < 2:
                continue
            spots = [pin.column for index in holders for pin in banks[index].plan.pins() if pin.net == net]
            leftward = sum(spots) / len(spots) < middle

            # a net shared with a held bank leaves it on the side away from the held net
            for index in holders:
                held = [pin.column for group in banks[index].plan.groups if not group.well
                        for pin in banks[index].plan.pins() if pin.net == group.net and net != group.net]
                if held:
                    leftward = sum(held) / len(held) >= middle
            if leftward:
                left -= 1
                column = left
            else:
                right += 1
                column = right
            plan.links[net] = column
            for index in holders:
                side = "top" if index < holders[-1] else "bottom"
                banks[index].plan.links.append(Pin(net, column, side, "link"))
    for bank in banks:
        bank.planner.route(bank.plan)
    return plan


# drawing


class Drawer:
    def __init__(self, canvas, planner, plan):
        self.canvas = canvas
        self.rules = canvas.rules
        self.planner = planner
        self.plan = plan
        self.pitches = planner.pitches
        rules = self.rules
        self.strip = canvas.snap_up(rules["licon.1"] + 2 * rules["licon.7"])
        self.tap_gap = canvas.snap_up(max(
            rules["diff/tap.3"],
            rules.bloat(*IMPLANTS["n"][:2]) + rules.bloat(*TAP_IMPLANTS["ptap"][:2]),
            rules.bloat(*IMPLANTS["p"][:2]) + rules.bloat(*TAP_IMPLANTS["ntap"][:2]),
        ))
        self.pad_half = canvas.snap_up((rules["mcon.1"] + 2 * rules["met1.5"]) / 2 + 0.02)
        self.shapes = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        snap = self.canvas.snap
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.canvas.box(layer, *box)
        self.shapes.append((layer, box, net))
        return box

    def square(self, layer, x, y, size, net=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def x(self, column):
        return self.canvas.snap(column * self.pitches.column)

    # devices in their own frame: diffusion from y = 0 up to w, strip below, channel above

    def gate_middle(self, device):
        dims = self.planner.dimensions(device)
        return device.w + dims.strap_gap + dims.poly_over_cut + dims.cut / 2

    def reach(self, device):
        return self.gate_middle(device) + self.pad_half

    def pad_middle(self, device):
        dims = self.planner.dimensions(device)
        cuts = self._cuts(device)
        highest = self.gate_middle(device) - 2 * self.pad_half - dims.m1_space
        return self.canvas.snap_down(min(cuts[-1] + dims.cut / 2, highest))

    def _cuts(self, device):
        dims = self.planner.dimensions(device)
        cuts = cuts_along(0.0, device.w, dims.cut, dims.cut_space, dims.diff_over_cut_end, self.canvas.grid)
        if not cuts:
            raise LayoutError(f"{self.plan.cell}: {device.name}: width {device.w} um holds no diffusion contact")
        return cuts

    def device(self, item, place):
        device = item.device
        dims = self.planner.dimensions(device)
        canvas = self.canvas
        gx = self.x(item.gate_column)
        half_l = device.l / 2
        left, _, right, _ = item.diff
        cut = dims.cut

        def at(x0, y0, x1, y1):
            a, b = place(y0), place(y1)
            return x0, a, x1, b

        self.box("diff.drawing", *at(left, 0.0, right, device.w))
        pad_top = device.w + dims.strap_gap + dims.pad
        self.box("poly.drawing", *at(gx - half_l, -dims.poly_endcap, gx + half_l, pad_top))
        contact = device.w + dims.strap_gap + dims.poly_over_cut
        middle = contact + cut / 2
        self.box("licon1.drawing", *at(gx - cut / 2, contact, gx + cut / 2, contact + cut))
        grow = dims.npc_grow
        self.box("npc.drawing", *at(gx - cut / 2 - grow, contact - grow, gx + cut / 2 + grow, contact + cut + grow))
        reach = cut / 2 + dims.li_over_cut + canvas.grid * 2
        self.box("li1.drawing", *at(gx - reach, contact, gx + reach, contact + cut), device.gate)
        self.box("mcon.drawing", *at(gx - cut / 2, contact, gx + cut / 2, contact + cut))
        stub = self.pitches.stub
        self.box("met1.drawing", *at(gx - stub / 2, middle - self.pad_half, gx + stub / 2, middle + self.pad_half), device.gate)
        via = self.pitches.via1
        self.box("via.drawing", *at(gx - via / 2, middle - via / 2, gx + via / 2, middle + via / 2))
        item.pins[0].y = place(middle)

        # source on the left, drain on the right, each tied down to the strip or lifted to a pin
        cuts = self._cuts(device)
        pad_middle = self.pad_middle(device)
        shortest = canvas.snap_up(self.rules["li.6"] / cut) + canvas.grid
        steps = self.planner.pin_offsets(device)
        for role, net in (("source", device.source), ("drain", device.drain)):
            side = item.side(role)
            if side in item.abutted:
                contact_x = gx + (steps if side == "right" else -steps) * self.pitches.column - cut / 2
            elif side == "left":
                contact_x = gx - half_l - dims.cut_to_gate - cut
            else:
                contact_x = gx + half_l + dims.cut_to_gate
            contact_x = canvas.snap(contact_x)
            for y in cuts:
                self.box("licon1.drawing", *at(contact_x, y, contact_x + cut, y + cut))
            low = cuts[0] - dims.li_over_cut
            high = cuts[-1] + cut + dims.li_over_cut
            if item.tied[role]:
                low = -self.tap_gap - self.strip / 2
            else:
                low = min(low, pad_middle - cut / 2, high - shortest)
            self.box("li1.drawing", *at(contact_x, low, contact_x + cut, high), net)
            if item.tied[role]:
                continue
            pin = next(pin for pin in item.pins[1:] if pin.net == net and pin.column != item.gate_column
                       and (pin.column < item.gate_column) == (side == "left"))
            px = self.x(pin.column)
            centre = contact_x + cut / 2
            self.box("mcon.drawing", *at(contact_x, pad_middle - cut / 2, contact_x + cut, pad_middle + cut / 2))
            enclose = cut / 2 + dims.m1_over_mcon
            self.box("met1.drawing", *at(min(px - stub / 2, centre - enclose), pad_middle - self.pad_half,
                                         max(px + stub / 2, centre + enclose), pad_middle + self.pad_half), net)
            self.box("via.drawing", *at(px - via / 2, pad_middle - via / 2, px + via / 2, pad_middle + via / 2))
            pin.y = place(pad_middle)

    def tap_strip(self, kind, net, left, right, bottom):
        rules = self.rules
        top = bottom + self.strip
        self.box("tap.drawing", left, bottom, right, top)
        self.box("li1.drawing", left, bottom, right, top, net)
        self.box("met1.drawing", left, bottom, right, top, net)
        bloat = rules.bloat(*TAP_IMPLANTS[kind][:2])
        self.box(TAP_IMPLANTS[kind][2], left - bloat, bottom - bloat, right + bloat, top + bloat)
        cut = rules["licon.1"]
        across = self.canvas.snap((bottom + top - cut) / 2)
        for x in cuts_along(left, right, cut, rules["licon.2"], rules["licon.7"], self.canvas.grid):
            self.canvas.box("licon1.drawing", x, across, x + cut, across + cut)
        mcon = rules["mcon.1"]
        for x in cuts_along(left, right, mcon, rules["mcon.2"], rules["met1.5"], self.canvas.grid):
            self.canvas.box("mcon.drawing", x, across, x + mcon, across + mcon)
        return (left, bottom, right, top)

    def stub(self, column, low, high, net):
        half = self.pitches.stub / 2
        x = self.x(column)
        return self.box("met2.drawing", x - half, low, x + half, high, net)

    def via1(self, column, y):
        half = self.pitches.via1 / 2
        x = self.x(column)
        self.box("via.drawing", x - half, y - half, x + half, y + half)

    def stack(self, x, y, net, up_to="met3"):
        # via1 and via2 stacked on one met2 pad, with met3 over via2
        pitches = self.pitches
        self.square("via.drawing", x, y, pitches.via1)
        self.box("met2.drawing", x - pitches.pad2 / 2, y - pitches.pad2_long / 2, x + pitches.pad2 / 2, y + pitches.pad2_long / 2, net)
        self.square("via2.drawing", x, y, pitches.via2)


def _extent(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))


def layout(description, canvas):
    ports, devices = flatten(description.cell, description.text, description.subckt)
    plan = plan_cell(description.cell, description.kit, ports, devices, canvas.rules)
    draw_cell(canvas, plan, ports)
    return plan


def _stacking(rules, pitches):
    well_to_tap = max(rules["diff/tap.9"], rules["diff/tap.11"])
    pairs = [
        ("li1.drawing", "li1.drawing", rules["li.3"]),
        ("met1.drawing", "met1.drawing", pitches.m1_space),
        ("met2.drawing", "met2.drawing", pitches.m2_space),
        ("met3.drawing", "met3.drawing", pitches.wide_m3_space),
        ("met4.drawing", "met4.drawing", pitches.m4_space),
        ("capm.drawing", "capm.drawing", rules["capm.2a"]),
        ("capm.drawing", "met3.drawing", pitches.capm_to_metal3),
        ("met3.drawing", "capm.drawing", pitches.capm_to_metal3),
        ("poly.drawing", "poly.drawing", rules.value("poly.2", layer="allpoly")),
        ("nwell.drawing", "nwell.drawing", rules["nwell.2a"]),
        ("nwell.drawing", "tap.drawing", well_to_tap),
        ("nwell.drawing", "diff.drawing", well_to_tap),
        ("nsdm.drawing", "psdm.drawing", 0.0),
        ("psdm.drawing", "nsdm.drawing", 0.0),
    ]
    space = rules.value("diff/tap.3", layer="alldifflv")
    for lower in ("diff.drawing", "tap.drawing"):
        for upper in ("diff.drawing", "tap.drawing"):
            pairs.append((lower, upper, space))
    return pairs


def draw_cell(canvas, plan, ports):
    owners = {}
    for port in ports:
        for index, bank in enumerate(plan.banks):
            strips = {segment.net for segment in bank.plan.segments}
            if port in bank.plan.tracks or port == plan.ground or port in strips:
                owners[port] = index
                break
        else:
            raise LayoutError(f"{plan.cell}: port {port} has no metal to carry its label")

    # banks drawn alone, then stacked as close as the rules let them
    pitches = plan.banks[0].planner.pitches
    pairs = _stacking(canvas.rules, pitches)
    drawers = []
    tops = {}
    for index, bank in enumerate(plan.banks):
        child = canvas.child(f"{plan.cell}_bank{index}")
        drawer = draw_plan(child, bank.planner, bank.plan, [port for port in ports if owners[port] == index])
        extents = {name: child.extent([name]) for name in {pair[0] for pair in pairs} | {pair[1] for pair in pairs}}
        offset = 0.0
        for lower, upper, space in pairs:
            if index and lower in tops and extents[upper]:
                offset = max(offset, tops[lower] + space - extents[upper][1])
        bank.offset = canvas.snap_up(offset)
        for name, box in extents.items():
            if box:
                tops[name] = max(tops.get(name, box[3] + bank.offset), box[3] + bank.offset)
        canvas.place(child, 0.0, bank.offset)
        drawers.append(drawer)
        for net, (metal, box) in bank.plan.labels.items():
            plan.labels[net] = (metal, (box[0], box[1] + bank.offset, box[2], box[3] + bank.offset))
    canvas.flatten()

    # met2 columns of the nets shared by banks
    half = pitches.stub / 2
    for net, column in plan.links.items():
        ys = [drawer.track_y[net] + bank.offset for bank, drawer in zip(plan.banks, drawers) if net in drawer.track_y]
        x = canvas.snap(column * pitches.column)
        canvas.box("met2.drawing", x - half, min(ys) - pitches.reach, x + half, max(ys) + pitches.reach)

    # substrate strips joined by a met1 bar beyond the left edge
    if len(plan.banks) > 1:
        edge = canvas.extent(["met1.drawing"])[0] - pitches.m1_space
        width = drawers[0].strip
        strips = [(drawer.ground_strip, bank.offset) for bank, drawer in zip(plan.banks, drawers)]
        canvas.box("met1.drawing", edge - width, strips[0][1], edge, strips[-1][1] + width)
        for (left, bottom, _, top), offset in strips:
            canvas.box("met1.drawing", edge - width, bottom + offset, left, top + offset)
    for name in MERGED:
        canvas.merge(name)
    return drawers


def draw_plan(canvas, planner, plan, ports):
    drawer = Drawer(canvas, planner, plan)
    rules = canvas.rules
    pitches = planner.pitches
    snap_up = canvas.snap_up

    # heights: substrate strip, nfets, channel, pfets, well strips
    nfet_base = drawer.strip + drawer.tap_gap
    nfet_reach = max([drawer.reach(item.device) for item in plan.nfets] or [0.0])
    count = max(plan.tracks.values()) + 1 if plan.tracks else 0
    lowest = snap_up(nfet_base + nfet_reach + pitches.m1_space + pitches.stub / 2)
    track_y = {net: canvas.snap(lowest + (count - 1 - index) * pitches.track) for net, index in plan.tracks.items()}
    channel_top = lowest + (count - 1) * pitches.track + pitches.stub / 2
    pfets = [item for segment in plan.segments for item in segment.items]
    pfet_reach = max([drawer.reach(item.device) for item in pfets] or [0.0])
    pfet_base = snap_up(channel_top + pitches.m1_space + pfet_reach)
    well_strip = pfet_base + drawer.tap_gap
    strip_middle = canvas.snap(well_strip + drawer.strip / 2)
    ground_middle = canvas.snap(drawer.strip / 2)

    for item in plan.nfets:
        drawer.device(item, lambda y, base=nfet_base: canvas.snap(base + y))
    for item in pfets:
        drawer.device(item, lambda y, base=pfet_base: canvas.snap(base - y))

    # stubs from every pin to its track
    reach = pitches.reach
    for pin in plan.pins():
        if pin.side == "point":
            continue
        y = track_y[pin.net]
        if pin.owner == "link":
            drawer.via1(pin.column, y)
            continue
        if pin.owner.startswith("slot"):
            start = strip_middle if pin.side == "top" else ground_middle
            drawer.via1(pin.column, start)
        else:
            start = pin.y
        if pin.side == "top":
            drawer.stub(pin.column, y - reach, start + reach, pin.net)
        else:
            drawer.stub(pin.column, start - reach, y + reach, pin.net)
        drawer.via1(pin.column, y)
    tracks = {}
    for net, y in track_y.items():
        left, right = plan.spans[net]
        tracks[net] = drawer.box("met1.drawing", left, y - pitches.stub / 2, right, y + pitches.stub / 2, net)

    # implants, threshold and wells
    lvtn = rules.grow("LVTN")
    for items, polarity in ((plan.nfets, "n"), (pfets, "p")):
        if not items:
            continue
        diffs = [box for layer, box, _ in drawer.shapes if layer == "diff.drawing" and
                 ((box[1] >= nfet_base - 1e-9) if polarity == "n" else (box[3] <= pfet_base + 1e-9)) and
                 ((box[3] <= channel_top) if polarity == "n" else (box[1] >= channel_top))]
        region = _extent(diffs)
        bloat = rules.bloat(*IMPLANTS[polarity][:2])
        drawer.box(IMPLANTS[polarity][2], region[0] - bloat, region[1] - bloat, region[2] + bloat, region[3] + bloat)
        drawer.box("lvtn.drawing", region[0] - lvtn, region[1] - lvtn, region[2] + lvtn, region[3] + lvtn)

    enclosure = max(rules["diff/tap.8"], rules["diff/tap.10"])
    strips = {}
    for segment in plan.segments:
        box = drawer.tap_strip("ntap", segment.net, segment.left, segment.right, well_strip)
        strips.setdefault(segment.net, box)
        low = min(pfet_base - item.device.w for item in segment.items) if segment.items else well_strip
        drawer.box("nwell.drawing", segment.left - enclosure, low - enclosure, segment.right + enclosure, box[3] + enclosure)

    # capacitors, top-aligned below the well strips, and in a bank without them no lower than the substrate strip
    plate_top = canvas.snap_down(strip_middle - pitches.island / 2 - pitches.capm_to_metal3)
    tallest = max([placed.device.l for group in plan.groups for placed in group.caps] or [0.0])
    plate_top = max(plate_top, snap_up(tallest + rules["capm.3"]))
    drops = []
    for group in plan.groups:
        metals = []
        for placed in group.caps:
            metals.append(_capacitor(drawer, planner, placed, plate_top, track_y, ground_middle, drops))
        for first, second in zip(metals, metals[1:]):
            low = max(first[1], second[1])
            high = min(first[3], second[3])
            middle = canvas.snap((low + high) / 2)
            half = snap_up(max(cap.STRAP_WIDTH, rules["met4.1"]) / 2)
            drawer.box("met4.drawing", first[2], middle - half, second[0], middle + half, group.net)
        if not group.well:
            _contact(drawer, pitches, group, metals[-1], track_y[group.net])
            continue
        island_x = drawer.x(group.island)
        riser = group.riser
        half = pitches.riser / 2
        source = next(metal for metal in metals if metal[0] + half - 1e-9 <= riser <= metal[2] - half + 1e-9)
        drawer.box("met4.drawing", riser - half, source[3] - half, riser + half, strip_middle + half, group.net)
        if abs(riser - island_x) > 1e-9:
            drawer.box("met4.drawing", riser - half, strip_middle - half, island_x + half, strip_middle + half, group.net)
        drawer.square("met3.drawing", island_x, strip_middle, pitches.island, group.net)
        drawer.square("via3.drawing", island_x, strip_middle, pitches.via3)
        drawer.stack(island_x, strip_middle, group.net)

    # substrate strip across the whole cell
    everything = _extent(box for _, box, _ in drawer.shapes)
    left, right = everything[0], everything[2]
    drawer.tap_strip("ptap", plan.ground, left, right, 0.0)
    for x in drops:
        drawer.stack(x, ground_middle, plan.ground)

    # port labels on metal 1: strips for the supplies, tracks for the rest
    for port in ports:
        if port in tracks:
            box = tracks[port]
        elif port == plan.ground:
            box = (left, 0.0, right, drawer.strip)
        elif port in strips:
            box = strips[port]
        else:
            raise LayoutError(f"{plan.cell}: port {port} has no metal to carry its label")
        canvas.label("met1", port, *box)
        plan.labels[port] = ("met1", box)
    for name in MERGED:
        canvas.merge(name)
    drawer.track_y = track_y
    drawer.ground_middle = ground_middle
    drawer.ground_strip = (left, 0.0, right, drawer.strip)
    return drawer


def _contact(drawer, pitches, group, metal, y):
    # top plate out to the right on met4, then down to its track through via3, via2 and via1
    canvas = drawer.canvas
    half = pitches.riser / 2
    x = drawer.x(group.contact)
    level = canvas.snap(min(max(y, metal[1] + half), metal[3] - half))
    drawer.box("met4.drawing", metal[2] - half, level - half, x + half, level + half, group.net)
    drawer.box("met4.drawing", x - half, min(y, level) - half, x + half, max(y, level) + half, group.net)
    drawer.square("met3.drawing", x, y, pitches.island, group.net)
    drawer.square("via3.drawing", x, y, pitches.via3)
    drawer.stack(x, y, group.net)


def _capacitor(drawer, planner, placed, plate_top, track_y, ground_middle, drops):
    canvas = drawer.canvas
    rules = drawer.rules
    pitches = planner.pitches
    device = placed.device
    sheet_left, plate_left, plate_right, sheet_right = planner._cap_frame(device)
    x = drawer.x(placed.landing)
    unit = placed.plan.units[0]
    dx = canvas.snap(x + plate_left - unit.plate[0])
    dy = canvas.snap(plate_top - unit.plate[3])

    def shift(box):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    plate = shift(unit.plate)
    placed.x, placed.y = plate[0], plate[1]
    margin = rules["capm.3"]
    sheet = drawer.box("met3.drawing", x + sheet_left, plate[1] - margin, x + sheet_right, plate[3] + margin, device.bottom)
    drawer.box("capm.drawing", *plate, device.top)
    metal = drawer.box("met4.drawing", *shift(unit.metal), device.top)
    for cut in unit.cuts:
        drawer.box("via3.drawing", *shift(cut))

    # bottom plate: down to the substrate strip, or onto its net's track in the channel
    half = -sheet_left
    if device.bottom == planner.ground:
        target = ground_middle
        drops.append(x)
    else:
        target = track_y[device.bottom]
        drawer.stack(x, target, device.bottom)
    if target - half < sheet[1]:
        drawer.box("met3.drawing", x - half, target - half, x + half, sheet[1], device.bottom)
    elif target + half > sheet[3]:
        drawer.box("met3.drawing", x - half, sheet[3], x + half, target + half, device.bottom)
    return metal


def draw(description):
    canvas = Canvas(description.cell, description.kit)
    layout(description, canvas)
    return canvas


def held_parts(block):
    """Parts on the top plate net of the block's capacitor parts, with those capacitors."""
    held = {part.nets["top"] for part in block.parts if part.description.kind == "cap"}
    return [part.name for part in block.parts if held & set(part.nets.values())]


def layout_block(block, canvas):
    ports, devices = flatten_block(block)

    # the held gate's parts get a bank of their own, so that no drive net shares its channel
    held = held_parts(block)
    core = [device for device in devices if device.part in held]

    # the drive's netlist keeps its own islands, as in its own cell
    share = {part.name for part in block.parts if part.description.kind != "netlist"}

    # a block has many more devices than wells, and its shared rows are estimated at their own pitch, so its
    # banks are held to within 2% of an even share
    plan = plan_cell(block.cell, block.kit, ports, devices, canvas.rules, slack=1.02, core=core, share=share)
    drawers = draw_cell(canvas, plan, ports)
    plan.ring = _ring(canvas, plan, drawers)
    return plan


def _ring(canvas, plan, drawers):
    rules = canvas.rules
    ring = Ring(canvas, "ptap", plan.ground)
    tap_bloat = rules.bloat(*TAP_IMPLANTS["ptap"][:2])
    device_bloat = rules.bloat(*IMPLANTS["n"][:2])
    well_bloat = rules.bloat(*TAP_IMPLANTS["ntap"][:2])
    spacing = {
        "diff.drawing": max(rules["diff/tap.3"], device_bloat + tap_bloat),
        "tap.drawing": max(rules["diff/tap.3"], well_bloat + tap_bloat),
        "nwell.drawing": max(rules["diff/tap.9"], rules["diff/tap.11"]),
        "nsdm.drawing": tap_bloat,
        "poly.drawing": rules["poly.5"],
        "licon1.drawing": max(rules["licon.14"], rules["licon.9 + psdm.5a"]),
        "li1.drawing": rules["li.3"],
        "met1.drawing": rules["met1.2"],
    }

    # every shape is kept clear, the substrate strips too, and the strips are then joined to the ring on met1
    boxes = []
    for layer, space in spacing.items():
        box = canvas.extent([layer])
        if box:
            boxes.append((box[0] - space, box[1] - space, box[2] + space, box[3] + space))
    inner = _extent(boxes)
    inner = (canvas.snap_down(inner[0]), canvas.snap_down(inner[1]), canvas.snap_up(inner[2]), canvas.snap_up(inner[3]))
    outer = ring.draw(inner)

    # p+ implant of each strip carried out to the ring's, so no narrow implant gap is left between them
    for index, (bank, drawer) in enumerate(zip(plan.banks, drawers)):
        left, bottom, _, top = drawer.ground_strip
        bottom, top = bottom + bank.offset, top + bank.offset
        canvas.box("met1.drawing", inner[0], bottom, left, top)
        low = inner[1] if index == 0 else bottom - tap_bloat
        canvas.box("psdm.drawing", inner[0], low, inner[2], top + tap_bloat)
    for name in ("tap.drawing", "li1.drawing", "met1.drawing", "psdm.drawing"):
        canvas.merge(name)
    return outer


def draw_block(block):
    canvas = Canvas(block.cell, block.kit)
    layout_block(block, canvas)
    return canvas
