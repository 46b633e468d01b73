import argparse
import re
import sys
from pathlib import Path

from ..errors import AlkError
from . import cell, runner
from .figures import Row, Worst, number
from .runner import SizingError

RUNS = "build/sizing/runs/stretch"
REPORT = "build/sizing/stretch.md"

# stretch rows of the locked limits and the bench figure each is judged on
SPECS = {"dynamic_range": ("noise", "dynamic_range_db"), "droop": ("droop", "droop_pct")}
FIGURES = {
    "noise": ("noise_na", "dynamic_range_db", "trnoise_na", "noise_low_na", "noise_zero_na", "noise_high_na",
              "gm_zero_us", "iin_min", "iin_max", "ibias_min", "vh_held_in", "vh_held_sw"),
    "droop": ("droop_pct", "high_pct", "low_pct", "late_pct", "iin_min", "iin_max", "ibias_min"),
    "drive": ("gate_v", "overdrive_v", "switch_kohm"),
}
PINS = (
    Row("input pin, lowest", "iin_min", "V", low=0.0),
    Row("input pin, highest", "iin_max", "V", to_vdd=True),
    Row("ibias pin, lowest", "ibias_min", "V", low=0.3),
)

GATE_SWITCH = "@m.xdut.xgate_switch.xma.msky130_fd_pr__nfet_01v8_lvt"

# the noise bench's sources that hold the input and gate switches after its transient
HOLD_LINES = re.compile(r"(?m)^[vr]hold(in|sw)\s.*\n")


def spec_rows(path=runner.LIMITS, specs=SPECS):
    path = Path(path)
    table = runner.read_table(path, "limits")
    found = {spec.get("name"): spec for spec in table.get("spec", [])}
    rows = {}
    for name, (bench, figure) in specs.items():
        spec = found.get(name)
        if spec is None:
            raise SizingError(f"{path}: no [[spec]] named {name}")
        if spec.get("figure") != f"{bench}.{figure}":
            raise SizingError(f"{path}: {name} is judged on {spec.get('figure')!r}, the bench prints {bench}.{figure}")
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise SizingError(f"{path}: {name} has neither min nor max")
        for value in (low, high):
            if value is not None:
                number(value, f"{path}: {name} limit")
        rows[bench] = Row(name, figure, spec.get("unit", ""), low, high)
    return rows


def worst(results, row):
    """The corner whose figure has the least slack against the row, with that slack."""
    if not results:
        raise SizingError(f"{row.name}: no runs to judge")
    found = []
    for result in results:
        value = number(result.figure(row.figure), f"run {result.run.name}: {row.figure}")
        found.append((result.run.corner.name, value, row.slack(value, result.run.corner.vdd)))
    corner, value, slack = min(found, key=lambda entry: entry[2])
    return Worst(row, corner, value, slack)


def noise_deck(level=None):
    params = {"vh": f"{{{level:g} * vdd}}"} if level is not None else None
    return cell.deck("noise", params=params, held=True)


def drive_deck(text=None):
    """The cell with its own drive held in the sample phase at DC: the gate switch's gate and how well it conducts."""
    text = cell.deck("noise") if text is None else text

    # the drive's gates float at DC, so even the hold sources' 1 TOhm would move them
    text, count = HOLD_LINES.subn("", text)
    if count != 4:
        raise SizingError(f"noise bench: {count} lines hold the switch gates, where 4 are expected")

    start, end = text.index(".control"), text.index(".endc")
    lines = [
        ".control",
        "set num_threads=1",
        "let gate_v = 0",
        "let overdrive_v = 10",
        "let switch_kohm = 0",
    ]
    for level in ("-8u", "0", "8u"):
        lines += [
            f"alter iinput dc = {level}",
            "op",
            "let gate_v[0] = v(xdut.gsw)",
            f"let overdrive = {GATE_SWITCH}[vgs] - {GATE_SWITCH}[vth]",
            f"let resistance = 1e-3 / {GATE_SWITCH}[gds]",
            "if overdrive < overdrive_v",
            "  let overdrive_v[0] = overdrive",
            "end",
            "if resistance > switch_kohm",
            "  let switch_kohm[0] = resistance",
            "end",
        ]
    lines += [f'echo "{name} = $&{name}"' for name in FIGURES["drive"]]
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def runs(corners, level=None):
    found = []
    decks = {"noise": noise_deck(level), "droop": cell.deck("droop"), "drive": drive_deck()}
    for corner in corners:
        for bench, deck in decks.items():
            found.append(runner.Run(f"{bench}_{corner.name}", deck, corner, expect=FIGURES[bench]))
    return found


