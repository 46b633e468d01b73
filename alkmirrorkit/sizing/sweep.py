import math
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

from ..characterisation import cell, runner
from ..characterisation.runner import SizingError

DUMMY_WIDTHS = (0.42, 0.48, 0.6, 0.8, 1.0, 1.2)
RATIOS = (1.0, 1.5, 1.75, 2.0, 2.25, 2.5, 3.0)
OFF_RATIO = 2.0
GRID = Decimal("0.005")

LEVELS = (-8e-6, -4e-6, 0.0, 4e-6, 8e-6)
FULL_SCALE = 8e-6
FIGURES = ("out1", "out2", "out3", "out4", "out5", "gain", "offset_na")

CORNER = "tt"
RUNS = "build/sizing/runs/sweep"
REPORT = "build/sizing/sweep.md"
PLOT = "build/sizing/sweep.png"
DRIVE_REPORT = "build/sizing/sweep_drive.md"
DRIVE_PLOT = "build/sizing/sweep_drive.png"

REFERENCE_RATIO = 2.0
REFERENCE_SWITCH_W = 2.9
REFERENCE_PROCESS = "0.8 um"


def snap(width):
    steps = (Decimal(f"{width:.9f}") / GRID).to_integral_value(ROUND_HALF_UP)
    return float(steps * GRID)


@dataclass(frozen=True)
class Point:
    dummy_w: float
    ratio: float
    dummy_on: bool = True

    @property
    def switch_w(self):
        return snap(self.ratio * self.dummy_w)

    @property
    def name(self):
        return f"dummy{self.dummy_w:.3f}_ratio{self.ratio:.2f}" + ("" if self.dummy_on else "_off")

    def changes(self):
        return {"gate_switch": {"w": self.switch_w, "dummy_w": self.dummy_w}}

    def params(self):
        return {} if self.dummy_on else {"vdum_on": 0}


@dataclass(frozen=True)
class Outcome:
    point: Point
    error_pct: float
    worst_level: float
    gain: float
    offset_na: float


def grid(dummy_widths=DUMMY_WIDTHS, ratios=RATIOS, held=True):
    points = [Point(dummy_w, ratio) for dummy_w in dummy_widths for ratio in ratios]
    if held:
        points += [Point(dummy_w, OFF_RATIO, dummy_on=False) for dummy_w in dummy_widths]
    return points


def transfer_error(pairs):
    """Largest |out + in| over (in, out) pairs in percent of full scale, and the input where it falls."""
    pairs = list(pairs)
    if not pairs:
        raise SizingError("transfer error: no levels")
    level, output = max(pairs, key=lambda pair: abs(pair[1] + pair[0]))
    return abs(output + level) / FULL_SCALE * 100, level


def measured(result, point):
    values = {name: result.figure(name) for name in FIGURES}
    for name, value in values.items():
        if not math.isfinite(value):
            raise SizingError(f"run {result.run.name}: {name} is {value}; see {result.log}")

    outputs = [values[f"out{index}"] for index in range(1, 6)]
    error_pct, worst = transfer_error(zip(LEVELS, outputs))
    return Outcome(point, error_pct, worst, values["gain"], values["offset_na"])


def runs(points, corner, ideal=True):
    if not ideal and not all(point.dummy_on for point in points):
        raise SizingError("sweep: the cell's own drive always clocks the dummy")
    return [runner.Run(point.name, cell.deck("transfer", point.changes(), point.params(), ideal=ideal), corner,
                       expect=FIGURES)
            for point in points]


def sweep(points, corner, workers=runner.WORKERS, base=RUNS, ideal=True):
    results = runner.run_all(runs(points, corner, ideal), workers, base)
    return [measured(result, point) for result, point in zip(results, points)]


def optimum(outcomes):
    candidates = [outcome for outcome in outcomes if outcome.point.dummy_on]
    if not candidates:
        raise SizingError("sweep: no point with the dummy clocked to choose from")
    return min(candidates, key=lambda outcome: (outcome.error_pct, outcome.point.switch_w, outcome.point.ratio))


def table(outcomes):
    lines = [
        "| dummy W um | switch W um | ratio | dummy gate | error % FS | worst level uA | gain | offset nA |",
        "|---:|---:|---:|---|---:|---:|---:|---:|",
    ]
    for outcome in sorted(outcomes, key=lambda outcome: (outcome.point.dummy_w, not outcome.point.dummy_on,
                                                         outcome.point.ratio)):
        point = outcome.point
        lines.append(f"| {point.dummy_w:.3f} | {point.switch_w:.3f} | {point.ratio:.2f} | "
                     f"{'clocked' if point.dummy_on else 'held at 0'} | {outcome.error_pct:.3f} | "
                     f"{outcome.worst_level * 1e6:+.0f} | {outcome.gain:.5f} | {outcome.offset_na:.1f} |")
    return lines


