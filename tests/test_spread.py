import math

import pytest

from alkmirrorkit.characterisation import runner
from alkmirrorkit.characterisation.runner import SizingError
from alkmirrorkit.sizing import spread

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

CELL = f""".subckt inner a b vdd vss
xp a b vdd vdd {PFET} w=0.84 l=0.5 m=4 mult=4
xn a b vss vss {NFET} w=0.42 l=0.35
xtie vss vss vss vss {NFET} w=1 l=1
.ends
.subckt top a b vdd vss
x1 a b vdd vss inner
xc a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""


def test_devices_of_a_nested_cell():
    found = spread.devices(CELL, "top")
    assert [(device.instance, device.w, device.l, device.count, device.mult) for device in found] == [
        (f"m.xdut.x1.xp.m{PFET}", 0.84, 0.5, 4, 4),
        (f"m.xdut.x1.xn.m{NFET}", 0.42, 0.35, 1, 1),
    ]
    assert found[0].name == "x1.xp"


def test_devices_refused_without_a_cell_or_a_transistor():
    with pytest.raises(SizingError, match="no subcircuit 'other'"):
        spread.devices(CELL, "other")
    with pytest.raises(SizingError, match="holds no transistor"):
        spread.devices(".subckt top a\nxc a 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n", "top")
    with pytest.raises(SizingError, match="no w and l"):
        spread.devices(f".subckt top a b\nxn a b 0 0 {NFET} w=0.42\n.ends\n", "top")


def test_matching_constants_read_from_the_kit():
    constants = spread.matching()
    assert constants[NFET] == pytest.approx(5.456e-3)
    assert constants[PFET] == pytest.approx(10.89e-3)


def test_matching_without_the_kit_file_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        spread.matching(pdk_root=tmp_path)


def test_matching_with_a_garbled_kit_file_fails(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(".param sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n")
    with pytest.raises(SizingError, match=f"no sw_mm_vth0_{PFET}"):
        spread.matching(pdk_root=tmp_path)


def test_sigma_by_hand():
    assert spread.sigma(spread.Device("xdut.xp", PFET, 0.935, 1.0, 4), 10.89e-3) == pytest.approx(10.89e-3 / math.sqrt(0.935))
    device = spread.Device("xdut.xp", PFET, 0.935, 1.0, 4, 4)
    assert spread.sigma(device, 10.89e-3) == pytest.approx(10.89e-3 / math.sqrt(0.935 * 4))


@pytest.mark.parametrize("first, second", [(-1.2, 0.4), (0.4, -1.2)])
def test_terms_put_the_largest_contribution_first_in_either_order(first, second):
    listed = [spread.Device("xdut.a", NFET, 1.0, 1.0, 1), spread.Device("xdut.b", NFET, 1.0, 1.0, 1)]
    constants = {NFET: 5e-3}
    found = spread.terms(listed, constants, 30.0, [30.0 + first, 30.0 + second])
    assert [term.contribution for term in found] == pytest.approx(sorted([first, second], key=abs, reverse=True))
    assert found[0].sensitivity == pytest.approx(found[0].contribution / 5.0)
    assert spread.quadrature(found) == pytest.approx(math.hypot(first, second))


def test_terms_refuse_a_missing_run():
    listed = [spread.Device("xdut.a", NFET, 1.0, 1.0, 1)]
    with pytest.raises(SizingError, match="0 shifted runs for 1 devices"):
        spread.terms(listed, {NFET: 5e-3}, 30.0, [])


def test_shift_needs_a_control_block():
    device = spread.Device("xdut.a", NFET, 1.0, 1.0, 1)
    with pytest.raises(SizingError, match="no .control block"):
        spread.shifted("* deck\nv1 a 0 1\n.end\n", device, 0.01)


DECK = f"""* one nfet
vd d 0 0.6
vg g 0 0.6
xdut d g 0 0 wrap
.subckt wrap d g s b
xm d g s b {NFET} w=1 l=1 m=4 mult=4
.ends
.control
set num_threads=1
op
let current = -i(vd)
let gm = @m.xdut.xm.m{NFET}[gm]
echo "current = $&current"
echo "gm = $&gm"
.endc
.end
"""


def test_shift_against_the_transconductance_by_hand(tmp_path):
    # a shift of 5 mV moves the drain current by gm times 5 mV, to first order
    device = spread.Device("xdut.xm", NFET, 1.0, 1.0, 4, 4)
    corner = runner.corner("tt")
    runs = [runner.Run("plain", DECK, corner, expect=("current", "gm")),
            runner.Run("shifted", spread.shifted(DECK, device, 0.005), corner, expect=("current", "gm"))]
    plain, moved = runner.run_all(runs, workers=2, base=tmp_path)
    change = moved.figure("current") - plain.figure("current")
    hand = -plain.figure("gm") * 0.005
    assert change == pytest.approx(hand, rel=0.1)
