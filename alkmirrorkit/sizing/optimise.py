import argparse
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from scipy.stats import qmc

from .. import rules as rule_table
from ..errors import AlkError
from ..primitives import mirror
from . import booster, level
from ..characterisation import cell, runner
from ..characterisation.figures import Row, Worst, number
from ..characterisation.runner import SizingError
from .sweep import snap

TRIALS = 40
SEED = 20
RUNS = "build/sizing/runs/optimise"
REPORT = "build/sizing/optimise.md"
PARTS = ("device", "mirror", "pair", "array", "switch")

BENCHES = ("transfer", "settle")
EXPECT = {
    "transfer": ("gain", "supply_ua", "iin_min", "iin_max"),
    "settle": ("error_pct", "iin_min", "iin_max"),
}
FIGURES = ("vdd", "gain", "supply_ua", "error_pct", "iin_min", "iin_max")

# limits rows the search binds
AREA = "area_um2"
BOUND = {
    "gain": ("transfer.gain", "gain"),
    "settling": ("settle.error_pct", "error_pct"),
    "supply_current": ("transfer.supply_ua", "supply_ua"),
    "area": ("si_memory.area_um2", AREA),
}

# the area estimate leaves out the ring, the routing and the booster, so its margin is wide. the benches run
# with ideal gate levels, so the supply margin holds back the drive's own 13.2 uA (booster bench, ff, 1.3 V, 85 C)
MARGINS = {"gain": 0.002, "settling": 0.05, "supply_current": 13.5, "area": 50.0, "pin_low": 0.05, "pin_high": 0.05}

# with the cell's own drive in the benches its current is measured, so the supply margin is small; the drive's
# goals come from the sign-off configuration, each with a margin in its own unit
DRIVE_MARGINS = {**MARGINS, "supply_current": 0.2}
GOAL_MARGINS = {"vh_min": 0.01, "gate_terminal_max": 0.02, "forward_ns": 0.05, "forward_ramp": 0.01,
                "ripple_mv": 0.5, "startup_periods": 0.0}
BOOSTER_FIGURES = ("vh_min", "gate_terminal_max", "forward_ns", "forward_ramp", "ripple_mv", "startup_periods")
KICK_LARGEST = 1.2


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    unit: str


VARIABLES = (
    Variable("memory_w", 2.0, 8.0, "um"),
    Variable("memory_l", 0.35, 1.0, "um"),
    Variable("switch_w", 2.0, 6.0, "um"),
    Variable("dummy_w", 0.42, 1.0, "um"),
    Variable("ratio", 1.5, 2.5, ""),
    Variable("source_w", 0.5, 2.0, "um"),
    Variable("cascode_w", 1.0, 3.0, "um"),
    Variable("vref_ua", 2.0, 3.0, "uA"),
)
DRIVE_VARIABLES = VARIABLES + (Variable("kick", 0.8, KICK_LARGEST, ""),)


@dataclass(frozen=True)
class Point:
    trial: int
    memory_w: float
    memory_l: float
    switch_w: float
    dummy_w: float
    ratio: float
    source_w: float
    cascode_w: float
    vref_ua: float
    kick: float = None

    @property
    def name(self):
        return f"trial{self.trial:03d}"

    @property
    def gate_switch_w(self):
        return snap(self.ratio * self.dummy_w)

    def changes(self):
        return {
            "memory": {"w": self.memory_w, "l": self.memory_l},
            "gate_switch": {"w": self.gate_switch_w, "dummy_w": self.dummy_w},
            "input_switch": {"w": self.switch_w},
            "output_switch": {"w": self.switch_w},
            "bias_mirror": {"w": self.source_w},
            "bias_cascode": {"w": self.cascode_w},
        }

    def params(self):
        return {"vref": f"{self.vref_ua:g}u"}


@dataclass(frozen=True)
class Trial:
    point: Point
    area_um2: float
    worst: tuple

    @property
    def feasible(self):
        return all(worst.met for worst in self.worst)


