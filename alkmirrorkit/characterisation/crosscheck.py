"""make crosscheck: one bench at one corner through the project's runner and through `signoff sim`.

The runner loads the kit's model files itself; signoff loads its own. The transfer bench at tt is run both ways on
the schematic, and the gain and the supply current must agree to the digits that the bench prints.
"""
import argparse
import math
import subprocess
import sys
from pathlib import Path

from ..errors import AlkError
from . import cell, runner
from .signoff_output import read_values
from .runner import SizingError

CONFIG = "signoff/si_memory.toml"
BENCH = "transfer"
CORNER = "tt"
OUT = "build/sizing/crosscheck"

# bench figure, signoff's row on it, largest difference allowed, unit
COMPARED = (
    ("gain", "gain", 2e-5, "A/A"),
    ("supply_ua", "supply_current", 2e-3, "uA"),
)


def signoff_figures(values_csv, corner=CORNER, compared=COMPARED):
    """Each compared figure at the corner from signoff's values.csv."""
    values = read_values(values_csv)
    found = {}
    for figure, row, _, _ in compared:
        if corner not in values.get(row, {}):
            raise SizingError(f"{values_csv}: no {row} value at {corner}")
        found[figure] = values[row][corner][0]
    return found


def compare(ours, theirs, compared=COMPARED):
    """(figure, runner, signoff, difference, tolerance, unit, agrees) for each compared figure."""
    rows = []
    for figure, _, tolerance, unit in compared:
        for side, found in (("runner", ours), ("signoff", theirs)):
            value = found.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{side}: {figure} is missing or not a number ({value!r})")
        difference = ours[figure] - theirs[figure]
        rows.append((figure, ours[figure], theirs[figure], difference, tolerance, unit,
                     abs(difference) <= tolerance))
    return rows


def report(rows, commands, commit, seconds):
    lines = [
        "# The project's runner against signoff sim",
        "",
        f"Commands on commit {commit}: the runner's `{BENCH}` run at {CORNER} and `{commands}`, both on the "
        "schematic with the cell's own clock booster.",
        "",
        "| figure | runner | signoff | difference | allowed | agrees |",
        "|---|---:|---:|---:|---:|---|",
    ]
    lines += [f"| {figure} | {ours:.6g} | {theirs:.6g} | {difference:.3g} | {tolerance:g} {unit} | "
              f"{'yes' if agrees else 'no'} |" for figure, ours, theirs, difference, tolerance, unit, agrees in rows]
    lines += ["", f"Runner run: {seconds:.1f} s."]
    return "\n".join(lines) + "\n"


def run(out=OUT, config=CONFIG, signoff="signoff"):
    out = Path(out)
    commit = runner.commit_name()
    ours, = runner.run_all([runner.Run(f"{BENCH}_{CORNER}", cell.deck(BENCH), runner.corner(CORNER),
                                       expect=tuple(figure for figure, *_ in COMPARED))], 1, out / "runner")

    command = [signoff, "sim", config, BENCH, "--schematic", "--corner", CORNER, "--samples", "0", "-j", "1",
               "--out", str(out / "signoff")]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"{signoff}: {error}") from None
    (out / "signoff_sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"signoff sim ended with code {done.returncode}; see {out / 'signoff_sim.log'}")

    rows = compare(ours.figures, signoff_figures(out / "signoff" / "spec" / "values.csv"))
    path = out / "crosscheck.md"
    path.write_text(report(rows, " ".join(command), commit, ours.seconds))
    return path, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.characterisation.crosscheck",
                                     description="the transfer bench at tt through the runner and through signoff")
    parser.parse_args(argv)
    try:
        path, rows = run()
    except AlkError as error:
        print(f"crosscheck: error: {error}", file=sys.stderr)
        return 1
    print(path.read_text(), end="")
    apart = [figure for figure, *_, agrees in rows if not agrees]
    if apart:
        print(f"crosscheck: runner and signoff differ in {', '.join(apart)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
