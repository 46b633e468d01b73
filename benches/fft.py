import math
import os
import sys
from pathlib import Path

import numpy as np

LENGTH = 64
FUNDAMENTAL = 3
HARMONICS = range(2, 11)


class RecordError(Exception):
    pass


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not text") from None

    # the title lines before the first ruler are free text; after it only rulers,
    # column headers and blank or form-feed lines may stand between the rows
    values = {}
    ruled = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.strip(" \t\f\r").split()
        if words and set(words[0]) == {"-"} and len(words) == 1:
            ruled = True
            continue
        if not ruled or not words or words[0] == "Index":
            continue

        if len(words) != 2:
            raise RecordError(f"{path}:{number}: not an index and a value: {line.strip()!r}")
        try:
            index = int(words[0])
            value = float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not an index and a value: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: sample {index} is {words[1]}")
        if index in values:
            raise RecordError(f"{path}:{number}: sample {index} appears twice")
        values[index] = value

    if not ruled:
        raise RecordError(f"{path}: no ngspice print header")
    if sorted(values) != list(range(LENGTH)):
        stray = sorted(set(values) - set(range(LENGTH)))
        missing = sorted(set(range(LENGTH)) - set(values))
        raise RecordError(f"{path}: {len(values)} samples, expected indices 0 to {LENGTH - 1} once each"
                          f" (missing {missing[:8]}, stray {stray[:8]})")
    return np.array([values[index] for index in range(LENGTH)])


def folded(k):
    k %= LENGTH
    return min(k, LENGTH - k)


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (LENGTH,):
        raise RecordError(f"{samples.size} samples, expected {LENGTH}")

    # one-sided power, images added
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:LENGTH // 2] *= 2

    # rounding leaves about n eps of the peak in every bin, so a fundamental below that is none
    floor = LENGTH * np.finfo(float).eps * np.abs(samples).max()
    if math.sqrt(power[FUNDAMENTAL] / 2) <= floor:
        raise RecordError(f"the fundamental (bin {FUNDAMENTAL}) is zero")
    return power


def decibels(name, ratio):
    value = 10 * math.log10(ratio) if ratio > 0 else math.inf
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite: a spectrum bin is exactly zero")
    return value


def figures(samples):
    power = spectrum(samples)
    signal = power[FUNDAMENTAL]
    harmonic = sum(power[folded(FUNDAMENTAL * h)] for h in HARMONICS)
    spurs = np.delete(power[1:], FUNDAMENTAL - 1)
    return {
        "thd_dbc": decibels("thd_dbc", harmonic / signal),
        "sfdr_db": decibels("sfdr_db", signal / spurs.max()),
    }


def sndr(samples):
    power = spectrum(samples)
    signal = power[FUNDAMENTAL]
    rest = power[1:].sum() - signal
    return decibels("sndr_noisy_db", signal / rest)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set")
        folder = Path(folder)

        found = figures(read_record(folder / "fft_clean.txt"))
        noisy = folder / "fft_noisy.txt"
        if noisy.exists():
            found["sndr_noisy_db"] = sndr(read_record(noisy))
    except RecordError as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
