import itertools
from fractions import Fraction

import pytest

from alkmirrorkit import description, rules
from alkmirrorkit.errors import DescriptionError
from alkmirrorkit.primitives import mirror, patterns
from alkmirrorkit.primitives.row import centroids
from alkmirrorkit.validate import validate

from conftest import mirror_mapping


def offset(cell, text):
    worst = Fraction(0)
    for spec, row, _ in mirror.planned(cell, rules.load(), pattern=[text]):
        places = centroids(row, spec.l).values()
        spread = max(abs(first - second) for first, second in itertools.combinations(places, 2))
        worst = max(worst, spread / Fraction(round(row.unit_pitch * 1000), 1000))
    return worst


@pytest.mark.parametrize(
    "kind, ratio, fingers",
    [
        ("mirror", [2, 2], 1),
        ("mirror", [2, 2], 2),
        ("mirror", [3, 5], 2),
        ("mirror", [3, 5], 1),
        ("mirror", [1, 4], 2),
        ("mirror", [2, 2, 2], 2),
        ("pair", [3, 3], 1),
        ("pair", [2, 4], 3),
    ],
)
def test_automatic_pattern_is_the_best_of_all(kind, ratio, fingers):
    letters = "".join(chr(ord("A") + index) * units for index, units in enumerate(ratio))
    cell = validate(description.from_mapping(mirror_mapping(kind=kind, ratio=ratio, pattern="auto", fingers=fingers)))
    chosen = offset(cell, cell.pattern[0])
    every = {"".join(order) for order in itertools.permutations(letters)}
    assert sorted(cell.pattern[0]) == sorted(letters)
    assert all(chosen <= offset(cell, text) for text in every)
    assert chosen <= Fraction(1, 2)


def test_no_valid_one_row_pattern():
    for ratio in ([1, 5], [5, 1]):
        with pytest.raises(DescriptionError, match=r"no one-row pattern of ratio \[\d, \d\]"):
            validate(description.from_mapping(mirror_mapping(ratio=ratio, pattern="auto")))


def test_every_pattern_is_complete_and_ordered():
    found = list(patterns.every_pattern([2, 1, 1]))
    assert found == sorted(set(found))
    assert len(found) == 12
    assert {"".join(order) for order in itertools.permutations("AABC")} == set(found)


def test_large_ratios_are_sampled_by_count():
    total, _ = patterns.arrangements([6, 6, 6])
    assert total > patterns.SEARCH_LIMIT
    first = list(patterns.candidates([6, 6, 6]))
    second = list(patterns.candidates([6, 6, 6]))
    assert first == second
    assert 0 < len(first) <= patterns.SEARCH_LIMIT
    assert all(sorted(text) == sorted("A" * 6 + "B" * 6 + "C" * 6) for text in first)


def test_large_ratio_gets_a_valid_pattern():
    cell = validate(description.from_mapping(mirror_mapping(ratio=[6, 6, 6], pattern="auto", fingers=2)))
    assert offset(cell, cell.pattern[0]) <= Fraction(1, 2)


def test_ties_go_to_the_narrower_row_then_the_first():
    cell = description.from_mapping(mirror_mapping(ratio=[2, 2], pattern="auto", fingers=1))
    rows = lambda text: mirror.planned(cell, rules.load(), pattern=[text])
    text, worst = patterns.choose([2, 2], rows)
    same = [other for other in patterns.every_pattern([2, 2]) if patterns.score(rows(other), lambda spec: spec.l)[0] == worst]
    widths = {other: patterns.score(rows(other), lambda spec: spec.l)[1] for other in same}
    assert widths[text] == min(widths.values())
    assert text == min(other for other in same if widths[other] == widths[text])
