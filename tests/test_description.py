import shutil
import subprocess

import pytest

from alkmirrorkit import description
from alkmirrorkit.errors import DescriptionError
from alkmirrorkit.validate import validate

from conftest import changed_mapping, mirror_mapping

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


def test_half_bias_fault_halves_the_bias_branch(root, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    shutil.copytree(root / "cells", tmp_path / "cells")
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(root / "tests" / "faults" / "half_bias.patch")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    clean = validate(description.load(root / "cells" / "si_memory.yaml"))
    halved = validate(description.load(tmp_path / "cells" / "si_memory.yaml"))
    assert halved.part("bias_mirror").description.ratio == [2, 8, 2]
    assert clean.part("bias_mirror").description.ratio == [2, 16, 2]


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
    refused(changed(w=0.415), "probe: w:", "under the 0.42 um minimum")
    refused(changed(l=0.345), "probe: l:", "under the 0.35 um minimum")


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


def validated(**values):
    return validate(description.from_mapping(changed(**values)))


def refused_drawn(*fragments, **values):
    with pytest.raises(DescriptionError) as error:
        validated(**values)
    for fragment in fragments:
        assert fragment in str(error.value)
    return str(error.value)


def test_centroids_in_both_orders():
    left = refused_drawn("probe: pattern:", "row 1 'AABB'", ratio=[2, 2], pattern="AABB")
    right = refused_drawn("probe: pattern:", "row 1 'BBAA'", ratio=[2, 2], pattern="BBAA")
    assert "A (2.465 um) and B (5.585 um)" in left
    assert "A (5.585 um) and B (2.465 um)" in right
    assert "2.000 unit pitches" in left and "2.000 unit pitches" in right


def test_centroid_exactly_half_a_pitch_on_drawn_positions():
    validated(ratio=[4, 4], pattern="ABBAABAB", fingers=2)
    validated(ratio=[4, 4], pattern="BAABBABA", fingers=2)


def test_centroid_just_over_half_a_pitch_on_drawn_positions():
    refused_drawn("0.509 unit pitches", ratio=[4, 3], pattern="ABABBAA", fingers=3)
    refused_drawn("0.509 unit pitches", ratio=[3, 4], pattern="BABAABB", fingers=3)


def test_breaks_move_drawn_centroids():
    # both pass on letter positions, at 1/3 and 1/2 of a unit
    validated(ratio=[3, 3], pattern="ABABBA", fingers=2)
    refused_drawn("0.778 unit pitches", ratio=[3, 3], pattern="ABABBA", fingers=1)
    refused_drawn("0.833 unit pitches", ratio=[4, 4], pattern="ABBAABAB", fingers=1)


def test_worst_pair_named_in_both_orders():
    first = refused_drawn(ratio=[2, 1, 1], pattern="BAAC", fingers=2)
    second = refused_drawn(ratio=[2, 1, 1], pattern="CAAB", fingers=2)
    assert "of B" in first and "and C" in first
    assert "of B" in second and "and C" in second


def test_grid():
    validated(w=1.0)
    validated(w=1.005, l=0.355)
    refused_drawn("probe: w:", "off the 0.005 um grid", w=1.003)
    refused_drawn("probe: w:", "off the 0.005 um grid", w=1.2345)
    refused_drawn("probe: l:", "off the 0.005 um grid", l=0.351)


def test_rows_of_a_mirror():
    refused(changed(ratio=[4, 4], pattern=["ABBA", "BAAB"]), "probe: pattern:", "drawn as an array")


@pytest.mark.parametrize(
    "device, ring",
    [("nfet_01v8_lvt", "ntap"), ("nfet_01v8_lvt", "double"), ("pfet_01v8_lvt", "ptap")],
)
def test_ring_that_does_not_fit(device, ring):
    refused(changed(device=device, ring=ring), "probe: ring:", f"{ring} does not fit {device}")


def test_rings_that_fit():
    for device, ring in (("nfet_01v8_lvt", "ptap"), ("pfet_01v8_lvt", "ntap"), ("pfet_01v8_lvt", "double")):
        validated(device=device, ring=ring)


CASCODE = {"w": 1.0, "l": 0.5, "gate": "vcas"}


def cascode(**values):
    return changed_mapping(CASCODE, **values)


def test_cascode_accepted():
    cell = validated(device="pfet_01v8_lvt", ring="double", cascode=cascode(pattern="ABA"))
    assert (cell.cascode.w, cell.cascode.l, cell.cascode.gate) == (1.0, 0.5, "vcas")
    assert cell.ports == ["iin", "iout", "vcas", "vdd", "vss"]
    assert validated(cascode=cascode(gate="iin")).ports == ["iin", "iout", "vss"]


def test_cascode_limits():
    validated(cascode=cascode(w=0.42, l=0.35))
    refused(changed(cascode=cascode(w=0.415)), "probe: cascode.w:", "under the 0.42 um minimum")
    refused(changed(cascode=cascode(l=0.345)), "probe: cascode.l:", "under the 0.35 um minimum")
    refused(changed(cascode=cascode(w=20.005)), "probe: cascode.w:", "over the 20.0 um maximum")
    refused(changed(cascode=cascode(l=float("nan"))), "probe: cascode.l:", "finite")
    refused_drawn("probe: cascode.w:", "off the 0.005 um grid", cascode=cascode(w=1.003))


def test_cascode_pattern_differs_from_its_row():
    refused(changed(cascode=cascode(pattern="AAB")), "probe: cascode.pattern:", "differs from the row's pattern")
    refused(changed(cascode=cascode(pattern=["ABA", "ABA"])), "probe: cascode.pattern:")
    refused(changed(cascode=cascode(pattern=7)), "probe: cascode.pattern:")


def test_cascode_missing_and_garbled():
    refused(changed(cascode=cascode(gate=None)), "probe: cascode.gate: missing key")
    refused(changed(cascode=cascode(w=None)), "probe: cascode.w: missing key")
    refused(changed(cascode=cascode(w="wide")), "probe: cascode.w:", "expected a number")
    refused(changed(cascode=cascode(gate=5)), "probe: cascode.gate:")
    refused(changed(cascode=cascode(gate="iout")), "probe: cascode.gate:")
    refused(changed(cascode=cascode(gate="mid_a")), "probe: cascode.gate:")
    refused(changed(cascode=cascode(gate="V cas")), "probe: cascode.gate:")
    refused(changed(cascode=cascode(colour="red")), "probe: cascode.colour: unknown key")
    refused(changed(cascode="wide"), "probe: cascode:", "expected a mapping")
    refused(changed(kind="pair", ratio=[2, 2], pattern="ABBA", cascode=cascode()), "probe: cascode:", "only a mirror or a unit device")


def device(**values):
    return changed(kind="device", ratio=[2], pattern="AA", **values)


def test_device_source_and_cascode():
    assert validated(kind="device", ratio=[2], pattern="AA").ports == ["d", "g", "vss"]
    assert validated(kind="device", ratio=[2], pattern="AA", source=True).ports == ["d", "g", "s", "vss"]
    cell = validated(kind="device", ratio=[2], pattern="AA", cascode=cascode(gate="vcg"))
    assert cell.ports == ["d", "g", "vcg", "vss"]
    assert validated(kind="device", ratio=[2], pattern="AA", cascode=cascode(gate="g")).ports == ["d", "g", "vss"]
    refused(device(cascode=cascode(gate="iin", w=0.415)), "probe: cascode.w:", "under the 0.42 um minimum")
    refused(device(cascode=cascode(gate="s")), "probe: cascode.gate:", "expected g or a pin name of its own")
    refused(device(source="yes"), "probe: source:", "expected true or false")
    refused(device(source=True, cascode=cascode()), "probe: source:", "on the supply")
    refused(changed(source=True), "probe: source:", "only a unit device")


def test_not_a_number_in_a_file(cases):
    with pytest.raises(DescriptionError, match="nan_length: l: expected a finite number"):
        description.load(cases / "descriptions" / "nan_length.yaml")


def test_numbers_must_be_finite():
    refused(changed(l=float("nan")), "probe: l:", "finite")
    refused(changed(w=float("inf")), "probe: w:", "finite")
    refused(changed(w=float("-inf")), "probe: w:", "finite")


def test_upper_bounds():
    description.from_mapping(changed(w=20.0, l=20.0))
    refused(changed(w=20.005), "probe: w:", "over the 20.0 um maximum")
    refused(changed(l=20.005), "probe: l:", "over the 20.0 um maximum")
    refused(changed(w=100000), "probe: w:", "maximum")
    description.from_mapping(changed(fingers=32))
    refused(changed(fingers=33), "probe: fingers:", "maximum of 32")
    refused(changed(fingers=10000), "probe: fingers:", "maximum of 32")
    description.from_mapping(changed(dummies=8))
    refused(changed(dummies=9), "probe: dummies:", "maximum of 8")
    refused(changed(dummies=100000), "probe: dummies:", "maximum of 8")


def test_gate_count_bound():
    description.from_mapping(changed(ratio=[503, 1], pattern="A" * 251 + "B" + "A" * 252, fingers=1, dummies=4))
    refused(
        changed(ratio=[504, 1], pattern="A" * 252 + "B" + "A" * 252, fingers=1, dummies=4),
        "probe: ratio:",
        "513 gates in all, over the maximum of 512",
    )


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


def test_pair_and_array_keys():
    validated(kind="pair", ratio=[2, 2], pattern="ABBA")
    refused(changed(kind="pair", ratio=[2, 2, 2], pattern="ABCCBA"), "probe: ratio:", "a pair has two devices")
    refused(changed(kind="pair", ratio=None), "probe: ratio: missing key")
    validated(kind="array", ratio=[4, 4], pattern=["ABBA", "BAAB"])
    refused(changed(kind="array", ratio=[2, 2], pattern="ABBA"), "probe: pattern:", "two or more rows")
    refused(changed(kind="array", ratio=[4, 4], pattern=["ABBA", "BAA"]), "probe: pattern:", "rows differ in length")
    refused(changed(kind="array", ratio=[4, 4], pattern="auto"), "probe: pattern:", "not a array")


def switch(**values):
    data = changed(kind="switch", ratio=None, pattern=None, w=0.84, l=0.35, fingers=1, dummy_w=0.48)
    return changed_mapping(data, **values)


def test_switch_keys():
    cell = validate(description.from_mapping(switch()))
    assert (cell.w, cell.dummy_w, cell.pattern, cell.ports) == (0.84, 0.48, ["BA"], ["d", "s", "g", "gd", "vss"])
    assert cell.widths == {"A": 0.84, "B": 0.48}
    description.from_mapping(switch(dummy_w=0.42))
    refused(switch(dummy_w=0.415), "probe: dummy_w:", "under the 0.42 um minimum")
    refused(switch(dummy_w=20.005), "probe: dummy_w:", "over the 20.0 um maximum")
    refused(switch(dummy_w=float("nan")), "probe: dummy_w:", "finite")
    refused(switch(dummy_w="half"), "probe: dummy_w:", "expected a number")
    refused(switch(dummy_w=None), "probe: dummy_w: missing key")
    refused(switch(ratio=[1, 1]), "probe: ratio:", "takes no ratio")
    refused(switch(pattern="AB"), "probe: pattern:", "takes no pattern")
    refused(changed(dummy_w=0.48), "probe: dummy_w:", "only a switch")
    with pytest.raises(DescriptionError, match="probe: dummy_w: 0.483 um is off the 0.005 um grid"):
        validate(description.from_mapping(switch(dummy_w=0.483)))


def test_automatic_pattern_keys(capsys):
    cell = validated(ratio=[2, 2], pattern="auto")
    assert cell.auto and len(cell.pattern) == 1 and sorted(cell.pattern[0]) == list("AABB")
    refused_drawn("probe: pattern:", "no one-row pattern of ratio [1, 5]", ratio=[1, 5], pattern="auto")
    refused(changed(kind="device", ratio=[2], pattern="auto"), "probe: pattern:", "not a device")
    refused(changed(pattern="automatic"), "probe: pattern:")
    refused(changed(pattern=""), "probe: pattern:")
    refused(changed(pattern="auto", cascode={"w": 1.0, "l": 0.5, "gate": "vcas", "pattern": "ABA"}), "probe: cascode.pattern:")


def test_committed_block(root):
    block = validate(description.load(root / "cells" / "si_memory.yaml"))
    assert block.ports == ["iin", "iout", "ibias", "phi1", "phi1a", "phi2", "vdd", "vss"]
    assert block.part("booster").description.ports == ["phi1", "phi1a", "phi2", "gin", "gsw", "gdum", "gout", "vdd", "vss"]
    assert block.part("memory").description.cascode.gate == "ncg"
    assert block.part("bias_mirror").description.pattern[0].count("A") == 2
    assert block.part("hold").description.ports == ["top", "bottom"]
    assert {part.description.cell for part in block.parts} == {f"si_memory_{part.name}" for part in block.parts}


UNIT = {"name": "upper", "kind": "device", "device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "nets": {"d": "a", "g": "g", "vss": "vss"}}


def block(**values):
    return changed_mapping({"cell": "probe", "kind": "block", "ports": ["a", "g", "vss"], "parts": [dict(UNIT)]}, **values)


def test_block_refusals():
    description.from_mapping(block())
    refused(block(parts=None), "probe: parts: missing key")
    refused(block(parts=[]), "probe: parts:", "expected a list")
    refused(block(ports="a g"), "probe: ports:", "expected a list of net names")
    refused(block(ports=["a", "a", "g", "vss"]), "probe: ports:", "named twice")
    refused(block(ports=["a", "g", "vss", "spare"]), "probe: ports:", "port spare reaches no part")
    refused(block(colour="red"), "probe: colour: unknown key")
    refused(block(parts=[dict(UNIT), dict(UNIT)]), "probe: parts.upper:", "named twice")
    refused(block(parts=[changed_mapping(UNIT, w=0.415)]), "probe: parts.upper: w:", "under the 0.42 um minimum")
    refused(block(parts=[changed_mapping(UNIT, nets={"d": "a", "g": "g"})]), "probe: parts.upper.nets:", "port vss is not connected")
    refused(block(parts=[changed_mapping(UNIT, nets={"d": "a", "g": "g", "vss": "vss", "x": "a"})]), "probe: parts.upper.nets:", "x is not a port")
    refused(block(parts=[changed_mapping(UNIT, nets={"d": "a", "g": 5, "vss": "vss"})]), "probe: parts.upper.nets.g:")
    refused(block(parts=[changed_mapping(UNIT, name="Upper")]), "probe: parts[1].name:")
    refused(block(parts=["upper"]), "probe: parts[1]:", "expected a mapping")
    refused(block(parts=[changed_mapping(UNIT, kind="block")]), "probe: parts.upper.kind:", "does not hold blocks")
    with pytest.raises(DescriptionError, match="probe: parts.upper: w: 1.003 um is off the 0.005 um grid"):
        validate(description.from_mapping(block(parts=[changed_mapping(UNIT, w=1.003)])))


CAP = {"cell": "probe", "kind": "cap", "unit": 8.5, "rows": 1, "columns": 1}


def test_cap_limits():
    description.from_mapping(changed_mapping(CAP, unit=2.0))
    description.from_mapping(changed_mapping(CAP, unit=30.0, rows=8, columns=8))
    refused(changed_mapping(CAP, unit=1.995), "probe: unit:", "under the 2.0 um minimum")
    refused(changed_mapping(CAP, unit=30.005), "probe: unit:", "over the 30.0 um maximum")
    refused(changed_mapping(CAP, rows=0), "probe: rows:")
    refused(changed_mapping(CAP, rows=5, columns=13), "probe: columns:", "65 units in all")
    refused(changed_mapping(CAP, unit=None), "probe: unit: missing key")
    refused(changed_mapping(CAP, unit="big"), "probe: unit:", "expected a number")
    refused(changed_mapping(CAP, w=2.0), "probe: w: unknown key")
    with pytest.raises(DescriptionError, match="probe: unit: 8.503 um is off the 0.005 um grid"):
        validate(description.from_mapping(changed_mapping(CAP, unit=8.503)))


NETLIST = {"cell": "probe", "kind": "netlist", "file": "cells/clock_booster.spice", "subckt": "clock_booster"}


def test_netlist_part(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    cell = description.from_mapping(NETLIST)
    assert cell.ports[:3] == ["phi1", "phi1a", "phi2"]
    refused(changed_mapping(NETLIST, subckt="nosuch"), "probe: subckt:", "no subcircuit 'nosuch'")
    refused(changed_mapping(NETLIST, file="cells/absent.spice"), "probe: file:", "not found")
    refused(changed_mapping(NETLIST, file=None), "probe: file: missing key")
    refused(changed_mapping(NETLIST, w=1.0), "probe: w: unknown key")
    refused(changed_mapping(NETLIST, kit="nokit"), "probe: kit: unknown kit 'nokit'")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt probe A+ b\n.ends\n")
    refused(changed_mapping(NETLIST, file=str(garbled), subckt="probe"), "probe: subckt:", "not plain net names")