def limit_rows(path=runner.LIMITS, margins=MARGINS):
    path = Path(path)
    table = runner.read_table(path, "limits")
    specs = {spec.get("name"): spec for spec in table.get("spec", [])}
    rows = []
    for name, (figure, key) in BOUND.items():
        spec = specs.get(name)
        if spec is None:
            raise SizingError(f"{path}: no [[spec]] named {name}")
        if spec.get("figure") != figure:
            raise SizingError(f"{path}: {name} is judged on {spec.get('figure')!r}, the search measures {figure}")
        if "min" not in spec and "max" not in spec:
            raise SizingError(f"{path}: {name} has neither min nor max")
        rows.append(Row(name, key, spec.get("unit", ""), spec.get("min"), spec.get("max"), margins[name]))

    rows.append(Row("pin_low", "iin_min", "V", low=0.0, margin=margins["pin_low"]))
    rows.append(Row("pin_high", "iin_max", "V", margin=margins["pin_high"], to_vdd=True))
    return rows


def drive_rows(path=booster.CONFIG, margins=GOAL_MARGINS):
    """The drive's goals as rows, each corner's switch level on its own corner."""
    rows = []
    for goal in booster.goal_rows(path):
        if goal.figure not in margins:
            raise SizingError(f"{path}: row {goal.name} is on {goal.figure}, which the search has no margin for")
        rows.append(Row(goal.name, goal.figure, "", goal.low, goal.high, margins[goal.figure], corners=goal.corners))
    return rows


BENCH = "benches/transfer.sp"
# the channel generator centres each gate on its column, so a length is drawn on twice the 5 nm grid
LENGTHS = ("memory_l",)
LENGTH_GRID = 0.01


def snap_length(value):
    steps = (Decimal(f"{value:.9f}") / Decimal(str(LENGTH_GRID))).to_integral_value(ROUND_HALF_UP)
    return float(steps * Decimal(str(LENGTH_GRID)))
BENCHES_FOLDER = "benches"


def present(path=cell.CELL, bench=BENCH, variables=VARIABLES):
    """The cell's present sizes as a point: the description's parts, the bench's reference and a kick of 1."""
    parts = {part.get("name"): part for part in cell.load_mapping(path).get("parts", [])}

    def size(part, key):
        if part not in parts or key not in parts[part]:
            raise SizingError(f"{path}: no {key} for part {part}")
        return number(parts[part][key], f"{path}: {part}.{key}")

    reference_ua = round(cell.reference(bench) * 1e6, 6)
    values = {
        "memory_w": size("memory", "w"), "memory_l": size("memory", "l"), "switch_w": size("input_switch", "w"),
        "dummy_w": size("gate_switch", "dummy_w"),
        "ratio": round(size("gate_switch", "w") / size("gate_switch", "dummy_w"), 3),
        "source_w": size("bias_mirror", "w"), "cascode_w": size("bias_cascode", "w"),
        "vref_ua": reference_ua,
    }
    if size("output_switch", "w") != values["switch_w"]:
        raise SizingError(f"{path}: the search gives the input and output switches one width")
    names = {variable.name for variable in variables}
    if "kick" in names:
        values["kick"] = 1.0
    for variable in variables:
        if not variable.low <= values[variable.name] <= variable.high:
            raise SizingError(f"{path}: {variable.name} = {values[variable.name]:g} is outside the search's "
                              f"{variable.low:g} to {variable.high:g}")
    return Point(0, **values)


# the description's keys each variable of a point sets, part by part
APPLIED = (
    ("memory", "w", "memory_w"), ("memory", "l", "memory_l"),
    ("gate_switch", "w", "gate_switch_w"), ("gate_switch", "dummy_w", "dummy_w"),
    ("input_switch", "w", "switch_w"), ("output_switch", "w", "switch_w"),
    ("bias_mirror", "w", "source_w"), ("bias_cascode", "w", "cascode_w"),
)
REFERENCE_BENCHES = ("transfer", "settle", "droop", "noise", "fft", "fft_short")
MIM_GRID = 0.01


