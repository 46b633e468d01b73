import pytest

from alkmirrorkit import description
from alkmirrorkit.primitives import mirror
from alkmirrorkit.primitives.row import DUMMY

from conftest import ROOT, mirror_mapping

CASCODE = {"w": 2.0, "l": 1.0, "gate": "vcas"}


def core_of(**values):
    return mirror.core(description.from_mapping(mirror_mapping(**values)))


def labels(canvas):
    layer = canvas.index("met1.label")
    return {shape.text.string for shape in canvas.top.shapes(layer).each()}


def test_pfet_row_in_its_well():
    core = core_of(device="pfet_01v8_lvt", ring="ntap")
    assert core.supply == "vdd"
    assert core.implant == ("basePSDM", "allpactivenontap", "psdm.drawing")
    (layer, well, net), = core.wells
    assert (layer, net) == ("nwell.drawing", "vdd")
    diff = core.extent(["diff.drawing"])
    assert well == pytest.approx((diff[0] - 0.18, diff[1] - 0.18, diff[2] + 0.18, diff[3] + 0.18))
    assert len(core.well_taps) == 2
    for tap in core.well_taps:
        assert well[0] <= tap[0] < tap[2] <= well[2] and well[1] <= tap[1] < tap[3] <= well[3]
        assert tap[2] <= diff[0] or tap[0] >= diff[2]


def test_nfet_row_has_no_well():
    core = core_of()
    assert core.wells == [] and core.well_taps == []
    assert core.implant[2] == "nsdm.drawing"


def test_device_kind():
    core = core_of(kind="device", ratio=[3], pattern="AAA", fingers=2)
    (spec, drawer, rails, _), = core.rows
    assert spec.nets == {"A": ("d", "g", "vss")}
    assert [gate.device for gate in drawer.gates].count("A") == 6
    assert set(rails) == {"d", "vss"}
    assert core.labels.keys() == {"d", "g"}


def test_cascode_rows_stack_in_series():
    core = core_of(device="pfet_01v8_lvt", ring="double", ratio=[1, 4], pattern="BBABB", w=2.0, l=1.0, cascode=CASCODE)
    (main, lower, lower_rails, lower_dy), (upper_spec, upper, upper_rails, upper_dy) = core.rows
    assert main.nets == {"A": ("mid_a", "iin", "vdd"), "B": ("mid_b", "iin", "vdd")}
    assert upper_spec.nets == {"A": ("iin", "vcas", "mid_a"), "B": ("iout", "vcas", "mid_b")}
    assert (upper_spec.w, upper_spec.l) == (2.0, 1.0)
    assert lower_dy == 0.0 and upper_dy > lower.extent()[3]
    assert lower.gate_net == "iin" and upper.gate_net == "vcas"
    assert [gate.device for gate in upper.gates] == [gate.device for gate in lower.gates]
    assert set(lower_rails) == {"vdd", "mid_a", "mid_b"}
    assert set(upper_rails) == {"vdd", "mid_a", "mid_b", "iin", "iout"}


def test_rows_joined_by_columns():
    core = core_of(device="pfet_01v8_lvt", ring="double", ratio=[1, 4], pattern="BBABB", w=2.0, l=1.0, cascode=CASCODE)
    assert set(core.columns) == {"iin", "mid_a", "mid_b", "vdd"}
    assert core.columns["iin"][0] == "left"
    assert {core.columns[net][0] for net in ("mid_a", "mid_b", "vdd")} == {"right"}
    extent = core.extent(["diff.drawing"])
    for net, (side, column, centres) in core.columns.items():
        assert len(centres) == 2
        assert column[1] < min(centres) < max(centres) < column[3]
        assert column[2] < extent[0] if side == "left" else column[0] > extent[2]
    right = sorted(core.columns[net][1][0] for net in ("mid_a", "mid_b", "vdd"))
    assert all(after - before >= 0.46 - 1e-9 for before, after in zip(right, right[1:]))


def test_self_biased_cascode_joins_both_gates():
    core = core_of(ratio=[2, 2], pattern="ABBA", cascode={"w": 1.0, "l": 0.5, "gate": "iin"})
    assert core.rows[1][1].gate_net == "iin"
    assert core.columns["iin"][0] == "left"
    assert len(core.columns["iin"][2]) == 3
    assert core.labels.keys() == {"iin", "iout"}


def test_dummies_of_the_upper_row_tie_locally():
    core = core_of(device="pfet_01v8_lvt", ring="ntap", ratio=[1, 4], pattern="BBABB", w=2.0, cascode=CASCODE)
    lower, upper = core.rows[0][1], core.rows[1][1]
    assert len(lower.ring_links) == 2 and upper.ring_links == []
    assert len(upper.local_ties) == sum(gate.device == DUMMY for gate in upper.gates) == 2
    assert len(core.ring_links) == 2


