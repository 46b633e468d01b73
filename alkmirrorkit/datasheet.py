"""make datasheet: build/datasheet/si_memory.md from the sign-off run's table and values, with plots.

The specification table and each corner's figure are signoff's own (build/signoff/si_memory/spec/table.md and
values.csv, written by `signoff run signoff/si_memory.toml`); the datasheet refuses a sign-off run whose inputs
differ from the files now built, and a make mc run whose sources have changed since its commit. The plots come
from runs made here: the transfer bench at three corners, the settle bench's output waveform at tt, the FFT bench
at tt and the switch-to-dummy sweep with the cell's own drive.
"""
import argparse
import json
import math
import re
import shutil
import sys
from pathlib import Path

from .characterisation import cell, mc, runner, thd
from .characterisation.runner import SizingError
from .characterisation.signoff_output import read_table, read_values, stale
from .errors import AlkError
from .sizing import sweep

SIGNOFF = "build/signoff/si_memory"
OUT = "build/datasheet"
RUNS = "build/datasheet/runs"
TRANSFER_CORNERS = ("tt", "ss_1v1_m40", "ff_1v3_85")
LEVELS = (-8, -4, 0, 4, 8)
FFT_LENGTH = 64
PORTS = {
    "iin": "current input; takes the sample while phi1 is high (current into the pin is positive)",
    "iout": "current output; gives the held current while phi2 is high (the current out of the pin is the "
            "negative of the sampled input)",
    "ibias": "bias reference: draw {reference} uA out of this pin (a pfet diode to vdd); the cell's bias is 8 times "
             "it",
    "phi1": "sample clock: input switch and the sample timing of the clock booster",
    "phi1a": "gate switch clock: falls before phi1, which ends the sample",
    "phi2": "output clock, not overlapping phi1",
    "vdd": "supply, 1.1 V to 1.3 V",
    "vss": "ground and substrate",
}
def extremes(per_corner):
    """The least and greatest figure of a row, each with its corner."""
    if not per_corner:
        raise SizingError("a row with no corners")
    least = min(per_corner.items(), key=lambda entry: entry[1][0])
    greatest = max(per_corner.items(), key=lambda entry: entry[1][0])
    return (least[0], least[1][0]), (greatest[0], greatest[1][0])


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{what}: {text} is not finite")
    return value


def agree(values, table):
    """signoff writes its table in the order of values.csv's rows; each table row's least and greatest must be
    that row's, or the two files are not of one run."""
    names = list(values)
    # a row that no run measured has no least or greatest in the table and no line in values.csv
    measured = [entry for entry in table if entry.get("Least", "") != "" or entry.get("Greatest", "") != ""]
    if len(names) != len(measured):
        raise SizingError(f"values.csv has {len(names)} rows, table.md {len(measured)} with figures")
    matched = {}
    for name, entry in zip(names, measured):
        (_, least), (_, greatest) = extremes(values[name])
        for label, found in (("Least", least), ("Greatest", greatest)):
            shown = number(entry.get(label, ""), f"table row {entry.get('Row')!r} {label}")
            if not math.isclose(found, shown, rel_tol=1e-3, abs_tol=1e-9):
                raise SizingError(f"row {name}: values.csv's {label.lower()} {found:.6g} is not table.md's {shown}")
        matched[name] = entry
    return matched


def spec_lines(values, table):
    matched = agree(values, table)
    corners = []
    for per_corner in values.values():
        corners += [corner for corner in per_corner if corner not in corners]
    names = list(values)
    lines = ["| Row | Limit | Unit | Worst | Where | Status |", "|---|---|---|---|---|---|"]
    for name in names:
        entry = matched[name]
        lines.append(f"| {name}: {entry['Row']} | {entry['Limit']} | {entry['Unit']} | {entry['Worst']} | "
                     f"{entry['Where']} | {entry['Status']} |")
    for entry in table:
        if entry not in matched.values():
            lines.append(f"| {entry['Row']} | {entry['Limit']} | {entry['Unit']} | | | {entry['Status']} |")
    lines += ["", "Each corner's figure (signoff's values.csv):", "",
              "| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---:|" * len(corners)]
    for name in names:
        unit = next(iter(values[name].values()))[1]
        shown = ["" if corner not in values[name] else f"{values[name][corner][0]:.5g}" for corner in corners]
        lines.append(f"| {name} | {unit} | " + " | ".join(shown) + " |")
    netlists = sorted({entry[2] for per_corner in values.values() for entry in per_corner.values()})
    lines += ["", f"Netlist of these figures: {', '.join(netlists)}."]
    return lines


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plot

    return plot


def waveform_deck(bench, probes, name):
    text = cell.deck(bench)
    text, count = re.subn(r"(?m)^(tran .*)$", rf"\1\nwrdata {name} {' '.join(probes)}", text, count=1)
    if count != 1:
        raise SizingError(f"bench {bench}: no tran line")
    return text


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SizingError(f"{path}: not numbers: {line!r}") from None
        if len(words) != 2 * columns:
            raise SizingError(f"{path}: {len(words)} columns, expected {2 * columns}")
    if len(rows) < 2:
        raise SizingError(f"{path}: fewer than 2 points")
    return rows


