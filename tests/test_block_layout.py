import os
import shutil
import subprocess
import sys
from collections import Counter

import pytest

from alkmirrorkit import description, netlist, rules
from alkmirrorkit.geometry import Canvas
from alkmirrorkit.primitives import channel
from alkmirrorkit.validate import validate

from conftest import ROOT

MEMORY = ROOT / "cells" / "si_memory.yaml"


@pytest.fixture(scope="module")
def memory():
    block = validate(description.load(MEMORY))
    canvas = Canvas(block.cell, block.kit)
    plan = channel.layout_block(block, canvas)
    return block, canvas, plan


def schematic_fingers(block):
    """Fingers of each model and size: the parts' own subcircuits from the schematic, each instanced once, with
    dummies that have every terminal on one net left out, and the booster as its own netlist flattens."""
    counts = Counter()
    booster = block.part("booster").description
    inside = False
    for line in netlist.write(block).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].startswith(f"{block.cell}_") and words[1] != booster.cell
            continue
        if not inside or not words or "w=" not in line:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) == 5 and len(set(plain[:4])) == 1:
            continue
        counts[(plain[-1], float(values["w"]), float(values["l"]))] += int(values.get("m", 1))
    _, devices = channel.flatten(booster.cell, booster.text, booster.subckt)
    for device in devices:
        if isinstance(device, channel.Mos):
            model = next(model for model, polarity in channel.MOS_MODELS.items() if polarity == device.polarity)
        else:
            model = channel.MIM_MODEL
        counts[(model, device.w, device.l)] += 1
    return counts


def test_every_finger_drawn_once_at_its_size(memory):
    block, _, plan = memory
    drawn = Counter()
    for item in plan.devices:
        device = item.device
        model = next(model for model, polarity in channel.MOS_MODELS.items() if polarity == device.polarity)
        drawn[(model, device.w, device.l)] += 1
        left, _, right, top = item.diff
        assert top == pytest.approx(device.w)
    for group in plan.groups:
        for placed in group.caps:
            drawn[(channel.MIM_MODEL, placed.device.w, placed.device.l)] += 1
    assert drawn == schematic_fingers(block)
    assert len(plan.devices) == 138
    names = [item.device.name for item in plan.devices]
    assert len(set(names)) == len(names)
    assert sum(name.startswith("memory_XMA_") for name in names) == 8
    assert sum(name.startswith("bias_mirror_XMB_") for name in names) == 32


def test_parts_keep_their_nets(memory):
    _, _, plan = memory
    devices = {item.device.name: item.device for item in plan.devices}
    memory_finger = devices["memory_XMA_1"]
    assert (memory_finger.drain, memory_finger.gate, memory_finger.source) == ("memory/mid_a", "ng", "vss")
    cascode = devices["memory_XCA_8"]
    assert (cascode.drain, cascode.gate, cascode.source) == ("nd", "ncg", "memory/mid_a")
    switch = devices["gate_switch_XMA"]
    assert (switch.drain, switch.gate, switch.source, switch.w, switch.l) == ("nd", "gsw", "ng", 1.03, 0.35)
    dummy = devices["gate_switch_XMB"]
    assert (dummy.drain, dummy.gate, dummy.source, dummy.w) == ("ng", "gdum", "ng", 0.645)
    assert devices["booster_xl1/xpb"].source == "booster/xl1/mid"
    assert devices["booster_xdin/xn"].drain == "gin"


def test_wells_of_the_pfets(memory):
    _, _, plan = memory
    members = {}
    for segment in plan.segments:
        for item in segment.items:
            assert item.device.bulk == segment.net
            members.setdefault(segment.net, set()).add(item.device.name)
    assert set(members) == {"vdd", "booster/x1", "booster/xd", "booster/x2"}
    assert members["booster/x1"] == {"booster_xp1", "booster_xdin/xp", "booster_xdsw/xp"}
    assert members["booster/x2"] == {"booster_xp2", "booster_xdout/xp"}
    assert sum(name.startswith(("bias_mirror_", "bias_cascode_", "pcg_diode_")) for name in members["vdd"]) == 57
    assert len(plan.banks) == 4


def rows_of(plan):
    for bank in plan.banks:
        for segment in bank.plan.segments:
            yield segment.items
        yield bank.plan.nfets


def test_fingers_of_a_part_share_diffusion(memory):
    _, _, plan = memory
    planner = plan.banks[0].planner
    joins = Counter()
    shared = Counter()
    for row in rows_of(plan):
        for first, second in zip(row, row[1:]):
            assert ("right" in first.abutted) == ("left" in second.abutted)
            if "right" not in first.abutted:
                assert first.diff[2] < second.diff[0]
                continue
            net = first.net_on("right")
            joins[first.device.part] += 1
            shared[(first.device.part, net)] += 1
            assert second.device.part == first.device.part
            assert second.net_on("left") == net
            assert (second.device.w, second.device.bulk) == (first.device.w, first.device.bulk)

            # one contact column between the two gates, lifted to a pin unless it is the strip's net
            column = first.gate_column + planner.pin_offsets(first.device)
            assert second.gate_column == column + planner.pin_offsets(second.device)
            assert second.diff[0] < first.diff[2]
            pins = [(pin.net, pin.column) for item in (first, second) for pin in item.pins[1:] if pin.column == column]
            assert pins == ([] if net == first.device.bulk else [(net, column)] * 2)
    assert joins == {"bias_mirror": 37, "bias_cascode": 15, "memory": 14}
    assert shared == {
        ("bias_mirror", "vdd"): 17,
        ("bias_mirror", "xo"): 16,
        ("bias_mirror", "ibias"): 2,
        ("bias_mirror", "ncg"): 2,
        ("bias_cascode", "xo"): 7,
        ("bias_cascode", "nd"): 8,
        ("memory", "vss"): 3,
        ("memory", "memory/mid_a"): 7,
        ("memory", "nd"): 4,
    }

    # the memory and its cascode run as two unbroken rows, the switches alone between them
    held = plan.banks[0].plan.nfets
    assert [sorted(item.abutted) for item in held[:8]] == [["right"]] + [["left", "right"]] * 6 + [["left"]]
    assert [item.abutted for item in held[8:10]] == [set(), set()]
    assert [sorted(item.abutted) for item in held[10:]] == [["right"]] + [["left", "right"]] * 6 + [["left"]]
    assert not any(item.abutted for item in plan.devices if item.device.part == "booster")


