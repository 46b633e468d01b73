import contextlib
import re
import tomllib

import pytest

from alkmirrorkit import cli
from alkmirrorkit.characterisation import cell, runner

from conftest import ROOT


# the load's level while the cell delivers its third level, and the cell's own input switch gate late in the
# sample phase before, which the load holds
LEVEL_PROBES = """
meas tran load_level find v(lgate) at=140n
meas tran drive_level find v(xdut.gin) at=123n
echo "load_level = $&load_level"
echo "drive_level = $&drive_level"
"""


@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    base = tmp_path_factory.mktemp("benches")
    with contextlib.chdir(ROOT):
        corner = runner.corner("tt")
        decks = {name: cell.deck(name) for name in ("transfer", "settle", "droop")}
        decks["transfer"] = decks["transfer"].replace("\n.endc", LEVEL_PROBES + ".endc", 1)
        runs = [runner.Run(name, deck, corner, expect=("iin_min", "iin_max")) for name, deck in decks.items()]
        results = runner.run_all(runs, workers=2, base=base)
    return corner, {result.run.name: result for result in results}


@pytest.mark.parametrize("bench", ["transfer", "settle", "droop"])
def test_input_pin_inside_the_rails_at_tt(at_tt, bench):
    corner, results = at_tt
    assert results[bench].figure("iin_min") >= 0
    assert results[bench].figure("iin_max") <= corner.vdd


def test_transfer_load_holds_the_level_of_the_cells_own_drive_at_tt(at_tt):
    corner, results = at_tt
    load, drive = results["transfer"].figure("load_level"), results["transfer"].figure("drive_level")
    assert drive > 1.2 * corner.vdd
    assert load == pytest.approx(drive, abs=0.005)


# the transfer bench's load

def test_load_is_the_cell_with_its_drive_left_out_and_renamed():
    with contextlib.chdir(ROOT):
        load, ideal = cell.load_netlist(), cell.cell_netlist(ideal=True)
    assert ".subckt si_memory_load iin iout ibias gin gsw gdum gout vdd vss\n" in load
    assert "booster" not in load
    assert load.replace(cell.LOAD, "si_memory") == ideal


def test_load_follows_a_change_to_the_cell_but_not_one_to_its_drive():
    with contextlib.chdir(ROOT):
        load = cell.load_netlist({"input_switch": {"w": 3.5}, cell.DRIVE: {"file": "nokit/drive.spice"}})
    assert "w=3.5 l=0.35" in load
    assert "nokit" not in load


def test_transfer_deck_carries_the_load_after_the_cell():
    with contextlib.chdir(ROOT):
        text, schematic, load = cell.deck("transfer"), cell.cell_netlist(), cell.load_netlist()
    assert text.startswith(schematic + load)
    assert text.count(f".subckt {cell.LOAD} ") == 1


@pytest.mark.parametrize("bench, options", [("transfer", {"ideal": True}), ("settle", {}), ("noise", {"held": True}),
                                            ("booster", {})])
def test_decks_without_the_load_do_not_carry_it(bench, options):
    with contextlib.chdir(ROOT):
        assert f".subckt {cell.LOAD} " not in cell.deck(bench, **options)


def test_load_command_writes_the_netlist_that_the_benches_use(tmp_path):
    with contextlib.chdir(ROOT):
        assert cli.main(["load", "--out", str(tmp_path)]) == 0
        assert (tmp_path / "spice" / f"{cell.LOAD}.spice").read_text() == cell.load_netlist()


def test_signoff_takes_the_load_with_the_netlists_ports():
    configuration = tomllib.loads((ROOT / "signoff" / "si_memory.toml").read_text())
    entries = [entry for entry in configuration["cell"] if entry["name"] == cell.LOAD]
    with contextlib.chdir(ROOT):
        header = next(line for line in cell.load_netlist().splitlines() if line.startswith(f".subckt {cell.LOAD} "))
    assert len(entries) == 1 and entries[0]["layout"] == ""
    assert entries[0]["ports"].split() == header.split()[2:]
def subckt(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends$", text)
    assert found, f"no subcircuit {name}"
    return found.group(0)


def test_short_fft_load_is_the_cell_without_its_drive():
    deck = (ROOT / "benches" / "fft_short.sp").read_text()
    with contextlib.chdir(ROOT):
        ideal = subckt(cell.cell_netlist(ideal=True), "si_memory")
    assert subckt(deck, "si_memory_load") == ideal.replace(".subckt si_memory ", ".subckt si_memory_load ", 1)


def test_short_fft_clean_run_holds_the_noise_source_off():
    deck = (ROOT / "benches" / "fft_short.sp").read_text()
    for name, value in (("inoise", "0"), ("inoise_now", "0"), ("noise_step", "1"), ("noise_delay", "0")):
        assert re.search(rf"(?m)^\.param {name} = {value}$", deck)
    assert re.search(r"(?m)^vwander wander 0 trrandom\(2 \{noise_step\} \{noise_delay\} \{inoise_now\} 0\)$", deck)
