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


@pytest.mark.parametrize(
    "name, line, text",
    [
        ("gridlimit_garbled.tech", 9, "'five' is not a positive number"),
        ("drc_scale_bare.tech", 19, "drc scalefactor: no number"),
        ("cif_scale_bare.tech", 8, "gdsii scalefactor: no number"),
        ("scale_unit_unknown.tech", 8, "unknown scalefactor unit 'micrometers'"),
        ("gridlimit_zero.tech", 9, "'0' is not a positive number"),
        ("layer_bare.tech", 10, "unparsed layer line: no name"),
    ],
)
def test_garbled_numbers(cases, name, line, text):
    with pytest.raises(KitError) as error:
        rules.parse(cases / "tech" / name)
    assert f"{name}:{line}: " in str(error.value)
    assert text in str(error.value)


def test_garbled_grow_names_its_line(cases):
    table = rules.parse(cases / "tech" / "grow_garbled.tech")
    assert table.bridge("LVTN") == pytest.approx(0.38)
    with pytest.raises(KitError) as error:
        table.grow("LVTN")
    assert "grow_garbled.tech:11: " in str(error.value)
    assert "'18O' is not a number" in str(error.value)


def test_scale_units(cases):
    # scalefactor 10 with no unit: a lambda is 10 centimicrons, a drc unit (drc scalefactor 10)
    # is 1 centimicron = 0.01 um, ten times the nanometer kit's 0.001 um.
    table = rules.parse(cases / "tech" / "centimicrons.tech")
    assert table["poly.2"] == pytest.approx(2.1)  # 210 * 0.01, not 0.21
    assert table["li.6"] == pytest.approx(5.61)  # 56100 * 0.01**2
    assert table.grid == pytest.approx(0.05)  # gridlimit 5 * 0.01, not 0.005
    assert table.grow("LVTN") == pytest.approx(1.8)  # 180 * 0.01
    assert table.bloat("baseNSDM", "allnactivetap") == pytest.approx(1.25)  # 125 * 0.01
    # scalefactor 10 angstroms: a drc unit is 1 angstrom = 0.0001 um.
    table = rules.parse(cases / "tech" / "angstroms.tech")
    assert table["poly.2"] == pytest.approx(0.021)  # 210 * 0.0001
    assert table["li.6"] == pytest.approx(0.000561)  # 56100 * 0.0001**2
    assert table.grid == pytest.approx(0.0005)  # 5 * 0.0001
    assert table.grow("LVTN") == pytest.approx(0.018)  # 180 * 0.0001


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
