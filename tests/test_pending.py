from fnmatch import fnmatchcase

import pytest

DRAWN_BLOCKS = ("clock_booster", "si_memory")


def waived(text, blocks=DRAWN_BLOCKS):
    """Pending keys of the sweep's configuration that would leave a drawn block's DRC, LVS or extraction open."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if not key.startswith("sweep"):
            continue
        parts = key.split(":")
        if len(parts) < 3:
            continue
        cell = parts[2].split("/")[0]
        if any(fnmatchcase(block, cell) for block in blocks):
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
    ],
)
def test_rows_naming_a_drawn_block_are_caught(line, caught):
    assert bool(waived(line)) is caught
