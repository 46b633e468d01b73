import pytest

from alkmirrorkit import description
from alkmirrorkit.errors import DescriptionError

from conftest import mirror_mapping

def changed(**values):
    return mirror_mapping(**values)


def refused(data, *fragments):
    with pytest.raises(DescriptionError) as error:
        description.from_mapping(data)
    for fragment in fragments:
        assert fragment in str(error.value)
    return str(error.value)


def test_committed_mirror(root):
    cell = description.load(root / "cells" / "mirror_10to7.yaml")
    assert cell.ratio == [10, 7]
    assert cell.pattern[0] == cell.pattern[0][::-1]
    assert cell.l >= 1.0


def test_case_file(cases):
    cell = description.load(cases / "descriptions" / "mirror_ok.yaml")
    assert cell.letters == ["A", "B"]
    assert cell.kit == "sky130A"


def test_limits_just_inside():
    cell = description.from_mapping(changed(w=0.42, l=0.35))
    assert (cell.w, cell.l) == (0.42, 0.35)


def test_limits_just_past():
    refused(changed(l=0.349), "probe: l:", "under the 0.35 um minimum")
    refused(changed(w=0.419), "probe: w:", "under the 0.42 um minimum")


def test_unknown_device_and_kit():
    refused(changed(device="nfet_01v8"), "probe: device:", "nfet_01v8_lvt, pfet_01v8_lvt")
    refused(changed(kit="nokit"), "probe: kit:", "'nokit'")


def test_missing_and_unknown_keys():
    refused(changed(ring=None), "probe: ring: missing key")
    refused(changed(pattern=None), "probe: pattern: missing key")
    refused(changed(colour="red"), "probe: colour: unknown key")
    refused({"kind": "mirror"}, "cell: missing")


def test_wrong_types():
    refused(changed(w="wide"), "probe: w:")
    refused(changed(fingers=0), "probe: fingers:")
    refused(changed(fingers=1.5), "probe: fingers:")
    refused(changed(ratio=[2, 0]), "probe: ratio:")
    refused(changed(ratio=[3]), "probe: ratio:", "two devices")
    refused(changed(ring="loop"), "probe: ring:")
    refused(changed(kind="ladder"), "probe: kind:")


def test_counts_differ_from_ratio():
    refused(changed(pattern="ABAA"), "probe: pattern:", "3 units of A against 2")
    refused(changed(pattern="ABC"), "probe: pattern:", "outside AB")


def test_centroids_in_both_orders():
    left = refused(changed(ratio=[2, 2], pattern="AABB"), "probe: pattern:", "row 1 'AABB'")
    right = refused(changed(ratio=[2, 2], pattern="BBAA"), "probe: pattern:", "row 1 'BBAA'")
    assert "A (0.5, 0)" in left and "B (2.5, 0)" in left
    assert "A (2.5, 0)" in right and "B (0.5, 0)" in right


def test_centroid_near_half_pitch():
    description.from_mapping(changed(ratio=[3, 3], pattern="ABABBA"))
    refused(changed(ratio=[5, 1], pattern="AAABAA"), "differ by more than half a unit pitch")
    refused(changed(ratio=[5, 1], pattern="AABAAA"), "differ by more than half a unit pitch")


def test_two_rows_offending_row():
    message = refused(
        changed(ratio=[4, 4], pattern=["ABBA", "AABB"]),
        "probe: pattern:",
    )
    assert "row 2 'AABB'" in message
    description.from_mapping(changed(ratio=[4, 4], pattern=["ABBA", "BAAB"]))


def test_files(cases, tmp_path):
    with pytest.raises(DescriptionError, match="not YAML"):
        description.load(cases / "descriptions" / "not_yaml.yaml")
    with pytest.raises(DescriptionError, match="expected a mapping"):
        description.load(cases / "descriptions" / "list_yaml.yaml")
    with pytest.raises(DescriptionError, match="not found"):
        description.load(cases / "descriptions" / "absent.yaml")
    renamed = tmp_path / "other.yaml"
    renamed.write_text((cases / "descriptions" / "mirror_ok.yaml").read_text())
    with pytest.raises(DescriptionError, match="named other.yaml"):
        description.load(renamed)
