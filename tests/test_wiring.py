import math

import pytest

from alkmirrorkit import capacitance, netlist
from alkmirrorkit.blocks import floorplan as floorplans, wiring
from alkmirrorkit.blocks.shapes import Shape
from alkmirrorkit.primitives import channel

from conftest import ROOT


@pytest.fixture(scope="module")
def table():
    return capacitance.load()


@pytest.fixture(scope="module")
def plan():
    return floorplans.check(floorplans.plan())


def test_two_parallel_wires_against_the_hand_figure(table):
    # two metal 1 wires 10 um long and 0.14 um wide, 0.5 um apart
    shapes = [Shape("m1", (0, 0, 10, 0.14), "a"), Shape("m1", (0, 0.64, 10, 0.78), "b")]
    found = wiring.estimate(shapes, table)

    # sidewall: 44 aF/um over the spacing plus magic's 0.25 um offset
    assert found[("a", "b", "coupling")] == pytest.approx(44 * 10 / (0.5 + 0.25) / 1000, rel=1e-6)

    # each to the substrate: 25.78 aF/um^2 of area and 40.57 aF/um of perimeter, less the facing edge's fringe that
    # the neighbour takes, 1 - (2/pi) atan(0.02 * 25.78 * 0.5) of it
    taken = 1 - 2 / math.pi * math.atan(0.02 * 25.78 * 0.5)
    ground = 10 * 0.14 * 25.78 + 2 * (10 + 0.14) * 40.57 - taken * 10 * 40.57
    assert found[("a", "vss", "ground")] == pytest.approx(ground / 1000, rel=1e-6)
    assert found[("b", "vss", "ground")] == pytest.approx(ground / 1000, rel=1e-6)
    assert ground / 1000 == pytest.approx(0.518, abs=0.001)


def test_a_crossing_couples_unless_a_layer_between_covers_it(table):
    low = Shape("m1", (0, 0, 10, 0.14), "a")
    high = Shape("m2", (5, -5, 5.14, 5), "b")
    found = wiring.estimate([low, high], table)
    assert found[("a", "b", "coupling")] == pytest.approx(0.14 * 0.14 * 133.86 / 1000, rel=1e-6)

    top = Shape("m3", (5, -5, 5.3, 5), "c")
    cover = Shape("m2", (4, -1, 6, 1), "vss")
    found = wiring.estimate([low, top, cover], table)
    assert ("a", "c", "coupling") not in found
    assert found[("a", "vss", "coupling")] == pytest.approx(2 * 0.14 * 133.86 / 1000, rel=1e-6)


def test_a_bottom_plate_over_device_rows(table):
    sheet = Shape("m3", (0, 0, 6, 5), "k1", "xc.sheet")
    plate = Shape("m4", (0.58, 0.14, 5.86, 4.86), "x1", "xc.plate")
    rows = [(0, 0, 6, 2)]
    found = wiring.estimate([sheet, plate], table, rows, {"xc.sheet": "sheet", "xc.plate": "plate"})

    # 12 um^2 over the rows at metal 3 over metal 1, 18 um^2 over the substrate, 22 um of perimeter
    assert found[("k1", "vss", "plate")] == pytest.approx((12 * 34.54 + 18 * 12.37 + 22 * 40.99) / 1000, rel=1e-6)
    assert ("k1", "x1", "coupling") not in found
    assert ("vss", "x1", "ground") not in found


def test_held_gate_trunk_against_the_hand_figure(plan, table):
    """The held gate's metal 2 run between its two vss shields, from the plan's own length."""
    trunk = [shape for route in plan.route("ng") for shape in route.shapes if shape.layer == "m2"][0]
    shields = [shape for route in plan.route("vss") for shape in route.shapes if shape.owner == "shield"]
    found = wiring.estimate([trunk] + shields, table)
    length = trunk.box[2] - trunk.box[0]
    spacing = 0.56 - 0.14

    # metal 2: 17.5 aF/um^2, 37.76 aF/um of perimeter, 50 aF/um of sidewall over (spacing + 0.3 um)
    coupling = 2 * 50 * length / (spacing + 0.3)
    taken = 1 - 2 / math.pi * math.atan(0.02 * 17.5 * spacing)
    ground = length * 0.14 * 17.5 + 2 * (length + 0.14) * 37.76 - 2 * taken * length * 37.76
    assert found[("ng", "vss", "coupling")] == pytest.approx(coupling / 1000, rel=1e-3)
    assert found[("ng", "vss", "ground")] == pytest.approx(ground / 1000, rel=1e-3)
    assert 4 < length < 6