def apply_text(text, point, path="description"):
    """The description's text with the point's sizes in place, each part's own top-level key only."""
    blocks = re.split(r"(?m)^(?=  - name: )", text)
    names = [re.match(r"  - name: (\S+)", block).group(1) if block.startswith("  - name: ") else None
             for block in blocks]
    for part, key, variable in APPLIED:
        if names.count(part) != 1:
            raise SizingError(f"{path}: expected one part {part}, found {names.count(part)}")
        index = names.index(part)
        value = getattr(point, variable) if variable != "gate_switch_w" else point.gate_switch_w
        block, count = re.subn(rf"(?m)^    {key}: .*$", f"    {key}: {value:g}", blocks[index])
        if count != 1:
            raise SizingError(f"{path}: part {part} has {count} '{key}:' lines, expected one")
        blocks[index] = block
    return "".join(blocks)


def apply_reference(text, vref_ua, path="bench"):
    found = cell.REFERENCE_LINE.findall(text)
    if len(found) != 1:
        raise SizingError(f"{path}: expected one '.param vref = <number>u' line, found {len(found)}")
    return cell.REFERENCE_LINE.sub(f".param vref = {vref_ua:g}u", text)


def apply_drive(text, kick):
    """The drive's netlist with its kick capacitors scaled by the point's factor, sides on the MIM grid."""
    scaled = level.scaled_drive(text, kick, largest=KICK_LARGEST)

    def snapped(match):
        name, middle, width, length = match.groups()
        if name not in level.KICKS:
            return match.group(0)
        sides = [round(round(float(value) / MIM_GRID) * MIM_GRID, 2) for value in (width, length)]
        return f"{name}{middle}w={sides[0]:g} l={sides[1]:g}"

    return level.KICK_LINE.sub(snapped, scaled)


def drawable(point):
    """The point with each length on the generator's length grid, and the lengths that moved."""
    moved = {name: (getattr(point, name), snap_length(getattr(point, name))) for name in LENGTHS
             if abs(getattr(point, name) - snap_length(getattr(point, name))) > 1e-9}
    values = {name: getattr(point, name) for name in Point.__dataclass_fields__}
    values.update({name: new for name, (_, new) in moved.items()})
    return Point(**values), moved


def apply(point, path=cell.CELL, benches=BENCHES_FOLDER, drive=None):
    """Write the point's sizes into the description, its reference into the benches and, with a kick other
    than 1, its kick capacitors into the drive's netlist. Nothing is written unless every edit can be made."""
    path = Path(path)
    edits = {path: apply_text(path.read_text(), point, str(path))}
    for name in REFERENCE_BENCHES:
        bench = Path(benches) / f"{name}.sp"
        if not bench.is_file():
            raise SizingError(f"{bench}: not found")
        edits[bench] = apply_reference(bench.read_text(), point.vref_ua, str(bench))
    if point.kick is not None and point.kick != 1.0:
        drive = Path(drive or next(part["file"] for part in cell.load_mapping(path)["parts"]
                                    if part.get("name") == cell.DRIVE))
        edits[drive] = apply_drive(drive.read_text(), point.kick)
    for target, text in edits.items():
        target.write_text(text)
    return sorted(edits)


