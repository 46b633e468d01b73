import pytest

from alkmirrorkit import rules
from alkmirrorkit.errors import KitError


def test_kit_values():
    table = rules.load()
    assert table["poly.2"] == pytest.approx(0.21)
    assert table["licon.1"] == pytest.approx(0.17)
    assert table["met1.5"] == pytest.approx(0.06)
    assert table.value("licon.11", layer="nfetlvt") == pytest.approx(0.055)
    assert table.grid == pytest.approx(0.005)
    assert table.grow("LVTN") == pytest.approx(0.18)
    assert table.grow("NPC") == pytest.approx(0.1)
    assert table.bloat("baseNSDM", "allnactivenontap") == pytest.approx(0.125)


def test_minimal_file(cases):
    table = rules.parse(cases / "tech" / "minimal.tech")
    assert table["poly.1a"] == pytest.approx(0.15)
    assert table["poly.2"] == pytest.approx(0.21)
    assert table.value("poly.8", layer="allfetsstd") == pytest.approx(0.13)
    assert table.value("poly.8", layer="allfetscore") == pytest.approx(0.11)
    assert table["licon.11"] == pytest.approx(0.055)
    assert table["li.6"] == pytest.approx(0.0561)
    assert table.grow("LVTN") == pytest.approx(0.18)
    assert table.bridge("LVTN") == pytest.approx(0.38)
    assert table.bloat("baseNSDM", "allnactivetap") == pytest.approx(0.125)


def test_two_values_need_a_layer(cases):
    table = rules.parse(cases / "tech" / "minimal.tech")
    with pytest.raises(KitError, match="poly.8"):
        table["poly.8"]


def test_unknown_rule(cases):
    table = rules.parse(cases / "tech" / "minimal.tech")
    with pytest.raises(KitError, match="no rule named 'poly.99'"):
        table["poly.99"]
    with pytest.raises(KitError, match="no cifoutput layer"):
        table.grow("NOSUCH")
    with pytest.raises(KitError, match="bloats no"):
        table.bloat("baseNSDM", "nosuch")


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_width.tech", "unparsed width rule"),
        ("unterminated.tech", "unparsed spacing rule"),
        ("no_drc.tech", "no drc section"),
        ("no_scale.tech", "no scalefactor"),
        ("missing.tech", "not found"),
    ],
)
def test_bad_files(cases, name, message):
    with pytest.raises(KitError, match=message):
        rules.parse(cases / "tech" / name)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        rules.load("nokit")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        rules.technology_file("sky130A")


def test_snap():
    table = rules.load()
    assert table.snap(0.2624) == pytest.approx(0.26)
    assert table.snap_up(0.2626) == pytest.approx(0.265)
