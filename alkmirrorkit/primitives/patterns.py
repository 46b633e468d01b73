import math
import random
from fractions import Fraction

from .row import centroids, worst_pair

SEARCH_LIMIT = 2000
SEED = 130


def arrangements(ratio):
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    return math.factorial(sum(ratio)) // math.prod(math.factorial(units) for units in ratio), letters


def every_pattern(ratio):
    """Distinct arrangements of the units in lexicographic order."""
    _, letters = arrangements(ratio)
    units = sorted(letter for letter, count in zip(letters, ratio) for _ in range(count))
    while True:
        yield "".join(units)
        pivot = len(units) - 2
        while pivot >= 0 and units[pivot] >= units[pivot + 1]:
            pivot -= 1
        if pivot < 0:
            return
        swap = len(units) - 1
        while units[swap] <= units[pivot]:
            swap -= 1
        units[pivot], units[swap] = units[swap], units[pivot]
        units[pivot + 1:] = reversed(units[pivot + 1:])


def sampled_patterns(ratio, count, seed=SEED):
    _, letters = arrangements(ratio)
    rng = random.Random(seed)
    units = [letter for letter, units in zip(letters, ratio) for _ in range(units)]
    seen = set()

    # mirrored halves keep every centroid in the middle of a uniform row
    odd = [letter for letter, units in zip(letters, ratio) if units % 2]
    if len(odd) <= 1:
        half = [letter for letter, units in zip(letters, ratio) for _ in range(units // 2)]
        for _ in range(count // 2):
            rng.shuffle(half)
            text = "".join(half) + "".join(odd) + "".join(reversed(half))
            if text not in seen:
                seen.add(text)
                yield text
    for _ in range(count - len(seen)):
        rng.shuffle(units)
        text = "".join(units)
        if text not in seen:
            seen.add(text)
            yield text


def candidates(ratio):
    total, _ = arrangements(ratio)
    if total <= SEARCH_LIMIT:
        return every_pattern(ratio)
    return sampled_patterns(ratio, SEARCH_LIMIT)


def score(rows, l_of):
    """Worst centroid offset over the rows in unit pitches, and the width of the widest row."""
    worst = Fraction(0)
    width = 0.0
    for spec, row, _ in rows:
        pair = worst_pair(centroids(row, l_of(spec)), row.unit_pitch)
        if pair is not None:
            worst = max(worst, pair[4])
        width = max(width, row.strips[-1][1])
    return worst, width


def choose(ratio, plan_rows):
    """The pattern whose drawn centroids lie closest, then the narrowest, then the first in order."""
    best = None
    for text in candidates(ratio):
        rows = plan_rows(text)
        offset, width = score(rows, lambda spec: spec.l)
        key = (offset, round(width, 6), text)
        if best is None or key < best:
            best = key
    return best[2], best[0]
