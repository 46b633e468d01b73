import pytest

from alkmirrorkit import cli, ringcheck
from alkmirrorkit.ringcheck import RingCheckError

from cases.rings import RingCell, box, closed
from conftest import ROOT

ALL = ("tap.drawing", "psdm.drawing", "li1.drawing", "met1.drawing", "licon1.drawing", "mcon.drawing")


def verdict(cell, tmp_path, ring="ptap"):
    return ringcheck.check(cell.write(tmp_path / "ringcase.gds"), ring)


def test_closed_ring(tmp_path):
    result = verdict(closed(), tmp_path)
    assert result.passed, result.line()
    assert "ptap ring closed in tap, li1 and met1" in result.line()


def test_double_ring(tmp_path):
    cell = RingCell()
    cell.ring("ptap", (-2.0, -2.0, 10.0, 7.0))
    cell.ring("ntap", (0.0, 0.0, 8.0, 5.0))
    cell.add("nwell.drawing", ringcheck.db.Region(box(-0.6, -0.6, 8.6, 5.6)))
    cell.device(2.0, 1.5, 6.0, 3.5)
    result = verdict(cell, tmp_path, "double")
    assert result.passed, result.line()
    result = verdict(cell, tmp_path, "ptap")
    assert "ntap tap ring not declared (1 closed, 0 declared)" in result.line()


def test_inner_ring_declared_outer(tmp_path):
    cell = RingCell()
    cell.ring("ntap", (-2.0, -2.0, 10.0, 7.0))
    cell.ring("ptap", (0.0, 0.0, 8.0, 5.0))
    cell.device(2.0, 1.5, 6.0, 3.5)
    assert "ntap ring not inside the ptap ring" in verdict(cell, tmp_path, "double").line()


def test_gap_one_grid_step_in_the_tap_alone(tmp_path):
    cell = closed()
    cell.cut(["tap.drawing"], 7.9, 2.5, 8.5, 2.505)
    line = verdict(cell, tmp_path).line()
    assert "FAIL: ptap tap ring open (0 closed, 1 declared)" in line


def test_gap_through_every_layer(tmp_path):
    cell = closed()
    cell.cut(ALL, 7.9, 2.5, 8.5, 2.8)
    assert "ptap tap ring open" in verdict(cell, tmp_path).line()


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_gap_in_one_strap_over_a_closed_tap(tmp_path, layer):
    cell = closed()
    cell.cut([f"{layer}.drawing"], 7.9, 2.5, 8.5, 2.505)
    line = verdict(cell, tmp_path).line()
    assert line.endswith(f"FAIL: {layer} over the ptap ring open")


def test_device_just_outside(tmp_path):
    cell = closed()
    cell.add("diff.drawing", ringcheck.db.Region(box(8.42, 1.0, 9.0, 2.0)))
    line = verdict(cell, tmp_path).line()
    assert "diff outside the ptap ring at (8.42, 1.0)" in line


def test_poly_on_the_ring(tmp_path):
    cell = closed()
    cell.add("poly.drawing", ringcheck.db.Region(box(7.0, 2.0, 8.2, 2.5)))
    assert "poly outside the ptap ring" in verdict(cell, tmp_path).line()


def test_tap_island_inside_and_outside(tmp_path):
    cell = closed()
    cell.tap("ntap", 0.5, 0.5, 1.0, 1.0)
    assert verdict(cell, tmp_path).passed
    cell.tap("ntap", 9.0, 0.5, 9.5, 1.0)
    assert "tap island outside the ptap ring" in verdict(cell, tmp_path).line()


def test_ring_with_two_holes(tmp_path):
    cell = closed()
    cell.tap("ptap", 0.0, 0.5, 8.0, 0.91)
    assert "ptap tap polygon with 2 holes" in verdict(cell, tmp_path).line()


def test_contact_pitch_at_the_limit(tmp_path):
    limits = ringcheck.max_pitches(ringcheck.rule_table.load())
    assert limits == {"licon1.drawing": 0.68, "mcon.drawing": 0.72}
    result = verdict(closed(gaps={("licon1.drawing", "bottom"): 0.68}), tmp_path)
    assert result.passed, result.line()
    assert "ptap licon at most 0.68 um apart" in result.line()


@pytest.mark.parametrize("name, label, step", [("licon1.drawing", "licon", 0.685), ("mcon.drawing", "mcon", 0.725)])
def test_contact_pitch_one_step_past(tmp_path, name, label, step):
    line = verdict(closed(gaps={(name, "right"): step}), tmp_path).line()
    assert f"{label} on the ptap ring {step} um apart on the right side" in line


