import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterisation import runner
from ..characterisation.figures import agrees
from ..characterisation.runner import SizingError

BOOSTER = "cells/clock_booster.spice"
BENCH = "benches/booster.sp"
FREQUENCY = 20e6
FIGURES = ("in_level", "sw_level", "dum_level", "out_level", "current_ua")

# gate oxide and overlap of the kit's nlowvt and plowvt models (combined continuous models_fet)
EPSILON_OX = 3.9 * 8.854e-12
OXIDE = {"n": 4.148e-9, "p": 4.23e-9}
OVERLAP = {"n": 2.39e-10, "p": 1.0e-10}


def oxide(kind):
    """Gate oxide capacitance in F/um^2."""
    return EPSILON_OX / OXIDE[kind] * 1e-12


def gate(kind, w, l, channel=True):
    """Gate capacitance of one device, in F: the channel if it is on, and both overlaps."""
    return oxide(kind) * w * l * channel + 2 * OVERLAP[kind] * 1e-6 * w


def mim_density(corner, kit="sky130A", pdk_root=None):
    """Area (F/um^2) and perimeter (F/um) capacitance of the metal-3 MIM capacitor at a corner's cap setting."""
    path = runner.model_folder(kit, pdk_root) / f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"
    if not path.is_file():
        raise SizingError(f"{path}: not found")
    text = path.read_text()
    values = []
    for name in ("camimc", "cpmimc"):
        found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise SizingError(f"{path}: no {name}")
        values.append(float(found.group(1)))
    return tuple(values)


def mim(w, l, density):
    area, perimeter = density
    return area * w * l + perimeter * 2 * (w + l)


@dataclass(frozen=True)
class Node:
    """One boosted node: its kick and reservoir capacitors, its own parasitics and what it charges each period."""
    name: str
    gates: tuple
    kick: float
    reservoir: float
    parasitic: float
    load: float


def nodes(corner, kit="sky130A", pdk_root=None):
    """The three boosted nodes of the clock booster, sizes as drawn in its netlist."""
    density = mim_density(corner, kit, pdk_root)
    driver_drains = 0.5e-15
    kickdrive_input = gate("p", 1.68, 0.35) + gate("n", 0.84, 0.35)
    shifter = gate("p", 0.42, 1.0) + gate("p", 0.42, 0.5)

    # the precharge pfet's gate is its node's own output, off while boosted: overlap only
    gin = gate("n", 4, 0.35) + gate("p", 4, 0.5, channel=False) + driver_drains
    gsw = gate("n", 1.05, 0.35) + gate("n", 0.5, 1) + driver_drains
    gout = gate("n", 4, 0.35) + kickdrive_input + gate("p", 4, 0.5, channel=False) + driver_drains
    gdum = gate("n", 0.6, 0.35) + shifter
    pd = gate("p", 4, 0.5) + gate("p", 0.84, 0.35) + gate("n", 0.42, 0.35) + shifter

    # n-well under each node's pfets and the precharge device's vdd-side junction
    well = 3e-15
    return [
        Node("x1", ("gin", "gsw"), mim(5.9, 5.9, density), mim(7, 7, density), well, gin + gsw),
        Node("xd", ("gdum",), mim(5.4, 5.4, density), mim(8, 8, density), well, gdum + pd),
        Node("x2", ("gout",), mim(5, 5, density), mim(6, 6, density), well, gout),
    ]


def refilled_level(vdd, node):
    """The node's level after the kick, with its gates already charged to vdd through the precharge device.

    This is the upper bound. Part of each gate's charge comes from the node itself before the
    precharge device turns off, which lowers the real level towards shared_level."""
    total = node.kick + node.reservoir + node.parasitic + node.load
    if total <= 0:
        raise SizingError(f"{node.name}: no capacitance")
    return vdd + vdd * node.kick / total


def shared_level(vdd, node):
    """The level with every gate charged from the node alone, starting at 0 V: the lower bound."""
    total = node.kick + node.reservoir + node.parasitic + node.load
    if total <= 0:
        raise SizingError(f"{node.name}: no capacitance")
    return vdd * (2 * node.kick + node.reservoir + node.parasitic) / total


