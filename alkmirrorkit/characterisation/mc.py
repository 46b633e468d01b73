"""make mc: the transfer bench with many mismatch samples through `signoff sim`, and the offset's histogram.

signoff runs the samples (its fixed seeds 1 to N) and writes each run's log; this module reads offset_na from
every sample's log, and writes build/mc/mc.md and build/mc/offset.png. The sigma is the sample standard
deviation (n - 1), as signoff's statistic = "sigma" takes it, and the report sets the two side by side.
"""
import argparse
import hashlib
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from ..errors import AlkError
from . import runner
from .runner import SizingError
from .signoff_output import read_values

CONFIG = "signoff/si_memory.toml"
BENCH = "transfer"
FIGURE = "offset_na"
ROW = "offset_sigma"
SAMPLES = 300
CORNER = "tt"
OUT = "build/mc"
FOUND = re.compile(rf"^{FIGURE}\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")
REPORT = "mc.md"
PLOT = "offset.png"
COMMIT_LINE = re.compile(r"(?m)^Command: `[^`\n]*` on commit ([0-9a-f]{7,40})( with uncommitted changes)?\.(?=\s|$)")
PLOT_LINE = re.compile(rf"(?m)^The histogram `{re.escape(PLOT)}` has sha256 ([0-9a-f]{{64}})\.$")

# what a run reads: the cell's netlist comes from the descriptions through the library, the deck from the
# benches, the rows from the sign-off configuration
INPUTS = ("alkmirrorkit", "benches", "cells", CONFIG, runner.LIMITS)


def figure(log):
    """The one offset_na line of a run's log."""
    log = Path(log)
    if not log.is_file():
        raise SizingError(f"{log}: not found")
    found = FOUND.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise SizingError(f"{log}: expected one '{FIGURE} = <number>' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SizingError(f"{log}: {FIGURE} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{log}: {FIGURE} = {found[0]} is not finite")
    return value


def samples(folder, corner=CORNER, count=SAMPLES):
    """offset_na of samples 1 to count of the bench at one corner, in seed order; every one must be there."""
    folder = Path(folder)
    found = {}
    for run in folder.glob(f"{corner}_sample_*"):
        number = SAMPLE.search(run.name)
        if number:
            found[int(number.group(1))] = run
    missing = [str(index) for index in range(1, count + 1) if index not in found]
    if missing:
        raise SizingError(f"{folder}: no run of sample {', '.join(missing[:5])}{' and more' * (len(missing) > 5)}")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise SizingError(f"{folder}: samples beyond {count}: {extra[:5]}")
    return [figure(found[index] / "run.log") for index in range(1, count + 1)]


def summary(values):
    if len(values) < 2:
        raise SizingError(f"a sigma needs at least 2 samples, got {len(values)}")
    mean = statistics.fmean(values)
    return {"count": len(values), "mean": mean, "sigma": statistics.stdev(values),
            "least": min(values), "greatest": max(values)}


def signoff_sigma(values_csv, row=ROW):
    """signoff's own sigma of the row, from the values.csv of the same run, read as the datasheet reads it."""

    found = read_values(values_csv).get(row, {})
    if len(found) != 1:
        raise SizingError(f"{values_csv}: expected one {row} line, found {len(found)}")
    value, _, _, where = next(iter(found.values()))
    return value, where


def limit(path=runner.LIMITS, row=ROW):
    return runner.spec_max(row, f"{BENCH}.{FIGURE}", path)


def histogram(values, stats, path, corner):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6.4, 4.0))
    bins = max(10, int(math.sqrt(len(values))))
    axes.hist(values, bins=bins, color="#4c72b0", edgecolor="white", label=f"{len(values)} samples")
    low, high = min(values), max(values)
    width = (high - low) / bins if high > low else 1.0
    xs = [low + (high - low) * index / 200 for index in range(201)]
    scale = len(values) * width / (stats["sigma"] * math.sqrt(2 * math.pi))
    axes.plot(xs, [scale * math.exp(-0.5 * ((x - stats["mean"]) / stats["sigma"]) ** 2) for x in xs],
              color="#c44e52", label=f"normal, mean {stats['mean']:.1f} nA, sigma {stats['sigma']:.1f} nA")
    axes.set_xlabel("output offset (nA)")
    axes.set_ylabel("samples")
    axes.set_title(f"si_memory transfer bench, mismatch at {corner}")
    axes.legend(fontsize=8)
    figure_.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=110)
    pyplot.close(figure_)
    return path