def transfer_plot(results, path):
    plot = pyplot()
    figure, (left, right) = plot.subplots(1, 2, figsize=(9, 3.6))
    for result in results:
        outs = [result.figure(f"out{index}") * 1e6 for index in range(1, 6)]
        left.plot(LEVELS, outs, "o-", label=result.run.corner.name)
        right.plot(LEVELS, [(out + level) * 1e3 for out, level in zip(outs, LEVELS)], "o-",
                   label=result.run.corner.name)
    left.set_xlabel("input current (uA)")
    left.set_ylabel("held output current (uA)")
    left.set_title("transfer")
    right.set_xlabel("input current (uA)")
    right.set_ylabel("output + input (nA)")
    right.set_title("error from -1 A/A")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plot.close(figure)
    return path


# the settle bench measures each output just before the load's gate switch opens, 48.8 ns into each period
SAMPLED_AT = 48.8e-9
PERIOD = 50e-9


def sampled(rows, at=SAMPLED_AT, period=PERIOD):
    """The waveform's value at the measuring instant of each whole period it covers, by linear interpolation."""
    times = [row[0] for row in rows]
    found = []
    index = 0
    while at + index * period <= times[-1]:
        moment = at + index * period
        after = next(number for number, time in enumerate(times) if time >= moment)
        if after == 0:
            value = rows[0][1]
        else:
            (t0, v0), (t1, v1) = rows[after - 1][:2], rows[after][:2]
            value = v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        found.append((moment, value))
        index += 1
    return found


def settle_plot(rows, path):
    plot = pyplot()
    figure, (whole, held) = plot.subplots(2, 1, figsize=(9, 5.6))
    whole.plot([row[0] * 1e9 for row in rows], [row[1] * 1e6 for row in rows], linewidth=0.8)
    whole.set_ylabel("current into the load (uA)")
    whole.set_title("settle bench at tt: full-scale steps at 200 ns and 450 ns")
    points = sampled(rows)
    # the -8 uA output settles to its value at 448.8 ns (the ninth instant), the +8 uA one to 698.8 ns (the 14th)
    final = {True: points[13][1], False: points[8][1]}
    shown = [(time, (value - final[value > 0]) / 16e-6 * 100) for time, value in points[1:]]
    held.plot([time * 1e9 for time, _ in shown], [error for _, error in shown], "o-")
    held.axhline(0.5, color="#c44e52", linestyle="--", linewidth=0.8, label="0.5 % row")
    held.axhline(-0.5, color="#c44e52", linestyle="--", linewidth=0.8)
    held.set_ylim(-1, 1)
    held.set_ylabel("output less last (% of 16 uA)")
    held.set_xlabel("time (ns)")
    held.legend(fontsize=7)
    for axes in (whole, held):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plot.close(figure)
    return path


