import statistics
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import cli, netlist, primitives
from .errors import AlkError

COLUMNS = ("layout ms", "netlist ms", "shapes (flat)", "GDS bytes")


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
    description = cli.read(path)
    layout_ms, canvas = timed(lambda: primitives.draw(description), repeat)
    netlist_ms, text = timed(lambda: netlist.write(description), repeat)

    gds = Path(out) / "gds" / f"{description.cell}.gds"
    spice = Path(out) / "spice" / f"{description.cell}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds)
    spice.write_text(text)

    return Row(description.cell, layout_ms, netlist_ms, count_shapes(gds), gds.stat().st_size)


def run(paths, repeat=5, out="build/bench"):
    if repeat < 1:
        raise AlkError(f"bench: --repeat: expected at least 1 run, got {repeat}")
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
    if refused:
        print(f"{refused} of {len(paths)} descriptions refused")
        return 1
    return 0