def chosen_from_report(path):
    """The chosen point of a written report, from its 'Chosen point' table."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found")
    text = path.read_text()
    found = re.search(r"(?ms)^## Chosen point\n\nThe least area estimate of the trials meeting every row: trial "
                      r"(\d+)\.\n\n(\|.*?\|)\n\|[-:|]+\n(\|.*?\|)\n", text)
    if found is None:
        raise SizingError(f"{path}: no chosen point (no trial met every row, or the report is not the search's)")
    header = [cell_.strip() for cell_ in found.group(2).strip("|").split("|")]
    values = [cell_.strip() for cell_ in found.group(3).strip("|").split("|")]
    expected = SIZE_HEADER.split(" | ")
    if header[:len(expected)] != expected or len(header) != len(values):
        raise SizingError(f"{path}: the chosen point's table has columns {header}")
    # the table gives the gate switch's width too; the point keeps the ratio and the dummy
    columns = ["memory_w", "memory_l", "switch_w", None, "dummy_w", "ratio", "source_w", "cascode_w", "vref_ua"]
    columns += ["kick"] * (header[len(expected)] == "kick area")
    chosen_values = {}
    for name, value in zip(columns, values):
        if name is None:
            continue
        try:
            chosen_values[name] = float(value)
        except ValueError:
            raise SizingError(f"{path}: {name} is {value!r}, not a number") from None
    point = Point(int(found.group(1)), **chosen_values)
    written = float(values[3])
    if abs(point.gate_switch_w - written) > 1e-9:
        raise SizingError(f"{path}: gate switch {written:g} um is not the ratio times the dummy "
                          f"({point.gate_switch_w:g} um)")
    return point


CORNER_FIGURES = {"transfer": ("gain", "supply_ua", "iin_min", "iin_max"), "settle": ("error_pct",),
                  "booster": BOOSTER_FIGURES}


def corner_table(folder, corners, drive=True):
    """Each corner's figures of one trial, read back from its runs' logs."""
    folder = Path(folder)
    benches = ("transfer", "settle") + ("booster",) * drive
    header = [f"{bench}.{name}" for bench in benches for name in CORNER_FIGURES[bench]]
    lines = ["| corner | " + " | ".join(header) + " |", "|---|" + "---:|" * len(header)]
    for corner in corners:
        shown = []
        for bench in benches:
            log = folder / f"{bench}_{corner}" / "run.log"
            if not log.is_file():
                raise SizingError(f"{log}: not found")
            figures = runner.parse(log.read_text(), CORNER_FIGURES[bench])
            shown += [f"{figures[name]:.5g}" for name in CORNER_FIGURES[bench]]
        lines.append(f"| {corner} | " + " | ".join(shown) + " |")
    return lines


def narrowed(variables, centre, around):
    """Each variable's range cut to the centre's value times 1 -/+ around, inside its own range."""
    if isinstance(around, bool) or not isinstance(around, (int, float)) or not 0 < around < 1:
        raise SizingError(f"around: expected a fraction between 0 and 1, got {around!r}")
    cut = []
    for variable in variables:
        value = getattr(centre, variable.name)
        cut.append(Variable(variable.name, max(variable.low, value * (1 - around)),
                            min(variable.high, value * (1 + around)), variable.unit))
    return tuple(cut)


def sample(trials=TRIALS, seed=SEED, variables=VARIABLES, centre=None):
    """Latin hypercube points; with a centre, trial 0 is the centre and the hypercube fills the rest."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SizingError(f"trials: expected at least 1, got {trials!r}")
    drawn = trials - (centre is not None)
    points = [] if centre is None else [centre]
    if drawn == 0:
        return points
    unit = qmc.LatinHypercube(d=len(variables), seed=seed).random(n=drawn)
    scaled = qmc.scale(unit, [variable.low for variable in variables], [variable.high for variable in variables])

    for values in scaled:
        chosen = {}
        for variable, value in zip(variables, values):
            if variable.name in LENGTHS:
                chosen[variable.name] = snap_length(float(value))
            else:
                chosen[variable.name] = round(float(value), 3) if variable.unit != "um" else snap(float(value))
        points.append(Point(len(points), **chosen))
    return points


def judge(point, measured, rows):
    """The worst corner of each row for one trial, from what its evaluation measured."""
    if not isinstance(measured, dict) or not isinstance(measured.get("corners"), dict) or not measured["corners"]:
        raise SizingError(f"{point.name}: the evaluation returned no corners ({measured!r})")
    area = number(measured.get(AREA), f"{point.name}: {AREA}")

    needed = ["vdd"] + [name for name in FIGURES if name != "vdd"]
    needed += [row.figure for row in rows if row.figure not in needed and row.figure != AREA]
    figures = {}
    for corner, values in measured["corners"].items():
        if not isinstance(values, dict):
            raise SizingError(f"{point.name} at {corner}: no figures ({values!r})")
        missing = [name for name in needed if name not in values]
        if missing:
            raise SizingError(f"{point.name} at {corner}: no figure {', '.join(missing)}")
        figures[corner] = {name: number(values[name], f"{point.name} at {corner}: {name}") for name in needed}

    worst = []
    for row in rows:
        if row.figure == AREA:
            found = [("estimate", area, row.slack(area, None))]
        else:
            missing = [corner for corner in row.corners or () if corner not in figures]
            if missing:
                raise SizingError(f"{point.name}: row {row.name} needs {', '.join(missing)}, which was not run")
            found = [(corner, values[row.figure], row.slack(values[row.figure], values["vdd"]))
                     for corner, values in figures.items() if row.corners is None or corner in row.corners]
        corner, value, slack = min(found, key=lambda entry: entry[2])
        worst.append(Worst(row, corner, value, slack))
    return Trial(point, area, tuple(worst))