def test_worst_side_in_both_orders(tmp_path):
    line = verdict(closed(gaps={("licon1.drawing", "bottom"): 0.6, ("licon1.drawing", "top"): 0.7}), tmp_path).line()
    assert "0.7 um apart on the top side" in line
    line = verdict(closed(gaps={("licon1.drawing", "bottom"): 0.7, ("licon1.drawing", "top"): 0.6}), tmp_path).line()
    assert "0.7 um apart on the bottom side" in line


def test_no_ring(tmp_path):
    cell = RingCell()
    cell.device(2.0, 1.5, 6.0, 3.5)
    assert "ptap tap ring open (0 closed, 1 declared)" in verdict(cell, tmp_path).line()


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(RingCheckError, match="layout not found"):
        ringcheck.check(tmp_path / "absent.gds", "ptap")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    with pytest.raises(RingCheckError, match="cannot read"):
        ringcheck.check(garbled, "ptap")
    with pytest.raises(RingCheckError, match="unknown ring 'loop'"):
        ringcheck.check(garbled, "loop")


def test_command_line(tmp_path, capsys):
    good = closed().write(tmp_path / "good.gds")
    bad = tmp_path / "bad.gds"
    bad.write_text("garbled")
    assert cli.main(["ringcheck", "--ring", "ptap", str(good)]) == 0
    assert cli.main(["ringcheck", "--ring", "ptap", str(good), str(bad), str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("ring   ringcase  ok:")
    assert lines[1].startswith("ring   ringcase  ok:")
    assert lines[2].startswith("ring   bad  FAIL: ") and "cannot read" in lines[2]
    assert lines[3].startswith("ring   absent  FAIL: ") and "not found" in lines[3]


def test_committed_cells(tmp_path, capsys):
    paths = sorted(path for path in (ROOT / "cells").glob("*.yaml") if not any(f"kind: {kind}" in path.read_text() for kind in ("block", "netlist", "cap")))
    assert cli.main(["build", "--views", "gds", "--out", str(tmp_path)] + [str(path) for path in paths]) == 0
    layouts = [str(tmp_path / "gds" / f"{path.stem}.gds") for path in paths]
    assert cli.main(["ringcheck", "--descriptions", str(ROOT / "cells")] + layouts) == 0
    assert capsys.readouterr().out.count(" ok: ") == len(paths)


@pytest.mark.parametrize(
    "inner, outer",
    [
        ([(0.0, 0.0, 8.0, 5.0), (0.0, 5.0, 4.0, 9.0)], [(-0.41, -0.41, 8.41, 5.41), (-0.41, -0.41, 4.41, 9.41)]),
        ([(0.0, 0.0, 8.0, 4.0), (0.0, 0.0, 6.0, 5.0)], [(-0.41, -0.41, 8.41, 5.41)]),
    ],
    ids=["l_shaped", "notched_hole"],
)
def test_ring_not_rectangular(tmp_path, inner, outer):
    cell = RingCell()
    cell.outline_ring("ptap", inner, outer)
    cell.device(2.0, 1.5, 5.0, 3.5)
    line = verdict(cell, tmp_path).line()
    assert line.endswith("FAIL: ptap ring is not rectangular, so its contact pitch is not checked"), line


@pytest.mark.parametrize("tops", [0, 2])
def test_one_top_cell_only(tmp_path, tops):
    if tops:
        cell = closed()
        cell.second_top()
        path = cell.write(tmp_path / "tops.gds")
    else:
        path = tmp_path / "tops.gds"
        ringcheck.db.Layout().write(str(path))
    with pytest.raises(RingCheckError, match=f"expected one top cell, found {tops}"):
        ringcheck.check(path, "ptap")


@pytest.mark.parametrize(
    "name, side, limit, step",
    [("licon1.drawing", "bottom", 0.68, 0.685), ("mcon.drawing", "left", 0.72, 0.725), ("licon1.drawing", "right", 0.68, 0.685)],
)
def test_first_contact_from_the_end_of_a_side(tmp_path, name, side, limit, step):
    label = name.split(".")[0].rstrip("1")
    result = verdict(closed(firsts={(name, side): limit}), tmp_path)
    assert result.passed, result.line()
    assert f"ptap {label} at most {limit} um apart" in result.line()
    line = verdict(closed(firsts={(name, side): step}), tmp_path).line()
    assert f"{label} on the ptap ring {step} um apart on the {side} side (at most {limit} um)" in line
