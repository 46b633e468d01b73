import pytest

from alkmirrorkit import description, netlist, rules
from alkmirrorkit.primitives import mirror
from alkmirrorkit.primitives.row import DUMMY

from conftest import ROOT


@pytest.fixture(scope="module")
def committed():
    cell = description.load(ROOT / "cells" / "mirror_10to7.yaml")
    (_, row, _), = mirror.planned(cell, rules.load())
    return cell, row


def test_planned_gates(committed):
    cell, row = committed
    devices = [gate.device for gate in row.gates]
    assert devices.count("A") == 20
    assert devices.count("B") == 14
    assert devices.count(DUMMY) == 2
    assert devices[0] == devices[-1] == DUMMY
    assert row.breaks == set()


def test_planned_strip_nets(committed):
    cell, row = committed
    assert set(row.regions) == {"iin", "iout", "vss"}
    assert row.regions[0] == row.regions[-1] == "vss"
    assert row.regions[1::2] == ["vss"] * 18


def test_ports_are_labelled(committed):
    cell, _ = committed
    core = mirror.core(cell)
    assert set(core.rows[0][2]) == {"iin", "iout", "vss"}
    texts = {shape.text.string for shape in core.canvas.top.shapes(core.canvas.index("met1.label")).each()}
    assert texts == {"iin", "iout"}


def planned_junction_area(row, w, l):
    edges = []
    strip = 0
    for index, gate in enumerate(row.gates):
        if index in row.breaks:
            edges.append((row.gates[index - 1].x + l, row.strips[strip][1]))
            strip += 1
            edges.append((row.strips[strip][0], gate.x))
        elif index == 0:
            edges.append((row.strips[0][0], gate.x))
        else:
            edges.append((row.gates[index - 1].x + l, gate.x))
    edges.append((row.gates[-1].x + l, row.strips[-1][1]))
    active = set()
    for index, gate in enumerate(row.gates):
        if gate.device != DUMMY:
            first = index + sum(1 for place in row.breaks if place <= index)
            active.update((first, first + 1))
    return sum((edges[index][1] - edges[index][0]) * w for index in active)


def test_schematic_junctions_match_planned(committed):
    cell, row = committed
    planned = planned_junction_area(row, cell.w, cell.l)
    written = 0.0
    for line in netlist.write(cell).splitlines()[1:-1]:
        fields = dict(field.split("=") for field in line.split() if "=" in field)
        if line.startswith("XDUMMY"):
            continue
        written += (float(fields.get("as", 0.0)) + float(fields.get("ad", 0.0))) * int(fields["m"])
    assert planned > 0.0
    assert written == pytest.approx(planned, rel=0.05)