def search(evaluate, rows, trials=TRIALS, seed=SEED, progress=None, variables=VARIABLES, centre=None):
    """Every trial judged in turn; the first evaluation that fails stops the search."""
    judged = []
    for point in sample(trials, seed, variables, centre):
        try:
            measured = evaluate(point)
        except AlkError as error:
            raise SizingError(f"{point.name}: {error}") from None
        judged.append(judge(point, measured, rows))
        if progress:
            progress(judged[-1])
    return judged


def chosen(trials):
    feasible = [trial for trial in trials if trial.feasible]
    if not feasible:
        return None
    return min(feasible, key=lambda trial: (trial.area_um2, trial.point.trial))


def planned_area(block, kit="sky130A"):
    """Core area from the generator's planned rows and the caps' unit size, without ring or routing."""
    table = rule_table.load(kit)
    total = 0.0
    for part in block.parts:
        description = part.description
        if description.kind == "cap":
            total += description.unit ** 2 * description.rows * description.columns
            continue
        if description.kind not in PARTS:
            raise SizingError(f"{block.cell}: part {part.name} is a {description.kind}, which has no planned size")

        # a row spans its diffusion strips; above it sits the gate strap, below it the dummy pads
        for _, row, dimensions in mirror.planned(description, table):
            length = row.strips[-1][1] - row.strips[0][0]
            height = max(row.strip_widths) + 2 * (dimensions.strap_gap + dimensions.pad)
            total += length * height
    return total


def simulate(point, corners, workers=runner.WORKERS, base=RUNS, drive=False):
    changes, params = point.changes(), point.params()
    benches, expect = BENCHES, dict(EXPECT)
    if drive:
        if point.kick is None:
            raise SizingError(f"{point.name}: the drive's kick capacitors have no size")
        changes.update(level.drive_changes(point.kick, f"{base}/{point.name}", largest=KICK_LARGEST))
        benches, expect["booster"] = BENCHES + ("booster",), BOOSTER_FIGURES
    decks = {bench: cell.deck(bench, changes, params, ideal=not drive) for bench in BENCHES}
    if drive:
        decks["booster"] = booster.bench_deck(booster=changes[cell.DRIVE]["file"])
    pairs = [(bench, corner) for corner in corners for bench in benches]
    runs = [runner.Run(f"{bench}_{corner.name}", decks[bench], corner, expect=expect[bench]) for bench, corner in pairs]
    results = runner.run_all(runs, workers, f"{base}/{point.name}")

    measured = {corner.name: {"vdd": corner.vdd} for corner in corners}
    for result, (bench, corner) in zip(results, pairs):
        values = measured[corner.name]
        for name in expect[bench]:
            value = number(result.figure(name), f"run {result.run.name}: {name}")
            if name == "iin_min":
                value = min(value, values.get(name, value))
            elif name == "iin_max":
                value = max(value, values.get(name, value))
            values[name] = value
    return {AREA: estimate_area(changes), "corners": measured}


def estimate_area(changes):
    # the estimate leaves the drive out, so a changed drive netlist is left out with it
    parts = {name: values for name, values in changes.items() if name != cell.DRIVE}
    return planned_area(cell.sized(parts, ideal=True))


def evaluator(corners, workers=runner.WORKERS, base=RUNS, drive=False):
    return lambda point: simulate(point, corners, workers, base, drive)


def shown(worst):
    row = worst.row
    places = {"gain": 4, "settling": 3, "supply_current": 1, "area": 0}.get(row.name, 3)
    return f"{worst.value:.{places}f} {worst.corner}"


def sizes(point):
    text = (f"{point.memory_w:.3f} | {point.memory_l:.3f} | {point.switch_w:.3f} | {point.gate_switch_w:.3f} | "
            f"{point.dummy_w:.3f} | {point.ratio:.3f} | {point.source_w:.3f} | {point.cascode_w:.3f} | "
            f"{point.vref_ua:.3f}")
    return text if point.kick is None else f"{text} | {point.kick:.3f}"


