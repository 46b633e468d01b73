import math

import pytest

from alkmirrorkit.characterisation import figures, runner
from alkmirrorkit.characterisation.runner import SizingError
from alkmirrorkit.sizing import booster


def test_oxide_capacitance_by_hand():
    # 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m^2
    assert booster.oxide("n") == pytest.approx(8.325e-15, rel=1e-3)
    assert booster.gate("n", 4, 0.35) == pytest.approx(8.325e-15 * 1.4 + 2 * 0.239e-15 * 4, rel=1e-3)
    assert booster.gate("p", 4, 0.5, channel=False) == pytest.approx(0.8e-15)


def test_divider_by_hand():
    node = booster.Node("x", ("g",), kick=1e-15, reservoir=1e-15, parasitic=0, load=1e-15)
    assert booster.refilled_level(1.2, node) == pytest.approx(1.6)
    assert booster.shared_level(1.2, node) == pytest.approx(1.2)
    # bottom plate 1 fF x (2.4 - 1.6) V, gate 1 fF x 1.6 V
    assert booster.node_charge(1.2, 1.6, node) == pytest.approx(2.4e-15)


def test_divider_without_capacitance_fails():
    with pytest.raises(SizingError, match="no capacitance"):
        booster.refilled_level(1.2, booster.Node("x", (), 0, 0, 0, 0))


def test_agreement_window_edges():
    assert figures.agrees(1.5, 1.0, "f") == (True, 1.5)
    assert not figures.agrees(1.5001, 1.0, "f")[0]
    assert figures.agrees(0.67, 1.0, "f")[0]
    assert not figures.agrees(0.6699, 1.0, "f")[0]


def test_agreement_catches_a_factor_of_two_both_ways():
    assert not figures.agrees(2.0, 1.0, "f")[0]
    assert not figures.agrees(1.0, 2.0, "f")[0]


@pytest.mark.parametrize("simulated, calculated", [(math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0), (1.0, 0.0), (None, 1.0)])
def test_agreement_refuses_garbled_values(simulated, calculated):
    with pytest.raises(SizingError):
        figures.agrees(simulated, calculated, "f")


def test_mim_density_read_from_the_kit():
    area, perimeter = booster.mim_density(runner.corner("tt"))
    assert area == pytest.approx(2.0e-15)
    assert perimeter == pytest.approx(0.19e-15)
    assert booster.mim(5, 5, (area, perimeter)) == pytest.approx(53.8e-15)


def test_mim_density_missing_or_garbled(tmp_path):
    corner = runner.corner("tt")
    with pytest.raises(SizingError, match="not found"):
        booster.mim_density(corner, pdk_root=tmp_path)
    folder = tmp_path / "sky130A/libs.tech/combined/rescap"
    folder.mkdir(parents=True)
    (folder / "res_typical__cap_typical__lin.spice").write_text(".param\n+ cpmimc = 0.19e-15\n")
    with pytest.raises(SizingError, match="no camimc"):
        booster.mim_density(corner, pdk_root=tmp_path)


def _result(name, figures, error=None):
    run = runner.Run(name, "", runner.corner(name))
    return runner.Result(run, None, "run.log", figures, error)


def test_comparison_with_a_missing_figure_fails():
    results = {"tt": _result("tt", {"out_level": 1.51}), "ff_1v3_85": _result("ff_1v3_85", {"in_level": 1.58}), **_held()}
    with pytest.raises(SizingError, match="printed no figure"):
        booster.comparisons(results)


def test_comparison_with_a_failed_run_fails():
    results = {"tt": _result("tt", {}, error="ngspice exited 1"), "ff_1v3_85": _result("ff_1v3_85", {}), **_held()}
    with pytest.raises(SizingError, match="failed"):
        booster.comparisons(results)


def _held(sample=2.0, output=2.0):
    return {"ff_1v3_85_sample": _result("ff_1v3_85", {"static_ua": sample}),
            "ff_1v3_85_output": _result("ff_1v3_85", {"static_ua": output})}


def test_comparison_flags_a_doubled_current():
    figures = {"in_level": 1.58, "dum_level": 1.52, "out_level": 1.595}
    good = {"tt": _result("tt", {"out_level": 1.514}), "ff_1v3_85": _result("ff_1v3_85", {**figures, "current_ua": 10.0}),
            **_held()}
    rows, _, fast = booster.comparisons(good)
    assert [row[4] for row in rows] == [True, True]
    doubled = {**good, "ff_1v3_85": _result("ff_1v3_85", {**figures, "current_ua": 2 * fast.current_ua})}
    rows, _, _ = booster.comparisons(doubled)
    assert [row[4] for row in rows] == [True, False]


def test_leakage_is_the_mean_of_the_held_phases_and_adds_to_the_current():
    figures = {"in_level": 1.58, "dum_level": 1.52, "out_level": 1.595, "current_ua": 10.0}
    base = {"tt": _result("tt", {"out_level": 1.514}), "ff_1v3_85": _result("ff_1v3_85", figures)}
    _, _, none = booster.comparisons({**base, **_held(0.0, 0.0)})
    for sample, output in ((1.0, 3.0), (3.0, 1.0)):
        _, _, leaky = booster.comparisons({**base, **_held(sample, output)})
        assert leaky.leakage_ua == pytest.approx(2.0)
        assert leaky.current_ua == pytest.approx(none.current_ua + 2.0)


