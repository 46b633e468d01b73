import pytest
import yaml

from alkmirrorkit import cli, description, rules
from alkmirrorkit.errors import LayoutError
from alkmirrorkit.geometry import Canvas
from alkmirrorkit.primitives import channel

from conftest import ROOT

BOOSTER = ROOT / "cells" / "clock_booster.yaml"


@pytest.fixture(scope="module")
def booster():
    cell = description.load(BOOSTER)
    canvas = Canvas(cell.cell, cell.kit)
    plan = channel.layout(cell, canvas)
    return cell, canvas, plan


def schematic_sizes(cell):
    _, devices = channel.flatten(cell.cell, cell.text, cell.subckt)
    return devices


def test_flattened_devices():
    cell = description.load(BOOSTER)
    devices = schematic_sizes(cell)
    mos = [device for device in devices if isinstance(device, channel.Mos)]
    mims = [device for device in devices if isinstance(device, channel.Mim)]
    assert sum(device.polarity == "n" for device in mos) == 28
    assert sum(device.polarity == "p" for device in mos) == 30
    by_name = {device.name: device for device in devices}
    assert (by_name["xp1"].w, by_name["xp1"].l, by_name["xp1"].bulk) == (4.0, 0.5, "x1")
    assert (by_name["xcsw"].drain, by_name["xcsw"].gate, by_name["xcsw"].source) == ("vss", "gsw", "vss")
    assert (by_name["xk1/xbn"].w, by_name["xk1/xbn"].l) == (0.42, 2.0)
    assert (by_name["xl1/xpb"].source, by_name["xl1/xpb"].drain) == ("xl1/mid", "q")
    assert [(mim.name, mim.top, mim.bottom, mim.w) for mim in mims] == [
        ("xc1", "x1", "k1", 5.82),
        ("xr1", "x1", "vss", 7.0),
        ("xcd", "xd", "kd", 5.32),
        ("xrd", "xd", "vss", 8.0),
        ("xc2", "x2", "k2", 4.93),
        ("xr2", "x2", "vss", 6.0),
    ]


def test_every_device_drawn_once_at_its_size(booster):
    cell, _, plan = booster
    devices = schematic_sizes(cell)
    drawn = {item.device.name: item for item in plan.devices}
    mos = [device for device in devices if isinstance(device, channel.Mos)]
    assert sorted(drawn) == sorted(device.name for device in mos)
    planner = channel.Planner(cell.cell, cell.kit, cell.ports, devices, rules.load())
    for device in mos:
        left, bottom, right, top = drawn[device.name].diff
        assert top - bottom == pytest.approx(device.w)
        assert right - left == pytest.approx(2 * planner.dimensions(device).end + device.l)
    caps = [placed.device.name for group in plan.groups for placed in group.caps]
    assert caps == ["xc1", "xr1", "xcd", "xrd", "xc2", "xr2"]
    for group in plan.groups:
        for placed in group.caps:
            plate = placed.plan.units[0].plate
            assert (plate[2] - plate[0], plate[3] - plate[1]) == pytest.approx((placed.device.w, placed.device.l))


def test_one_bank_for_each_boosted_well(booster):
    _, _, plan = booster
    units = [sorted({item.device.name.split("/")[0] for item in bank.plan.devices}) for bank in plan.banks]
    assert units == [
        ["xcsw", "xdin", "xdsw", "xi5", "xin", "xk1", "xp1"],
        ["xi2", "xi4", "xkd", "xpd", "xsdum", "xspd", "xsw"],
        ["xdout", "xi3", "xk2", "xl1", "xl2", "xp2", "xt"],
    ]
    assert [[group.net for group in bank.plan.groups] for bank in plan.banks] == [["x1"], ["xd"], ["x2"]]
    offsets = [bank.offset for bank in plan.banks]
    assert offsets[0] == 0.0 and offsets == sorted(set(offsets))


def test_pfets_sit_in_the_well_of_their_bulk(booster):
    _, _, plan = booster
    members = {}
    for segment in plan.segments:
        for item in segment.items:
            assert item.device.bulk == segment.net
            members.setdefault(segment.net, set()).add(item.device.name)
    assert members["x1"] == {"xp1", "xdin/xp", "xdsw/xp"}
    assert members["xd"] == {"xpd", "xsdum/xp1", "xsdum/xp2", "xspd/xp1", "xspd/xp2"}
    assert members["x2"] == {"xp2", "xdout/xp"}
    assert len(members["vdd"]) == 20
    assert [[segment.net for segment in bank.plan.segments] for bank in plan.banks] == [
        ["vdd", "x1"], ["vdd", "xd", "vdd"], ["vdd", "x2"]]
    for bank in plan.banks:
        for first, second in zip(bank.plan.segments, bank.plan.segments[1:]):
            assert first.right < second.left


