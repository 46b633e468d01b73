import math

import numpy as np

from ..characterisation import cell as cells
from ..characterisation import runner
from ..characterisation.runner import SizingError
from . import hand

SAMPLES = 30

# the gate switch opens at 5 ns and the dummy closes, so the memory gate is held from then on
HELD_GATE = {"gsw": "PULSE({vh} 0 5n 0.2n 0.2n 1 2)", "gdum": "PULSE(0 {vh} 5n 0.2n 0.2n 1 2)"}


def _cell(changes, vh, source, gates, output=("vout iout 0 0.5",)):
    """The cell under test with ideal gate levels, its input driven by `source` and its output held, or given."""
    levels = {"gin": "{vh}", "gsw": "{vh}", "gdum": "0", "gout": "0", **gates}
    lines = [
        cells.cell_netlist(changes, ideal=True),
        "xdut iin iout ibias gin gsw gdum gout vdd vss si_memory",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iref ibias 0 {cells.reference():.6g}",
        *output,
        source,
    ]
    lines += [f"v{pin} {pin} 0 {level}" for pin, level in levels.items()]
    lines.append(f".param vh = {vh:.6g}")
    return lines


def injection_deck(vh, current=0.0, changes=None, dummy_on=True):
    """The gate switch opens at 5 ns, and the dummy closes unless held off; the held gate is read before and after."""
    dummy = "PULSE(0 {vh} 5n 0.2n 0.2n 1 2)" if dummy_on else "0"
    lines = _cell(changes, vh, f"iinput 0 iin {current:.6g}", {"gsw": "PULSE({vh} 0 5n 0.2n 0.2n 1 2)", "gdum": dummy})
    lines += [
        ".control",
        "tran 0.01n 8.2n 0 0.02n",
        "meas tran before find v(xdut.ng) at=4.9n",
        "meas tran after find v(xdut.ng) at=8.2n",
        "let gate_step = after - before",
        "print gate_step",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dummy_deck(vh, node, dummy_on=True, changes=None):
    """The cell node held at `node` through the input switch, the gate switch opening at 5 ns and the dummy, unless
    held off, closing alone at 10 ns; the held current's step across the dummy's edge."""
    dummy = "PULSE(0 {vh} 10n 0.2n 0.2n 1 2)" if dummy_on else "0"
    lines = _cell(changes, vh, f"vin iin 0 {node:.6g}", {"gsw": "PULSE({vh} 0 5n 0.2n 0.2n 1 2)", "gdum": dummy})
    lines += [
        ".control",
        "tran 0.01n 14n 0 0.02n",
        "meas tran before find i(vin) at=9.9n",
        "meas tran after find i(vin) at=14n",
        "let current_step = before - after",
        "print current_step",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dummy_term(on, off):
    """The held current's step that the dummy's edge alone gives, less the drift of the run without it."""
    return on.figure("current_step") - off.figure("current_step")


# the bias gates that a node step kicks, as the deck names them
KICKED = {"ncg": "v(xdut.ncg)", "pcg": "v(xdut.pcg)", "ibias": "v(ibias)"}


def kick_deck(vh, node, step, changes=None):
    """The memory gate held and the cell node, forced through the input switch, stepped by `step` in 20 ps at 40 ns.

    The step comes 35 ns after the gate switch opens, so that the bias gates have recovered from its edges. Each
    gate's value before the step and its extremes in the 2 ns after it are read: later, the ncg kick drives pcg the
    other way through pcg_source, and that swing is not the kick."""
    source = f"vin iin 0 PWL(0 {node:.6g} 40n {node:.6g} 40.02n {node + step:.6g})"
    lines = _cell(changes, vh, source, HELD_GATE)
    lines += [
        ".control",
        "tran 0.005n 42n 0 0.01n",
        "meas tran node_before find v(xdut.nd) at=39.9n",
        "meas tran node_after find v(xdut.nd) at=42n",
    ]
    for gate, vector in KICKED.items():
        lines += [
            f"meas tran {gate}_before find {vector} at=39.9n",
            f"meas tran {gate}_high max {vector} from=40n to=42n",
            f"meas tran {gate}_low min {vector} from=40n to=42n",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_figures():
    reads = tuple(f"{gate}_{end}" for gate in KICKED for end in ("before", "high", "low"))
    return ("node_before", "node_after") + reads


def kick(result, gate):
    """The gate's larger excursion from its value before the step, with its sign."""
    before = result.figure(f"{gate}_before")
    high = result.figure(f"{gate}_high") - before
    low = result.figure(f"{gate}_low") - before
    return low if abs(low) > abs(high) else high


CHARGED = ("ncg", "pcg")
CHARGE_READS = (42e-9, 46e-9)


def charge_deck(vh, node, gate, charge=0.5e-15, changes=None):
    """The memory gate held and the cell node held at `node`; `charge` is put on one bias gate in 0.5 ns at 40 ns.

    The gate is read 2 ns and 6 ns after the charge starts, past its peak, and at 100 ns, when it has returned."""
    if gate not in CHARGED:
        raise SizingError(f"charge deck: no bias gate {gate!r}; one of {', '.join(CHARGED)}")
    pulse = f"icharge 0 xdut.{gate} PULSE(0 {charge / 0.5e-9:.6g} 40n 10p 10p 0.49n 1)"
    lines = _cell(changes, vh, f"vin iin 0 {node:.6g}", HELD_GATE)
    lines += [
        pulse,
        ".control",
        "tran 0.01n 100n 0 0.02n",
        f"meas tran {gate}_first find v(xdut.{gate}) at={CHARGE_READS[0] * 1e9:g}n",
        f"meas tran {gate}_second find v(xdut.{gate}) at={CHARGE_READS[1] * 1e9:g}n",
        f"meas tran {gate}_final find v(xdut.{gate}) at=100n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charge_figures(gate):
    return tuple(f"{gate}_{read}" for read in ("first", "second", "final"))


def recovery_time(result, gate):
    """The time constant of the gate's return between the two reads, from the log of its falling excursion."""
    final = result.figure(f"{gate}_final")
    first = result.figure(f"{gate}_first") - final
    second = result.figure(f"{gate}_second") - final
    if not first > second > 0:
        raise SizingError(f"run {result.run.name}: {gate} did not return from the charge put on it "
                          f"({first:.4g} V, then {second:.4g} V above its final value)")
    return (CHARGE_READS[1] - CHARGE_READS[0]) / math.log(first / second)


def handover_deck(vh, current, held=None, changes=None):
    """The cell samples `current`, holds it from 5 ns and hands it over at 6 ns, as its input switch opens and its
    output switch closes, to a second cell in its sample phase, or with `held` to a source at that voltage.

    The node is read before the gate switch opens and 40 ns into the output phase, beside the output current."""
    if held is None:
        output = [
            "vmeas iout liin 0",
            "xload liin lout ibiasl lgin lgsw lgdum lgout vddl vss si_memory",
            "vload vddl 0 {vdd}",
            f"irefl ibiasl 0 {cells.reference():.6g}",
            "vlout lout 0 0.5",
            "vlgin lgin 0 {vh}",
            "vlgsw lgsw 0 {vh}",
            "vlgdum lgdum 0 0",
            "vlgout lgout 0 0",
        ]
    else:
        output = ["vmeas iout held 0", f"vheld held 0 {held:.6g}"]
    gates = {"gin": "PULSE({vh} 0 6n 0.2n 0.2n 1 2)", **HELD_GATE, "gout": "PULSE(0 {vh} 6n 0.2n 0.2n 1 2)"}
    lines = _cell(changes, vh, f"iinput 0 iin {current:.6g}", gates, output)
    lines += [
        ".control",
        "tran 0.01n 46n 0 0.02n",
        "meas tran node_sample find v(xdut.nd) at=4.9n",
        "meas tran node_output find v(xdut.nd) at=46n",
        "meas tran output find i(vmeas) at=46n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


HANDOVER_FIGURES = ("node_sample", "node_output", "output")


def handover(loaded, held, current):
    """The node's fall between the phases into the load, and the gain error it gives at `current`.

    The output current's slope against the node is taken between the two runs, which leave the node apart."""
    fall = loaded.figure("node_sample") - loaded.figure("node_output")
    apart = held.figure("node_output") - loaded.figure("node_output")
    if not abs(apart) > 1e-3 or not current:
        raise SizingError(f"handover: the runs leave the node {apart:.4g} V apart at {current:.4g} A, "
                          "too close for a slope")
    conductance = (loaded.figure("output") - held.figure("output")) / apart
    return fall, conductance * fall / current


def step_deck(vh, current=0.0, step=0.5e-6, changes=None):
    """A small input step in the sample phase; the held gate's time constant from its 63% point."""
    source = f"iinput 0 iin PWL(0 {current:.6g} 5n {current:.6g} 5.02n {current + step:.6g})"
    lines = _cell(changes, vh, source, {})
    lines += [
        ".control",
        "tran 0.005n 25n 0 0.01n",
        "meas tran start find v(xdut.ng) at=4.99n",
        "meas tran final find v(xdut.ng) at=25n",
        "let target = start + 0.6321 * (final - start)",
        "meas tran crossing when v(xdut.ng)=target cross=1",
        "let tau = crossing - 5.01n",
        "print tau",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def drain_step_deck(vh, node, step=0.1, changes=None):
    """The memory gate held on its capacitor while the cell node, forced through the input switch, steps by `step`.

    The current is read 52 ns after the step, once the kicked cascode gates have recovered."""
    source = f"vin iin 0 PWL(0 {node:.6g} 8n {node:.6g} 8.2n {node + step:.6g})"
    lines = _cell(changes, vh, source, HELD_GATE)
    lines += [
        ".control",
        "tran 0.01n 60n 0 0.1n",
        "meas tran before find i(vin) at=7.9n",
        "meas tran after find i(vin) at=60n",
        "meas tran node_before find v(xdut.nd) at=7.9n",
        "meas tran node_after find v(xdut.nd) at=60n",
        "let conductance = -(after - before) / (node_after - node_before)",
        "print conductance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _replaced(text, old, new):
    if old not in text:
        raise SizingError(f"transfer bench: no line {old!r} to replace")
    return text.replace(old, new)


def offset_deck(vh, changes=None):
    """A shortened transfer: zero input, the output current at the end of the third output phase."""
    text = cells.deck("transfer", changes, params={"vh": vh}, ideal=True)
    text = _replaced(text, "tran 0.05n 350n 0 1n", "tran 0.05n 150n 0 0.25n")
    start = text.index("* end of the last output phase of each level")
    end = text.index(".endc")
    body = "meas tran held find i(vmeas) at=148.8n\nlet offset_na = held * 1e9\nprint offset_na\n"
    text = text[:start] + body + text[end:]
    level = "vlevel level 0 PWL(0 -8 149.9n -8 150n -4 199.9n -4 200n 0 249.9n 0 250n 4 299.9n 4 300n 8)"
    return _replaced(text, level, "vlevel level 0 0")


def simulated_offset_sigma(corner, vh, changes=None, samples=SAMPLES, workers=4, base=None):
    deck = offset_deck(vh, changes)
    runs = [
        runner.Run(f"offset_{corner.name}_{seed}", deck, corner, seed=seed, mismatch=True, expect=("offset_na",))
        for seed in range(1, samples + 1)
    ]
    results = runner.run_all(runs, workers=workers, base=base or f"{runner.RUNS}/checks")
    values = np.array([result.figure("offset_na") for result in results])
    if len(values) != samples:
        raise SizingError(f"{len(values)} of {samples} mismatch samples ran")
    return float(np.std(values, ddof=1)), values


def compare(hand_value, simulated):
    if simulated == 0 or not math.isfinite(simulated) or not math.isfinite(hand_value):
        raise SizingError(f"no ratio of hand {hand_value} to simulation {simulated}")
    return hand_value / simulated


def comparisons(corner, block, workers=4, base=None):
    """Each hand figure beside a second simulation at one corner: the rows of the hand report's last table."""
    base = base or f"{runner.RUNS}/checks"
    vh = hand.vh_nominal(corner)
    currents = (hand.BIAS, hand.BIAS + hand.FULL_SCALE)
    point, full = hand.operating_points([corner], hand.vh_nominal, currents=currents, workers=workers, base=f"{base}/op")
    node = point["v_nd"]

    # the kick deck drops the node by the full-scale movement, as the output phase does at +8 uA
    decks = {
        "injection": (injection_deck(vh, dummy_on=False), ("gate_step",)),
        "step": (step_deck(vh), ("tau",)),
        "drain": (drain_step_deck(vh, node), ("conductance",)),
        "dummy_on": (dummy_deck(vh, node), ("current_step",)),
        "dummy_off": (dummy_deck(vh, node, dummy_on=False), ("current_step",)),
        "kick": (kick_deck(vh, node, -hand.node_swing(point)), kick_figures()),
        "handover": (handover_deck(vh, hand.FULL_SCALE), HANDOVER_FIGURES),
        "handover_held": (handover_deck(vh, hand.FULL_SCALE, held=full["v_nd"]), HANDOVER_FIGURES),
    }
    for gate in CHARGED:
        decks[f"charge_{gate}"] = (charge_deck(vh, node, gate), charge_figures(gate))
    runs = [runner.Run(name, deck, corner, expect=expect) for name, (deck, expect) in decks.items()]
    ran = dict(zip(decks, runner.run_all(runs, workers=workers, base=base)))

    sigma, _ = simulated_offset_sigma(corner, vh, workers=workers, base=f"{base}/mismatch")
    switch = block.part("gate_switch").description
    hand_sigma = hand.offset_sigma(point, hand.mismatch_coefficient(), switch.w, switch.dummy_w, switch.l)
    dummy = hand.injection(point)["current_error"] - hand.injection(point, dummy_on=False)["current_error"]
    kicked = hand.kicks(point)
    returned = hand.recovery(point)
    pairs = [
        (
            "held gate step at switch opening, dummy held off, mV",
            hand.injection(point, dummy_on=False)["gate_step"] * 1e3,
            ran["injection"].figure("gate_step") * 1e3,
        ),
        ("time constant, ns", hand.time_constant(point) * 1e9, ran["step"].figure("tau") * 1e9),
        (
            "drain conductance with the gate held, uS",
            hand.drain_conductance(point) * 1e6,
            ran["drain"].figure("conductance") * 1e6,
        ),
        ("offset sigma, 30 mismatch samples, nA", hand_sigma * 1e9, sigma),
        (
            "held current step from the dummy's gate edge alone, nA",
            dummy * 1e9,
            dummy_term(ran["dummy_on"], ran["dummy_off"]) * 1e9,
        ),
        ("kick on ncg from the full-scale node fall, mV", -kicked["ncg"] * 1e3, kick(ran["kick"], "ncg") * 1e3),
        ("kick on pcg from the full-scale node fall, mV", -kicked["pcg"] * 1e3, kick(ran["kick"], "pcg") * 1e3),
        (
            "kick on the bias mirror gate from the full-scale node fall, uV",
            -kicked["pg"] * 1e6,
            kick(ran["kick"], "ibias") * 1e6,
        ),
    ]
    for gate in CHARGED:
        simulated = recovery_time(ran[f"charge_{gate}"], gate)
        pairs.append((f"recovery of {gate} from a charge on it alone, ns", returned[gate] * 1e9, simulated * 1e9))
    fall, gain = handover(ran["handover"], ran["handover_held"], hand.FULL_SCALE)
    pairs += [
        ("node fall between the phases at +8 uA, mV", hand.node_swing(point) * 1e3, fall * 1e3),
        ("gain error from the node's movement at +8 uA, %", hand.gain_terms(point)["conductance"] * 100, gain * 100),
    ]
    return [(name, value, simulated, compare(value, simulated)) for name, value, simulated in pairs]
