import pytest

from alkmirrorkit import description
from alkmirrorkit.characterisation import runner
from alkmirrorkit.sizing import booster

from conftest import ROOT

EXTRACTED = ROOT / "tests" / "fixtures" / "cap_mim.extracted.spice"
MODEL = "sky130_fd_pr__cap_mim_m3_1"


def value(text):
    return float(text.split("=", 1)[1]) if "=" in text else float(text)


def extracted_capacitance(text, density):
    """Capacitance from top to bottom in fF: the MIM devices by the kit's densities, and the wiring between the two."""
    devices = 0.0
    wiring = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or line.startswith("."):
            continue
        if MODEL in words:
            fields = dict(word.split("=") for word in words if "=" in word)
            devices += booster.mim(float(fields["w"]), float(fields["l"]), density) * float(fields.get("m", 1))
        elif words[0].upper().startswith("C") and set(words[1:3]) == {"top", "bottom"}:
            wiring += value(words[3])
    return devices * 1e15, wiring * 1e15


@pytest.fixture(scope="module")
def figures():
    cell = description.load(ROOT / "cells" / "cap_mim.yaml")
    density = booster.mim_density(runner.corner("tt"))
    hand = cell.rows * cell.columns * booster.mim(cell.unit, cell.unit, density) * 1e15
    devices, wiring = extracted_capacitance(EXTRACTED.read_text(), density)
    return hand, devices, wiring


def test_fixture_ports_in_schematic_order():
    assert ".subckt cap_mim top bottom" in EXTRACTED.read_text().splitlines()


def test_extracted_devices_against_hand(figures):
    hand, devices, _ = figures
    assert hand == pytest.approx(603.84, rel=1e-3)
    assert devices == pytest.approx(hand, rel=0.01)


def test_extracted_total_against_hand(figures):
    hand, devices, wiring = figures
    assert 0 < wiring < 0.1 * hand
    assert 0.9 * hand < devices + wiring < 1.1 * hand


def test_a_halved_array_is_caught():
    density = booster.mim_density(runner.corner("tt"))
    text = EXTRACTED.read_text()
    kept = [line for line in text.splitlines() if not line.startswith(("X2 ", "X3 "))]
    devices, wiring = extracted_capacitance("\n".join(kept), density)
    hand = 4 * booster.mim(8.5, 8.5, density) * 1e15
    assert not 0.9 * hand < devices + wiring < 1.1 * hand