def test_switch_gates_couple_equally_onto_the_held_gate(plan, table):
    capacitors = wiring.planned(plan, table)
    onto = dict(wiring.onto(capacitors, "ng"))
    assert onto.get("gsw", 0.0) == pytest.approx(onto.get("gdum", 0.0), abs=1e-3)
    assert set(onto) <= {"vss", "nd", "gsw", "gdum", "ncg"}
    assert onto["vss"] > 1.0


def test_largest_first_whatever_the_order():
    for items in ([("a", "b", 2.0), ("a", "c", 1.0)], [("a", "c", 1.0), ("a", "b", 2.0)]):
        capacitors = [wiring.Capacitor(first, second, value, "coupling", False) for first, second, value in items]
        assert wiring.onto(capacitors, "a") == [("b", 2.0), ("c", 1.0)]
        totals = wiring.per_net(capacitors)
        assert totals["a"] == pytest.approx((3.0, 0.0))


SMALL = """.subckt top a vss
x1 a n vss inner
x2 n a vss inner
.ends
.subckt inner p q vss
xm q p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xr q m vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
"""


def test_capacitors_go_where_their_nets_are():
    capacitors = [
        wiring.Capacitor("a", "vss", 1.0, "ground", False),
        wiring.Capacitor("x1/m", "vss", 2.0, "ground", False),
        wiring.Capacitor("x1/m", "x2/m", 3.0, "coupling", False),
    ]
    text = wiring.write(SMALL, "top", capacitors, "small")
    lines = text.splitlines()
    assert lines[0] == "* small"

    # x1's inner net is reached in a copy of its subcircuit that brings m out; x2's copy brings its own m out
    assert ".subckt inner__x1 p q vss m" in lines
    assert ".subckt inner__x2 p q vss m" in lines
    assert "x1 a n vss x1_m inner__x1" in lines
    assert "x2 n a vss x2_m inner__x2" in lines
    assert "cw2 m vss 2f" in lines
    assert "cw1 a vss 1f" in lines
    assert "cw3 x1_m x2_m 3f" in lines
    devices = [line for line in lines if line.startswith("xm") or line.startswith("xr")]
    assert len(devices) == 4 and len(set(devices)) == 2


def test_planned_netlists_keep_every_device(tmp_path):
    written = wiring.build(tmp_path)
    cell_text, drive_text = (path.read_text() for path in written[:2])
    block = floorplans.load()
    schematic = netlist.write(block)

    # every device of the schematic, finger by finger, at its own place in the hierarchy and its own size
    def devices(text, top):
        text = "\n".join(line for line in text.splitlines() if not line.startswith("cw"))
        return sorted((device.name, device.w, device.l) for device in channel.flatten(top, text, top, fingers=True)[1])

    assert devices(cell_text, "si_memory") == devices(schematic, "si_memory")
    drive_schematic = (ROOT / "cells" / "clock_booster.spice").read_text()
    assert devices(drive_text, "clock_booster") == devices(drive_schematic, "clock_booster")
    assert cell_text.count("\ncw") > 100
    assert all(line.split()[-1].endswith("f") for line in cell_text.splitlines() if line.startswith("cw"))
    drive_lines = [line for line in drive_text.splitlines() if line.startswith("cw")]
    assert drive_lines and ".subckt clock_booster phi1 phi1a phi2 gin gsw gdum gout vdd vss" in drive_text
    assert "* clock_booster with its planned wiring" in drive_text.splitlines()[0]
