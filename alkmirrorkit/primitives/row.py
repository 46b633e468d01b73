import math
from dataclasses import dataclass, field
from fractions import Fraction

from ..errors import LayoutError
from ..geometry import bounds, cuts_along

DUMMY = "dummy"
NM = 1000


@dataclass
class Gate:
    device: str
    w: float = 0.0
    x: float = 0.0


@dataclass
class RowPlan:
    regions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    breaks: set = field(default_factory=set)
    region_x: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    strip_widths: list = field(default_factory=list)
    region_strips: list = field(default_factory=list)
    unit_pitch: float = 0.0


def plan(sequence, fingers, dummies, nets, dummy_net, widths=None):
    row = RowPlan()
    widths = widths or {}
    width = widths.get(sequence[0], 0.0)

    def add_gate(device, far):
        row.gates.append(Gate(device, width))
        row.regions.append(far)

    def start(net):
        if not row.regions:
            row.regions.append(net)
        elif row.regions[-1] != net or row.gates[-1].w != width:
            row.breaks.add(len(row.gates))
            row.regions.append(net)

    for _ in range(dummies):
        start(dummy_net)
        add_gate(DUMMY, dummy_net)

    for letter in sequence:
        width = widths.get(letter, 0.0)
        drain, _, source = nets[letter]
        if row.regions and row.regions[-1] == drain and drain != source:
            ends = (drain, source)
        else:
            ends = (source, drain)
        start(ends[0])
        for finger in range(fingers):
            add_gate(letter, ends[(finger + 1) % 2])

    for _ in range(dummies):
        start(dummy_net)
        add_gate(DUMMY, dummy_net)
    return row


class Dimensions:
    def __init__(self, rules, w, l, polarity):
        self.rules = rules
        self.w = w
        self.l = l
        fet = f"{polarity}fetlvt"
        snap_up = rules.snap_up
        self.cut = rules["licon.1"]
        self.cut_space = rules["licon.2"]
        self.cut_to_gate = rules.value("licon.11", layer=fet)
        self.diff_over_cut = rules["licon.5a"]
        self.diff_over_cut_end = rules["licon.5c"]
        self.poly_over_cut = rules["licon.8"]
        self.poly_endcap = rules.value("poly.8", layer="allfetsstd")
        self.li_over_cut = rules["li.5"]
        self.li_space = rules["li.3"]
        self.mcon = rules["mcon.1"]
        self.m1_over_mcon = rules["met1.4"]
        self.m1_over_mcon_end = rules["met1.5"]
        self.m1_space = rules["met1.2"]
        self.m1_area = rules["met1.6"]
        self.npc_grow = rules.grow("NPC")
        self.npc_bridge = rules.bridge("NPC")
        self.inner = snap_up(2 * self.cut_to_gate + self.cut)
        self.end = snap_up(max(rules["poly.7"], self.cut_to_gate + self.cut + self.diff_over_cut))
        self.gap = snap_up(rules["diff/tap.3"])
        li_top = self.diff_over_cut_end - self.li_over_cut
        self.strap_gap = snap_up(
            max(
                rules["poly.4"],
                rules["licon.9 + psdm.5a" if polarity == "p" else "licon.14"] - self.poly_over_cut,
                self.li_space - li_top - self.poly_over_cut,
                self.poly_endcap,
            )
        )
        self.pad = snap_up(self.cut + 2 * self.poly_over_cut)
        self.rail = snap_up(self.mcon + 2 * self.m1_over_mcon)

    def place(self, row, fingers):
        def nm(value):
            return int(round(value * NM))

        end, inner, gap, l = nm(self.end), nm(self.inner), nm(self.gap), nm(self.l)
        to_gate, cut = nm(self.cut_to_gate), nm(self.cut)
        x = 0
        strip_start = 0
        strips = []
        region_x = []
        row.strip_widths = [row.gates[0].w or self.w]
        row.region_strips = [0]
        for index, gate in enumerate(row.gates):
            if index in row.breaks:
                region_x.append(x + to_gate)
                x += end
                strips.append((strip_start, x))
                x += gap
                strip_start = x
                region_x.append(x + end - to_gate - cut)
                x += end
                row.strip_widths.append(gate.w or self.w)
                row.region_strips.append(len(strips))
            elif index == 0:
                region_x.append(x + end - to_gate - cut)
                x += end
            else:
                region_x.append(x + to_gate)
                x += inner
            gate.x = x / NM
            gate.w = gate.w or self.w
            row.region_strips.append(len(strips))
            x += l
        region_x.append(x + to_gate)
        x += end
        strips.append((strip_start, x))
        row.region_x = [value / NM for value in region_x]
        row.strips = [(left / NM, right / NM) for left, right in strips]
        row.unit_pitch = fingers * (inner + l) / NM
        return row


