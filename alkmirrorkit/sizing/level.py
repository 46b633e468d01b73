import importlib.util
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..characterisation import cell as cells
from ..characterisation import runner
from ..characterisation.runner import SizingError

GAIN = (0.98, 1.02)
THD_DBC = -40.0
SETTLING_PCT = 0.5
BIAS_PIN = 0.3
CEILING = 1.8
STEPS = 7
WIDTHS = (2.0, 4.0)


@dataclass
class Search:
    corner: runner.Corner
    width: float
    low: float
    high: float
    passed: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)
    thd: float = None

    @property
    def level(self):
        return self.high if self.passed else None


def judge(transfer, settle, vdd, thd=None):
    """Every reason the transfer, settle and fft figures miss a row, empty when all are met."""
    misses = []
    if thd is not None and thd > THD_DBC:
        misses.append(f"THD {thd:.1f} dBc")
    if not GAIN[0] <= transfer["gain"] <= GAIN[1]:
        misses.append(f"gain {transfer['gain']:.4f}")
    if settle["error_pct"] > SETTLING_PCT:
        misses.append(f"settling {settle['error_pct']:.3f}%")
    low = min(transfer["iin_min"], settle["iin_min"])
    high = max(transfer["iin_max"], settle["iin_max"])
    if low < 0.0 or high > vdd:
        misses.append(f"input pin {low:.2f} V to {high:.2f} V")
    if min(transfer["ibias_min"], settle["ibias_min"]) < BIAS_PIN:
        misses.append(f"ibias pin {min(transfer['ibias_min'], settle['ibias_min']):.3f} V")
    return misses


def changes_for(width):
    return {"input_switch": {"w": width}, "output_switch": {"w": width}}


def _runs(search, vh):
    name = f"{search.corner.name}_{search.width:g}u_{vh:.4f}"
    changes = changes_for(search.width)
    expect = ("gain", "iin_min", "iin_max", "ibias_min")
    return [
        runner.Run(f"transfer_{name}", cells.deck("transfer", changes, {"vh": f"{vh:.4f}"}, ideal=True), search.corner, expect=expect),
        runner.Run(
            f"settle_{name}",
            cells.deck("settle", changes, {"vh": f"{vh:.4f}"}, ideal=True),
            search.corner,
            expect=("error_pct", "iin_min", "iin_max", "ibias_min"),
        ),
        runner.Run(f"fft_{name}", cells.deck("fft", changes, {"vh": f"{vh:.4f}"}, ideal=True), search.corner),
    ]


def lowest_levels(corners, widths=WIDTHS, steps=STEPS, workers=4, base=None):
    """Bisect VH at each corner and input switch width, every search stepping together, bounded by a step count."""
    base = base or f"{runner.RUNS}/level"
    searches = [Search(corner, width, corner.vdd, CEILING) for corner in corners for width in widths]

    # the ceiling must pass, or the corner has no level inside the bound
    post = fft_post()

    def verdict(search, results):
        transfer, settle, fft = results
        thd = post.figures(post.read_record(fft.folder / "fft_clean.txt"))["thd_dbc"]
        misses = judge(transfer.figures, settle.figures, search.corner.vdd, thd)
        if not misses:
            search.thd = thd
        return misses, (transfer.figures, settle.figures)

    return bisect(searches, _runs, verdict, steps, workers, base)


def bisect(searches, runs_for, verdict, steps, workers, base):
    """Step every search together from the top of its range, which must pass, halving it a bounded number of times.

    runs_for(search, value) gives one point's runs, and verdict(search, results) its misses and the figures kept."""
    active = searches
    for step in range(steps + 1):
        values = [search.high if step == 0 else round((search.low + search.high) / 2, 4) for search in active]
        batches = [runs_for(search, value) for search, value in zip(active, values)]
        results = runner.run_all([run for batch in batches for run in batch], workers=workers, base=base)
        start = 0
        for search, value, batch in zip(active, values, batches):
            misses, kept = verdict(search, results[start : start + len(batch)])
            start += len(batch)
            if not misses:
                search.passed[value] = kept
                search.high = value
            else:
                search.failed[value] = misses
                search.low = value
        active = [search for search in active if search.passed]
    return searches