SIZE_HEADER = ("memory W | memory L | in/out switch W | gate switch W | dummy W | ratio | bias source W | "
               "bias cascode W | vref uA")


def size_header(trials):
    drive = any(trial.point.kick is not None for trial in trials)
    return SIZE_HEADER + " | kick area" * drive, 9 + drive


def table(trials, rows):
    header, count = size_header(trials)
    lines = [
        f"| trial | {header} | area estimate um^2 | " + " | ".join(row.name for row in rows) + " | feasible |",
        "|---:|" + "---:|" * (count + 1) + "---|" * len(rows) + "---|",
    ]
    for trial in trials:
        worst = " | ".join(("" if each.met else "**") + shown(each) + ("" if each.met else "**") for each in trial.worst)
        lines.append(f"| {trial.point.trial} | {sizes(trial.point)} | {trial.area_um2:.0f} | {worst} | "
                     f"{'yes' if trial.feasible else 'no'} |")
    return lines


def limit_text(row):
    low, high = row.limits("vdd")
    parts = []
    if low is not None:
        parts.append(f"at least {low:g} + {row.margin:g}")
    if high is not None:
        parts.append(f"at most {high if isinstance(high, str) else format(high, 'g')} - {row.margin:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def report(trials, rows, corners, command, seed, path=REPORT, drive=False, local=None):
    best = chosen(trials)
    header, count = size_header(trials)
    benches = ("`benches/transfer.sp` and `benches/settle.sp` with the switch gates driven at the ideal levels "
               "(VH = 1.32 vdd).")
    if drive:
        benches = ("`benches/transfer.sp` and `benches/settle.sp` with the cell's own clock booster, its three kick "
                   "capacitors' area times the trial's kick factor, and `benches/booster.sp` on that drive with its "
                   "own fixed switch loads.")
    lines = [
        "# Memory cell sizing search",
        "",
        f"Command: `{command}`. {len(trials)} trials of a Latin hypercube with seed {seed}, at "
        f"{len(corners)} corner{'s' * (len(corners) != 1)} ({', '.join(corner.name for corner in corners)}). "
        f"Benches {benches}",
        "",
    ]
    if local:
        lines += [
            "A local search: trial 0 is the cell's present sizes (cells/si_memory.yaml, the transfer bench's "
            "reference and a kick of 1), and the hypercube fills these ranges around it:",
            "",
        ] + [f"- {variable.name}: {variable.low:.3f} to {variable.high:.3f} {variable.unit}".rstrip()
             for variable in local] + [""]
    lines += [
        "The area is an estimate from the planned part sizes: each part's rows as the generator plans them "
        "(strip length by widest finger plus gate strap and dummy pads) and the hold cap's units. It leaves out "
        "the guard rings, the routing between parts and the clock booster; it is not a layout.",
        "",
        "A row is met when its worst corner figure clears its limit by the margin:",
        "",
    ]
    lines += [f"- {row.name} (`{row.figure}`): {limit_text(row)}" for row in rows]
    lines += [
        "",
        "Each row's column gives the worst figure and its corner; a figure in bold misses its limit or margin. "
        "Widths and lengths are in um, on the 5 nm grid; the gate switch is the ratio times the dummy width.",
        "",
    ]
    if best is None:
        lines += ["No trial met every row.", ""]
    else:
        lines += [
            "## Chosen point",
            "",
            f"The least area estimate of the trials meeting every row: trial {best.point.trial}.",
            "",
            f"| {header} | area estimate um^2 |",
            "|" + "---:|" * (count + 1),
            f"| {sizes(best.point)} | {best.area_um2:.0f} |",
            "",
        ]
    lines += ["## Every trial", ""] + table(trials, rows)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(trials=TRIALS, seed=SEED, corner_names=None, workers=runner.WORKERS, base=RUNS, report_path=REPORT,
        evaluate=None, drive=False, around=None):
    corners = runner.corners()
    if corner_names:
        corners = [runner.corner(name) for name in corner_names]
    rows = limit_rows(margins=DRIVE_MARGINS) + drive_rows() if drive else limit_rows()
    if drive:
        run_names = {corner.name for corner in corners}
        rows = [row for row in rows if row.corners is None or set(row.corners) <= run_names]
    print(f"optimise: {trials} trials, {(len(BENCHES) + drive) * len(corners)} runs each, on "
          f"{runner.worker_count(workers)} workers", flush=True)

    def progress(trial):
        print(f"{trial.point.name}: area estimate {trial.area_um2:.0f} um^2, "
              f"{'feasible' if trial.feasible else 'infeasible'}", flush=True)

    variables = DRIVE_VARIABLES if drive else VARIABLES
    centre = None
    if around is not None:
        centre = present(variables=variables)
        variables = narrowed(variables, centre, around)
    judged = search(evaluate or evaluator(corners, workers, base, drive), rows, trials, seed, progress, variables,
                    centre)
    command = f"python -m alkmirrorkit.sizing.optimise --trials {trials} --seed {seed} --workers {workers}"
    if corner_names:
        command += f" --corners {','.join(corner_names)}"
    if drive:
        command += " --drive booster"
    if around is not None:
        command += f" --around {around:g}"
    written = report(judged, rows, corners, command, seed, report_path, drive, variables if centre else None)
    for line in table(judged, rows):
        print(line)

    best = chosen(judged)
    print(f"report {written}")
    if best is None:
        print("optimise: no trial met every row")
        return 1
    print(f"chosen: {best.point.name}, area estimate {best.area_um2:.0f} um^2")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.sizing.optimise",
                                     description="seeded sizing search over the memory cell")
    parser.add_argument("--trials", type=int, default=TRIALS, help="points of the Latin hypercube")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--corners", default="", help="corner names, comma separated; every corner when left out")
    parser.add_argument("--workers", type=int, default=runner.WORKERS, help="ngspice runs at a time")
    parser.add_argument("--drive", choices=("ideal", "booster"), default="ideal",
                        help="ideal switch levels, or the cell's own clock booster with its kick capacitors varied")
    parser.add_argument("--report", default=REPORT, help="where the report is written")
    parser.add_argument("--apply", metavar="REPORT",
                        help="write the chosen point of this report into the cell, its benches and drive; run nothing")
    parser.add_argument("--corner-table", metavar="REPORT",
                        help="write each corner's figures of this report's chosen trial beside it; run nothing")
    parser.add_argument("--around", type=float, default=None,
                        help="search around the cell's present sizes, each range cut to -/+ this fraction")
    arguments = parser.parse_args(argv)

    if arguments.apply:
        try:
            point, moved = drawable(chosen_from_report(arguments.apply))
            for name, (searched, drawn) in moved.items():
                print(f"{name}: {searched:g} um as searched, {drawn:g} um as drawn (a multiple of {LENGTH_GRID:g} um)")
            for path in apply(point):
                print(f"wrote {path}")
        except AlkError as error:
            print(f"optimise: error: {error}", file=sys.stderr)
            return 1
        print(f"applied trial {point.trial} of {arguments.apply}")
        return 0
    names = [name for name in arguments.corners.split(",") if name]
    drive = arguments.drive == "booster"
    if arguments.corner_table:
        try:
            point = chosen_from_report(arguments.corner_table)
            base = RUNS + "_drive" * drive + "_local" * (arguments.around is not None)
            corners = names or [corner.name for corner in runner.corners()]
            lines = [f"# Chosen trial {point.trial} at each corner", "",
                     f"Read from the runs of `{arguments.corner_table}` in `{base}/{point.name}`.", ""]
            lines += corner_table(Path(base) / point.name, corners, drive)
            target = Path(arguments.corner_table).with_name(Path(arguments.corner_table).stem + "_corners.md")
            target.write_text("\n".join(lines) + "\n")
        except AlkError as error:
            print(f"optimise: error: {error}", file=sys.stderr)
            return 1
        print(f"corners {target}")
        return 0
    try:
        return run(arguments.trials, arguments.seed, names or None, arguments.workers,
                   RUNS + "_drive" * drive + "_local" * (arguments.around is not None), arguments.report,
                   drive=drive, around=arguments.around)
    except AlkError as error:
        print(f"optimise: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
