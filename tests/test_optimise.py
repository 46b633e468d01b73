import math
import re

import pytest

from alkmirrorkit.characterisation.figures import Row, Worst
from alkmirrorkit.characterisation.runner import SizingError
from alkmirrorkit.sizing import optimise
from alkmirrorkit.sizing.optimise import Point, Trial

from conftest import ROOT

GOOD = {"vdd": 1.2, "gain": 1.0, "supply_ua": 25.0, "error_pct": 0.2, "iin_min": 0.3, "iin_max": 0.9}
EXACT = [
    Row("gain", "gain", "A/A", low=0.98, high=1.02),
    Row("settling", "error_pct", "%", high=0.5),
    Row("area", "area_um2", "um^2", high=650),
    Row("pin_high", "iin_max", "V", to_vdd=True),
]


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


def measured(area=400.0, **figures):
    return {"area_um2": area, "corners": {"tt": dict(GOOD, **figures), "ss_1v1_85": dict(GOOD, vdd=1.1)}}


def fake(point):
    return measured(area=300 + 40 * point.memory_w * point.memory_l, error_pct=0.1 + 0.1 * point.ratio)


def worst(trial, name):
    return next(each for each in trial.worst if each.row.name == name)


def point(index):
    return Point(index, 5.0, 0.5, 4.0, 0.42, 1.75, 1.0, 2.0, 2.5)


# seeded search

def test_seeded_search_repeats():
    rows = optimise.limit_rows()
    first = optimise.search(fake, rows, trials=6, seed=3)
    second = optimise.search(fake, rows, trials=6, seed=3)
    assert first == second
    assert optimise.chosen(first) == optimise.chosen(second)
    assert len({trial.point for trial in first}) == 6


def test_other_seed_other_trials():
    assert optimise.sample(4, seed=3) != optimise.sample(4, seed=4)


def test_sizes_on_the_grid_and_inside_bounds():
    for each in optimise.sample(8, seed=1):
        for variable in optimise.VARIABLES:
            value = getattr(each, variable.name)
            assert variable.low - 0.005 <= value <= variable.high + 0.005
            if variable.unit == "um":
                assert round(value * 1000) % 5 == 0
        assert round(each.gate_switch_w * 1000) % 5 == 0


# limits

@pytest.mark.parametrize("figures, name, met", [
    ({"error_pct": 0.5001}, "settling", False),
    ({"error_pct": 0.4999}, "settling", True),
    ({"gain": 0.9799}, "gain", False),
    ({"gain": 0.9801}, "gain", True),
    ({"gain": 1.0201}, "gain", False),
    ({"iin_max": 1.2001}, "pin_high", False),
    ({"iin_max": 1.1999}, "pin_high", True),
])
def test_limit_edges(figures, name, met):
    trial = optimise.judge(point(0), measured(**figures), EXACT)
    assert worst(trial, name).met is met
    assert trial.feasible is met


def test_area_edge():
    assert not optimise.judge(point(0), measured(area=650.01), EXACT).feasible
    assert optimise.judge(point(0), measured(area=649.99), EXACT).feasible


def test_margin_shrinks_the_limit():
    rows = [Row("settling", "error_pct", "%", high=0.5, margin=0.05)]
    assert not optimise.judge(point(0), measured(error_pct=0.46), rows).feasible
    assert optimise.judge(point(0), measured(error_pct=0.44), rows).feasible


def test_worst_corner_is_named():
    trial = optimise.judge(point(0), measured(iin_max=0.95), EXACT)
    pin = worst(trial, "pin_high")
    assert (pin.corner, pin.value) == ("ss_1v1_85", 0.9)
    assert worst(trial, "pin_high").met


def test_rows_from_the_limits():
    rows = {row.name: row for row in optimise.limit_rows()}
    assert (rows["gain"].low, rows["gain"].high) == (0.98, 1.02)
    assert rows["settling"].high == 0.5
    assert rows["supply_current"].high == 40
    assert rows["area"].high == 650


# choice

@pytest.mark.parametrize("order", [1, -1])
def test_least_area_either_order(order):
    trials = [Trial(point(0), 500.0, ()), Trial(point(1), 420.0, ())][::order]
    assert optimise.chosen(trials).point.trial == 1


