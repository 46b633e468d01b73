import pytest

from alkmirrorkit import capacitance
from alkmirrorkit.errors import KitError


def test_kit_values():
    table = capacitance.load()
    metal1 = table["m1"]
    assert (metal1.area, metal1.perimeter, metal1.sidewall, metal1.offset) == pytest.approx((25.78, 40.57, 44, 0.25))
    assert table["m3"].area == pytest.approx(12.37)
    assert table.overlap("m2", "m1") == pytest.approx(133.86)
    assert table.overlap("m3", "m2") == pytest.approx(86.19)
    assert table.side_overlap("m3", "m1") == pytest.approx(54.81)
    assert table.halo == pytest.approx(8)


def test_a_variant_takes_its_own_lines(cases):
    nominal = capacitance.parse(cases / "tech" / "extract.tech")
    high = capacitance.parse(cases / "tech" / "extract.tech", variant="hi")
    assert nominal["m1"].area == pytest.approx(25.78)
    assert high["m1"].area == pytest.approx(35.7)
    assert high["m2"].offset == pytest.approx(0.14)
    with pytest.raises(KitError, match=r"no variant \(lo\)"):
        capacitance.parse(cases / "tech" / "extract.tech", variant="lo")


def test_sidewall_as_magic_takes_it():
    metal1 = capacitance.load()["m1"]

    # 10 um of two parallel metal 1 wires 0.5 um apart: 44 aF/um over (0.5 + 0.25) um
    assert metal1.coupling(0.5, 10.0) == pytest.approx(44 * 10 / 0.75)

    # the fringe a neighbour takes away: 1 - (2/pi) atan(0.02 * 25.78 * 0.5)
    assert metal1.shielded(0.5) == pytest.approx(0.8394, abs=1e-4)
    assert metal1.shielded(0.0) == pytest.approx(1.0)


def _broken(cases, tmp_path, old, new):
    text = (cases / "tech" / "extract.tech").read_text()
    assert old in text
    path = tmp_path / "broken.tech"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        (" defaultperimeter   allm2 metal2 37.76\n", "", r"no defaultperimeter for m2 in extract variant \(\)"),
        (" defaultsidewall    allm4 metal4 94.0\t0.57\n", "", r"no sidewall for m4"),
        ("defaultareacap     allm1 metal1 25.78", "defaultareacap     allm1 metal1 2x5.78", "unparsed defaultareacap: '2x5.78'"),
        ("defaultsidewall    allm3 metal3     74.0\t0.40", "defaultsidewall    allm3 metal3     74.0\t-0.4",
         "unparsed sidewall offset"),
        ("defaultoverlap     allm2 metal2 allm1 metal1 133.86", "defaultoverlap     allm2 metal2 allm1 metal1",
         "unparsed defaultoverlap"),
        (" units\tmicrons\n", "", "not in microns"),
        (" sidehalo 8\n", "", "no sidehalo"),
        ("extract\n", "extrac\n", "no extract section"),
    ],
)
def test_a_missing_or_garbled_value_fails(cases, tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        capacitance.parse(_broken(cases, tmp_path, old, new))


def test_a_value_not_in_the_file_is_refused_when_asked(cases):
    table = capacitance.parse(cases / "tech" / "extract.tech")
    with pytest.raises(KitError, match="no overlap capacitance of m4 over m3"):
        table.overlap("m4", "m3")
    with pytest.raises(KitError, match="no capacitance of poly"):
        table["poly"]


def test_missing_file(tmp_path):
    with pytest.raises(KitError, match="not found"):
        capacitance.parse(tmp_path / "none.tech")