@pytest.mark.parametrize("ring, expected", [("ntap", {"vdd"}), ("double", {"vdd", "vss"})])
def test_wrapper_labels_every_port(ring, expected):
    cell = description.from_mapping(mirror_mapping(device="pfet_01v8_lvt", ring=ring, cascode=CASCODE))
    canvas = mirror.draw(cell)
    assert labels(canvas) == set(cell.ports)
    assert expected <= set(cell.ports)
    assert len(list(canvas.layout.each_cell())) >= 1
    assert list(canvas.top.each_inst()) == []


def test_committed_cells_have_their_rows():
    counts = {"mirror_10to7": 1, "nfet_unit": 1, "pfet_unit": 1, "mirror_1to4": 2}
    for name, rows in counts.items():
        cell = description.load(ROOT / "cells" / f"{name}.yaml")
        assert len(mirror.core(cell).rows) == rows


def test_generator_table():
    from alkmirrorkit import primitives
    from alkmirrorkit.errors import LayoutError

    assert set(primitives.GENERATORS) == set(description.PRIMITIVE_KINDS) | {"cap", "netlist", "block"}
    cell = description.from_mapping(mirror_mapping())
    cell.kind = "ladder"
    with pytest.raises(LayoutError, match="probe: kind: no generator for 'ladder'"):
        primitives.draw(cell)


def test_pair_gates_on_their_own_levels():
    core = core_of(kind="pair", ratio=[2, 2], pattern="ABBA", w=2.0)
    (spec, drawer, rails, _), = core.rows
    assert spec.nets == {"A": ("d1", "g1", "s"), "B": ("d2", "g2", "s")}
    assert set(rails) == {"d1", "d2", "s", "vss"}
    first, second = drawer.gate_strips["g1"], drawer.gate_strips["g2"]
    assert second[1] - first[3] == pytest.approx(0.14)
    assert first[1] > drawer.w
    assert core.labels.keys() == {"d1", "d2", "g1", "g2", "s"}


def test_array_rows_share_one_pitch():
    core = core_of(kind="array", ratio=[6, 6], pattern=["ABBA", "BAAB", "ABBA"], w=2.0)
    offsets = [dy for _, _, _, dy in core.rows]
    assert len(offsets) == 3 and offsets[0] == 0.0
    assert offsets[2] - offsets[1] == pytest.approx(offsets[1] - offsets[0])
    assert set(core.columns) == {"d1", "d2", "g1", "g2", "s", "vss"}
    assert {core.columns[net][0] for net in ("g1", "g2")} == {"left"}


@pytest.mark.parametrize(
    "pattern, message",
    [
        (["AAAA", "BBBB"], "1.000 row pitches apart"),
        (["BBBB", "AAAA"], "1.000 row pitches apart"),
        (["AABB", "AABB"], "across the rows"),
        (["BBAA", "BBAA"], "across the rows"),
    ],
)
def test_array_centroids_in_both_directions(pattern, message):
    from alkmirrorkit.errors import DescriptionError
    from alkmirrorkit.validate import validate

    cell = description.from_mapping(mirror_mapping(kind="array", ratio=[4, 4], pattern=pattern))
    with pytest.raises(DescriptionError, match=message):
        validate(cell)


def test_array_rows_pass_together():
    from alkmirrorkit.validate import validate

    validate(description.from_mapping(mirror_mapping(kind="array", ratio=[4, 4], pattern=["AABB", "BBAA"])))


def test_switch_widths_and_held_node():
    cell = description.from_mapping(
        mirror_mapping(kind="switch", ratio=None, pattern=None, w=0.84, dummy_w=0.48, l=0.35, fingers=1)
    )
    core = mirror.core(cell)
    (spec, drawer, rails, _), = core.rows
    assert [gate.device for gate in drawer.gates] == [DUMMY, "B", "A", DUMMY]
    assert [gate.w for gate in drawer.gates] == [0.48, 0.48, 0.84, 0.84]
    strips = [box for layer, box, _ in drawer.owned if layer == "diff.drawing"]
    assert [round(box[3], 3) for box in strips] == [0.48, 0.48, 0.84, 0.84]
    assert [net for net, _ in drawer.regions] == ["vss", "vss", "s", "s", "s", "d", "vss", "vss"]
    assert drawer.outside
    assert set(drawer.gate_strips) == {"g", "gd"}
    assert core.labels.keys() == {"d", "s", "g", "gd"}


def test_gate_net_on_a_drain_needs_a_row_of_its_own():
    from alkmirrorkit import rules
    from alkmirrorkit.errors import LayoutError
    from alkmirrorkit.geometry import Canvas
    from alkmirrorkit.primitives.row import Dimensions, RowDrawer, plan

    nets = {"A": ("g1", "g1", "s"), "B": ("d2", "g2", "s")}
    row = plan("AB", 2, 1, nets, "vss")
    dimensions = Dimensions(rules.load(), 2.0, 0.5, "n")
    dimensions.place(row, 2)
    drawer = RowDrawer(Canvas("probe"), dimensions, "n", "vss", mirror.DEVICE_IMPLANT["n"])
    with pytest.raises(LayoutError, match="gate net g1 is also a drain"):
        drawer.draw(row, {"A": "g1", "B": "g2"}, ["g1", "d2", "s", "vss"])
