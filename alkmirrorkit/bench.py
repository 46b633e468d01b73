import statistics
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import description as descriptions
from . import netlist, primitives
from .characterisation import runner
from .errors import AlkError
from .validate import validate

COLUMNS = ("layout ms", "netlist ms", "shapes (flat)", "GDS bytes")

NFET = """vdrain d 0 {vdd}
vgate g 0 0.6
xdevice d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.control
op
let id = -i(vdrain)
print id
.endc
"""


@dataclass
class Row:
    cell: str
    layout_ms: float
    netlist_ms: float
    shapes: int
    size: int


def timed(step, repeat):
    times = []
    for _ in range(repeat):
        start = time.perf_counter()
        result = step()
        times.append(time.perf_counter() - start)
    return statistics.median(times) * 1000, result


def count_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    return sum(
        1
        for top in layout.top_cells()
        for layer in layout.layer_indexes()
        for _ in top.begin_shapes_rec(layer)
    )


def measure(path, repeat, out):
    description = validate(descriptions.load(path))
    layout_ms, canvas = timed(lambda: primitives.draw(description), repeat)
    netlist_ms, text = timed(lambda: netlist.write(description), repeat)

    gds = Path(out) / "gds" / f"{description.cell}.gds"
    spice = Path(out) / "spice" / f"{description.cell}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds)
    spice.write_text(text)

    return Row(description.cell, layout_ms, netlist_ms, count_shapes(gds), gds.stat().st_size)


def run(paths, repeat=5, out="build/bench", spice_runs=0):
    if repeat < 1:
        raise AlkError(f"bench: --repeat: expected at least 1 run, got {repeat}")
    if spice_runs < 0:
        raise AlkError(f"bench: --runs: expected 0 or more runs, got {spice_runs}")
    width = max([len("total")] + [len(Path(path).stem) for path in paths])
    widths = [max(len(name), 10) for name in COLUMNS]

    def line(name, values):
        return "  ".join([f"{name:<{width}}"] + [f"{value:>{size}}" for value, size in zip(values, widths)])

    runs = "1 run" if repeat == 1 else f"{repeat} runs"
    print(f"median of {runs} a step; shapes counted flat over all layers and cells, texts included")
    print(line("cell", COLUMNS))
    rows = []
    refused = 0
    for path in paths:
        try:
            row = measure(path, repeat, out)
        except AlkError as error:
            print(f"{Path(path).stem:<{width}}  error: {error}", flush=True)
            refused += 1
            continue
        rows.append(row)
        print(line(row.cell, (f"{row.layout_ms:.3f}", f"{row.netlist_ms:.3f}", row.shapes, row.size)), flush=True)

    totals = (
        f"{sum(row.layout_ms for row in rows):.3f}",
        f"{sum(row.netlist_ms for row in rows):.3f}",
        sum(row.shapes for row in rows),
        sum(row.size for row in rows),
    )
    print(line("total", totals))
    status = 0
    if refused:
        print(f"{refused} of {len(paths)} descriptions refused")
        status = 1

    if spice_runs:
        print()
        status = model_loading(spice_runs, out=Path(out) / "runs") or status
    return status


def model_loading(count=8, workers=runner.WORKERS, out="build/bench/runs", limits=runner.LIMITS):
    if count < 1:
        raise AlkError(f"bench: expected at least 1 run, got {count}")
    corner = runner.corner("tt", limits)

    # the two kinds alternate so that both see the same file cache and load
    runs = []
    for index in range(count):
        runs.append(runner.Run(f"direct_{index}", NFET, corner, expect=("id",)))
        runs.append(runner.Run(f"library_{index}", NFET, corner, expect=("id",), library=True))
    results = runner.run_all(runs, workers, out)
    direct = [result for result in results if not result.run.library]
    library = [result for result in results if result.run.library]

    used = runner.worker_count(workers)
    print(f"model loading: {count} runs of each kind, one nfet_01v8_lvt op point at tt, "
          f"{used} ngspice workers; wall time of each run, median")
    rows = (("direct includes", direct), ("sky130.lib.spice tt", library))
    width = max(len(name) for name, _ in rows)
    print(f"{'models':<{width}}  {'run ms':>10}  {'runs':>6}")
    medians = {}
    for name, group in rows:
        medians[name] = statistics.median(result.seconds for result in group) * 1000
        print(f"{name:<{width}}  {medians[name]:>10.1f}  {len(group):>6}")
    print(f"ratio, library over direct: {medians['sky130.lib.spice tt'] / medians['direct includes']:.3f}")

    currents = {result.figures["id"] for result in results}
    if len(currents) != 1:
        print(f"the two kinds disagree on the drain current: {', '.join(f'{value:g}' for value in sorted(currents))}")
        return 1
    return 0