def test_infeasible_smaller_area_passed_over():
    missed = Worst(EXACT[1], "tt", 0.6, -0.1)
    trials = [Trial(point(0), 300.0, (missed,)), Trial(point(1), 420.0, ())]
    assert optimise.chosen(trials).point.trial == 1
    assert optimise.chosen(trials[:1]) is None


# failures

def test_failed_evaluation_is_an_error():
    def failing(point):
        raise SizingError("2 of 26 runs failed")

    with pytest.raises(SizingError, match="trial000: 2 of 26 runs failed"):
        optimise.search(failing, optimise.limit_rows(), trials=3, seed=1)


@pytest.mark.parametrize("broken", [
    {"error_pct": math.nan},
    {"gain": "0.99"},
    {"gain": None},
    {"supply_ua": True},
])
def test_garbled_figure_is_an_error(broken):
    with pytest.raises(SizingError, match="not a finite number"):
        optimise.judge(point(0), measured(**broken), optimise.limit_rows())


def test_missing_figure_is_an_error():
    values = measured()
    del values["corners"]["tt"]["error_pct"]
    with pytest.raises(SizingError, match="no figure error_pct"):
        optimise.judge(point(0), values, optimise.limit_rows())


@pytest.mark.parametrize("values", [None, {}, {"area_um2": 400.0, "corners": {}}, {"corners": {"tt": GOOD}}])
def test_empty_evaluation_is_an_error(values):
    with pytest.raises(SizingError):
        optimise.judge(point(0), values, optimise.limit_rows())


# report

def test_report_names_its_command_and_choice(tmp_path):
    path = tmp_path / "optimise.md"
    assert optimise.run(trials=4, seed=2, corner_names=["tt"], report_path=path, evaluate=fake) == 0
    text = path.read_text()
    assert "`python -m alkmirrorkit.sizing.optimise --trials 4 --seed 2 --workers 4 --corners tt`" in text
    assert "## Chosen point" in text
    assert "not a layout" in text
    assert text.count("| yes |") + text.count("| no |") == 4


# the search with the cell's own drive

LEVEL = Row("booster_vh_ss", "vh_min", "V", low=1.4, margin=0.01, corners=("ss_1v1_85",))


def drive_measured(tt_level=1.5, ss_level=1.5):
    result = measured()
    result["corners"]["tt"]["vh_min"] = tt_level
    result["corners"]["ss_1v1_85"]["vh_min"] = ss_level
    return result


@pytest.mark.parametrize("level, met", [(1.41, True), (1.4099, False)])
def test_corner_row_just_past_its_limit(level, met):
    trial = optimise.judge(point(0), drive_measured(ss_level=level), EXACT + [LEVEL])
    assert worst(trial, "booster_vh_ss").met is met and worst(trial, "booster_vh_ss").corner == "ss_1v1_85"


@pytest.mark.parametrize("tt_level, ss_level", [(1.0, 1.5), (1.5, 1.0)])
def test_corner_row_judges_only_its_own_corner(tt_level, ss_level):
    trial = optimise.judge(point(0), drive_measured(tt_level, ss_level), EXACT + [LEVEL])
    assert worst(trial, "booster_vh_ss").met is (ss_level >= 1.41)


def test_corner_row_whose_corner_was_not_run_is_an_error():
    result = drive_measured()
    del result["corners"]["ss_1v1_85"]
    with pytest.raises(SizingError, match="needs ss_1v1_85, which was not run"):
        optimise.judge(point(0), result, EXACT + [LEVEL])


def test_drive_figure_missing_is_an_error():
    result = measured()
    with pytest.raises(SizingError, match="no figure vh_min"):
        optimise.judge(point(0), result, EXACT + [LEVEL])


def test_drive_rows_from_the_configuration():
    rows = {row.name: row for row in optimise.drive_rows()}
    assert rows["booster_vh_ss_1v1_m40"].corners == ("ss_1v1_m40",) and rows["booster_vh_ss_1v1_m40"].margin == 0.01
    assert rows["booster_gate_terminal"].high == 1.8 and rows["booster_gate_terminal"].corners is None


def test_drive_search_draws_a_seeded_kick_inside_its_bounds():
    first = optimise.sample(6, 20, optimise.DRIVE_VARIABLES)
    assert first == optimise.sample(6, 20, optimise.DRIVE_VARIABLES)
    assert all(0.8 <= each.kick <= optimise.KICK_LARGEST for each in first)


