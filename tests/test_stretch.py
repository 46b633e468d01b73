import contextlib
import math

import pytest
import yaml

from alkmirrorkit.characterisation import cell, runner, stretch
from alkmirrorkit.characterisation.figures import Row
from alkmirrorkit.characterisation.runner import SizingError
from alkmirrorkit.sizing import hand, noise

from conftest import ROOT

DROOP = Row("droop", "droop_pct", "%", high=0.2)
RANGE = Row("dynamic_range", "dynamic_range_db", "dB", low=54)


def result(corner, error=None, **figures):
    return runner.Result(runner.Run(f"bench_{corner}", "", runner.corner(corner)), None, "run.log", figures, error)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# rows from the locked limits

def test_stretch_rows_from_the_limits():
    rows = stretch.spec_rows()
    assert rows["noise"] == RANGE
    assert rows["droop"] == DROOP


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="limits not found"):
        stretch.spec_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(SizingError, match="not TOML"):
        stretch.spec_rows(garbled)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "droop"\nfigure = "droop.droop_pct"\nmax = 0.2\n', "no \\[\\[spec\\]\\] named dynamic_range"),
    ('[[spec]]\nname = "dynamic_range"\nfigure = "noise.noise_na"\nmin = 54\n', "judged on 'noise.noise_na'"),
    ('[[spec]]\nname = "dynamic_range"\nfigure = "noise.dynamic_range_db"\n', "neither min nor max"),
    ('[[spec]]\nname = "dynamic_range"\nfigure = "noise.dynamic_range_db"\nmin = "54"\n', "not a finite number"),
])
def test_limits_with_a_row_missing_or_wrong(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        stretch.spec_rows(path)


# worst corner

@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_droop_is_the_larger(first, second):
    found = stretch.worst([result("tt", droop_pct=first), result("ss_1v1_m40", droop_pct=second)], DROOP)
    assert found.value == 0.12
    assert found.corner == ("ss_1v1_m40" if second > first else "tt")


@pytest.mark.parametrize("first, second", [(36.0, 34.5), (34.5, 36.0)])
def test_worst_dynamic_range_is_the_smaller(first, second):
    found = stretch.worst([result("tt", dynamic_range_db=first), result("ff_1v3_85", dynamic_range_db=second)], RANGE)
    assert found.value == 34.5
    assert found.corner == ("ff_1v3_85" if second < first else "tt")


@pytest.mark.parametrize("row, figure, value, met", [
    (DROOP, "droop_pct", 0.2, True),
    (DROOP, "droop_pct", 0.2001, False),
    (RANGE, "dynamic_range_db", 54.0, True),
    (RANGE, "dynamic_range_db", 53.999, False),
])
def test_just_past_each_limit(row, figure, value, met):
    assert stretch.worst([result("tt", **{figure: value})], row).met is met


def test_input_pin_row_is_held_to_each_corners_vdd():
    row = stretch.PINS[1]
    assert stretch.worst([result("tt_1v1_m40", iin_max=1.1)], row).met
    assert not stretch.worst([result("tt_1v1_m40", iin_max=1.1001)], row).met


def test_worst_refuses_a_failed_run_or_a_missing_or_garbled_figure():
    with pytest.raises(SizingError, match="failed"):
        stretch.worst([result("tt", droop_pct=0.01), result("ss_1v1_m40", error="ngspice exited 1")], DROOP)
    with pytest.raises(SizingError, match="printed no figure droop_pct"):
        stretch.worst([result("tt", high_pct=0.01)], DROOP)
    with pytest.raises(SizingError, match="not a finite number"):
        stretch.worst([result("tt", droop_pct=math.nan)], DROOP)
    with pytest.raises(SizingError, match="no runs"):
        stretch.worst([], DROOP)


def test_every_bench_must_have_run():
    results = [runner.Result(runner.Run(name, "", None), None, "run.log") for name in ("noise_tt", "drive_tt")]
    with pytest.raises(SizingError, match="no runs of droop"):
        stretch.grouped(results)


# noise against kT/C

def test_kt_over_c_by_hand():
    point = hand.Point(runner.corner("tt"), 20e-6, 1.584, {"memory_gm": 4e-4, "memory_cgg": 90e-15, "memory_cgso": 10e-15,
                                                           "memory_cgdo": 10e-15, "hold_c": 150e-15})
    assert noise.noise_by_hand(point) == pytest.approx(4e-4 * math.sqrt(1.380649e-23 * 300.15 / 260e-15) * 1e9)


@pytest.mark.parametrize("simulated, met", [(1.8, True), (1.8001, False), (1.2, True), (1.1999, False)])
def test_noise_agreement_edges(simulated, met):
    assert noise.noise_against_hand(simulated, 1.0)[0] is met


def test_noise_agreement_catches_a_factor_of_two_both_ways():
    centre = 1.45
    assert noise.noise_against_hand(centre, 1.0)[0]
    assert not noise.noise_against_hand(2 * centre, 1.0)[0]
    assert not noise.noise_against_hand(centre / 2, 1.0)[0]


@pytest.mark.parametrize("simulated, calculated", [(math.nan, 50.0), (70.0, 0.0), (None, 50.0)])
def test_noise_agreement_refuses_garbled_values(simulated, calculated):
    with pytest.raises(SizingError):
        noise.noise_against_hand(simulated, calculated)


# decks

def test_held_drive_replaces_the_booster():
    text = cell.cell_netlist(held=True)
    assert "vgsw gsw vss {vh}" in text
    assert "booster_kickdrive" not in text
    assert "Xbooster phi1 phi1a phi2 gin gsw gdum gout vdd vss si_memory_booster" in text


def test_held_and_ideal_together_are_refused():
    with pytest.raises(SizingError, match="not both"):
        cell.sized(ideal=True, held=True)


def test_held_drive_needs_the_drive_part(tmp_path):
    mapping = cell.load_mapping()
    mapping["parts"] = [part for part in mapping["parts"] if part["name"] != cell.DRIVE]
    path = tmp_path / "si_memory.yaml"
    path.write_text(yaml.safe_dump(mapping))
    with pytest.raises(SizingError, match="no single part named 'booster'"):
        cell.sized(path=path, held=True)


def test_held_level_is_a_parameter_of_the_noise_deck():
    assert stretch.noise_deck(1.25).rstrip().endswith(".param vh = {1.25 * vdd}\n.end")
    assert ".param vh" not in stretch.noise_deck().split("* end of cell")[1]


def test_drive_deck_reads_the_gate_switch_at_three_levels():
    text = stretch.drive_deck()
    assert [line for line in text.splitlines() if line.startswith("alter iinput")] == [
        "alter iinput dc = -8u", "alter iinput dc = 0", "alter iinput dc = 8u"]
    assert text.count(".control") == 1 and "noise v(xdut.ng)" not in text


def test_drive_deck_leaves_the_switch_gates_to_the_drive():
    assert "hold" not in stretch.drive_deck().split("* end of cell")[1].split(".control")[0]


@pytest.mark.parametrize("kept", [3, 5])
def test_drive_deck_refuses_a_bench_with_other_hold_lines(kept):
    text = cell.deck("noise")
    lines = [line for line in text.splitlines() if stretch.HOLD_LINES.match(line + "\n")]
    assert len(lines) == 4
    changed = text.replace(lines[0] + "\n", "") if kept == 3 else text.replace(lines[0], lines[0] + "\n" + lines[0])
    with pytest.raises(SizingError, match=f"{kept} lines hold the switch gates"):
        stretch.drive_deck(changed)


# simulation at tt

@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    base = tmp_path_factory.mktemp("stretch")
    with contextlib.chdir(ROOT):
        corner = runner.corner("tt")
        held, = runner.run_many([runner.Run("held", stretch.noise_deck(), corner, expect=stretch.FIGURES["noise"])],
                                workers=1, base=base)
        points = noise.hand_points(corner, workers=2, base=str(base))
    return held, points


def test_noise_at_tt_against_kt_over_c(at_tt):
    held, points = at_tt
    compared = noise.comparisons(held, points)
    assert [row[0] for row in compared] == ["noise_zero_na", "noise_high_na"]
    for name, simulated, calculated, ratio, met in compared:
        assert met, (name, ratio)


def test_the_largest_level_is_the_compared_one_at_tt(at_tt):
    held, _ = at_tt
    assert held.figure("noise_na") == held.figure("noise_high_na")


def test_noise_bench_transconductance_against_the_device(at_tt):
    held, points = at_tt
    assert held.figure("gm_zero_us") == pytest.approx(points["noise_zero_na"]["memory_gm"] * 1e6, rel=0.05)


def test_comparison_refuses_a_run_without_the_figure():
    point = hand.Point(runner.corner("tt"), 20e-6, 1.584, {"memory_gm": 4e-4, "memory_cgg": 90e-15, "memory_cgso": 10e-15,
                                                           "memory_cgdo": 10e-15, "hold_c": 150e-15})
    with pytest.raises(SizingError, match="printed no figure noise_high_na"):
        noise.comparisons(result("tt", noise_zero_na=75.0), {"noise_zero_na": point, "noise_high_na": point})


def test_a_corner_missing_from_one_bench_is_refused():
    def named(bench, corner):
        return runner.Result(runner.Run(f"{bench}_{corner}", "", runner.corner(corner)), None, "run.log")

    benches = {"noise": [named("noise", "tt"), named("noise", "ff_1v3_85")],
               "droop": [named("droop", "ff_1v3_85"), named("droop", "tt")],
               "drive": [named("drive", "tt")]}
    with pytest.raises(SizingError, match="ff_1v3_85: no drive run"):
        stretch.by_corner(benches)
    benches["drive"].append(named("drive", "ff_1v3_85"))
    rows = stretch.by_corner(benches)
    assert [[each.run.name for each in row] for row in rows] == [
        ["noise_tt", "droop_tt", "drive_tt"], ["noise_ff_1v3_85", "droop_ff_1v3_85", "drive_ff_1v3_85"]]