def test_rows_keep_their_order(booster):
    _, _, plan = booster
    for bank in plan.banks:
        rows = [[item for segment in bank.plan.segments for item in segment.items], bank.plan.nfets]
        for items in rows:
            columns = [pin.column for item in items for pin in sorted(item.pins, key=lambda pin: pin.column)]
            assert columns == sorted(columns)
            assert len(set(columns)) == len(columns)
            for first, second in zip(items, items[1:]):
                assert first.diff[2] < second.diff[0]
            assert not any(item.abutted or item.flipped for item in items)


def test_tied_terminals_and_pins(booster):
    _, _, plan = booster
    for item in plan.devices:
        device = item.device
        strip = plan.ground if device.polarity == "n" else device.bulk
        nets = [pin.net for pin in item.pins]
        assert nets[0] == device.gate
        for role, net in (("source", device.source), ("drain", device.drain)):
            assert item.tied[role] == (net == strip)
            assert (net in nets[1:]) == (net != strip)
        side = {"n": "bottom", "p": "top"}[device.polarity]
        assert {pin.side for pin in item.pins} == {side}


def test_channel_routing(booster):
    _, _, plan = booster
    pitch = channel.Pitches(rules.load()).column
    for bank in plan.banks:
        pins = bank.plan.pins()
        assert set(bank.plan.tracks) == {pin.net for pin in pins}
        for pin in pins:
            left, right = bank.plan.spans[pin.net]
            assert left < pin.column * pitch < right
        rows = {}
        for net, track in bank.plan.tracks.items():
            rows.setdefault(track, []).append(bank.plan.spans[net])
        for spans in rows.values():
            spans.sort()
            for first, second in zip(spans, spans[1:]):
                assert first[1] < second[0]

        # a column shared by two nets puts the top side's net on the higher track
        order = {"top": 0, "point": 1, "bottom": 2}
        columns = {}
        for pin in pins:
            columns.setdefault(pin.column, []).append(pin)
        for shared in columns.values():
            for first in shared:
                for second in shared:
                    if first.net != second.net and order[first.side] < order[second.side]:
                        assert bank.plan.tracks[first.net] < bank.plan.tracks[second.net]


def test_nets_of_several_banks_take_outer_columns(booster):
    _, _, plan = booster
    assert sorted(plan.links) == ["phi1", "swb", "t", "vdd"]
    inner = [pin.column for bank in plan.banks for pin in bank.plan.pins() if pin.owner != "link"]
    for net, column in plan.links.items():
        assert column < min(inner) or column > max(inner)
        holders = [index for index, bank in enumerate(plan.banks) if net in bank.plan.tracks]
        assert len(holders) > 1
        for index in holders:
            links = [pin for pin in plan.banks[index].plan.links if pin.net == net]
            assert [(pin.column, pin.side) for pin in links] == [(column, "bottom" if index == holders[-1] else "top")]
    assert len(set(plan.links.values())) == len(plan.links)


def test_slots_and_capacitor_contacts(booster):
    _, _, plan = booster
    slots = [(slot.net, segment.net) for segment in plan.segments for slot in segment.slots]
    assert slots == [("vdd", "vdd")] * 4
    assert all(bank.plan.ground_slots == [] for bank in plan.banks)
    pitch = channel.Pitches(rules.load()).column
    for bank in plan.banks:
        for group in bank.plan.groups:
            assert {placed.device.top for placed in group.caps} == {group.net}
            wells = [segment for segment in bank.plan.segments if segment.net == group.net]
            assert any(segment.left < group.island * pitch < segment.right for segment in wells)
    points = {(point.net, point.owner) for point in plan.points}
    assert points == {("k1", "xc1"), ("kd", "xcd"), ("k2", "xc2")}


def test_port_labels_in_the_top_cell(booster):
    cell, canvas, plan = booster
    assert canvas.top.child_cells() == 0
    found = {}
    for shape in canvas.top.shapes(canvas.index("met1.label")).each():
        found[shape.text.string] = (shape.text.x * 0.001, shape.text.y * 0.001)
    assert set(found) == set(cell.ports)
    for net, (x, y) in found.items():
        metal, box = plan.labels[net]
        assert metal == "met1"
        assert box[0] <= x <= box[2] and box[1] <= y <= box[3]
    assert plan.labels["vss"][1][1] == 0.0
    tracks = {net for bank in plan.banks for net in bank.plan.tracks}
    assert set(plan.labels) - {"vdd", "vss"} <= tracks