def test_drive_run_without_a_kick_is_an_error():
    with pytest.raises(SizingError, match="kick capacitors have no size"):
        optimise.simulate(point(0), [], drive=True)


def test_area_estimate_takes_a_changed_drive(tmp_path):
    changes = point(0).changes()
    plain = optimise.estimate_area(changes)
    changes.update(optimise.level.drive_changes(1.1, tmp_path, largest=optimise.KICK_LARGEST))
    assert optimise.estimate_area(changes) == plain


# local search around the present sizes

def test_present_sizes_from_the_cell(tmp_path):
    from alkmirrorkit.characterisation import cell

    parts = {part["name"]: part for part in cell.load_mapping()["parts"]}
    centre = optimise.present(variables=optimise.DRIVE_VARIABLES)
    assert (centre.memory_w, centre.memory_l, centre.dummy_w, centre.kick) == (
        parts["memory"]["w"], parts["memory"]["l"], parts["gate_switch"]["dummy_w"], 1.0)
    assert centre.gate_switch_w == parts["gate_switch"]["w"]
    assert centre.vref_ua * 1e-6 == pytest.approx(cell.reference())


def test_present_without_reference_fails(tmp_path):
    bench = tmp_path / "transfer.sp"
    bench.write_text("* no reference here\n.param vdd = 1.2\n")
    with pytest.raises(SizingError, match="vref"):
        optimise.present(bench=bench)


def test_present_outside_the_range_fails():
    below = optimise.present().memory_w - 0.1
    tight = tuple(optimise.Variable(v.name, v.low, below if v.name == "memory_w" else v.high, v.unit)
                  for v in optimise.VARIABLES)
    with pytest.raises(SizingError, match="memory_w"):
        optimise.present(variables=tight)


@pytest.mark.parametrize("around", [0, 1, -0.1, "0.1", True])
def test_narrowed_refuses_a_bad_fraction(around):
    with pytest.raises(SizingError, match="around"):
        optimise.narrowed(optimise.VARIABLES, point(0), around)


def test_local_sample_starts_at_the_centre_and_stays_inside():
    centre = optimise.present()
    cut = optimise.narrowed(optimise.VARIABLES, centre, 0.1)
    memory = next(v for v in cut if v.name == "memory_w")
    assert (memory.low, memory.high) == pytest.approx((0.9 * centre.memory_w, 1.1 * centre.memory_w))
    # the ratio's own range, 1.5 to 2.5, cuts the low side when 0.9 of the centre falls under it
    ratio = next(v for v in cut if v.name == "ratio")
    assert ratio.low == pytest.approx(max(1.5, 0.9 * centre.ratio))
    assert ratio.high == pytest.approx(min(2.5, 1.1 * centre.ratio))
    points = optimise.sample(6, seed=2, variables=cut, centre=centre)
    assert points[0] == centre
    assert [each.trial for each in points] == list(range(6))
    for each in points[1:]:
        for variable in cut:
            assert variable.low - 0.005 <= getattr(each, variable.name) <= variable.high + 0.005
    assert optimise.sample(1, seed=2, variables=cut, centre=centre) == [centre]


# the chosen point into the cell

def copies(tmp_path):
    import shutil

    for name in ("cells/si_memory.yaml", "cells/clock_booster.spice") + tuple(
            f"benches/{bench}.sp" for bench in optimise.REFERENCE_BENCHES):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(name, target)
    return tmp_path


CHOSEN = Point(7, 4.76, 0.52, 3.85, 0.57, 1.842, 1.05, 2.13, 2.431, 1.07)


def report_with(tmp_path, point):
    rows = optimise.limit_rows()
    trial = optimise.judge(point, measured(area=431.0), rows)
    other = optimise.judge(Point(3, 5.0, 0.5, 4.0, 0.6, 1.75, 1.0, 2.0, 2.5, 1.0), measured(area=442.0, gain=0.9),
                           rows)
    return optimise.report([other, trial], rows, [], "test", 20, tmp_path / "report.md", drive=True)


def test_chosen_point_read_back_from_the_report(tmp_path):
    assert optimise.chosen_from_report(report_with(tmp_path, CHOSEN)) == CHOSEN