def node_charge(vdd, level, node):
    """Charge drawn from vdd each period: the kick capacitor's bottom plate from 0 to vdd against the node's
    swing, and the gates' charge at the boosted level, which is dumped to ground when they fall."""
    return node.kick * (2 * vdd - level) + node.load * level


def logic_charge(vdd):
    """The latch, gap logic and kick drivers: every internal node rises once a period from vdd."""
    nor_input = gate("p", 1.68, 0.35) + gate("n", 0.42, 0.35)
    inverter_input = gate("p", 0.84, 0.35) + gate("n", 0.42, 0.35)
    driver_input = gate("p", 1, 0.5) + gate("n", 1, 0.35)
    small_driver_input = gate("p", 1, 0.5) + gate("n", 1, 0.35)
    loads = {
        "q": nor_input,
        "qb": 2 * nor_input,
        "t": 2 * nor_input + inverter_input + gate("n", 1.5, 0.5),
        "inb": driver_input + inverter_input,
        "kin": gate("p", 1.68, 0.35) + gate("n", 0.84, 0.35),
        "swb": small_driver_input + inverter_input + gate("n", 1, 0.5),
        "swa": gate("n", 1.5, 0.5),
        "outb": driver_input,
        "tb": gate("n", 1, 0.5),
        "kick1 mid": gate("p", 2, 0.35) + gate("n", 0.42, 2),
        "kick2 mid": gate("p", 2, 0.35) + gate("n", 0.42, 2),
        "gap mid": gate("p", 2, 0.35) + gate("n", 0.42, 0.5),
    }
    return sum(loads.values()) * vdd, loads


@dataclass(frozen=True)
class Hand:
    corner: str
    levels: dict
    bounds: dict
    charges: dict
    current_ua: float
    leakage_ua: float = 0.0


def hand(corner, levels=None, leakage_ua=0.0, kit="sky130A", pdk_root=None):
    """Hand levels of the three nodes and the booster's supply current at a corner.

    The current is taken at the given levels (the simulated ones, so that a wrong level does not hide in
    the current) or at the refilled levels, plus the static leakage given."""
    if isinstance(leakage_ua, bool) or not isinstance(leakage_ua, (int, float)) or not 0 <= leakage_ua < math.inf:
        raise SizingError(f"leakage {leakage_ua!r} uA: must be a number of 0 or more")
    vdd = corner.vdd
    found = {}
    bounds = {}
    charges = {}
    for node in nodes(corner, kit, pdk_root):
        found[node.name] = refilled_level(vdd, node)
        bounds[node.name] = (shared_level(vdd, node), found[node.name])
        level = (levels or {}).get(node.name, found[node.name])
        charges[node.name] = node_charge(vdd, level, node)
    charges["logic"], _ = logic_charge(vdd)
    current = sum(charges.values()) * FREQUENCY
    return Hand(corner.name, found, bounds, charges, current * 1e6 + leakage_ua, leakage_ua)


def bench_deck(booster=BOOSTER, bench=BENCH):
    for path in (booster, bench):
        if not Path(path).is_file():
            raise SizingError(f"{path}: not found")
    return Path(booster).read_text() + Path(bench).read_text().split("\n", 1)[1]


# clocks held in each phase with the supply at its value: the operating point gives the leakage
HELD = {"sample": ("1", "1", "0"), "output": ("0", "0", "1")}
STATIC_LINES = (
    (r"(?m)^vsupply vdd 0 PWL.*$", "vsupply vdd 0 {vdd}"),
    (r"(?m)^vclock1 c1 0 PULSE.*$", "vclock1 c1 0 {c1}"),
    (r"(?m)^vclock1a c1a 0 PULSE.*$", "vclock1a c1a 0 {c1a}"),
    (r"(?m)^vclock2 c2 0 PULSE.*$", "vclock2 c2 0 {c2}"),
)
STATIC_CONTROL = """.control
set num_threads=1
op
let static_ua = -i(vsupply) * 1e6
echo "static_ua = $&static_ua"
.endc
"""


