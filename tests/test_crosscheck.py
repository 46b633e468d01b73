import pytest

from alkmirrorkit.characterisation import crosscheck
from alkmirrorkit.characterisation.runner import SizingError

SIGNOFF = {"gain": 1.00298, "supply_ua": 33.9412}
VALUES = "row,where,value,unit,netlist\ngain,tt,1.00298,A/A,schematic\nsupply_current,tt,33.9412,uA,schematic\n"


def agreement(ours):
    return {figure: agrees for figure, *_, agrees in crosscheck.compare(ours, SIGNOFF)}


def test_equal_figures_agree():
    assert agreement(dict(SIGNOFF)) == {"gain": True, "supply_ua": True}


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_past_each_tolerance_in_both_senses(sign):
    assert agreement({"gain": 1.00298 + sign * 1.9e-5, "supply_ua": 33.9412 + sign * 1.9e-3}) == {
        "gain": True, "supply_ua": True}
    assert agreement({"gain": 1.00298 + sign * 2.1e-5, "supply_ua": 33.9412}) == {"gain": False, "supply_ua": True}
    assert agreement({"gain": 1.00298, "supply_ua": 33.9412 + sign * 2.1e-3}) == {"gain": True, "supply_ua": False}


def test_difference_is_runner_minus_signoff():
    rows = crosscheck.compare({"gain": 1.0, "supply_ua": 34.0}, SIGNOFF)
    assert rows[0][3] == pytest.approx(1.0 - 1.00298)
    assert rows[1][3] == pytest.approx(34.0 - 33.9412)


@pytest.mark.parametrize("ours", [{"supply_ua": 33.9412}, {"gain": float("nan"), "supply_ua": 33.9412},
                                  {"gain": "1.00298", "supply_ua": 33.9412}])
def test_missing_or_garbled_figure_fails(ours):
    with pytest.raises(SizingError, match="gain"):
        crosscheck.compare(ours, SIGNOFF)


def test_signoff_values_read_at_the_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert crosscheck.signoff_figures(path) == SIGNOFF


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("supply_current,tt", "supply_current,ss_1v1_m40"), "no supply_current value at tt"),
    (VALUES.replace("1.00298", "1.0o298"), "not a number"),
    (None, "not found"),
])
def test_signoff_values_missing_or_garbled_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=message):
        crosscheck.signoff_figures(path)