def centroids(row, l):
    sums = {}
    for gate in row.gates:
        if gate.device == DUMMY:
            continue
        total, count = sums.get(gate.device, (0, 0))
        sums[gate.device] = (total + int(round(gate.x * NM)) * 2 + int(round(l * NM)), count + 1)
    return {device: Fraction(total, 2 * count * NM) for device, (total, count) in sums.items()}


def row_centroids(rows, l):
    """Centroids over several rows: x in um on drawn positions, y as a mean row number."""
    sums = {}
    for number, row in enumerate(rows):
        for device, x in centroids(row, l).items():
            count = sum(gate.device == device for gate in row.gates)
            total_x, total_y, total = sums.get(device, (0, 0, 0))
            sums[device] = (total_x + x * count, total_y + number * count, total + count)
    return {device: (Fraction(x) / total, Fraction(y, total)) for device, (x, y, total) in sums.items()}


def worst_pair(places, pitch):
    """The pair of centroids furthest apart, with the offset in pitches."""
    pitch = Fraction(int(round(pitch * NM)), NM)
    worst = None
    devices = sorted(places)
    for index, first in enumerate(devices):
        for second in devices[index + 1:]:
            offset = abs(places[first] - places[second]) / pitch
            if worst is None or offset > worst[4]:
                worst = (first, places[first], second, places[second], offset)
    return worst


def centroid_fault(row, l):
    """The worst pair of device centroids further apart than half a unit pitch, or None."""
    worst = worst_pair(centroids(row, l), row.unit_pitch)
    if worst is None or worst[4] <= Fraction(1, 2):
        return None
    return worst


