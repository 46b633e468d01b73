import math
from pathlib import Path

import pytest
import yaml

from alkmirrorkit.characterisation import cell, runner
from alkmirrorkit.characterisation.runner import Result, Run, SizingError
from alkmirrorkit.sizing import sweep
from alkmirrorkit.sizing.sweep import Outcome, Point

GOOD = {"out1": 7.97e-6, "out2": 3.95e-6, "out3": -6.8e-8, "out4": -4.08e-6, "out5": -8.08e-6,
        "gain": 1.0036, "offset_na": -62.2}


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


def outcome(dummy_w, ratio, error_pct, dummy_on=True):
    return Outcome(Point(dummy_w, ratio, dummy_on), error_pct, 8e-6, 1.0, 0.0)


def stubbed(monkeypatch, figures):
    def run_many(runs, workers, base, *options):
        results = []
        for run in runs:
            folder = Path(base) / run.name
            values = figures(run.name)
            error = values if isinstance(values, str) else None
            results.append(Result(run, folder, folder / "run.log", figures={} if error else values, error=error))
        return results

    # the decks are not simulated here, and each costs the bias mirror's pattern search
    monkeypatch.setattr(sweep.cell, "deck", lambda name, changes, params, ideal=False: f"{name} {changes} {params} {ideal}")
    monkeypatch.setattr(sweep.runner, "run_many", run_many)
    return [Point(0.42, 2.0), Point(0.48, 1.75), Point(0.42, 2.0, dummy_on=False)]


# optimum

@pytest.mark.parametrize("order", [1, -1])
def test_optimum_least_error_either_order(order):
    outcomes = [outcome(0.42, 2.0, 0.31), outcome(0.48, 1.75, 0.30)][::order]
    assert sweep.optimum(outcomes).point == Point(0.48, 1.75)


