import pytest
import yaml

from alkmirrorkit import cli, description, netlist, primitives, rules
from alkmirrorkit.primitives import cap

from conftest import ROOT, changed_mapping

CAP = {"cell": "probe", "kind": "cap", "unit": 8.5, "rows": 1, "columns": 1}


@pytest.fixture(scope="module")
def committed():
    cell = description.load(ROOT / "cells" / "cap_mim.yaml")
    return cell, cap.plan(cell, rules.load())


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def test_planned_units(committed):
    cell, layout = committed
    assert (cell.unit, cell.rows, cell.columns) == (8.5, 2, 2)
    assert sorted((unit.row, unit.column) for unit in layout.units) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    first = layout.unit_at(0, 0).plate
    for unit in layout.units:
        x0, y0, x1, y1 = unit.plate
        assert (x1 - x0, y1 - y0) == pytest.approx((8.5, 8.5))
        assert (x0, y0) == pytest.approx((first[0] + unit.column * layout.pitch, first[1] + unit.row * layout.pitch))
        assert inside(unit.plate, layout.sheet)
        assert unit.cuts and all(inside(cut, unit.plate) for cut in unit.cuts)
        assert all(inside(cut, unit.metal) for cut in unit.cuts)
    assert layout.pitch > cell.unit


def test_planned_straps_join_neighbours(committed):
    _, layout = committed
    assert len(layout.straps) == 4
    for strap in layout.straps:
        joined = [unit for unit in layout.units if overlaps(strap, unit.metal) or touches(strap, unit.metal)]
        assert len(joined) == 2


def touches(strap, metal):
    sideways = strap[1] < metal[3] and metal[1] < strap[3] and (strap[0] == metal[2] or strap[2] == metal[0])
    upwards = strap[0] < metal[2] and metal[0] < strap[2] and (strap[1] == metal[3] or strap[3] == metal[1])
    return sideways or upwards


def test_one_unit_has_no_straps():
    cell = description.from_mapping(CAP)
    layout = cap.plan(cell, rules.load())
    assert len(layout.units) == 1
    assert layout.straps == []


def test_planned_labels(committed):
    _, layout = committed
    metal, box = layout.labels["bottom"]
    assert metal == "met3"
    assert inside(box, layout.landing)
    assert not any(overlaps(box, unit.plate) for unit in layout.units)
    metal, box = layout.labels["top"]
    assert metal == "met4"
    assert box == layout.unit_at(0, 0).metal


def test_core_nets(committed):
    cell, _ = committed
    view = cap.core(cell)
    nets = {}
    for layer, _, net in view.shapes:
        nets.setdefault(layer, set()).add(net)
    assert nets == {"met3.drawing": {"bottom"}, "capm.drawing": {"top"}, "met4.drawing": {"top"}}
    assert view.ports == ["top", "bottom"]


def test_labels_in_the_top_cell(committed):
    cell, layout = committed
    canvas = primitives.draw(cell)
    assert [top.name for top in canvas.layout.top_cells()] == ["cap_mim"]
    assert canvas.top.child_cells() == 0
    found = {}
    for metal in ("met3", "met4"):
        for shape in canvas.top.shapes(canvas.index(f"{metal}.label")).each():
            found[shape.text.string] = (metal, shape.text.x * 0.001, shape.text.y * 0.001)
    assert set(found) == {"top", "bottom"}
    for net, (metal, x, y) in found.items():
        planned_metal, box = layout.labels[net]
        assert metal == planned_metal
        assert box[0] <= x <= box[2] and box[1] <= y <= box[3]


def test_netlist_sizes(committed):
    cell, _ = committed
    assert netlist.write(cell).splitlines() == [
        ".subckt cap_mim top bottom",
        "XC top bottom sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=4 mult=4",
        ".ends",
    ]


@pytest.mark.parametrize(
    "values, message",
    [
        ({"rows": 0}, "probe: rows: expected a whole number of at least 1, got 0"),
        ({"unit": 1.5}, "probe: unit: 1.5 um is under the 2.0 um minimum"),
        ({"unit": "8.5um"}, "probe: unit: expected a number in um, got '8.5um'"),
        ({"columns": 2.5}, "probe: columns: expected a whole number of at least 1, got 2.5"),
        ({"kit": "nokit"}, "probe: kit: unknown kit 'nokit'"),
    ],
)
def test_bad_description_writes_nothing(tmp_path, capsys, values, message):
    path = tmp_path / "probe.yaml"
    path.write_text(yaml.safe_dump(changed_mapping(CAP, **values)))
    out = tmp_path / "build"
    assert cli.main(["build", "--views", "gds,spice", "--out", str(out), str(path)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_ring_checker_refuses_a_capacitor(tmp_path, capsys):
    assert cli.main(["build", "--views", "gds", "--out", str(tmp_path), str(ROOT / "cells" / "cap_mim.yaml")]) == 0
    capsys.readouterr()
    assert cli.main(["ringcheck", "--descriptions", str(ROOT / "cells"), str(tmp_path / "gds" / "cap_mim.gds")]) == 1
    assert capsys.readouterr().out.strip() == "ring   cap_mim  FAIL: the description declares no ring"
