import os
import shutil
import subprocess
import sys

import pytest

from alkmirrorkit import description, rules
from alkmirrorkit.primitives import mirror
from alkmirrorkit.primitives.row import DUMMY, Dimensions, plan

from conftest import ROOT, mirror_mapping

NETS = {"A": ("iin", "iin", "vss"), "B": ("iout", "iin", "vss")}


def placed(sequence, fingers, dummies, w=1.0, l=0.5):
    row = plan(sequence, fingers, dummies, NETS, "vss")
    Dimensions(rules.load(), w, l, "n").place(row, fingers)
    return row


def base(**values):
    return description.from_mapping(mirror_mapping(**values))


def test_even_fingers_share_sources():
    row = plan("ABA", 2, 1, NETS, "vss")
    assert row.breaks == set()
    assert [gate.device for gate in row.gates] == [DUMMY, "A", "A", "B", "B", "A", "A", DUMMY]
    assert row.regions == ["vss", "vss", "iin", "vss", "iout", "vss", "iin", "vss", "vss"]


def test_odd_fingers_break_between_devices():
    row = plan("AB", 1, 0, NETS, "vss")
    assert row.breaks == {1}
    assert row.regions == ["vss", "iin", "vss", "iout"]


def test_odd_fingers_share_a_drain_within_one_device():
    row = plan("AA", 1, 0, NETS, "vss")
    assert row.breaks == set()
    assert row.regions == ["vss", "iin", "vss"]


@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("sequence", ["AB", "ABBA", "ABABAABABABAABABA"])
def test_gates_of_each_device(sequence, fingers):
    row = plan(sequence, fingers, 1, NETS, "vss")
    for letter in "AB":
        assert sum(gate.device == letter for gate in row.gates) == sequence.count(letter) * fingers
    assert sum(gate.device == DUMMY for gate in row.gates) == 2


def test_every_gate_between_its_own_nets():
    row = plan("ABBA", 1, 1, NETS, "vss")
    region = 0
    for index, gate in enumerate(row.gates):
        if index in row.breaks:
            region += 1
        pair = {row.regions[region], row.regions[region + 1]}
        if gate.device == DUMMY:
            assert pair == {"vss"}
        else:
            drain, _, source = NETS[gate.device]
            assert pair == {drain, source}
        region += 1
    assert region == len(row.regions) - 1


def test_positions_by_hand():
    # end 0.265 (licon.11 + licon.1 + licon.5a), contacted spacing 0.28, break 0.27
    row = placed("AB", 1, 0)
    assert [gate.x for gate in row.gates] == pytest.approx([0.265, 1.565])
    assert row.region_x == pytest.approx([0.04, 0.82, 1.34, 2.12])
    assert row.strips == [pytest.approx((0.0, 1.03)), pytest.approx((1.3, 2.33))]
    assert row.unit_pitch == pytest.approx(0.78)

    row = placed("ABA", 2, 1)
    assert [gate.x for gate in row.gates] == pytest.approx([0.265 + 0.78 * index for index in range(8)])
    assert row.unit_pitch == pytest.approx(1.56)


def test_long_rows_stay_on_the_grid():
    row = placed("AB" * 64, 4, 8, l=0.355)
    assert all(round(gate.x * 1000) % 5 == 0 for gate in row.gates)
    assert all(abs(gate.x * 1000 - round(gate.x * 1000)) < 1e-6 for gate in row.gates)


def drawn(**values):
    _, drawer, rails, _ = mirror.core(base(**values)).rows[0]
    return drawer, rails


def test_rails_inside_a_wide_finger():
    drawer, rails = drawn(w=0.97)
    assert not drawer.outside
    assert list(rails) == ["iin", "iout", "vss"]
    low, high = drawer.li_span
    assert all(box[1] >= low - 1e-9 and box[3] <= high + 1e-9 for box in rails.values())


def test_rails_outside_a_narrow_finger():
    for width in (0.42, 0.965):
        drawer, rails = drawn(w=width)
        assert drawer.outside
        assert list(rails) == ["iin", "vss", "iout"]
        tops = [rails[net][3] for net in ("iin", "vss", "iout")]
        assert tops == sorted(tops, reverse=True)
        assert tops[0] < 0.0


def test_strips_reach_their_own_rails():
    drawer, rails = drawn(w=0.42)
    strips = [box for layer, box, net in drawer.owned if layer == "li1.drawing" and net == "iout"]
    assert strips
    for strip in strips:
        assert strip[1] <= rails["iout"][1] + drawer.dims.m1_over_mcon
    dummies = [box for layer, box, net in drawer.owned if layer == "li1.drawing" and net == "vss" and box[1] <= rails["iout"][1]]
    assert len(dummies) == 2


def test_single_contact_rail_meets_the_area_rule():
    # one output unit of two fingers has one drain contact; 0.29 um of rail grows by 0.04 um each side,
    # because 0.36 um x 0.23 um is 0.0828 um^2 against met1.6's 0.083 um^2
    drawer, rails = drawn(ratio=[4, 1], pattern="AABAA", fingers=2, w=1.8, l=1.18)
    left, bottom, right, top = rails["iout"]
    assert right - left == pytest.approx(0.37)
    assert top - bottom == pytest.approx(0.23)


def test_close_poly_contacts_are_bridged():
    drawer, _ = drawn(l=0.35)
    boxes = [box for layer, box, _ in drawer.owned if layer == "npc.drawing"]
    contacts = len(drawer.npc)
    assert len(boxes) > contacts
    drawer, _ = drawn(l=0.36)
    boxes = [box for layer, box, _ in drawer.owned if layer == "npc.drawing"]
    assert len(boxes) == len(drawer.npc)


def test_finger_drop_fault_fails_a_plan_test(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "alkmirrorkit", copy / "alkmirrorkit")
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "finger_drop.patch")],
        cwd=copy,
        capture_output=True,
        text=True,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_row.py", "-k", "gates_of_each_device"],
        cwd=copy,
        capture_output=True,
        text=True,
        env=dict(os.environ, PYTHONPATH=str(copy)),
    )
    assert result.returncode == 1, result.stdout + result.stderr
    assert " failed" in result.stdout
