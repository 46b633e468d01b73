import math
import re
from dataclasses import dataclass, field

import numpy as np

from ..kit import kit_file
from ..characterisation import cell as cells
from ..characterisation import runner
from ..characterisation.runner import SizingError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FULL_SCALE = 8e-6
BIAS = 20e-6
BIAS_HALF = 10e-6
PERIOD = 50e-9
SAMPLE = 22e-9

# plan's area budget at three times the gate area, um^2
BUDGET = {
    "memory and cascode": 120.0,
    "switches and dummy": 6.0,
    "bias source, cascode and reference": 228.0,
    "cascode gate biases": 30.0,
    "switch drive": 80.0,
    "outer ring": 75.0,
}
AREA_LINES = {
    "memory and cascode": ("memory",),
    "switches and dummy": ("gate_switch", "input_switch", "output_switch"),
    "bias source, cascode and reference": ("bias_mirror", "bias_cascode"),
    "cascode gate biases": ("pcg_source", "pcg_diode", "ncg_diode", "ncg_tail"),
}
AREA_FACTOR = 3.0

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
DEVICES = {
    "memory": ("memory", "xma", NFET),
    "memory_cascode": ("memory", "xca", NFET),
    "gate_switch": ("gate_switch", "xma", NFET),
    "dummy": ("gate_switch", "xmb", NFET),
    "input_switch": ("input_switch", "xm", NFET),
    "output_switch": ("output_switch", "xm", NFET),
    "bias_source": ("bias_mirror", "xmb", PFET),
    "bias_cascode": ("bias_cascode", "xm", PFET),
    "bias_reference": ("bias_mirror", "xma", PFET),
    "ncg_branch": ("bias_mirror", "xmc", PFET),
    "pcg_source": ("pcg_source", "xm", NFET),
    "pcg_diode": ("pcg_diode", "xm", PFET),
    "ncg_diode": ("ncg_diode", "xm", NFET),
    "ncg_tail": ("ncg_tail", "xm", NFET),
}
VALUES = ("id", "gm", "gds", "vth", "vgs", "vds", "vdsat", "cgg", "cgso", "cgdo", "capbd", "capbs")
NODES = ("nd", "ng", "ncg", "pcg", "xo")


def mismatch_coefficient(device="nfet_01v8_lvt", kit="sky130A"):
    """The kit's threshold mismatch coefficient in V um, from models_global.spice."""
    path = kit_file(kit, "technology").parents[2] / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise SizingError(f"{path}: model file not found")
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", path.read_text())
    if not match:
        raise SizingError(f"{path}: no threshold mismatch coefficient for {device}")
    return float(match.group(1))


