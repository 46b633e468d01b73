import math

import numpy as np

from . import runner
from .runner import SizingError

LENGTH = 64
FUNDAMENTAL = 3
ORDERS = range(2, 11)
PERIOD = 50e-9
RUNS = "build/sizing/runs/spectrum"

# harmonics 2 to 10 of bin 3 land on bins 6 to 30, below the folding bin, so none is folded here
HARMONIC_BINS = {order: FUNDAMENTAL * order for order in ORDERS}


def deck(samples):
    """ngspice's own FFT of a record, without a window, printing each bin's magnitude."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (LENGTH,):
        raise SizingError(f"{samples.size} samples, expected {LENGTH}")
    if not np.all(np.isfinite(samples)):
        raise SizingError("the record holds a sample that is not a number")

    # ngspice calls a batch run without a circuit and an analysis an error, so a resistor gets an operating point
    lines = [
        "rkeep keep 0 1",
        ".control",
        "op",
        "setplot new",
        f"let time = vector({LENGTH}) * {PERIOD:g}",
        "settype time time",
        "setscale time",
        f"let record = vector({LENGTH})",
    ]
    lines += [f"let record[{index}] = {value:.15e}" for index, value in enumerate(samples)]
    lines += ["set specwindow=none", "fft record", "let magnitude = mag(record)"]
    for index in range(LENGTH // 2 + 1):
        lines += [f"let bin{index} = magnitude[{index}]", f'echo "bin{index} = $&bin{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def magnitudes(figures):
    found = []
    for index in range(LENGTH // 2 + 1):
        name = f"bin{index}"
        if name not in figures:
            raise SizingError(f"ngspice printed no {name}")
        value = figures[name]
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} is {value!r}, not a magnitude")
        found.append(value)
    return np.array(found)


def harmonics(levels):
    """Each harmonic's level against the fundamental in dBc, and their sum, from bin magnitudes."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LENGTH // 2 + 1,):
        raise SizingError(f"{levels.size} bins, expected {LENGTH // 2 + 1}")
    fundamental = levels[FUNDAMENTAL]
    if not fundamental > 0:
        raise SizingError(f"the fundamental (bin {FUNDAMENTAL}) is zero")
    ratios = {order: (levels[index] / fundamental) ** 2 for order, index in HARMONIC_BINS.items()}
    if not all(ratio > 0 for ratio in ratios.values()):
        raise SizingError("a harmonic bin is exactly zero, so its level in dBc is not finite")
    each = {order: 10 * math.log10(ratio) for order, ratio in ratios.items()}
    return each, 10 * math.log10(sum(ratios.values()))


def ngspice_thd(samples, name="spectrum", base=RUNS):
    result, = runner.run_all([runner.Run(name, deck(samples), None)], workers=1, base=base)
    return harmonics(magnitudes(result.figures))


def agrees(first, second, tolerance=0.01):
    """Two levels in dB within the tolerance; a factor of 2 in power is 3 dB."""
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"level {value!r} is not a number")
    return abs(first - second) <= tolerance
