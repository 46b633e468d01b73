from dataclasses import dataclass, field

from ..errors import LayoutError
from ..geometry import cuts_along

DUMMY = "dummy"


@dataclass
class Gate:
    device: str
    x: float = 0.0


@dataclass
class RowPlan:
    regions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    breaks: set = field(default_factory=set)


def plan(sequence, fingers, dummies, nets, dummy_net):
    row = RowPlan()

    def add_gate(device, far):
        row.gates.append(Gate(device))
        row.regions.append(far)

    def start(net):
        if not row.regions:
            row.regions.append(net)
        elif row.regions[-1] != net:
            row.breaks.add(len(row.gates))
            row.regions.append(net)

    for _ in range(dummies):
        start(dummy_net)
        add_gate(DUMMY, dummy_net)

    for letter in sequence:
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


class RowDrawer:
    def __init__(self, canvas, w, l, polarity, dummy_net, implant):
        self.canvas = canvas
        self.rules = canvas.rules
        self.w = w
        self.l = l
        self.polarity = polarity
        self.dummy_net = dummy_net
        self.implant = implant
        self.owned = []
        self.ring_links = []
        self.gate_net = None
        self.gate_strip = None
        self._dimensions()

    def _dimensions(self):
        rules = self.rules
        canvas = self.canvas
        fet = f"{self.polarity}fetlvt"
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
        self.mcon_space = rules["mcon.2"]
        self.m1_over_mcon = rules["met1.4"]
        self.m1_over_mcon_end = rules["met1.5"]
        self.m1_space = rules["met1.2"]
        self.poly_to_diff = rules["poly.4"]
        self.poly_cut_to_diff = rules["licon.14"]
        self.npc_grow = rules.grow("NPC")
        self.inner = canvas.snap_up(2 * self.cut_to_gate + self.cut)
        self.end = canvas.snap_up(max(rules["poly.7"], self.cut_to_gate + self.cut + self.diff_over_cut))
        self.gap = canvas.snap_up(rules["diff/tap.3"])
        li_top = self.diff_over_cut_end - self.li_over_cut
        self.strap_gap = canvas.snap_up(
            max(
                self.poly_to_diff,
                self.poly_cut_to_diff - self.poly_over_cut,
                self.li_space - li_top - self.poly_over_cut,
                self.poly_endcap,
            )
        )
        self.pad = canvas.snap_up(self.cut + 2 * self.poly_over_cut)
        self.rail = canvas.snap_up(self.mcon + 2 * self.m1_over_mcon)

    def record(self, layer, box, net=None):
        self.owned.append((layer, box, net))
        if layer != "pcut":
            self.canvas.box(layer, *box)

    def draw(self, row, gate_nets):
        canvas = self.canvas
        w = self.w
        x = 0.0
        strips = []
        strip_start = 0.0
        region_x = []
        for index, gate in enumerate(row.gates):
            if index in row.breaks:
                region_x.append(x + self.cut_to_gate)
                x += self.end
                strips.append((strip_start, x))
                x += self.gap
                strip_start = x
                region_x.append(x + self.end - self.cut_to_gate - self.cut)
                x += self.end
            elif index == 0:
                region_x.append(x + self.end - self.cut_to_gate - self.cut)
                x += self.end
            else:
                region_x.append(x + self.cut_to_gate)
                x += self.inner
            gate.x = x
            x += self.l
        region_x.append(x + self.cut_to_gate)
        x += self.end
        strips.append((strip_start, x))

        for left, right in strips:
            self.record("diff.drawing", (left, 0.0, right, w))

        cuts = cuts_along(0.0, w, self.cut, self.cut_space, self.diff_over_cut_end, canvas.grid)
        if not cuts:
            raise LayoutError(f"finger width {w} um holds no diffusion contact")
        li_low = cuts[0] - self.li_over_cut
        li_high = cuts[-1] + self.cut + self.li_over_cut
        self.li_span = (li_low, li_high)
        for net, left in zip(row.regions, region_x):
            for y in cuts:
                canvas.box("licon1.drawing", left, y, left + self.cut, y + self.cut)
            self.record("li1.drawing", (left, li_low, left + self.cut, li_high), net)

        top_strap = w + self.strap_gap
        bottom_pad = -self.strap_gap
        strap_gates = {}
        for gate in row.gates:
            if gate.device == DUMMY:
                self.record("poly.drawing", (gate.x, bottom_pad - self.pad, gate.x + self.l, w + self.poly_endcap))
                self._poly_cut(gate.x, bottom_pad - self.pad, self.dummy_net, link=True)
            else:
                net = gate_nets[gate.device]
                strap_gates.setdefault(net, []).append(gate)
        if len(strap_gates) > 1:
            raise LayoutError("a row with more than one gate net is not drawn yet")
        for net, gates in strap_gates.items():
            for gate in gates:
                self.record("poly.drawing", (gate.x, -self.poly_endcap, gate.x + self.l, top_strap + self.pad))
            left = gates[0].x
            right = gates[-1].x + self.l
            self.record("poly.drawing", (left, top_strap, right, top_strap + self.pad))
            for gate in gates:
                self._poly_cut(gate.x, top_strap, net)
            self._gate_metal(net, gates, top_strap)

        self.regions = list(zip(row.regions, region_x))
        self.gates = row.gates
        self._implants()

    def _poly_cut(self, gate_x, pad_bottom, net, link=False):
        canvas = self.canvas
        x0 = canvas.snap(gate_x + (self.l - self.cut) / 2)
        y0 = pad_bottom + self.poly_over_cut
        canvas.box("licon1.drawing", x0, y0, x0 + self.cut, y0 + self.cut)
        grow = self.npc_grow
        self.record("npc.drawing", (x0 - grow, y0 - grow, x0 + self.cut + grow, y0 + self.cut + grow))
        self.record("pcut", (x0, y0, x0 + self.cut, y0 + self.cut))
        if link:
            reach = self.li_over_cut
            self.record("li1.drawing", (x0 - reach, y0, x0 + self.cut + reach, y0 + self.cut), net)
            self.ring_links.append(("li1.drawing", x0, x0 + self.cut, y0, net))
        return x0, y0

    def _gate_metal(self, net, gates, strap_bottom):
        canvas = self.canvas
        y0 = strap_bottom + self.poly_over_cut
        xs = [canvas.snap(gate.x + (self.l - self.cut) / 2) for gate in gates]
        self.record(
            "li1.drawing",
            (xs[0] - self.li_over_cut, y0, xs[-1] + self.cut + self.li_over_cut, y0 + self.cut),
            net,
        )
        for x0 in xs:
            canvas.box("mcon.drawing", x0, y0, x0 + self.mcon, y0 + self.mcon)
        enclose = self.m1_over_mcon
        reach = self.m1_over_mcon_end
        self.gate_strip = (xs[0] - reach, y0 - enclose, xs[-1] + self.mcon + reach, y0 + self.mcon + enclose)
        self.record("met1.drawing", self.gate_strip, net)
        self.gate_net = net
        self.gate_mcon_x = (xs[0], xs[-1])

    def _implants(self):
        rules = self.rules
        canvas = self.canvas
        diff = canvas.extent(["diff.drawing"])
        bloat = rules.bloat(self.implant[0], self.implant[1])
        self.record(self.implant[2], (diff[0] - bloat, diff[1] - bloat, diff[2] + bloat, diff[3] + bloat))
        grow = rules.grow("LVTN")
        left = self.gates[0].x - grow
        right = self.gates[-1].x + self.l + grow
        self.record("lvtn.drawing", (left, -grow, right, self.w + grow))

    def rails(self, nets_top_down):
        canvas = self.canvas
        count = len(nets_top_down)
        low, high = self.li_span
        needed = count * self.rail + (count - 1) * self.m1_space
        if needed > high - low + 1e-9:
            raise LayoutError(
                f"finger width {self.w} um is too narrow for {count} metal rails ({needed:.3f} um needed)"
            )
        pitch = canvas.snap_down((high - low - self.rail) / (count - 1)) if count > 1 else 0.0
        rails = {}
        for index, net in enumerate(nets_top_down):
            top = round(high - index * pitch, 6)
            rails[net] = (top - self.rail, top)
        mcon_offset = (self.cut - self.mcon) / 2
        xs = {}
        for net, left in self.regions:
            if net not in rails:
                raise LayoutError(f"no rail for net {net}")
            bottom, top = rails[net]
            x0 = canvas.snap(left + mcon_offset)
            y0 = bottom + self.m1_over_mcon
            canvas.box("mcon.drawing", x0, y0, x0 + self.mcon, y0 + self.mcon)
            xs.setdefault(net, []).append(x0)
        if self.gate_net in rails:
            xs[self.gate_net].extend(self.gate_mcon_x)
        self.rail_boxes = {}
        for net, (bottom, top) in rails.items():
            first = min(xs[net])
            last = max(xs[net])
            box = (first - self.m1_over_mcon_end, bottom, last + self.mcon + self.m1_over_mcon_end, top)
            self.rail_boxes[net] = box
            self.record("met1.drawing", box, net)
        if self.gate_net in rails:
            bottom, top = rails[self.gate_net]
            for x0 in self.gate_mcon_x:
                stub = (x0 - self.m1_over_mcon_end, top - self.rail, x0 + self.mcon + self.m1_over_mcon_end, self.gate_strip[1] + self.rail)
                self.record("met1.drawing", stub, self.gate_net)
        return self.rail_boxes