def static_deck(state, deck):
    """The booster bench with its supply steady and its clocks held in one phase, for an operating point."""
    if state not in HELD:
        raise SizingError(f"held state {state!r}: one of {', '.join(HELD)}")
    c1, c1a, c2 = HELD[state]
    for pattern, line in STATIC_LINES:
        deck, count = re.subn(pattern, line.format(vdd="{vdd}", c1=c1, c1a=c1a, c2=c2), deck)
        if count != 1:
            raise SizingError(f"booster bench: {count} lines match {pattern!r}, where one is needed")
    deck, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n?", STATIC_CONTROL, deck)
    if count != 1:
        raise SizingError("booster bench: no single .control block to replace")
    return deck


def simulate(corner_names=("tt", "ff_1v3_85"), workers=2, base="build/sizing/runs/booster"):
    runs = [runner.Run(name, bench_deck(), runner.corner(name), expect=FIGURES) for name in corner_names]
    runs += [runner.Run(f"ff_1v3_85_{state}", static_deck(state, bench_deck()), runner.corner("ff_1v3_85"),
                        expect=("static_ua",)) for state in HELD]
    results = runner.run_all(runs, workers, base)
    return {result.run.name: result for result in results}


def comparisons(results):
    """The x2 node's boost at tt and the booster's current at ff, 1.3 V, 85 C against the hand figures."""
    rows = []

    tt = runner.corner("tt")
    figures = results["tt"]
    typical = hand(tt)
    simulated_boost = figures.figure("out_level") - tt.vdd
    hand_boost = typical.levels["x2"] - tt.vdd
    ok, ratio = agrees(simulated_boost, hand_boost, "boost of x2 at tt")
    rows.append(("boost of the output switch gate over vdd at tt (V)", hand_boost, simulated_boost, ratio, ok))

    fast = runner.corner("ff_1v3_85")
    figures = results["ff_1v3_85"]
    levels = {"x1": figures.figure("in_level"), "xd": figures.figure("dum_level"), "x2": figures.figure("out_level")}
    missing = [f"ff_1v3_85_{state}" for state in HELD if f"ff_1v3_85_{state}" not in results]
    if missing:
        raise SizingError(f"no leakage run {', '.join(missing)}")
    held = [results[f"ff_1v3_85_{state}"].figure("static_ua") for state in HELD]
    calculated = hand(fast, levels, sum(held) / len(held))
    simulated_current = figures.figure("current_ua")
    ok, ratio = agrees(simulated_current, calculated.current_ua, "booster current at ff_1v3_85")
    rows.append(("booster supply current at ff, 1.3 V, 85 C (uA)", calculated.current_ua, simulated_current, ratio, ok))
    return rows, typical, calculated


def report(rows, typical, fast, command, commit):
    lines = [
        "# Clock booster against hand figures",
        "",
        f"Made by `{command}` at commit {commit}, from `{BENCH}` at tt and ff_1v3_85 (own runner, one thread a run).",
        "",
        "| figure | hand | simulated | simulated / hand | within 0.67 to 1.5 |",
        "|---|---|---|---|---|",
    ]
    for name, calculated, simulated, ratio, ok in rows:
        lines.append(f"| {name} | {calculated:.4g} | {simulated:.4g} | {ratio:.3f} | {'yes' if ok else 'NO'} |")
    lines += ["", "Hand levels at tt, refilled (upper) and shared (lower) bounds:", "",
              "| node | lower (V) | upper (V) |", "|---|---|---|"]
    for name, (lower, upper) in typical.bounds.items():
        lines.append(f"| {name} | {lower:.3f} | {upper:.3f} |")
    lines += ["", "Charge a period at ff, 1.3 V, 85 C, at the simulated levels:", "", "| part | fC |", "|---|---|"]
    for name, charge in fast.charges.items():
        lines.append(f"| {name} | {charge * 1e15:.1f} |")
    lines += ["", f"Leakage at ff, 1.3 V, 85 C, the mean of the operating points with the clocks held in the sample "
              f"and the output phase: {fast.leakage_ua:.3g} uA. Crowbar current in the drivers is left out.", ""]
    return "\n".join(lines)