def test_missing_leakage_run_fails():
    figures = {"in_level": 1.58, "dum_level": 1.52, "out_level": 1.595, "current_ua": 10.0}
    results = {"tt": _result("tt", {"out_level": 1.514}), "ff_1v3_85": _result("ff_1v3_85", figures),
               "ff_1v3_85_sample": _result("ff_1v3_85", {})}
    with pytest.raises(SizingError, match="no leakage run ff_1v3_85_output"):
        booster.comparisons(results)
    results["ff_1v3_85_output"] = _result("ff_1v3_85", {"static_ua": 1.0})
    with pytest.raises(SizingError, match="printed no figure static_ua"):
        booster.comparisons(results)


@pytest.mark.parametrize("leakage", [-0.001, math.nan, "2", True])
def test_garbled_leakage_is_refused(leakage):
    with pytest.raises(SizingError, match="leakage"):
        booster.hand(runner.corner("tt"), leakage_ua=leakage)


def test_static_deck_holds_the_clocks_and_steadies_the_supply(root):
    deck = booster.static_deck("output", booster.bench_deck(root / booster.BOOSTER, root / booster.BENCH))
    assert "vsupply vdd 0 {vdd}" in deck
    assert "vclock1 c1 0 0\n" in deck and "vclock1a c1a 0 0\n" in deck and "vclock2 c2 0 1\n" in deck
    assert deck.count(".control") == 1 and "\nop\n" in deck and "tran" not in deck.split(".control")[1]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda deck: deck.replace("vclock2 c2 0 PULSE", "vclockb c2 0 PULSE"), "lines match"),
        (lambda deck: deck.replace(".control", "* no control", 1), "no single .control"),
    ],
)
def test_static_deck_of_a_changed_bench_fails(root, change, message):
    deck = change(booster.bench_deck(root / booster.BOOSTER, root / booster.BENCH))
    with pytest.raises(SizingError, match=message):
        booster.static_deck("sample", deck)


def test_static_deck_of_an_unknown_phase_fails(root):
    with pytest.raises(SizingError, match="held state"):
        booster.static_deck("gap", booster.bench_deck(root / booster.BOOSTER, root / booster.BENCH))


def test_goal_rows_come_from_the_configuration(root):
    rows = {row.name: row for row in booster.goal_rows(root / booster.CONFIG)}
    assert rows["booster_gate_terminal"].figure == "gate_terminal_max" and rows["booster_gate_terminal"].high == 1.8
    assert rows["booster_vh_ss_1v1_m40"].corners == ("ss_1v1_m40",) and rows["booster_vh_ss_1v1_m40"].low > 1.1


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no row on a booster bench figure"),
        ("[[spec]\n", "not TOML"),
        ('[[spec]]\nname = "a"\nfigure = "booster.x"\n', "has no bound"),
        ('[[spec]]\nname = "a"\nfigure = "booster.x"\nmax = "1"\n', "not a number"),
    ],
)
def test_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        booster.goal_rows(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SizingError, match="configuration not found"):
        booster.goal_rows(tmp_path / "none.toml")


def _rows():
    return [booster.GoalRow("overstress", "gate_terminal_max", high=1.8),
            booster.GoalRow("level", "vh_min", low=1.4, corners=("ss",))]


@pytest.mark.parametrize(
    "terminal, level, missed",
    [
        (1.8, 1.4, []),
        (1.8001, 1.4, ["overstress"]),
        (1.8, 1.3999, ["level"]),
    ],
)
def test_goal_just_past_each_bound(terminal, level, missed):
    figures = {"ss": {"gate_terminal_max": terminal, "vh_min": level}, "tt": {"gate_terminal_max": 1.0, "vh_min": 0.0}}
    verdicts = booster.judge_goals(figures, _rows())
    assert [row.name for row, _, _, met in verdicts if not met] == missed


def test_each_corner_is_judged_whichever_is_worse():
    for first, second in ((1.9, 1.7), (1.7, 1.9)):
        figures = {"ss": {"gate_terminal_max": first, "vh_min": 1.5}, "tt": {"gate_terminal_max": second, "vh_min": 1.5}}
        missed = [corner for _, corner, _, met in booster.judge_goals(figures, _rows()) if not met]
        assert missed == (["ss"] if first > 1.8 else ["tt"])


@pytest.mark.parametrize(
    "figures, message",
    [
        ({"tt": {"gate_terminal_max": 1.0, "vh_min": 1.5}}, "no run at ss"),
        ({"ss": {"vh_min": 1.5}}, "printed no gate_terminal_max"),
        ({"ss": {"gate_terminal_max": math.nan, "vh_min": 1.5}}, "not a number"),
    ],
)
def test_goal_with_a_missing_or_garbled_figure_fails(figures, message):
    with pytest.raises(SizingError, match=message):
        booster.judge_goals(figures, _rows())


def test_bounds_are_written_out():
    assert booster.bounds_text(booster.GoalRow("a", "x", high=1.8)) == "at most 1.8"
    assert booster.bounds_text(booster.GoalRow("a", "x", low=1.4)) == "at least 1.4"
    assert booster.bounds_text(booster.GoalRow("a", "x", low=0.98, high=1.02)) == "at least 0.98 and at most 1.02"