def report(outcomes, corner, command, path=REPORT, ideal=True):
    best = optimum(outcomes)
    at_reference = [outcome for outcome in outcomes if outcome.point.dummy_on and outcome.point.ratio == REFERENCE_RATIO]
    off = [outcome for outcome in outcomes if not outcome.point.dummy_on]

    lines = [
        "# Switch-to-dummy ratio sweep",
        "",
        f"Corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C. Bench `benches/transfer.sp` "
        + ("with its ideal gate levels (VH = 1.32 vdd). " if ideal else "with the cell's own clock booster. ")
        + f"Command: `{command}`.",
        "",
        "The error is the largest |out + in| over the five held levels (-8, -4, 0, 4 and 8 uA), in percent of the "
        "8 uA full scale. The switch width is the ratio times the dummy width on the 5 nm grid. A row with the "
        f"dummy gate held at 0 keeps the dummy drawn but unclocked, with the switch at {OFF_RATIO:g}:1.",
        "",
        "| | ratio | switch W um | dummy W um | process | error % FS |",
        "|---|---:|---:|---:|---|---:|",
        f"| optimum | {best.point.ratio:g}:1 | {best.point.switch_w:.3f} | {best.point.dummy_w:.3f} | sky130 | "
        f"{best.error_pct:.3f} |",
        f"| reference, compared only | {REFERENCE_RATIO:g}:1 | {REFERENCE_SWITCH_W:g} | "
        f"{REFERENCE_SWITCH_W / REFERENCE_RATIO:g} | {REFERENCE_PROCESS} | |",
    ]
    if at_reference:
        best_reference = min(at_reference, key=lambda outcome: (outcome.error_pct, outcome.point.switch_w))
        lines.append(f"| best at {REFERENCE_RATIO:g}:1 here | {REFERENCE_RATIO:g}:1 | "
                     f"{best_reference.point.switch_w:.3f} | {best_reference.point.dummy_w:.3f} | sky130 | "
                     f"{best_reference.error_pct:.3f} |")
    if off:
        best_off = min(off, key=lambda outcome: (outcome.error_pct, outcome.point.switch_w))
        lines.append(f"| best with the dummy held at 0 | {OFF_RATIO:g}:1 | {best_off.point.switch_w:.3f} | "
                     f"{best_off.point.dummy_w:.3f} | sky130 | {best_off.error_pct:.3f} |")

    lines += ["", "## Every point", ""] + table(outcomes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(outcomes, corner, path=PLOT):
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    colors = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    widths = sorted({outcome.point.dummy_w for outcome in outcomes})

    for index, width in enumerate(widths):
        color = colors[index % len(colors)]
        clocked = sorted((outcome for outcome in outcomes if outcome.point.dummy_w == width and outcome.point.dummy_on),
                         key=lambda outcome: outcome.point.ratio)
        axes.plot([outcome.point.ratio for outcome in clocked], [outcome.error_pct for outcome in clocked],
                  marker="o", markersize=4, color=color, label=f"dummy {width:g} um")
        for outcome in outcomes:
            if outcome.point.dummy_w == width and not outcome.point.dummy_on:
                axes.plot(outcome.point.ratio, outcome.error_pct, marker="x", markersize=9, mew=2, color=color,
                          linestyle="none")

    axes.plot([], [], marker="x", color="gray", linestyle="none", label="dummy held at 0")
    best = optimum(outcomes)
    axes.plot(best.point.ratio, best.error_pct, marker="*", markersize=14, color="black", linestyle="none",
              label=f"optimum {best.point.ratio:g}:1, switch {best.point.switch_w:g} um")
    axes.axvline(REFERENCE_RATIO, color="gray", linestyle=":", label=f"reference {REFERENCE_RATIO:g}:1 ({REFERENCE_PROCESS})")

    axes.set_xlabel("switch width / dummy width")
    axes.set_ylabel("transfer error, % of 8 uA")
    axes.set_title(f"si_memory gate switch and dummy, {corner.name}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def run(workers=runner.WORKERS, base=RUNS, report_path=None, plot_path=None, ideal=True, command=None):
    corner = runner.corner(CORNER)
    points = grid(held=ideal)
    report_path = report_path or (REPORT if ideal else DRIVE_REPORT)
    plot_path = plot_path or (PLOT if ideal else DRIVE_PLOT)
    print(f"sweep: {len(points)} transfer runs at {corner.name} on {runner.worker_count(workers)} workers", flush=True)
    outcomes = sweep(points, corner, workers, base if ideal else f"{base}_drive", ideal)

    command = command or f"alkmirrorkit sweep --workers {workers}" + ("" if ideal else " --drive booster")
    written = report(outcomes, corner, command, report_path, ideal)
    drawn = plot(outcomes, corner, plot_path)
    for line in table(outcomes):
        print(line)
    best = optimum(outcomes)
    print(f"optimum: {best.point.ratio:g}:1, switch {best.point.switch_w:g} um, dummy {best.point.dummy_w:g} um, "
          f"error {best.error_pct:.3f} % of full scale")
    print(f"report {written}")
    print(f"plot   {drawn}")
    return 0
