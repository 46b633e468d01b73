import argparse
import sys
from pathlib import Path

from ..characterisation import runner, stretch
from ..characterisation.figures import agrees
from ..characterisation.runner import SizingError
from ..errors import AlkError
from . import hand

RUNS = "build/sizing/runs/noise"
REPORT = "build/sizing/noise.md"

# the bench's noise over the plain kT/C figure; the bias source, its reference and the cascodes add their own
NOISE_AGREEMENT = (1.2, 1.8)
COMPARED = {"noise_zero_na": 0.0, "noise_high_na": 8e-6}


def noise_by_hand(point):
    """sqrt(kT/C) times gm, C the hold capacitor and the memory gate, at the cell's operating point."""
    current, _ = hand.noise(point)
    return current * 1e9


def noise_against_hand(simulated_na, hand_na, bounds=NOISE_AGREEMENT):
    return agrees(simulated_na, hand_na, "stored noise at tt against kT/C", bounds)


def hand_points(corner, workers=2, base=RUNS):
    """Operating points of the cell held at 1.32 vdd at each compared input, for the hand figure."""
    currents = tuple(hand.BIAS + current for current in COMPARED.values())
    points = hand.operating_points([corner], hand.vh_nominal, currents=currents, workers=workers, base=f"{base}/hand")
    return dict(zip(COMPARED, points))


def comparisons(typical, points):
    """Each compared noise figure of the tt run beside sqrt(kT/C) gm at the same input."""
    rows = []
    for name, point in points.items():
        simulated, calculated = typical.figure(name), noise_by_hand(point)
        met, ratio = noise_against_hand(simulated, calculated)
        rows.append((name, simulated, calculated, ratio, met))
    return rows


def report(comparison, command, commit):
    lines = [
        "# Stored noise at tt against kT/C",
        "",
        f"Command: `{command}` on commit {commit}. The noise bench runs with the input and gate switches held at "
        "1.32 vdd (`benches/held_drive.spice`). The hand figure is sqrt(kT/C) gm from an operating point of the cell "
        "held at the same level (`hand.op_deck`) at the same input. The bench over the hand figure must lie between "
        f"{NOISE_AGREEMENT[0]:g} and {NOISE_AGREEMENT[1]:g}.",
        "",
        "| figure | bench nA | hand nA | bench over hand | inside |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {simulated:.1f} | {calculated:.1f} | {ratio:.3f} | {'yes' if met else 'no'} |"
              for name, simulated, calculated, ratio, met in comparison]
    return "\n".join(lines) + "\n"


def run(workers=2, base=RUNS, out=REPORT):
    commit = runner.commit_name()
    corner = runner.corner("tt")
    typical, = runner.run_all([runner.Run("noise_tt", stretch.noise_deck(), corner, expect=stretch.FIGURES["noise"])],
                              workers, base)
    compared = comparisons(typical, hand_points(corner, workers, base))
    text = report(compared, f"python -m alkmirrorkit.sizing.noise --workers {workers}", commit)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(text)
    outside = [f"{name} {ratio:.3f}" for name, _, _, ratio, met in compared if not met]
    if outside:
        raise SizingError(f"stored noise at tt against kT/C outside {NOISE_AGREEMENT}: {', '.join(outside)}")
    return compared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.sizing.noise",
                                     description="stored noise at tt against kT/C")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--out", default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        run(arguments.workers, out=arguments.out)
    except AlkError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