def report(values, stats, sigma, where, bound, command, commit, corner, out):
    out = Path(out)
    plot = histogram(values, stats, out / PLOT, corner)
    digest = hashlib.sha256(plot.read_bytes()).hexdigest()
    lines = [
        "# Offset of the memory cell with mismatch",
        "",
        f"Command: `{command}` on commit {commit}. `signoff sim` ran `benches/transfer.sp` on the schematic at "
        f"{corner} with {stats['count']} mismatch samples (its seeds 1 to {stats['count']}); the offset is each "
        f"sample's `{FIGURE}`, read from its run's log.",
        "",
        "| figure | value |",
        "|---|---:|",
        f"| samples | {stats['count']} |",
        f"| mean | {stats['mean']:.2f} nA |",
        f"| sigma (n - 1) | {stats['sigma']:.2f} nA |",
        f"| 3 sigma | {3 * stats['sigma']:.2f} nA |",
        f"| least | {stats['least']:.2f} nA |",
        f"| greatest | {stats['greatest']:.2f} nA |",
        f"| signoff's sigma of the same run ({where}) | {sigma:.2f} nA |",
        f"| the specification's offset sigma row | at most {bound:g} nA |",
        "",
        f"![offset histogram]({plot.name})",
        "",
        f"The histogram `{plot.name}` has sha256 {digest}.",
        "",
    ]
    path = out / REPORT
    path.write_text("\n".join(lines) + "\n")
    return path


def changed_since(commit, paths=INPUTS):
    """Files of paths that differ from the commit in the work tree, or are new and not yet committed."""
    found = []
    for command in (["git", "diff", "--name-only", commit, "--", *paths],
                    ["git", "ls-files", "--others", "--exclude-standard", "--", *paths]):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise SizingError(f"{' '.join(command[:3])}: {done.stderr.strip() or f'exit {done.returncode}'}")
        found += [name for name in done.stdout.splitlines() if name]
    return sorted(set(found))


def fresh(folder=OUT, paths=INPUTS):
    """The commit of the make mc run in folder, refused unless its report names one commit, its histogram is
    the one it names, and nothing that the run reads has changed since; None where make mc has not run."""
    folder = Path(folder)
    report_path, plot_path = folder / REPORT, folder / PLOT
    if not report_path.is_file():
        return None
    text = report_path.read_text(errors="replace")
    commits = COMMIT_LINE.findall(text)
    if len(commits) != 1:
        raise SizingError(f"{report_path}: expected one 'Command: `...` on commit ...' line, found {len(commits)}")
    commit, uncommitted = commits[0]
    if uncommitted:
        raise SizingError(f"{report_path}: run on {commit} with uncommitted changes, so what it ran is not known; "
                          "run `make mc` again on a clean tree")
    digests = PLOT_LINE.findall(text)
    if len(digests) != 1:
        raise SizingError(f"{report_path}: expected one line naming {PLOT}'s sha256, found {len(digests)}")
    if not plot_path.is_file():
        raise SizingError(f"{plot_path}: not found beside {report_path}")
    if hashlib.sha256(plot_path.read_bytes()).hexdigest() != digests[0]:
        raise SizingError(f"{plot_path} is not the histogram that {report_path} names; run `make mc` again")
    changed = changed_since(commit, paths)
    if changed:
        raise SizingError(f"the make mc run in {folder} is of commit {commit}, and {', '.join(changed[:4])}"
                          f"{' and more' * (len(changed) > 4)} differ since; run `make mc` again")
    return commit


def run(samples_=SAMPLES, corner=CORNER, workers=4, out=OUT, config=CONFIG, signoff="signoff"):
    out = Path(out)
    folder = out / "signoff"
    command = [signoff, "sim", config, BENCH, "--corner", corner, "--samples", str(samples_), "-j", str(workers),
               "--schematic", "--out", str(folder)]
    print(" ".join(command), flush=True)
    # the commit is named before the run, so that a commit made while it runs is not named
    commit = runner.commit_name()
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"{signoff}: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"signoff sim ended with code {done.returncode}; see {out / 'signoff_sim.log'}")
    values = samples(folder / "spec" / BENCH, corner, samples_)
    stats = summary(values)
    sigma, where = signoff_sigma(folder / "spec" / "values.csv")
    if not math.isclose(sigma, stats["sigma"], rel_tol=1e-6):
        raise SizingError(f"sigma from the logs {stats['sigma']:.6g} nA differs from signoff's {sigma:.6g} nA")
    return report(values, stats, sigma, where, limit(), " ".join(command), commit, corner, out), stats


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.characterisation.mc",
                                     description="offset of the memory cell over mismatch samples")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--workers", type=int, default=4, help="cores for signoff sim")
    arguments = parser.parse_args(argv)
    try:
        path, stats = run(arguments.samples, arguments.corner, arguments.workers)
    except AlkError as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1
    print(f"mc: {stats['count']} samples, mean {stats['mean']:.2f} nA, sigma {stats['sigma']:.2f} nA; report {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
