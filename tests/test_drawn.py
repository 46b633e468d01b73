import contextlib

import pytest

from alkmirrorkit.sizing import cell, drawn
from alkmirrorkit.sizing.runner import SizingError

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
