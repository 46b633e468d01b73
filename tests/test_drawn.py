import contextlib

import pytest

from alkmirrorkit.characterisation import cell, drawn
from alkmirrorkit.characterisation.runner import SizingError

from conftest import ROOT

EXTRACTED = """* si_memory, extracted by Magic
.subckt si_memory iin iout ibias phi1 phi1a phi2 vdd vss
X3 ng vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
Cw1 gdum ng 1.5e-15
Cw2 ng vss 1.2e-14
Cw3 nd gsw 3e-15
Cw4 ng xmemory_mid_a 5e-15
Cw5 ng vss 2e-15
.ends si_memory
"""


@pytest.fixture
def at_root():
    with contextlib.chdir(ROOT):
        yield


def test_extracted_netlist_in_place_of_the_schematic(at_root, tmp_path):
    path = tmp_path / "si_memory.spice"
    path.write_text(EXTRACTED)
    text = drawn.extracted_text(path)
    deck = drawn.deck("transfer", text)
    assert deck.startswith(EXTRACTED.rstrip())
    assert cell.cell_netlist() not in deck
    assert deck.endswith(cell.deck("transfer")[len(cell.cell_netlist()):])


def test_wiring_on_the_held_gate():
    wires = drawn.wiring(EXTRACTED)
    assert wires == pytest.approx({"gdum": 1.5, "vss": 14.0, "xmemory_mid_a": 5.0})


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("si_memory iin", "si_other iin"), "no subcircuit si_memory"),
    (EXTRACTED.replace("phi2 vdd", "vdd phi2"), "has ports"),
    (EXTRACTED.replace(".ends si_memory", ""), "not closed"),
])
def test_wrong_netlist_refused(at_root, tmp_path, text, message):
    path = tmp_path / "si_memory.spice"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        drawn.extracted_text(path)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        drawn.extracted_text(tmp_path / "si_memory.spice")


@pytest.mark.parametrize("value", ["1.5e-15x", "-2e-15", "nan"])
def test_garbled_capacitor_refused(value):
    with pytest.raises(SizingError, match="Cw1"):
        drawn.wiring(EXTRACTED.replace("1.5e-15", value))


def test_no_capacitor_on_the_net_refused():
    with pytest.raises(SizingError, match="no capacitor on ng"):
        drawn.wiring(EXTRACTED.replace(" ng ", " nx "))


DRIVE = """* clock_booster, extracted by Magic
.subckt clock_booster phi1 phi1a phi2 gin gsw gdum gout vdd vss
X0 gin inb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
C0 x1 vss 1.5e-14
.ends
"""


def test_extracted_drive_in_place_of_the_schematic_drive(at_root, tmp_path):
    path = tmp_path / "clock_booster.spice"
    path.write_text(DRIVE)
    schematic = cell.deck("transfer")
    deck = drawn.with_drive(schematic, path)
    assert ".subckt si_memory_booster phi1 phi1a phi2 gin gsw gdum gout vdd vss\nX0 gin inb" in deck
    assert "C0 x1 vss 1.5e-14\n.ends\n" in deck
    assert "xdin inb gin x1 vss booster_xinv" not in deck
    assert deck.count(".subckt si_memory_booster") == 1
    # everything around the drive is the schematic's
    start = schematic.index(".subckt si_memory_booster")
    assert deck.startswith(schematic[:start])
    assert deck.endswith(schematic[schematic.index("\n", schematic.index(".ends", start)) + 1:])


@pytest.mark.parametrize("text, message", [
    (DRIVE.replace("gout vdd vss", "gout vss vdd"), "ports"),
    (DRIVE.replace("clock_booster", "other"), "no subcircuit clock_booster"),
    (None, "not found"),
])
def test_wrong_drive_refused(at_root, tmp_path, text, message):
    path = tmp_path / "clock_booster.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=message):
        drawn.with_drive(cell.deck("transfer"), path)
