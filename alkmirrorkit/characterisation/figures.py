import math
from dataclasses import dataclass

from .runner import SizingError

AGREEMENT = (0.67, 1.5)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    margin: float = 0.0
    to_vdd: bool = False
    corners: tuple = None

    def limits(self, vdd):
        return self.low, vdd if self.to_vdd else self.high

    def slack(self, value, vdd):
        low, high = self.limits(vdd)
        sides = []
        if low is not None:
            sides.append(value - low - self.margin)
        if high is not None:
            sides.append(high - self.margin - value)
        return min(sides)


@dataclass(frozen=True)
class Worst:
    row: Row
    corner: str
    value: float
    slack: float

    @property
    def met(self):
        return self.slack >= 0


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} is not a finite number ({value!r})")
    return float(value)


def agrees(simulated, calculated, name, bounds=AGREEMENT):
    """Simulated over hand in the agreement window, which a factor of 2 either way misses."""
    for value, what in ((simulated, "simulated"), (calculated, "hand")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name}: {what} value is not a number ({value!r})")
    if calculated <= 0:
        raise SizingError(f"{name}: hand value {calculated:.4g} is not positive")
    ratio = simulated / calculated
    return bounds[0] <= ratio <= bounds[1], ratio