def fft_post(path="benches/fft.py"):
    spec = importlib.util.spec_from_file_location("fft_post", path)
    if spec is None or not Path(path).is_file():
        raise SizingError(f"{path}: fft post script not found")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report(searches, commit, command):
    widths = sorted({search.width for search in searches})
    lines = [
        "# Lowest switch level",
        "",
        f"Written by `{command}` on commit {commit}. For each corner and input and output switch width, VH was "
        f"bisected {STEPS} times between vdd and {CEILING} V with ideal gate drivers, the input and gate switches "
        "closing at the start of the gap before the sample phase. A level passes when the transfer bench's gain "
        f"lies within {GAIN[0]} to {GAIN[1]}, the settle bench's error is at most {SETTLING_PCT}%, the fft bench's "
        f"THD is at most {THD_DBC:g} dBc, the input pin stays within the rails and the ibias pin at {BIAS_PIN} V "
        "or more. The offset and supply rows do not depend on the level in the hand analysis and were not part of "
        "the search. The level shown is the lowest that passed, so the true lowest lies below it by at most the "
        "last bisection step.",
        "",
        "| corner | " + " | ".join(f"{width:g} um: VH V, VH/vdd, gain, settling %, pin max V, THD dBc" for width in widths) + " |",
        "|---|" + "---|" * len(widths),
    ]
    corners = []
    for search in searches:
        if search.corner not in corners:
            corners.append(search.corner)
    for corner in corners:
        cells_text = []
        for width in widths:
            search = next(item for item in searches if item.corner == corner and item.width == width)
            if search.level is None:
                reasons = "; ".join(search.failed.get(CEILING, ["not reached"]))
                cells_text.append(f"none up to {CEILING} V ({reasons})")
                continue
            transfer, settle = search.passed[search.level]
            pin = max(transfer["iin_max"], settle["iin_max"])
            thd = "not run" if search.thd is None else f"{search.thd:.1f}"
            cells_text.append(
                f"{search.level:.3f}, {search.level / corner.vdd:.3f}, {transfer['gain']:.4f}, "
                f"{settle['error_pct']:.3f}, {pin:.2f}, {thd}"
            )
        lines.append(f"| {corner.name} | " + " | ".join(cells_text) + " |")
    lines.append("")
    for width in widths:
        found = [search for search in searches if search.width == width]
        if any(search.level is None for search in found):
            lines.append(f"With {width:g} um switches some corner has no level up to {CEILING} V.")
            continue
        worst = max(found, key=lambda search: search.level / search.corner.vdd)
        lines.append(
            f"With {width:g} um switches the highest ratio needed is {worst.level / worst.corner.vdd:.3f} vdd at "
            f"{worst.corner.name}; a level that scales with the supply at that ratio reaches "
            f"{worst.level / worst.corner.vdd * 1.3:.3f} V at 1.3 V, against the {CEILING} V bound."
        )
    return "\n".join(lines) + "\n"


def study(commit, command="make level", workers=4, out="build/sizing"):
    searches = lowest_levels(runner.corners(), workers=workers)
    text = report(searches, commit, command)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "level.md").write_text(text)
    if not searches:
        raise SizingError("no search ran")
    return text


# lowest level with the cell's own drive: every kick capacitor shrunk by one area factor
KICKS = ("xc1", "xc2", "xcd")
SMALLEST = 0.1
KICK_LINE = re.compile(r"(?m)^(x\w+)(\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+)w=(\S+)\s+l=(\S+)\s*$")
LEVEL_PROBES = """
meas tran level_in find v(xdut.gin) at=665n
meas tran level_sw find v(xdut.gsw) at=665n
meas tran level_out find v(xdut.gout) at=640n
let level_min = level_in
if level_sw < level_min
  let level_min = level_sw
end
if level_out < level_min
  let level_min = level_out
end
echo "level_min = $&level_min"
"""


def scaled_drive(text, area, largest=1.0):
    """The drive's netlist with each kick capacitor's area times the factor, both sides by its square root."""
    if not 0 < area <= largest:
        raise SizingError(f"kick area factor {area}: must lie above 0 and at most {largest:g}")
    found = {}

    def scale(match):
        name, middle, width, length = match.groups()
        if name not in KICKS:
            return match.group(0)
        if name in found:
            raise SizingError(f"drive netlist: kick capacitor {name} is given twice")
        try:
            width, length = float(width), float(length)
        except ValueError:
            raise SizingError(f"drive netlist: kick capacitor {name} has no numeric size: {match.group(0)!r}") from None
        side = math.sqrt(area)
        found[name] = (width, length)
        return f"{name}{middle}w={round(width * side, 6):g} l={round(length * side, 6):g}"

    text = KICK_LINE.sub(scale, text)
    missing = [name for name in KICKS if name not in found]
    if missing:
        raise SizingError(f"drive netlist: no kick capacitor {', '.join(missing)}")
    return text