def grouped(results):
    benches = {}
    for result in results:
        bench = result.run.name.split("_", 1)[0]
        benches.setdefault(bench, []).append(result)
    missing = [bench for bench in FIGURES if bench not in benches]
    if missing:
        raise SizingError(f"no runs of {', '.join(missing)}")
    return benches


def by_corner(benches):
    """The noise, droop and drive runs of each corner, in the noise runs' order."""
    named = {bench: {result.run.corner.name: result for result in results} for bench, results in benches.items()}
    rows = []
    for corner in named["noise"]:
        missing = [bench for bench in ("droop", "drive") if corner not in named[bench]]
        if missing:
            raise SizingError(f"{corner}: no {' or '.join(missing)} run")
        rows.append((named["noise"][corner], named["droop"][corner], named["drive"][corner]))
    return rows


def judged(benches, rows):
    found = []
    for bench in ("noise", "droop"):
        for row in (rows[bench], *PINS):
            found.append((bench, worst(benches[bench], row)))
    return found


def _table(header, lines):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + [
        "| " + " | ".join(line) + " |" for line in lines]


def report(benches, worsts, command, commit, level):
    held = f"{level:g} vdd" if level is not None else "1.32 vdd"
    text = [
        "# Noise and droop benches on the memory cell schematic",
        "",
        f"Command: `{command}` on commit {commit}. The noise bench runs with the drive held at {held} on the "
        "input and gate switches (`benches/held_drive.spice`) in place of the level that the cell's own drive "
        "reaches, at which `signoff run` judges the dynamic range, and the droop bench with the cell's own clock "
        "booster. The drive rows are the cell's own drive at DC in the noise bench's operating point.",
        "",
        "## Worst corner of each row",
        "",
    ]
    lines = []
    for bench, each in worsts:
        limit = " to ".join(format(value, "g") for value in (each.row.low, each.row.high) if value is not None)
        if each.row.to_vdd:
            limit = "vdd"
        lines.append((bench, each.row.name, each.corner, f"{each.value:.4g}", limit or "", "yes" if each.met else "no"))
    text += _table(("bench", "row", "corner", "figure", "limit", "met"), lines)

    text += ["", "## Every corner", ""]
    lines = []
    for noise, droop, drive in by_corner(benches):
        lines.append((
            noise.run.corner.name,
            f"{noise.figure('noise_low_na'):.1f}",
            f"{noise.figure('noise_zero_na'):.1f}",
            f"{noise.figure('noise_high_na'):.1f}",
            f"{noise.figure('vh_held_in'):.4f}",
            f"{noise.figure('dynamic_range_db'):.2f}",
            f"{noise.figure('trnoise_na'):.1f}",
            f"{noise.seconds:.1f}",
            f"{droop.figure('high_pct'):.4f}",
            f"{droop.figure('low_pct'):.4f}",
            f"{droop.figure('late_pct'):.4f}",
            f"{droop.figure('iin_max'):.3f}",
            f"{droop.seconds:.1f}",
            f"{drive.figure('gate_v'):.3f}",
            f"{drive.figure('overdrive_v'):+.3f}",
            f"{drive.figure('switch_kohm'):.4g}",
        ))
    text += _table(("corner", "noise at -8 uA nA", "at 0 nA", "at +8 uA nA", "held level V", "dynamic range dB",
                    "trnoise nA", "noise run s", "droop at +8 uA %", "at -8 uA %", "second 25 ns %", "droop input pin V",
                    "droop run s",
                    "own drive: gate switch gate V", "overdrive V", "switch kOhm"), lines)

    return "\n".join(text) + "\n"


def run(workers=2, level=None, base=RUNS, out=REPORT):
    commit = runner.commit_name()
    corners = runner.corners()
    rows = spec_rows()
    results = runner.run_all(runs(corners, level), workers, base)
    benches = grouped(results)

    command = f"python -m alkmirrorkit.characterisation.stretch --workers {workers}" + (
        f" --level {level:g}" if level is not None else "")
    worsts = judged(benches, rows)
    text = report(benches, worsts, command, commit, level)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(text)
    return worsts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.characterisation.stretch",
                                     description="noise and droop benches at every corner")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--level", type=float, default=None,
                        help="held level of the input and gate switches, in vdd (1.32 when left out)")
    parser.add_argument("--out", default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        run(arguments.workers, arguments.level, out=arguments.out)
    except AlkError as error:
        print(f"stretch: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
