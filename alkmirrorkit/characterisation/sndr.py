"""make sndr: the sign-off FFT bench with the stored noise added at the input, at tt and the two extreme corners.

The noise bench, with the switch drive held, gives each corner's stored noise. The FFT bench then runs twice in one
deck with the cell's own drive, clean and with a gaussian source of that rms held through each period, and
benches/fft.py reads both records. The noise bench's trnoise_na, the amplitude an interpolating trnoise source would
need, is reported beside it.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ..errors import AlkError
from . import cell, runner, stretch, thd
from .runner import SizingError

CORNERS = ("tt", "ss_1v1_m40", "ff_1v3_85")
BENCH = "fft_short"
RUNS = "build/sizing/runs/sndr"
REPORT = "build/sizing/sndr.md"
AMPLITUDE = 8e-6

# the rms of 64 noise samples scatters by about 9 %, and their power over 61 bins by about 0.8 dB
NOISE_AGREEMENT = (0.75, 1.33)
SNDR_AGREEMENT_DB = 2.0


def added_noise(clean, noisy):
    """The rms of the noisy record less the clean one, in A."""
    clean, noisy = np.asarray(clean, dtype=float), np.asarray(noisy, dtype=float)
    if clean.shape != noisy.shape or clean.ndim != 1 or not clean.size:
        raise SizingError(f"records of {clean.size} and {noisy.size} samples cannot be compared")
    if not (np.isfinite(clean).all() and np.isfinite(noisy).all()):
        raise SizingError("a record holds a sample that is not a number")
    return float(np.sqrt(np.mean((noisy - clean) ** 2)))


def sndr_by_hand(clean_sndr_db, noise_na, length=64, amplitude=AMPLITUDE):
    """The clean record's SNDR with the stored noise added: white noise of that rms over all bins but DC and the
    tone's, against a tone of the full-scale amplitude."""
    for value, name in ((clean_sndr_db, "clean SNDR"), (noise_na, "stored noise")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} is not a number ({value!r})")
    if noise_na <= 0:
        raise SizingError(f"stored noise {noise_na:g} nA is not positive")
    noise = (noise_na * 1e-9) ** 2 * (length - 3) / length
    return -10 * math.log10(10 ** (-clean_sndr_db / 10) + noise / (amplitude ** 2 / 2))


def inside(ratio, bounds=NOISE_AGREEMENT):
    return bounds[0] <= ratio <= bounds[1]


def measure(folder, post, noise_na):
    """Figures of one noisy run's folder: the clean record's THD, SFDR and SNDR, the noisy record's SNDR, and the
    added noise against the noise bench's stored noise."""
    records = {}
    for name in ("clean", "noisy"):
        path = Path(folder) / f"fft_{name}.txt"
        try:
            records[name] = post.read_record(path)
        except post.RecordError as error:
            raise SizingError(f"{path}: {error}") from None
    clean, noisy = records["clean"], records["noisy"]
    try:
        found = dict(post.figures(clean))
        found["sndr_clean_db"] = post.sndr(clean)
        found["sndr_noisy_db"] = post.sndr(noisy)
    except post.RecordError as error:
        raise SizingError(f"{folder}: {error}") from None
    found["sndr_hand_db"] = sndr_by_hand(found["sndr_clean_db"], noise_na)
    found["added_na"] = added_noise(clean, noisy) * 1e9
    found["added_ratio"] = found["added_na"] / noise_na
    return found


def report(rows, command, commit):
    lines = [
        "# SNDR of the memory cell with its stored noise",
        "",
        f"Command: `{command}` on commit {commit}. The noise bench ran with the switch drive held at 1.32 vdd "
        f"(`benches/held_drive.spice`); `benches/{BENCH}.sp` ran with the cell's own clock booster, first clean and "
        "then with a gaussian source of the stored noise's rms at the input, held through each period, and "
        "`benches/fft.py` read both records.",
        "",
        "| corner | stored noise nA | noise bench's trnoise nA | noisy less clean, rms nA | over stored | THD dBc | SFDR dB "
        "| SNDR clean dB | SNDR noisy dB | SNDR by hand dB | run s |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for corner, noise_na, trnoise_na, found, seconds in rows:
        lines.append(
            f"| {corner} | {noise_na:.1f} | {trnoise_na:.1f} | {found['added_na']:.1f} | {found['added_ratio']:.3f} "
            f"| {found['thd_dbc']:.2f} | {found['sfdr_db']:.2f} | {found['sndr_clean_db']:.2f} "
            f"| {found['sndr_noisy_db']:.2f} | {found['sndr_hand_db']:.2f} | {seconds:.0f} |")
    lines += [
        "",
        f"The added noise over the stored noise must lie between {NOISE_AGREEMENT[0]:g} and {NOISE_AGREEMENT[1]:g}, "
        f"and the noisy SNDR within {SNDR_AGREEMENT_DB:g} dB of the hand figure, which adds the stored noise, white "
        "over the 61 bins of neither DC nor the tone, to the clean record's SNDR.",
    ]
    return "\n".join(lines) + "\n"


def run(corner_names=CORNERS, workers=3, base=RUNS, out=REPORT, command="make sndr"):
    commit = runner.commit_name()
    post = thd.post_script()
    corners = [runner.corner(name) for name in corner_names]

    noise_runs = [runner.Run(f"noise_{corner.name}", stretch.noise_deck(), corner, expect=("noise_na", "trnoise_na"))
                  for corner in corners]
    noise = {result.run.corner.name: result for result in runner.run_all(noise_runs, workers, base)}

    fft_runs = []
    for corner in corners:
        stored = noise[corner.name].figure("noise_na")
        if not stored > 0:
            raise SizingError(f"{corner.name}: noise_na {stored:g} is not positive")
        fft_runs.append(runner.Run(f"fft_{corner.name}", cell.deck(BENCH, params={"inoise": f"{stored:.6g}n"}),
                                   corner, expect=("iin_min", "iin_max")))
    results = runner.run_all(fft_runs, workers, base)

    rows = []
    for result in results:
        name = result.run.corner.name
        noise_na, trnoise_na = noise[name].figure("noise_na"), noise[name].figure("trnoise_na")
        rows.append((name, noise_na, trnoise_na, measure(result.folder, post, noise_na), result.seconds))
    text = report(rows, command, commit)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)

    outside = [f"{name}: added noise {found['added_ratio']:.3f} of the stored noise" for name, _, _, found, _ in rows
               if not inside(found["added_ratio"])]
    outside += [f"{name}: SNDR {found['sndr_noisy_db']:.2f} dB against {found['sndr_hand_db']:.2f} dB by hand"
                for name, _, _, found, _ in rows
                if abs(found["sndr_noisy_db"] - found["sndr_hand_db"]) > SNDR_AGREEMENT_DB]
    if outside:
        raise SizingError(f"see {out}; " + "; ".join(outside))
    return Path(out), rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.characterisation.sndr",
                                     description="the FFT bench with the stored noise at the input")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corner names, comma separated")
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.corners.split(",") if name]
    command = "make sndr" if names == list(CORNERS) else f"python -m alkmirrorkit.characterisation.sndr --corners {','.join(names)}"
    try:
        path, _ = run(names, arguments.workers, command=command)
    except AlkError as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