def op_deck(current, vh, changes=None):
    """The cell held in its sample phase at DC, with `current` driven into its input."""
    lines = [
        cells.cell_netlist(changes, ideal=True),
        ".param vh = 1.4",
        "xdut iin iout ibias gin gsw gdum gout vdd vss si_memory",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iref ibias 0 {cells.reference():.6g}",
        "vgin gin 0 {vh}",
        "vgsw gsw 0 {vh}",
        "vgdum gdum 0 0",
        "vgout gout 0 0",
        "vout iout 0 0.5",
        f"iinput 0 iin {current:.6g}",
        ".control",
        "op",
    ]
    for name, (part, device, model) in DEVICES.items():
        for value in VALUES:
            lines.append(f"let {name}_{value} = @m.xdut.x{part}.{device}.m{model}[{value}]")
            lines.append(f"print {name}_{value}")
    for node in NODES:
        lines.append(f"let v_{node} = v(xdut.{node})")
        lines.append(f"print v_{node}")
    lines += [
        "let hold_c = @c.xdut.xhold.xc.c1[capacitance]",
        "print hold_c",
        "let v_ibias = v(ibias)",
        "print v_ibias",
        "let supply = -i(vsupply)",
        "print supply",
        ".endc",
    ]
    lines.append(f".param vh = {vh:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


@dataclass
class Point:
    corner: runner.Corner
    memory: float
    vh: float
    values: dict = field(default_factory=dict)

    def __getitem__(self, key):
        if key not in self.values:
            raise SizingError(f"{self.corner.name} at {self.memory * 1e6:g} uA: no figure {key}")
        return self.values[key]


def operating_points(corners, vh_of, currents=(12e-6, 28e-6), changes=None, bias=BIAS, workers=4, base=None):
    runs = []
    points = []
    for corner in corners:
        vh = vh_of(corner)
        for memory in currents:
            name = f"op_{corner.name}_{round(memory * 1e6)}u"
            expect = tuple(f"{device}_{value}" for device in DEVICES for value in VALUES) + ("supply",)
            runs.append(runner.Run(name, op_deck(memory - bias, vh, changes), corner, expect=expect))
            points.append(Point(corner, memory, vh))
    results = runner.run_all(runs, workers=workers, base=base or f"{runner.RUNS}/hand")
    for point, result in zip(points, results):
        point.values = dict(result.figures)
    return points


def held_capacitance(point):
    # ngspice's cgg is the intrinsic gate capacitance and leaves out the overlaps, which it reports apart
    return point["hold_c"] + point["memory_cgg"] + point["memory_cgso"] + point["memory_cgdo"]


def channel_charge(point, device, overdrive=None):
    gate = point[f"{device}_cgg"]
    if overdrive is None:
        overdrive = point[f"{device}_vgs"] - point[f"{device}_vth"]
    return gate * max(overdrive, 0.0)


def injection(point, dummy_on=True):
    """Charge left on the held gate as the gate switch opens and its dummy closes, after equations (1) to (4).

    With dummy_on false the dummy stays off, as its gate is held low, and only its overlaps load the gate."""
    vh = point.vh
    cg = held_capacitance(point)
    switch = channel_charge(point, "gate_switch")

    # the dummy is off at the operating point, so its channel is scaled from the switch's by width
    widths = point["dummy_cgso"] / point["gate_switch_cgso"]
    dummy = switch * widths * max(vh - point["v_ng"] - point["gate_switch_vth"], 0.0) / max(
        point["gate_switch_vgs"] - point["gate_switch_vth"], 1e-9
    )
    switch_overlap = point["gate_switch_cgso"]
    dummy_overlap = point["dummy_cgso"] + point["dummy_cgdo"]

    # half the switch's channel and its held-side overlap leave the gate, the dummy's channel and overlaps return
    charge = -switch / 2 - switch_overlap * vh
    if dummy_on:
        charge += dummy + dummy_overlap * vh
    step = charge / (cg + switch_overlap + dummy_overlap)
    return {
        "switch_charge": switch,
        "dummy_charge": dummy,
        "net_charge": charge,
        "gate_step": step,
        "current_error": point["memory_gm"] * step,
    }


def node_capacitance(point):
    """Junction and overlap capacitance on the cell node, from the devices whose drain or source is on it."""
    total = point["memory_cascode_capbd"] + point["memory_cascode_cgdo"]
    total += point["bias_cascode_capbd"] + point["bias_cascode_cgdo"]
    total += point["input_switch_capbs"] + point["input_switch_cgso"]
    total += point["output_switch_capbs"] + point["output_switch_cgso"]
    total += point["gate_switch_capbd"] + point["gate_switch_cgdo"]
    return total


def switch_resistance(point, device):
    conductance = point[f"{device}_gds"]
    return 1.0 / conductance if conductance > 0 else math.inf


def time_constant(point):
    """The held gate charges through the diode-connected memory; the switch adds its resistance only on the node."""
    held = held_capacitance(point) / point["memory_gm"]
    return held + switch_resistance(point, "gate_switch") * node_capacitance(point)


def cascode_conductance(point, lower, upper):
    return point[f"{lower}_gds"] * point[f"{upper}_gds"] / point[f"{upper}_gm"]


def node_swing(point):
    """Movement of the cell node between the phases at full scale: 2i/gm plus i through two switches in series.

    The current leaves through the cell's output switch and enters the next cell through its input switch, both
    of the input switch's size, which is the one of the two that conducts at the operating point."""
    return FULL_SCALE * (2.0 / point["memory_gm"] + 2.0 * switch_resistance(point, "input_switch"))


def kicks(point):
    swing = node_swing(point)
    ratios = kick_ratios(point)
    pg = point["bias_reference_cgg"] + point["bias_source_cgg"] + point["ncg_branch_cgg"]
    shielded = swing * point["bias_cascode_gds"] / point["bias_cascode_gm"]
    return {
        "pcg": swing * ratios["pcg"],
        "ncg": swing * ratios["ncg"],
        "pg": shielded * point["bias_source_cgdo"] / (pg + point["bias_source_cgdo"]),
    }


def kick_ratios(point):
    """Share of a cell node step that lands on the memory and bias cascode gates through their drain overlaps.

    Each cascode's gate-source capacitance is bootstrapped by its source, which follows the gate, so only the other
    gates on the node load the overlap."""
    ncg = point["ncg_diode_cgg"] + point["ncg_tail_cgg"] + point["pcg_source_cgg"]
    pcg = point["pcg_diode_cgg"]
    return {
        "ncg": point["memory_cascode_cgdo"] / (ncg + point["memory_cascode_cgdo"]),
        "pcg": point["bias_cascode_cgdo"] / (pcg + point["bias_cascode_cgdo"]),
    }


def recovery(point):
    """Time constants with which the kicked cascode gates return, from their own diode branches."""
    ncg = point["ncg_diode_cgg"] + point["ncg_tail_cgg"] + point["pcg_source_cgg"] + point["memory_cascode_cgdo"]

    # the tail's gate is on ncg too, so it is a transconductance from ncg and not a second diode in series
    diode = point["ncg_diode_gm"] + point["ncg_diode_gds"]
    tail = point["ncg_tail_gm"] + point["ncg_tail_gds"]
    stack = (1.0 + point["ncg_tail_gds"] / diode) / tail
    pcg = point["pcg_diode_cgg"] + point["bias_cascode_cgdo"]
    return {"ncg": ncg * stack, "pcg": pcg / point["pcg_diode_gm"]}


def drain_conductance(point):
    """Current change per volt on the cell node with the gate held, once the cascode gates have recovered."""
    stacks = cascode_conductance(point, "memory", "memory_cascode") + cascode_conductance(
        point, "bias_source", "bias_cascode"
    )

    # the memory's drain follows the node through its cascode and couples to the held gate
    drain = point["memory_cascode_gds"] / point["memory_cascode_gm"]
    coupling = point["memory_gm"] * point["memory_cgdo"] / held_capacitance(point) * drain
    return stacks + coupling


def gain_terms(point):
    """Gain error from the node's movement between the phases, and from injection that follows the signal."""
    return {"conductance": drain_conductance(point) * node_swing(point) / FULL_SCALE}


def offset_sigma(point, coefficient, w_switch, w_dummy, length):
    """gm sigma(Q)/CG: half the switch's channel charge spread and all of the dummy's, from threshold mismatch."""
    channel = point["gate_switch_cgg"]
    per_area = channel / (w_switch * length)
    sigma_switch = per_area * coefficient * math.sqrt(w_switch * length) / 2
    sigma_dummy = per_area * coefficient * math.sqrt(w_dummy * length)
    return point["memory_gm"] * math.hypot(sigma_switch, sigma_dummy) / held_capacitance(point)


def noise(point):
    temperature = point.corner.temp + KELVIN
    voltage = math.sqrt(BOLTZMANN * temperature / held_capacitance(point))
    current = point["memory_gm"] * voltage
    return current, 20 * math.log10(FULL_SCALE / math.sqrt(2) / current)


def supply_sum(point, block):
    """The reference times the mirror's units, plus the bias cascode's diode branch."""
    ratio = block.part("bias_mirror").description.ratio
    return cells.reference() * sum(ratio) / ratio[0] + abs(point["pcg_diode_id"])


def required_capacitance(points, target_db=54.0):
    hottest = max(points, key=lambda point: point.corner.temp)
    gm = max(point["memory_gm"] for point in points)
    noise_limit = FULL_SCALE / math.sqrt(2) / 10 ** (target_db / 20)
    return BOLTZMANN * (hottest.corner.temp + KELVIN) * gm * gm / noise_limit**2


def settling_thd(gm_of, cg, ron, bias, samples=64, cycles=3, settle=4):
    """THD of a tone whose every sample settles exponentially from the one before, tau set by gm at each current."""
    signal = FULL_SCALE * np.sin(np.arange(samples) * 2 * math.pi * cycles / samples)
    held = np.zeros(samples)
    previous = 0.0
    for _ in range(settle + 1):
        for index, value in enumerate(signal):
            tau = cg * (1.0 / gm_of(bias + value) + ron)
            previous = value + (previous - value) * math.exp(-SAMPLE / tau)
            held[index] = previous
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    bins = [(cycles * order) % samples for order in range(2, 11)]
    harmonics = sum(spectrum[min(k, samples - k)] for k in bins)
    return 10 * math.log10(harmonics / spectrum[cycles])


def gate_area(part):
    description = part.description
    if description.kind == "cap":
        return 0.0
    units = sum(description.ratio) * description.fingers
    area = units * description.w * description.l
    if description.kind == "switch":
        area = description.fingers * (description.w + description.dummy_w) * description.l
    if description.cascode:
        area += units * description.cascode.w * description.cascode.l
    return area


def area_lines(block):
    lines = []
    for line, names in AREA_LINES.items():
        gate = sum(gate_area(block.part(name)) for name in names)
        lines.append((line, gate, AREA_FACTOR * gate, BUDGET[line]))
    return lines


def half_bias_thd(points, cg_of, ron_of):
    """Predicted THD at 10 uA of bias from settling alone, with gm interpolated over the memory current."""
    currents = np.array([point.memory for point in points])
    order = np.argsort(currents)
    gm = np.array([points[index]["memory_gm"] for index in order])
    currents = currents[order]

    def gm_of(current):
        return float(np.exp(np.interp(current, currents, np.log(gm))))

    return settling_thd(gm_of, cg_of, ron_of, BIAS_HALF)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(points, half, block, checks_at_tt, commit, command):
    coefficient = mismatch_coefficient()
    switch = block.part("gate_switch").description
    text = [
        "# Hand analysis of si_memory",
        "",
        f"Written by `{command}` on commit {commit}. Operating points are ngspice `op` runs of the schematic of "
        "cells/si_memory.yaml held in its sample phase, with ideal gate levels VH = 1.32 vdd, at every corner "
        "and at 12 uA and 28 uA of memory current (the bias is nominally 20 uA; the figures give each run's own).",
        "",
        "## Headroom and switches",
        "",
    ]
    rows = []
    for point in points:
        rows.append(
            (
                point.corner.name,
                f"{point['memory_id'] * 1e6:.1f}",
                f"{point['v_ng']:.3f}",
                f"{(point['memory_vds'] - point['memory_vdsat']) * 1e3:.0f}",
                f"{(point['memory_cascode_vds'] - point['memory_cascode_vdsat']) * 1e3:.0f}",
                f"{(abs(point['bias_source_vds']) - abs(point['bias_source_vdsat'])) * 1e3:.0f}",
                f"{(abs(point['bias_cascode_vds']) - abs(point['bias_cascode_vdsat'])) * 1e3:.0f}",
                f"{switch_resistance(point, 'gate_switch') / 1e3:.2f}",
                f"{switch_resistance(point, 'input_switch') / 1e3:.2f}",
                f"{time_constant(point) * 1e9:.2f}",
                f"{kicks(point)['ncg'] * 1e3:.1f}",
                f"{kicks(point)['pcg'] * 1e3:.2f}",
                f"{kicks(point)['pg'] * 1e6:.1f}",
                f"{point['v_ibias']:.3f}",
            )
        )
    text.append(
        _table(
            (
                "corner",
                "memory uA",
                "memory gate V",
                "memory margin mV",
                "memory cascode margin mV",
                "bias source margin mV",
                "bias cascode margin mV",
                "gate switch kOhm",
                "input switch kOhm",
                "tau ns",
                "kick on ncg mV",
                "kick on pcg mV",
                "kick on mirror gate uV",
                "ibias pin V",
            ),
            rows,
        )
    )
    text += [
        "",
        "A margin is drain-source voltage less the saturation voltage. The time constant is CG/gm of the "
        "diode-connected memory plus the gate switch resistance times the cell node's capacitance; the plan's "
        "CG(1/gm + Ron) counts the switch in series with the held gate, which the step response does not show "
        "(see the comparisons). A kick is the share of the node's full-scale movement between the phases, "
        "2i/gm plus i through the output switch and the next cell's input switch, that reaches a bias gate "
        "through the drain overlap of the device below it; the cascode gate-source capacitances are taken as "
        "bootstrapped.",
        "",
        "## Charge injection, gain error, offset, noise and supply",
        "",
    ]
    rows = []
    for point in points:
        injected = injection(point)
        current, range_db = noise(point)
        rows.append(
            (
                point.corner.name,
                f"{point['memory_id'] * 1e6:.1f}",
                f"{held_capacitance(point) * 1e15:.0f}",
                f"{injected['switch_charge'] * 1e18:.0f}",
                f"{injected['dummy_charge'] * 1e18:.0f}",
                f"{injected['gate_step'] * 1e3:+.3f}",
                f"{injected['current_error'] * 1e9:+.0f}",
                f"{gain_terms(point)['conductance'] * 100:.3f}",
                f"{offset_sigma(point, coefficient, switch.w, switch.dummy_w, switch.l) * 1e9:.1f}",
                f"{current * 1e9:.1f}",
                f"{range_db:.1f}",
                f"{point['supply'] * 1e6:.1f}",
                f"{supply_sum(point, block) * 1e6:.1f}",
            )
        )
    text.append(
        _table(
            (
                "corner",
                "memory uA",
                "CG fF",
                "switch channel aC",
                "dummy channel aC",
                "gate step mV",
                "current error nA",
                "conductance gain error %",
                "offset sigma nA",
                "kT/C noise nA",
                "dynamic range dB",
                "supply uA",
                "branch sum uA",
            ),
            rows,
        )
    )
    text += [
        "",
        "Injection follows equations (1) to (4) of the first reference's clock feedthrough section: the charge held "
        "on the memory gate (1) is shared with the switch overlap as the switch opens (2, 3), half the switch's "
        "channel charge and its held-side overlap leave the gate, and the dummy, sized by the width ratio (4), "
        "takes its channel and both overlaps back. The current error is gm times the gate step; the difference "
        "between the 12 uA and 28 uA rows is the signal-dependent part. The offset sigma is gm sigma(Q)/CG with "
        f"the kit's threshold mismatch of {coefficient * 1e3:.3f} mV um for nfet_01v8_lvt on the gate switch "
        "(half its channel) and the dummy (all of its channel). The supply is the operating point's current "
        "without the switch drive; the branch sum is the 2.5 uA reference times the bias mirror's units over its "
        "reference units, plus the bias cascode's diode branch. The mirror delivers less than its ratio where its "
        "output device has less drain-source voltage than the diode.",
        "",
        f"The stretch row for dynamic range asks for 54 dB. At the largest gm in the table, "
        f"{max(point['memory_gm'] for point in points) * 1e3:.2f} mS, kT/C noise alone would need "
        f"{required_capacitance(points) * 1e12:.1f} pF on the held gate, whose time constant CG/gm would then be "
        f"{required_capacitance(points) / max(point['memory_gm'] for point in points) * 1e9:.0f} ns against the "
        "22 ns sample phase. The table's dynamic range is the best this held-gate capacitance gives.",
        "",
        "## Area at three times the gate area",
        "",
    ]
    rows = []
    total_budget = 0.0
    total = 0.0
    for line, gate, estimate, budget in area_lines(block):
        rows.append((line, f"{gate:.1f}", f"{estimate:.0f}", f"{budget:.0f}"))
        total += estimate
        total_budget += budget
    for line in ("switch drive", "outer ring"):
        rows.append((line, "not drawn yet", "", f"{BUDGET[line]:.0f}"))
        total_budget += BUDGET[line]
    rows.append(("total", "", f"{total:.0f} without the switch drive and ring", f"{total_budget:.0f}"))
    text.append(_table(("line", "gate area um^2", "three times um^2", "budget um^2"), rows))
    text += [
        "",
        "## Half bias",
        "",
        "With the bias mirror at half its ratio the memory carries 2 uA to 18 uA over full scale, so it does not "
        "clip. The mechanism left is slow settling at the low end: the time constant at each current, from gm at "
        "that current, is applied to a bin-3 tone of the 64-sample record, and the harmonics of the settled "
        "samples give the THD below.",
        "",
        _table(("corner", "predicted THD dBc"), [(name, f"{value:.1f}") for name, value in half]),
        "",
        "## Hand figures against simulation at tt",
        "",
        _table(("figure", "hand", "simulation", "hand over simulation"), checks_at_tt),
        "",
    ]
    return "\n".join(text)


HOT = ("tt_1v1_85", "tt_1v3_85", "ss_1v1_85", "ss_1v3_85", "ff_1v1_85", "ff_1v3_85")
HALF_CURRENTS = (2e-6, 6e-6, 10e-6, 14e-6, 18e-6)


def vh_nominal(corner):
    return 1.32 * corner.vdd