PROBE = """.subckt probe a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
{extra}
.ends
"""


def probe(tmp_path, extra="", ports=None):
    text = PROBE.format(extra=extra)
    if ports:
        text = text.replace(".subckt probe a y vdd vss", f".subckt probe {ports}")
    path = tmp_path / "probe.spice"
    path.write_text(text)
    return {"cell": "probe", "kind": "netlist", "file": str(path), "subckt": "probe"}


def test_a_small_netlist_is_drawn(tmp_path):
    cell = description.from_mapping(probe(tmp_path))
    canvas = Canvas(cell.cell, cell.kit)
    plan = channel.layout(cell, canvas)
    assert [item.device.name for item in plan.devices] == ["xp", "xn"]
    assert set(plan.labels) == {"a", "y", "vdd", "vss"}


def test_fingers_of_a_part_abut():
    fingers = [channel.Mos(f"xm_{index}", "p", "y", "a", "vdd", "vdd", 1.0, 1.0, "mirror") for index in range(1, 4)]
    inverter = channel.Mos("xn", "n", "y", "a", "vss", "vss", 0.42, 0.35, "inverter")
    plan = channel.plan_cell("probe", "sky130", ["a", "y", "vdd", "vss"], fingers + [inverter], rules.load(), share={"mirror"})
    planner = plan.banks[0].planner
    items = plan.segments[0].items
    assert [item.flipped for item in items] == [False, True, False]
    assert [item.abutted for item in items] == [{"right"}, {"left", "right"}, {"left"}]
    steps = planner.pin_offsets(fingers[0])
    start = items[0].gate_column
    assert [[(pin.net, pin.column - start) for pin in item.pins] for item in items] == [
        [("a", 0), ("y", steps)],
        [("a", 2 * steps), ("y", steps)],
        [("a", 4 * steps), ("y", 5 * steps)],
    ]
    assert items[0].diff[2] > items[1].diff[0] and items[1].diff[2] > items[2].diff[0]
    assert not plan.banks[0].plan.nfets[0].abutted


@pytest.mark.parametrize(
    "extra, ports, message",
    [
        ("xr y vss sky130_fd_pr__res_high_po_0p35 l=2", None, "probe: xr: no drawing for sky130_fd_pr__res_high_po_0p35"),
        ("xh y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", None, "probe: xh: no drawing for sky130_fd_pr__nfet_01v8"),
        ("xm y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2", None, "probe: xm: m=2, but every device is drawn as one finger"),
        ("xs y a missing_cell", None, "probe: xs: no drawing for missing_cell"),
        ("", "a y en vdd vss", "probe: port en reaches no device"),
        ("xc vdd y sky130_fd_pr__cap_mim_m3_1 w=5 l=5", None, "probe: xc: top plate on vdd, but a MIM is drawn only with its top plate on a boosted well or a channel net"),
        ("rb y vss 1k", None, "probe: rb: only subcircuit instances are drawn"),
        ("xo y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.515", None,
         "probe: xo: length 0.515 um is not a multiple of 0.01 um, which a gate centred on its column needs"),
    ],
)
def test_refused_netlists(tmp_path, capsys, extra, ports, message):
    mapping = probe(tmp_path, extra, ports)
    cell = description.from_mapping(mapping)
    with pytest.raises(LayoutError, match=message.replace("(", r"\(")):
        channel.layout(cell, Canvas(cell.cell, cell.kit))

    # the command line writes nothing for it
    path = tmp_path / "probe.yaml"
    path.write_text(yaml.safe_dump(mapping))
    out = tmp_path / "build"
    assert cli.main(["build", "--views", "gds", "--out", str(out), str(path)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_length_on_the_even_grid_is_drawn(tmp_path):
    mapping = probe(tmp_path, "xo y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.52", None)
    cell = description.from_mapping(mapping)
    channel.layout(cell, Canvas(cell.cell, cell.kit))


def test_two_substrate_nets_are_refused(tmp_path):
    mapping = probe(tmp_path, "xn2 y a vss2 vss2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35", "a y vdd vss vss2")
    cell = description.from_mapping(mapping)
    with pytest.raises(LayoutError, match="probe: nfet bulks on vss, vss2; one substrate net is drawn"):
        channel.layout(cell, Canvas(cell.cell, cell.kit))
