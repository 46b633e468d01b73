"""make thd: the full FFT bench at every corner on the schematic, as figures.

Each run writes the 64 held samples (fft_clean.txt); benches/fft.py, the bench's own post script, reads them and
gives THD and SFDR. The report gives each corner's figures and the corner of highest THD; the THD row itself is
judged by signoff run.
"""
import argparse
import importlib.util
import sys
from pathlib import Path

from ..errors import AlkError
from . import cell, runner
from .runner import SizingError

RUNS = "build/sizing/runs/thd"
REPORT = "build/sizing/thd.md"
POST = "benches/fft.py"


def post_script(path=POST):
    """benches/fft.py as a module, so that its record reader and figures are the ones the bench uses."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found")
    spec = importlib.util.spec_from_file_location("fft_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(folder, post):
    record = Path(folder) / "fft_clean.txt"
    try:
        return post.figures(post.read_record(record))
    except post.RecordError as error:
        raise SizingError(f"{record}: {error}") from None


def worst(found):
    """The corner with the highest THD, from {corner: {"thd_dbc": ...}}."""
    if not found:
        raise SizingError("no corner to judge")
    return max(found.items(), key=lambda entry: entry[1]["thd_dbc"])


def run(corner_names=None, workers=4, base=RUNS, report_path=REPORT, commit=None):
    post = post_script()
    corners = [runner.corner(name) for name in corner_names] if corner_names else runner.corners()
    deck = cell.deck("fft")
    runs = [runner.Run(f"fft_{corner.name}", deck, corner, expect=()) for corner in corners]
    results = runner.run_all(runs, workers, base)
    found = {result.run.corner.name: figures(result.folder, post) for result in results}
    name, values = worst(found)
    lines = [
        "# THD of the memory cell at every corner",
        "",
        f"Made by `make thd` on commit {commit}: `benches/fft.sp` on the schematic with the cell's own clock "
        f"booster, each corner's 64 held samples read by `{POST}`.",
        "",
        "| corner | THD dBc | SFDR dB | run s |",
        "|---|---:|---:|---:|",
    ]
    seconds = {result.run.corner.name: result.seconds for result in results}
    lines += [f"| {corner} | {each['thd_dbc']:.2f} | {each['sfdr_db']:.2f} | {seconds[corner]:.0f} |"
              for corner, each in found.items()]
    lines += ["", f"Highest THD: {values['thd_dbc']:.2f} dBc at {name}."]
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path, name, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.characterisation.thd",
                                     description="the FFT bench at every corner on the schematic")
    parser.add_argument("--corners", default="", help="corner names, comma separated; every corner when left out")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.corners.split(",") if name]
    try:
        path, name, values = run(names or None, arguments.workers, commit=runner.commit_name())
    except AlkError as error:
        print(f"thd: error: {error}", file=sys.stderr)
        return 1
    print(f"thd: highest {values['thd_dbc']:.2f} dBc at {name}; report {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
