import re

import pytest

DRAWN_BLOCKS = ("clock_booster", "si_memory")
DRAWN_CHECKS = ("drc", "lvs", "pex", "lef")
SWEEP = "sweep"


def matches(pattern, text):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), text) is not None


def names(pattern, whole, separator):
    """True when a key part can name `whole` itself or anything under it (whole + separator + more)."""
    if matches(pattern, whole):
        return True
    head = whole + separator
    literal = pattern.split("*")[0]
    if literal == pattern:
        return pattern.startswith(head)
    return head.startswith(literal) or literal.startswith(head)


def waived(text, blocks=DRAWN_BLOCKS):
    """Pending keys of the sweep's configuration that would leave a drawn block's DRC, LVS, extraction or LEF open."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        parts = key.split(":", 2)
        if len(parts) < 2 or not names(parts[0], SWEEP, "-"):
            continue
        if not any(matches(parts[1], check) for check in DRAWN_CHECKS):
            continue

        # a key without an item leaves every cell of the check open
        if len(parts) == 2 or any(names(parts[2], block, "/") for block in blocks):
            found.append(f"line {number}: {key}")
    return found


def test_no_sweep_row_leaves_a_drawn_block_open(root):
    assert waived((root / "signoff" / "pending").read_text()) == []


@pytest.mark.parametrize(
    "line, caught",
    [
        ("sweep:drc:si_memory/LU.2   the memory cell breaks a latch-up rule", True),
        ("sweep:lvs:clock_booster    a drive wire is open", True),
        ("sweep-extra:pex:si_memory  a variant", True),
        ("sweep:drc:sweep_07/met1.2  a generator sweep cell", False),
        ("sweep:drc:*                every generator sweep cell, the drawn blocks too", True),
        ("sweep:drc:si_*/LU.2        a pattern that takes the memory cell", True),
        ("si_memory:spec:area        over its limit", False),
        ("sweep:drc                  every cell of the sweep", True),
        ("sweep:lvs                  every cell of the sweep", True),
        ("sweep:pex                  every cell of the sweep", True),
        ("sweep:lef                  every cell of the sweep", True),
        ("sweep:*                    every check of the sweep", True),
        ("sweep-extra:lvs            every cell of a variant", True),
        ("*:drc:si_memory/LU.2       a name pattern that takes the sweep", True),
        ("sw*:lvs                    a name pattern that takes the sweep", True),
        ("*-extra:pex:clock_booster  a name pattern that takes a variant", True),
        ("sweep:drc:*LU.2            an item pattern that takes si_memory/LU.2", True),
        ("sweep:lvs:clock_*          an item pattern that takes the drive", True),
        ("sweep:drc:sweep_*          an item pattern of generator sweep cells only", False),
        ("sweep:drc:si_memory_x/LU.2 another cell whose name begins like the memory cell's", False),
        ("sweep:spec                 the sweep's bench row, on sweep_06", False),
        ("sweepish:drc               another configuration", False),
        ("si_*:drc:si_memory/LU.2    a name pattern that does not take the sweep", False),
        ("alkmirrorkit:cell:si_memory  the project's own row", False),
        ("alkmirrorkit:release:bank_4  the project's own row", False),
    ],
)
def test_rows_naming_a_drawn_block_are_caught(line, caught):
    assert bool(waived(line)) is caught