def study(commit, command="make booster", workers=2, out="build/sizing"):
    rows, typical, fast = comparisons(simulate(workers=workers))
    text = report(rows, typical, fast, command, commit)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "booster.md").write_text(text)
    failed = [row[0] for row in rows if not row[4]]
    if failed:
        raise SizingError("hand and simulation disagree: " + "; ".join(failed))
    return text


# the drawn drive against the goals that signoff holds its schematic to
CONFIG = "signoff/si_memory.toml"
DRAWN = "build/extracted/clock_booster.spice"


@dataclass(frozen=True)
class GoalRow:
    name: str
    figure: str
    low: float = None
    high: float = None
    corners: tuple = None


def goal_rows(path=CONFIG):
    """The stretch rows on the booster bench's figures, each with its bounds and corners."""
    path = Path(path)
    data = runner.read_table(path, "configuration")

    rows = []
    for spec in data.get("spec", []):
        figure = spec.get("figure", "")
        if not figure.startswith("booster."):
            continue
        low, high = spec.get("min"), spec.get("max")
        for bound in (low, high):
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise SizingError(f"{path}: row {spec.get('name')!r} has a bound that is not a number ({bound!r})")
        if low is None and high is None:
            raise SizingError(f"{path}: row {spec.get('name')!r} has no bound")
        corners = tuple(spec["corners"]) if "corners" in spec else None
        rows.append(GoalRow(spec.get("name", figure), figure.split(".", 1)[1], low, high, corners))
    if not rows:
        raise SizingError(f"{path}: no row on a booster bench figure")
    return rows


def bounds_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts)


def judge_goals(figures, rows):
    """Each row at each of its corners: (row, corner, value, met). A corner or figure missing is an error."""
    verdicts = []
    for row in rows:
        for corner in row.corners or sorted(figures):
            if corner not in figures:
                raise SizingError(f"row {row.name}: no run at {corner}")
            if row.figure not in figures[corner]:
                raise SizingError(f"row {row.name}: the run at {corner} printed no {row.figure}")
            value = figures[corner][row.figure]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"row {row.name}: {row.figure} at {corner} is not a number ({value!r})")
            met = (row.low is None or value >= row.low) and (row.high is None or value <= row.high)
            verdicts.append((row, corner, value, met))
    return verdicts


def drawn_study(netlist=DRAWN, commit="", command="make booster-drawn", workers=2, out="build/sizing",
                base="build/sizing/runs/booster_drawn"):
    """The booster bench on the drawn drive's extracted netlist and on its schematic at every corner."""
    rows = goal_rows()
    names = [corner.name for corner in runner.corners()]
    decks = {"drawn": bench_deck(booster=netlist), "schematic": bench_deck()}
    runs = [runner.Run(f"{kind}_{name}", deck, runner.corner(name)) for kind, deck in decks.items() for name in names]
    results = {result.run.name: result for result in runner.run_all(runs, workers, base)}
    figures = {kind: {name: results[f"{kind}_{name}"].figures for name in names} for kind in decks}
    verdicts = {kind: judge_goals(figures[kind], rows) for kind in decks}

    shown = sorted({row.figure for row in rows})
    lines = [
        "# Clock booster, drawn against schematic",
        "",
        f"Made by `{command}` at commit {commit}: `{BENCH}` at every corner on `{netlist}` and on "
        f"`{BOOSTER}`, judged by the booster rows and goals of `{CONFIG}`.",
        "",
        "| corner | " + " | ".join(f"{figure} drawn / schematic" for figure in shown) + " |",
        "|---|" + "---|" * len(shown),
    ]
    for name in names:
        cells = [f"{figures['drawn'][name][figure]:.4g} / {figures['schematic'][name][figure]:.4g}" for figure in shown]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "Missed on the drawn drive:", ""]
    missed = [(row, corner, value) for row, corner, value, met in verdicts["drawn"] if not met]
    lines += [f"- {row.name} at {corner}: {value:.4g}, against {bounds_text(row)}" for row, corner, value in missed] or ["- none"]
    schematic_missed = [(row, corner) for row, corner, _, met in verdicts["schematic"] if not met]
    lines += ["", f"Missed on the schematic: {len(schematic_missed)} of {len(verdicts['schematic'])}.", ""]
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "booster_drawn.md").write_text("\n".join(lines))
    return missed, schematic_missed