def fft_plot(samples, path, fft):
    import numpy as np

    power = fft.spectrum(samples)
    found = fft.figures(samples)
    levels = 10 * np.log10(np.maximum(power / power[fft.FUNDAMENTAL], 1e-30))
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(7, 3.4))
    axes.bar(range(1, len(levels)), levels[1:] + 150, bottom=-150, width=0.6)
    axes.set_ylim(-150, 5)
    axes.set_xlabel("bin (fundamental at bin 3 of 64)")
    axes.set_ylabel("dBc")
    axes.set_title(f"FFT bench at tt: THD {found['thd_dbc']:.1f} dBc, SFDR {found['sfdr_db']:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plot.close(figure)
    return path, found


def plots(out, workers):
    out = Path(out)
    runs = [runner.Run(f"transfer_{name}", cell.deck("transfer"), runner.corner(name),
                       expect=tuple(f"out{index}" for index in range(1, 6)) + ("gain", "offset_na"))
            for name in TRANSFER_CORNERS]
    runs.append(runner.Run("settle_tt", waveform_deck("settle", ["i(vmeas)"], "settle_wave.txt"),
                           runner.corner("tt"), expect=("error_pct",)))
    runs.append(runner.Run("fft_tt", cell.deck("fft"), runner.corner("tt"), expect=()))
    results = {result.run.name: result for result in runner.run_all(runs, workers, f"{RUNS}")}

    fft = thd.post_script()
    try:
        samples = fft.read_record(results["fft_tt"].folder / "fft_clean.txt")
    except fft.RecordError as error:
        raise SizingError(f"fft bench at tt: {error}") from None
    made = {
        "transfer": transfer_plot([results[f"transfer_{name}"] for name in TRANSFER_CORNERS], out / "transfer.png"),
        "settle": settle_plot(read_columns(results["settle_tt"].folder / "settle_wave.txt", 1), out / "settle.png"),
    }
    made["fft"], found = fft_plot(samples, out / "fft.png", fft)
    sweep.run(workers, f"{RUNS}/sweep", out / "sweep.md", out / "sweep.png", ideal=False,
              command=f"make datasheet (alkmirrorkit.sizing.sweep.run on {workers} workers, with the cell's drive)")
    made["sweep"] = out / "sweep.png"
    return made, results, found


def mc_lines(commit, out, folder=mc.OUT):
    """The offset section, with make mc's report and histogram copied beside the datasheet."""
    title = ["## Offset over mismatch", ""]
    if commit is None:
        return title + [f"`make mc` has not been run; {Path(folder) / mc.REPORT} is absent.", ""]
    for name in (mc.REPORT, mc.PLOT):
        shutil.copy(Path(folder) / name, Path(out) / name)
    return title + [f"From `make mc` on commit {commit} (its report, `{mc.REPORT}`, copied beside this file):", "",
                    f"![offset]({mc.PLOT})", ""]


def write(out=OUT, signoff=SIGNOFF, workers=4, commit=None, command="make datasheet", mc_folder=mc.OUT):
    out = Path(out)
    report, changed = stale(Path(signoff) / "report.json")
    if changed:
        raise SizingError(f"the sign-off run in {signoff} is not of the files now built ({', '.join(changed[:4])} "
                          f"differ); run `make signoff` again")
    values = read_values(Path(signoff) / "spec" / "values.csv")
    table = read_table(Path(signoff) / "spec" / "table.md")
    mc_commit = mc.fresh(mc_folder)
    ports = list(cell.sized().ports)
    if sorted(ports) != sorted(PORTS):
        raise SizingError(f"the datasheet describes ports {sorted(PORTS)}, the cell has {ports}")
    out.mkdir(parents=True, exist_ok=True)
    made, results, found = plots(out, workers)
    record = json.loads(Path("models/si_memory.fit.json").read_text())

    lines = [
        "# si_memory: switched-current memory cell, SKY130, 1.2 V",
        "",
        f"Written by `{command}` (alkmirrorkit.datasheet) on commit {commit}. The specification table and "
        f"each corner's figure are from `signoff run signoff/si_memory.toml`, whose report "
        f"(`{signoff}/report.json`, verdict {report.get('verdict')}) read the same views as are built now; the "
        "plots are from runs made by this command, named under each.",
        "",
        "## Ports",
        "",
        "| Pin | Order | Use |",
        "|---|---:|---|",
    ]
    reference = f"{cell.reference() * 1e6:g}"
    lines += [f"| {port} | {index} | {PORTS[port].format(reference=reference)} |"
              for index, port in enumerate(ports, 1)]
    lines += ["", "## Specification", ""] + spec_lines(values, table)
    lines += [
        "",
        "## Plots",
        "",
        f"![transfer]({made['transfer'].name})",
        "",
        f"The transfer bench (`benches/transfer.sp`) on the schematic at {', '.join(TRANSFER_CORNERS)}: the five "
        "held levels and their error from -1 A/A. Gains: " + ", ".join(
            f"{name} {results[f'transfer_{name}'].figure('gain'):.5f}" for name in TRANSFER_CORNERS) + ".",
        "",
        f"![settling]({made['settle'].name})",
        "",
        "The settle bench (`benches/settle.sp`) on the schematic at tt: the current into the load, which samples "
        f"the cell's output in each output phase; error {results['settle_tt'].figure('error_pct'):.4f} % of the "
        "step.",
        "",
        f"![spectrum]({made['fft'].name})",
        "",
        f"The FFT bench (`benches/fft.sp` with `benches/fft.py`) on the schematic at tt, 64 held samples, the "
        f"fundamental in bin 3: THD {found['thd_dbc']:.2f} dBc, SFDR {found['sfdr_db']:.2f} dB.",
        "",
        f"![sweep]({made['sweep'].name})",
        "",
        "The switch-to-dummy ratio sweep at tt with the cell's own clock booster (`alkmirrorkit.sizing.sweep`, "
        "its table in `sweep.md` beside this file).",
        "",
        "## Behavioural model",
        "",
        f"`models/si_memory.va` with the card `models/si_memory.model.spice` ({record['written_by']} on commit "
        f"{record['commit']}), fitted to the drawn cell's extracted netlist at {record['corner']}: gain "
        f"{record['params']['gain']:.5g}, offset {record['params']['offset'] * 1e9:.4g} nA, time constant "
        f"{record['params']['tau'] * 1e9:.4g} ns, stored noise {record['noise_na']:.4g} nA. `make model` "
        "compiles it with OpenVAF.",
        "",
    ]
    lines += mc_lines(mc_commit, out, mc_folder)
    path = out / "si_memory.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.datasheet",
                                     description="the memory cell's datasheet from the sign-off run")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        path = write(workers=arguments.workers, commit=runner.commit_name())
    except AlkError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