@pytest.mark.parametrize("order", [1, -1])
def test_optimum_tie_to_the_smaller_switch(order):
    outcomes = [outcome(0.6, 2.0, 0.25), outcome(0.42, 2.0, 0.25)][::order]
    assert sweep.optimum(outcomes).point == Point(0.42, 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_optimum_tie_on_switch_to_the_smaller_ratio(order):
    outcomes = [outcome(0.48, 2.5, 0.25), outcome(0.6, 2.0, 0.25)][::order]
    assert sweep.optimum(outcomes).point == Point(0.6, 2.0)


def test_optimum_passes_over_the_dummy_held_off():
    outcomes = [outcome(0.42, 2.0, 0.1, dummy_on=False), outcome(0.42, 2.0, 0.4)]
    assert sweep.optimum(outcomes).point.dummy_on


def test_optimum_of_nothing():
    with pytest.raises(SizingError, match="no point with the dummy clocked"):
        sweep.optimum([outcome(0.42, 2.0, 0.1, dummy_on=False)])


# error measure

@pytest.mark.parametrize("order", [1, -1])
def test_error_takes_the_larger_miss(order):
    pairs = [(-8e-6, 8.02e-6), (8e-6, -8.05e-6)][::order]
    error, level = sweep.transfer_error(pairs)
    assert error == pytest.approx(0.625)
    assert level == 8e-6


def test_error_of_no_levels():
    with pytest.raises(SizingError, match="no levels"):
        sweep.transfer_error([])


# grid

@pytest.mark.parametrize("width, snapped", [(0.42 * 1.75, 0.735), (0.4321, 0.43), (0.4338, 0.435), (0.4325, 0.435),
                                             (1.2 * 2.25, 2.7)])
def test_snap_to_5_nm(width, snapped):
    assert sweep.snap(width) == snapped


def test_grid_on_5_nm():
    points = sweep.grid()
    assert len(points) == 6 * 7 + 6
    assert sum(not point.dummy_on for point in points) == 6
    for point in points:
        nanometres = point.switch_w * 1000
        assert nanometres == round(nanometres) and round(nanometres) % 5 == 0
        assert point.switch_w == pytest.approx(point.ratio * point.dummy_w, abs=0.0025)
    assert len({point.name for point in points}) == len(points)


def test_dummy_held_off_by_its_param():
    on, off = (cell.deck("transfer", point.changes(), point.params(), ideal=True) for point in (Point(0.48, 2.0),
                                                                                     Point(0.48, 2.0, False)))
    assert ".param vdum_on = 0\n.end" in off
    assert ".param vdum_on = 0" not in on
    assert "PULSE({vdum_on} 0 " in on


# failures

def test_sweep_of_good_runs(monkeypatch, tmp_path):
    points = stubbed(monkeypatch, lambda name: dict(GOOD))
    outcomes = sweep.sweep(points, None, base=tmp_path)
    assert [outcome.point for outcome in outcomes] == points
    assert outcomes[0].error_pct == pytest.approx(1.0)
    assert outcomes[0].worst_level == 8e-6


def test_failed_run_fails_the_sweep(monkeypatch, tmp_path):
    points = stubbed(monkeypatch,
                     lambda name: "ngspice: timestep too small" if name == "dummy0.480_ratio1.75" else dict(GOOD))
    with pytest.raises(SizingError, match="1 of 3 runs failed:\n  dummy0.480_ratio1.75: ngspice: timestep too small"):
        sweep.sweep(points, None, base=tmp_path)


@pytest.mark.parametrize("figures", [
    {name: value for name, value in GOOD.items() if name != "out3"},
    {name: value for name, value in GOOD.items() if name != "gain"},
    dict(GOOD, out5=math.nan),
    dict(GOOD, offset_na=math.inf),
])
def test_garbled_run_fails_the_sweep(monkeypatch, tmp_path, figures):
    points = stubbed(monkeypatch, lambda name: figures if name.endswith("_off") else dict(GOOD))
    with pytest.raises(SizingError, match="run dummy0.420_ratio2.00_off"):
        sweep.sweep(points, None, base=tmp_path)


def test_missing_result_fails_the_sweep(monkeypatch, tmp_path):
    points = stubbed(monkeypatch, lambda name: dict(GOOD))
    many = sweep.runner.run_many
    monkeypatch.setattr(sweep.runner, "run_many", lambda runs, workers, base, *options: many(runs, workers, base)[:-1])
    with pytest.raises(SizingError, match="2 results for 3 runs"):
        sweep.sweep(points, None, base=tmp_path)


# report

def test_report_and_plot(tmp_path):
    corner = runner.Corner("tt", "tt", 1.2, 27.0)
    outcomes = [outcome(0.42, 1.75, 0.5), outcome(0.42, 2.0, 0.4), outcome(0.48, 2.0, 0.3),
                outcome(0.42, 2.0, 0.9, dummy_on=False)]
    text = sweep.report(outcomes, corner, "alkmirrorkit sweep --workers 4", tmp_path / "sweep.md").read_text()
    assert "| optimum | 2:1 | 0.960 | 0.480 | sky130 | 0.300 |" in text
    assert "| reference, compared only | 2:1 | 2.9 | 1.45 | 0.8 um | |" in text
    assert "Command: `alkmirrorkit sweep --workers 4`" in text
    assert text.count("| held at 0 |") == 1
    assert sweep.plot(outcomes, corner, tmp_path / "sweep.png").read_bytes()[:4] == b"\x89PNG"


# one point against the settle bench

def test_transfer_agrees_with_settle(root, tmp_path):
    committed = {part["name"]: part for part in yaml.safe_load((root / cell.CELL).read_text())["parts"]}
    point = Point(0.645, 1.6)
    assert (point.switch_w, point.dummy_w) == (committed["gate_switch"]["w"], committed["gate_switch"]["dummy_w"])

    corner = runner.corner("tt")
    [transfer] = sweep.runs([point], corner)
    settle = Run("settle", cell.deck("settle", point.changes(), ideal=True), corner, expect=("rise_final", "fall_final"))
    held, settled = runner.check(runner.run_many([transfer, settle], workers=2, base=tmp_path))

    low, high = sweep.LEVELS[0], sweep.LEVELS[-1]
    from_transfer, _ = sweep.transfer_error([(low, held.figure("out1")), (high, held.figure("out5"))])
    from_settle, _ = sweep.transfer_error([(low, settled.figure("fall_final")), (high, settled.figure("rise_final"))])
    assert from_transfer == pytest.approx(from_settle, abs=0.05)


def test_booster_sweep_keeps_the_drive_and_clocks_every_dummy():
    points = sweep.grid(held=False)
    assert all(point.dummy_on for point in points)
    assert len(points) == len(sweep.DUMMY_WIDTHS) * len(sweep.RATIOS)
    decks = sweep.runs(points[:1], None, ideal=False)
    assert "phi1a" in decks[0].deck
    assert "vgsw gsw" not in decks[0].deck


def test_booster_sweep_refuses_a_held_dummy():
    with pytest.raises(SizingError, match="always clocks"):
        sweep.runs([sweep.Point(0.42, 2.0, dummy_on=False)], None, ideal=False)