def test_report_without_a_chosen_point_fails(tmp_path):
    rows = optimise.limit_rows()
    trial = optimise.judge(point(0), measured(gain=0.9), rows)
    path = optimise.report([trial], rows, [], "test", 20, tmp_path / "report.md")
    with pytest.raises(SizingError, match="no chosen point"):
        optimise.chosen_from_report(path)


def test_applied_point_is_the_present_point(tmp_path, monkeypatch):
    root = copies(tmp_path)
    monkeypatch.chdir(root)
    written = optimise.apply(CHOSEN)
    assert [str(path) for path in written] == sorted(
        ["cells/si_memory.yaml", "cells/clock_booster.spice"] + [f"benches/{bench}.sp" for bench in
                                                                  optimise.REFERENCE_BENCHES])
    present = optimise.present(variables=optimise.DRIVE_VARIABLES)
    assert present == Point(0, *[getattr(CHOSEN, name) for name in (
        "memory_w", "memory_l", "switch_w", "dummy_w")], round(CHOSEN.gate_switch_w / CHOSEN.dummy_w, 3),
        CHOSEN.source_w, CHOSEN.cascode_w, CHOSEN.vref_ua, 1.0)
    # the cascode's own width in the memory part is not the memory's
    assert "cascode: {w: 5.0, l: 0.5, gate: ncg}" in (root / "cells/si_memory.yaml").read_text()
    # kick capacitors: area times 1.07, each side times its root, on the 0.01 um grid; reservoirs kept
    before = (ROOT / "cells" / "clock_booster.spice").read_text()
    side = float(re.search(r"(?m)^xc1 x1 k1 sky130_fd_pr__cap_mim_m3_1 w=(\S+) ", before).group(1))
    drive = (root / "cells/clock_booster.spice").read_text()
    scaled = round(round(side * 1.07 ** 0.5 / 0.01) * 0.01, 2)
    assert f"xc1 x1 k1 sky130_fd_pr__cap_mim_m3_1 w={scaled:g} l={scaled:g}" in drive
    assert re.search(r"(?m)^xr1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7$", drive)


def test_apply_without_a_reference_line_writes_nothing(tmp_path, monkeypatch):
    root = copies(tmp_path)
    monkeypatch.chdir(root)
    (root / "benches/fft.sp").write_text("* no reference\n")
    before = (root / "cells/si_memory.yaml").read_text()
    with pytest.raises(SizingError, match="fft.sp"):
        optimise.apply(CHOSEN)
    assert (root / "cells/si_memory.yaml").read_text() == before


def corner_logs(folder, corners):
    for corner in corners:
        for bench, names in optimise.CORNER_FIGURES.items():
            run = folder / f"{bench}_{corner}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(names)))


def test_corner_table_of_a_trial(tmp_path):
    corner_logs(tmp_path, ["tt", "ff_1v3_85"])
    lines = optimise.corner_table(tmp_path, ["tt", "ff_1v3_85"])
    assert lines[0].startswith("| corner | transfer.gain | transfer.supply_ua |")
    assert lines[2] == "| tt | 1.5 | 2.5 | 3.5 | 4.5 | 1.5 | 1.5 | 2.5 | 3.5 | 4.5 | 5.5 | 6.5 |"
    assert lines[3].startswith("| ff_1v3_85 |")


def test_corner_table_missing_or_garbled_log_fails(tmp_path):
    corner_logs(tmp_path, ["tt"])
    with pytest.raises(SizingError, match="not found"):
        optimise.corner_table(tmp_path, ["tt", "ss_1v1_m40"])
    (tmp_path / "settle_tt" / "run.log").write_text("error_pct = \n")
    with pytest.raises(SizingError):
        optimise.corner_table(tmp_path, ["tt"])


def test_lengths_on_the_generators_grid():
    for each in optimise.sample(12, seed=4, variables=optimise.DRIVE_VARIABLES):
        assert round(each.memory_l * 1000) % 10 == 0


@pytest.mark.parametrize("length, drawn, moved", [(0.515, 0.52, True), (0.525, 0.53, True), (0.52, 0.52, False)])
def test_drawable_point(length, drawn, moved):
    searched = Point(3, 4.54, length, 4.0, 0.645, 1.6, 0.935, 1.975, 2.468, 0.972)
    point, changed = optimise.drawable(searched)
    assert point.memory_l == drawn
    assert ("memory_l" in changed) is moved
    assert (point.memory_w, point.trial, point.kick) == (4.54, 3, 0.972)