def drive_changes(area, folder, path=cells.CELL, largest=1.0):
    """A cell change that swaps the drive for one with smaller kicks, written into the run folder."""
    parts = cells.load_mapping(path)["parts"]
    drive = next((part for part in parts if part.get("name") == cells.DRIVE), None)
    if drive is None or "file" not in drive:
        raise SizingError(f"{path}: no drive part {cells.DRIVE!r} with a netlist file")
    source = Path(drive["file"])
    if not source.is_file():
        raise SizingError(f"{source}: drive netlist not found")
    target = Path(folder) / f"drive_{area:.4f}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(scaled_drive(source.read_text(), area, largest))
    return {cells.DRIVE: {"file": str(target)}}


def _drive_runs(search, area, base):
    name = f"{search.corner.name}_kick{area:.4f}"
    changes = drive_changes(area, f"{base}/drives")
    settle = cells.deck("settle", changes).replace("\n.endc", LEVEL_PROBES + ".endc", 1)
    return [
        runner.Run(f"transfer_{name}", cells.deck("transfer", changes), search.corner,
                   expect=("gain", "iin_min", "iin_max", "ibias_min")),
        runner.Run(f"settle_{name}", settle, search.corner,
                   expect=("error_pct", "iin_min", "iin_max", "ibias_min", "level_min")),
    ]


def lowest_drive(corners, steps=STEPS - 1, workers=4, base=None):
    """Bisect the kick area between SMALLEST and the drawn size at each corner, judging gain, settling and pins."""
    base = base or f"{runner.RUNS}/level_drive"
    searches = [Search(corner, 1.0, SMALLEST, 1.0) for corner in corners]

    def verdict(search, results):
        transfer, settle = (result.figures for result in results)
        return judge(transfer, settle, search.corner.vdd), (transfer, settle)

    return bisect(searches, lambda search, area: _drive_runs(search, area, base), verdict, steps, workers, base)


def drive_report(searches, commit, command):
    lines = [
        "# Lowest switch level with the clock booster",
        "",
        f"Written by `{command}` on commit {commit}. At each corner the area of every kick capacitor of the "
        f"cell's own drive (xc1, xc2 and xcd, in the cell and in the settle bench's load, while the transfer "
        f"bench's load follows the cell's level) was bisected {STEPS - 1} times "
        f"between {SMALLEST} and 1 times its drawn area. A size passes when the transfer bench's gain lies within "
        f"{GAIN[0]} to {GAIN[1]}, the settle bench's error is at most {SETTLING_PCT}%, the input pin stays within "
        f"the rails and the ibias pin at {BIAS_PIN} V or more. THD was not judged, because the fft bench takes "
        "minutes a corner with the drive. The level is the lowest of the input, gate and output switch gates in "
        "the settle bench's last period.",
        "",
        "| corner | lowest passing area | its level V | its level / vdd | drawn level V | drawn level / vdd | settling % at the lowest | pin max V at the lowest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for search in searches:
        vdd = search.corner.vdd
        if 1.0 not in search.passed:
            reasons = "; ".join(search.failed.get(1.0, ["not run"]))
            lines.append(f"| {search.corner.name} | none: the drawn size fails ({reasons}) | | | | | | |")
            continue
        drawn = search.passed[1.0][1]["level_min"]
        transfer, settle = search.passed[search.high]
        level = settle["level_min"]
        below = " or less" if search.high == SMALLEST else ""
        pin = max(transfer["iin_max"], settle["iin_max"])
        lines.append(
            f"| {search.corner.name} | {search.high:g}{below} | {level:.3f} | {level / vdd:.3f} | {drawn:.3f} | "
            f"{drawn / vdd:.3f} | {settle['error_pct']:.3f} | {pin:.3f} |"
        )
    return "\n".join(lines) + "\n"


def drive_study(commit, command="make level-drive", workers=4, out="build/sizing"):
    searches = lowest_drive(runner.corners(), workers=workers)
    if not searches:
        raise SizingError("no search ran")
    text = drive_report(searches, commit, command)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "level_drive.md").write_text(text)
    return text
