import pytest

from alkmirrorkit import description
from alkmirrorkit.errors import LayoutError
from alkmirrorkit.primitives import mirror
from alkmirrorkit.primitives.row import DUMMY, plan

from conftest import mirror_mapping

NETS = {"A": ("iin", "iin", "vss"), "B": ("iout", "iin", "vss")}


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


def test_regions_follow_gates():
    for fingers in (1, 2, 3):
        for dummies in (0, 1, 2):
            row = plan("ABBA", fingers, dummies, NETS, "vss")
            assert len(row.regions) == len(row.gates) + 1 + len(row.breaks)


def base(**values):
    return description.from_mapping(mirror_mapping(**values))


def test_narrow_finger_is_refused_clearly():
    with pytest.raises(LayoutError, match="too narrow for 3 metal rails"):
        mirror.draw(base(w=0.42))


def test_parts_not_drawn_yet_are_refused():
    with pytest.raises(LayoutError, match="ntap ring is not drawn yet for pfet_01v8_lvt"):
        mirror.draw(base(device="pfet_01v8_lvt", ring="ntap"))
    with pytest.raises(LayoutError, match="ring: a double ring"):
        mirror.draw(base(ring="double"))
    with pytest.raises(LayoutError, match="more than one line"):
        mirror.draw(base(ratio=[2, 2], pattern=["AB", "BA"]))


def test_odd_fingers_with_breaks_draw(tmp_path):
    canvas = mirror.draw(base(fingers=1, w=1.5, ratio=[2, 2], pattern="ABBA"))
    path = tmp_path / "probe.gds"
    canvas.write(path)
    from drawn import drawn_devices, width_on

    devices = drawn_devices(path, "probe")
    assert width_on(devices, "iin") == pytest.approx(3.0)
    assert width_on(devices, "iout") == pytest.approx(3.0)


def test_rails_keep_metal_spacing_on_every_width():
    import klayout.db as db

    for steps in range(0, 100):
        width = round(0.9 + steps * 0.005, 3)
        try:
            canvas = mirror.draw(base(w=width))
        except LayoutError as error:
            assert "too narrow" in str(error)
            continue
        space = canvas.rules["met1.2"]
        metal = canvas.region("met1.drawing").merged()
        violations = metal.space_check(canvas.to_dbu(space))
        assert violations.is_empty(), (width, violations.count())