class RowDrawer:
    def __init__(self, canvas, dimensions, polarity, dummy_net, implant, tie="ring", rail_gap=None):
        self.canvas = canvas
        self.rules = canvas.rules
        self.dims = dimensions
        self.w = dimensions.w
        self.l = dimensions.l
        self.polarity = polarity
        self.dummy_net = dummy_net
        self.implant = implant
        self.tie = tie
        self.rail_gap = rail_gap if rail_gap is not None else dimensions.m1_space
        self.narrowest = dimensions.w
        self.owned = []
        self.ring_links = []
        self.npc = []
        self.gate_net = None
        self.gate_strip = None
        self.outside = False

    def record(self, layer, box, net=None):
        self.owned.append((layer, box, net))
        if layer != "pcut":
            self.canvas.box(layer, *box)

    def draw(self, row, gate_nets, rail_nets):
        dims = self.dims
        canvas = self.canvas
        for (left, right), width in zip(row.strips, row.strip_widths):
            self.record("diff.drawing", (left, 0.0, right, width))

        self.w = max(row.strip_widths)
        self.narrowest = min(row.strip_widths)
        self.region_spans = []
        for left, strip in zip(row.region_x, row.region_strips):
            cuts = self._cuts(row.strip_widths[strip])
            for y in cuts:
                canvas.box("licon1.drawing", left, y, left + dims.cut, y + dims.cut)
            self.region_spans.append((cuts[0] - dims.li_over_cut, cuts[-1] + dims.cut + dims.li_over_cut))
        self.li_span = self._span(self.narrowest)

        self.regions = list(zip(row.regions, row.region_x))
        self.gates = row.gates
        self.breaks = row.breaks
        rails = self._rail_rows(rail_nets)
        self._gates(row, gate_nets)
        self._region_straps(rails)
        self._rails(rails)
        self._bridge_npc()
        self._implants()
        return self.rail_boxes

    def _cuts(self, width):
        dims = self.dims
        cuts = cuts_along(0.0, width, dims.cut, dims.cut_space, dims.diff_over_cut_end, self.canvas.grid)
        if not cuts:
            raise LayoutError(f"finger width {width} um holds no diffusion contact")
        return cuts

    def _span(self, width):
        cuts = self._cuts(width)
        return (cuts[0] - self.dims.li_over_cut, cuts[-1] + self.dims.cut + self.dims.li_over_cut)

    def fits(self, count, width=None):
        low, high = self._span(width or self.narrowest)
        return count * self.dims.rail + (count - 1) * self.rail_gap <= high - low + 1e-9

    def _rail_rows(self, nets_top_down):
        dims = self.dims
        canvas = self.canvas
        count = len(nets_top_down)
        low, high = self.li_span
        rails = {}
        if self.fits(count):
            pitch = canvas.snap_down((high - low - dims.rail) / (count - 1)) if count > 1 else 0.0
            for index, net in enumerate(nets_top_down):
                top = round(high - index * pitch, 6)
                rails[net] = (round(top - dims.rail, 6), top)
            return rails

        # rails below the dummy pads when the finger cannot hold them
        self.outside = True
        top = -(dims.strap_gap + dims.pad)
        for net in nets_top_down:
            rails[net] = (round(top - dims.rail, 6), round(top, 6))
            top -= dims.rail + self.rail_gap
        return rails

    def _gates(self, row, gate_nets):
        dims = self.dims
        top_strap = self.w + dims.strap_gap
        bottom_pad = -dims.strap_gap
        strap_gates = {}
        self.local_ties = []
        self.gate_strips = {}
        for index, gate in enumerate(row.gates):
            if gate.device == DUMMY:
                self.record("poly.drawing", (gate.x, bottom_pad - dims.pad, gate.x + self.l, gate.w + dims.poly_endcap))
                x0, y0 = self._poly_cut(gate.x, bottom_pad - dims.pad)
                if not self.outside and self.tie == "ring":
                    reach = dims.li_over_cut
                    self.record("li1.drawing", (x0 - reach, y0, x0 + dims.cut + reach, y0 + dims.cut), self.dummy_net)
                    self.ring_links.append(("li1.drawing", x0, x0 + dims.cut, y0, self.dummy_net))
                elif not self.outside:
                    self.local_ties.append((index, y0))
            else:
                strap_gates.setdefault(gate_nets[gate.device], []).append(gate)
        if len(strap_gates) > 1:
            tied = sorted(set(strap_gates) & set(row.regions))
            if tied:
                raise LayoutError(f"gate net {tied[0]} is also a drain, which is drawn only in a row with one gate net")
            self._gate_levels(strap_gates, top_strap)
            return
        for net, gates in strap_gates.items():
            for gate in gates:
                self.record("poly.drawing", (gate.x, -dims.poly_endcap, gate.x + self.l, top_strap + dims.pad))
            self.record("poly.drawing", (gates[0].x, top_strap, gates[-1].x + self.l, top_strap + dims.pad))
            for gate in gates:
                self._poly_cut(gate.x, top_strap)
            self._gate_metal(net, gates, top_strap)

    def _poly_cut(self, gate_x, pad_bottom):
        dims = self.dims
        canvas = self.canvas
        x0 = canvas.snap(gate_x + (self.l - dims.cut) / 2)
        y0 = round(pad_bottom + dims.poly_over_cut, 6)
        canvas.box("licon1.drawing", x0, y0, x0 + dims.cut, y0 + dims.cut)
        grow = dims.npc_grow
        box = (x0 - grow, y0 - grow, x0 + dims.cut + grow, y0 + dims.cut + grow)
        self.npc.append(box)
        self.record("npc.drawing", box)
        self.record("pcut", (x0, y0, x0 + dims.cut, y0 + dims.cut))
        return x0, y0

    def _gate_metal(self, net, gates, strap_bottom):
        dims = self.dims
        canvas = self.canvas
        y0 = strap_bottom + dims.poly_over_cut
        xs = [canvas.snap(gate.x + (self.l - dims.cut) / 2) for gate in gates]
        self.record(
            "li1.drawing",
            (xs[0] - dims.li_over_cut, y0, xs[-1] + dims.cut + dims.li_over_cut, y0 + dims.cut),
            net,
        )
        for x0 in xs:
            canvas.box("mcon.drawing", x0, y0, x0 + dims.mcon, y0 + dims.mcon)
        enclose = dims.m1_over_mcon
        left, right = self._min_area(xs[0] - dims.m1_over_mcon_end, xs[-1] + dims.mcon + dims.m1_over_mcon_end)
        self.gate_strip = (left, y0 - enclose, right, y0 + dims.mcon + enclose)
        self.record("met1.drawing", self.gate_strip, net)
        self.gate_strips[net] = self.gate_strip
        self.gate_net = net
        self.gate_mcon_x = (xs[0], xs[-1])

    def _gate_levels(self, strap_gates, top_strap):
        # one contact a gate, and a metal 1 strap a gate net, each a level higher, reached on li
        dims = self.dims
        canvas = self.canvas
        y0 = round(top_strap + dims.poly_over_cut, 6)
        level = dims.rail + self.rail_gap
        reach = dims.li_over_cut
        for order, (net, gates) in enumerate(strap_gates.items()):
            bottom = round(y0 - dims.m1_over_mcon + order * level, 6)
            mcon_y = round(bottom + dims.m1_over_mcon, 6)
            xs = []
            for gate in gates:
                self.record("poly.drawing", (gate.x, -dims.poly_endcap, gate.x + self.l, top_strap + dims.pad))
                x0, _ = self._poly_cut(gate.x, top_strap)
                self.record("li1.drawing", (x0 - reach, y0, x0 + dims.cut + reach, mcon_y + dims.mcon), net)
                canvas.box("mcon.drawing", x0, mcon_y, x0 + dims.mcon, mcon_y + dims.mcon)
                xs.append(x0)
            left, right = self._min_area(xs[0] - dims.m1_over_mcon_end, xs[-1] + dims.mcon + dims.m1_over_mcon_end)
            strip = (left, bottom, right, round(bottom + dims.rail, 6))
            self.record("met1.drawing", strip, net)
            self.gate_strips[net] = strip

    def _region_straps(self, rails):
        dims = self.dims
        canvas = self.canvas
        mcon_offset = (dims.cut - dims.mcon) / 2
        self.mcon_x = {}
        for (net, left), (low, high) in zip(self.regions, self.region_spans):
            if net not in rails:
                raise LayoutError(f"no rail for net {net}")
            bottom, _ = rails[net]
            y0 = round(bottom + dims.m1_over_mcon, 6)
            strap_low = min(low, y0)
            self.record("li1.drawing", (left, strap_low, left + dims.cut, high), net)
            x0 = canvas.snap(left + mcon_offset)
            canvas.box("mcon.drawing", x0, y0, x0 + dims.mcon, y0 + dims.mcon)
            self.mcon_x.setdefault(net, []).append(x0)

        # a dummy gate away from the ring ties to the supply strips on its either side
        for index, y0 in self.local_ties:
            left, right = self._flanks(index)
            high = self._span(self.gates[index].w)[1]
            self.record("li1.drawing", (left, y0, right, high), self.dummy_net)
        if not self.outside:
            return

        # dummy gates tie down across the rails on li, flanked by their own regions
        lowest = min(bottom for bottom, _ in rails.values())
        for index, gate in enumerate(self.gates):
            if gate.device != DUMMY:
                continue
            left, right = self._flanks(index)
            high = self._span(gate.w)[1]
            self.record("li1.drawing", (left, lowest, right, high), self.dummy_net)
            if self.tie == "ring":
                self.ring_links.append(("li1.drawing", left, right, lowest, self.dummy_net))

    def _flanks(self, index):
        first = index + sum(1 for place in self.breaks if place <= index)
        return self.regions[first][1], self.regions[first + 1][1] + self.dims.cut

    def _rails(self, rails):
        dims = self.dims
        canvas = self.canvas
        xs = {net: list(places) for net, places in self.mcon_x.items()}
        if self.gate_net in rails:
            xs[self.gate_net].extend(self.gate_mcon_x)
        self.rail_boxes = {}
        for net, (bottom, top) in rails.items():
            left, right = self._min_area(min(xs[net]) - dims.m1_over_mcon_end, max(xs[net]) + dims.mcon + dims.m1_over_mcon_end)
            box = (left, bottom, right, top)
            self.rail_boxes[net] = box
            self.record("met1.drawing", box, net)
        if self.gate_net in rails:
            bottom, top = rails[self.gate_net]
            for x0 in self.gate_mcon_x:
                stub = (
                    x0 - dims.m1_over_mcon_end,
                    bottom,
                    x0 + dims.mcon + dims.m1_over_mcon_end,
                    self.gate_strip[1] + dims.rail,
                )
                self.record("met1.drawing", stub, self.gate_net)

    def _min_area(self, left, right):
        # a metal 1 strap as wide as a rail, lengthened evenly to the minimum area
        dims = self.dims
        shortfall = dims.m1_area / dims.rail - (right - left)
        if shortfall > 0:
            grow = self.canvas.snap_up(shortfall / 2)
            left, right = left - grow, right + grow
        return round(left, 6), round(right, 6)

    def _bridge_npc(self):
        # magic bridges nitride cuts closer than its bridge distance on output; draw the bridge here
        rows = {}
        for box in self.npc:
            rows.setdefault((box[1], box[3]), []).append(box)
        for (bottom, top), boxes in rows.items():
            boxes.sort()
            for before, after in zip(boxes, boxes[1:]):
                space = round(after[0] - before[2], 6)
                if 0 < space < self.dims.npc_bridge:
                    self.record("npc.drawing", (before[2], bottom, after[0], top))

    def extent(self, layers=None):
        return bounds(box for layer, box, _ in self.owned if layers is None or layer in layers)

    def _implants(self):
        rules = self.rules
        diff = self.extent(["diff.drawing"])
        bloat = rules.bloat(self.implant[0], self.implant[1])
        self.record(self.implant[2], (diff[0] - bloat, diff[1] - bloat, diff[2] + bloat, diff[3] + bloat))
        grow = rules.grow("LVTN")
        left = self.gates[0].x - grow
        right = self.gates[-1].x + self.l + grow
        self.record("lvtn.drawing", (left, -grow, right, self.w + grow))