def test_held_parts_in_a_bank_of_their_own(memory):
    block, _, plan = memory
    assert channel.held_parts(block) == ["memory", "gate_switch", "hold"]
    held = plan.banks[0].plan
    parts = {item.device.name.rsplit("_", 1)[0] if item.device.name.startswith("memory_") else item.device.name
             for item in held.devices}
    assert parts == {"memory_XMA", "memory_XCA", "gate_switch_XMA", "gate_switch_XMB"}
    assert held.segments == []
    assert [group.net for group in held.groups] == ["ng"]
    for bank in plan.banks[1:]:
        assert not any(item.device.name.startswith(("memory_", "gate_switch_")) for item in bank.plan.devices)
        assert "ng" not in bank.plan.tracks
    assert "ng" not in plan.links


def test_held_gate_route(memory):
    _, _, plan = memory
    held = plan.banks[0].plan
    order = [item.device.name for item in held.nfets]
    assert [name.rsplit("_", 1)[0] for name in order[:8]] == ["memory_XMA"] * 8
    assert order[8:10] == ["gate_switch_XMB", "gate_switch_XMA"]
    assert [name.rsplit("_", 1)[0] for name in order[10:]] == ["memory_XCA"] * 8

    # the track ends at the gate switch, and no drive net runs beside it or shares its bank's channel
    left, right = held.spans["ng"]
    switch = next(item for item in held.nfets if item.device.name == "gate_switch_XMA")
    assert right <= switch.diff[2]
    assert all(not net.startswith("booster/") for net in held.tracks)
    row = held.tracks["ng"]
    beside = [net for net, track in held.tracks.items() if abs(track - row) == 1]
    for net in beside:
        low, high = held.spans[net]
        assert net == "memory/mid_a" or high <= left or low >= right

    # the plate lies over the held gates, and shared nets leave on the far side
    pitch = channel.Pitches(rules.load()).column
    placed = held.groups[0].caps[0]
    plate = placed.plan.units[0].plate
    gates = [item.gate_column * pitch for item in held.nfets if item.device.gate == "ng"]
    assert placed.landing * pitch < max(gates) and min(gates) < placed.landing * pitch + plate[2] - plate[0]
    for net in ("nd", "gsw", "gdum", "ncg"):
        assert plan.links[net] * pitch > right


def test_hold_capacitor_reaches_the_held_gate(memory):
    _, _, plan = memory
    holds = [(bank, group) for bank in plan.banks for group in bank.plan.groups if not group.well]
    assert len(holds) == 1
    bank, group = holds[0]
    assert group.net == "ng"
    assert [(placed.device.top, placed.device.bottom, placed.device.w) for placed in group.caps] == [("ng", "vss", 8.5)]
    pitch = channel.Pitches(rules.load()).column
    placed = group.caps[0]
    plate = placed.plan.units[0].plate
    assert group.contact * pitch > placed.landing * pitch + plate[2] - plate[0]
    assert channel.Pin("ng", group.contact, "point", placed.device.name) in bank.plan.points
    assert "ng" in bank.plan.tracks
    wells = [group.net for group in plan.groups if group.well]
    assert wells == ["booster/x1", "booster/xd", "booster/x2"]


def test_one_ring_around_everything(memory):
    _, canvas, plan = memory
    assert plan.ring is not None
    left, bottom, right, top = plan.ring
    inside = canvas.extent(["diff.drawing", "poly.drawing", "nwell.drawing", "capm.drawing", "met4.drawing"])
    assert left < inside[0] and bottom < inside[1] and inside[2] < right and inside[3] < top
    assert tuple(canvas.extent(["tap.drawing"])) == pytest.approx((left, bottom, right, top))


def test_port_labels(memory):
    block, canvas, plan = memory
    assert canvas.top.child_cells() == 0
    found = {shape.text.string for shape in canvas.top.shapes(canvas.index("met1.label")).each()}
    assert found == set(block.ports)
    assert set(plan.labels) == set(block.ports)


VIAS = """
from alkmirrorkit import description
from alkmirrorkit.geometry import Canvas
from alkmirrorkit.primitives import channel
from alkmirrorkit.validate import validate

block = validate(description.load("cells/si_memory.yaml"))
canvas = Canvas(block.cell, block.kit)
channel.layout_block(block, canvas)
print(canvas.top.shapes(canvas.index("via.drawing")).size())
"""


def test_gate_open_fault_leaves_out_one_via(tmp_path, memory):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    _, canvas, _ = memory
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "alkmirrorkit", copy / "alkmirrorkit", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", copy / "cells")
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "gate_open.patch")],
        cwd=copy,
        capture_output=True,
        text=True,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = subprocess.run(
        [sys.executable, "-c", VIAS],
        cwd=copy,
        capture_output=True,
        text=True,
        env=dict(os.environ, PYTHONPATH=str(copy)),
    )
    assert result.returncode == 0, result.stdout + result.stderr
    clean = canvas.top.shapes(canvas.index("via.drawing")).size()
    assert int(result.stdout) == clean - 1
