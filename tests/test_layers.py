import pytest

from alkmirrorkit import layers
from alkmirrorkit.errors import KitError


def test_kit_layers():
    table = layers.load()
    assert table["diff.drawing"] == (65, 20)
    assert table["licon1.drawing"] == (66, 44)
    assert table["met1.pin"] == (68, 16)
    assert table["met1.label"] == (68, 5)
    assert table["lvtn.drawing"] == (125, 44)
    assert table.name_of(67, 44) == "mcon.drawing"


def test_minimal(cases):
    table = layers.parse(cases / "layers" / "minimal.lyp")
    assert table["poly.drawing"] == (66, 20)
    assert "an" not in table.layers
    with pytest.raises(KitError, match="no layer 'met2.drawing'"):
        table["met2.drawing"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated.lyp", "cannot read"),
        ("conflict.lyp", "given as both"),
        ("empty.lyp", "no layer entries"),
        ("missing.lyp", "not found"),
    ],
)
def test_bad_files(cases, name, message):
    with pytest.raises(KitError, match=message):
        layers.parse(cases / "layers" / name)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        layers.load("nokit")
