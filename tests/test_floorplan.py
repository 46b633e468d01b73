import copy

import pytest

from alkmirrorkit import rules as rule_table
from alkmirrorkit.blocks import drive, floorplan as floorplans, routes
from alkmirrorkit.blocks.shapes import Route, Shape, facings, inside, overlap, wire
from alkmirrorkit.errors import LayoutError
from alkmirrorkit.primitives import mirror


@pytest.fixture(scope="module")
def plan():
    return floorplans.check(floorplans.plan())


def held_shapes(plan):
    return [shape for route in plan.route("ng") for shape in route.shapes]


def test_regions_tile_the_cell_inside_its_ring(plan):
    boxes = [region.box for region in plan.regions.values()]
    assert set(plan.regions) == {"memory", "bias", "drive"}
    for index, first in enumerate(boxes):
        assert inside(first, plan.ring)
        for second in boxes[index + 1:]:
            assert overlap(first, second) is None
    ring = rule_table.load().snap_up(0.17 + 2 * 0.12)
    assert plan.box[2] - plan.ring[2] == pytest.approx(ring)
    assert sum(region.area for region in plan.regions.values()) < plan.area
    assert plan.area == pytest.approx((plan.box[2] - plan.box[0]) * (plan.box[3] - plan.box[1]))


def test_every_part_has_its_core_in_its_own_region(plan):
    memory = set(plan.regions["memory"].cores)
    bias = set(plan.regions["bias"].cores)
    assert memory == set(floorplans.MEMORY_PARTS)
    assert bias == set(floorplans.BIAS_PARTS)
    for core in plan.cores.values():
        assert inside(core.box, plan.regions[core.region].box)
    assert inside(plan.regions["bias"].well, plan.regions["bias"].box)


def test_a_core_is_the_size_of_its_planned_rows(plan):
    # the memory's two rows: 8 fingers of 4.54/0.52 under 8 cascodes of 5/0.5, a dummy at each end
    table = rule_table.load()
    block = floorplans.load()
    rows = mirror.planned(block.part("memory").description, table)
    lengths = [row.strips[-1][1] - row.strips[0][0] for _, row, _ in rows]
    heights = [max(row.strip_widths) + 2 * (dims.strap_gap + dims.pad) for _, row, dims in rows]
    # mid_a and the dummies' vss are on both rows, each joined on a metal 2 column right of the rows
    join = 0.27 + 2 * mirror.Vias(table, table.snap_up).pitch
    core = plan.cores["memory"]
    assert (core.width, core.height) == pytest.approx((max(lengths) + join, sum(heights) + 0.27))
    assert [len(row.gates) for _, row, _ in rows] == [10, 10]


def test_the_gate_switch_stands_beside_the_memory_gate(plan):
    memory, switch = plan.cores["memory"], plan.cores["gate_switch"]
    gate = max(memory.points("ng"), key=lambda point: point[0])
    assert switch.turned
    assert switch.point(switch.held)[1] == pytest.approx(gate[1])
    assert switch.box[0] - memory.box[2] == pytest.approx(0.27)
    assert plan.axis == pytest.approx(gate[1])


def test_held_gate_stays_in_the_memory_region_and_short(plan):
    shapes = held_shapes(plan)
    assert {shape.layer for shape in shapes} == {"m2", "m4"}
    for shape in shapes:
        assert inside(shape.box, plan.regions["memory"].box)

    # the trunk runs from the last memory gate to the switch's held node; the arm is capm.11 plus half a wire
    memory, switch = plan.cores["memory"], plan.cores["gate_switch"]
    gate = max(memory.points("ng"), key=lambda point: point[0])
    trunk = switch.point(switch.held)[0] - gate[0]
    assert plan.length("ng") == pytest.approx(trunk + 1.34 + 0.15)
    assert plan.length("ng") <= 15


def test_no_drive_net_crosses_the_memory_region(plan):
    memory = plan.regions["memory"].box
    inner = plan.drive_nets - set(floorplans.DRIVEN_GATES) - {"vdd", "vss"}
    assert {"x1", "xd", "x2", "k1", "t", "phi1"} <= inner | plan.boosted
    for shape in plan.shapes():
        if shape.net in inner | plan.boosted:
            assert overlap(shape.box, memory) is None, shape


def test_only_vss_runs_beside_the_held_gate(plan):
    found = facings(plan.shapes(), 8.0, "ng")
    beside = {(facing.second if facing.first.net == "ng" else facing.first).net for facing in found}
    assert beside == {"vss"}
    layers = {facing.first.layer for facing in found}
    assert layers == {"m2", "m4"}


def test_switch_gates_mirror_each_other_about_the_held_gate(plan):
    memory = plan.regions["memory"].box
    gsw = [shape for shape in plan.shapes() if shape.net == "gsw" and overlap(shape.box, memory)]
    gdum = [shape for shape in plan.shapes() if shape.net == "gdum" and overlap(shape.box, memory)]
    assert len(gsw) == len(gdum) == 1
    assert gsw[0].box[0] == pytest.approx(gdum[0].box[0])
    assert gsw[0].box[3] - plan.axis == pytest.approx(plan.axis - gdum[0].box[1])
    assert gsw[0].box[2] == pytest.approx(plan.regions["drive"].box[0] + 0.07)


def test_capacitors_keep_capm_rules(plan):
    spacings = plan.spacings
    assert (spacings.shared_plate, spacings.other_plate, spacings.plate_metal) == pytest.approx((0.84, 1.34, 0.14))
    tiles = plan.tiles
    assert sorted(tile.name for tile in tiles) == ["hold", "xc1", "xc2", "xcd", "xr1", "xr2", "xrd"]
    assert {tile.name for tile in tiles if tile.kind == "kick"} == {"xc1", "xcd", "xc2"}
    for index, first in enumerate(tiles):
        assert inside(first.sheet, plan.box)
        for second in tiles[index + 1:]:
            assert routes.tiles_clear(first, second, spacings)
    hold = plan.tile("hold")
    assert inside(hold.plate, plan.regions["memory"].box)
    assert hold.plate[2] - hold.plate[0] == pytest.approx(8.5)
    for tile in tiles:
        if tile.name != "hold":
            assert overlap(tile.sheet, plan.regions["memory"].box) is None


def test_the_plate_rule_at_its_limit(plan):
    spacings = plan.spacings
    first = copy.copy(plan.tile("xr1"))
    second = copy.copy(plan.tile("xr2"))
    first.x, first.y = 0.0, 0.0
    second.y = 0.0
    second.x = first.plate[2] + 0.84
    assert routes.tiles_clear(first, second, spacings)
    second.x = first.plate[2] + 0.835
    assert not routes.tiles_clear(first, second, spacings)

    # a kick plate on its own sheet: its sheet, which carries the landing, keeps capm.11 from the reservoir's plate
    kick = copy.copy(plan.tile("xc1"))
    kick.y = 0.0
    kick.x = first.plate[2] + 1.34 + kick.spacing.landing
    assert routes.tiles_clear(first, kick, spacings)
    kick.x -= 0.005
    assert not routes.tiles_clear(first, kick, spacings)


def _broken(plan, net, shapes):
    changed = copy.deepcopy(plan)
    for route in changed.routes:
        if route.net == net and route.region == "memory":
            route.shapes = shapes(route.shapes)
    return changed


def test_a_held_gate_just_over_15_um_is_refused(plan):
    arm = plan.length("ng") - (held_shapes(plan)[0].length - 0.14)
    for length, refused in ((15.0 - arm, False), (15.01 - arm, True)):
        changed = copy.deepcopy(plan)
        route = changed.route("ng")[0]
        trunk = route.shapes[0]
        y = (trunk.box[1] + trunk.box[3]) / 2
        start = trunk.box[0] + 0.07
        route.shapes[0] = wire("m2", (start, y), (start + length, y), 0.14, "ng")
        memory = changed.regions["memory"]
        memory.box = (memory.box[0], memory.box[1], start + length + 1, memory.box[3])
        assert changed.length("ng") == pytest.approx(length + arm)
        if refused:
            with pytest.raises(LayoutError, match="over 15 um"):
                floorplans.check_held(changed)
        else:
            floorplans.check_held(changed)


def test_a_held_gate_out_of_its_region_is_refused(plan):
    changed = copy.deepcopy(plan)
    memory = changed.regions["memory"]
    trunk = held_shapes(changed)[0]
    memory.box = (memory.box[0], memory.box[1], trunk.box[2] - 0.01, memory.box[3])
    with pytest.raises(LayoutError, match="ng leaves the memory region"):
        floorplans.check_held(changed)


def test_a_drive_net_over_the_memory_is_refused(plan):
    changed = copy.deepcopy(plan)
    memory = changed.regions["memory"].box
    changed.routes[-1].shapes.append(Shape("m2", (memory[0] + 1, memory[1] + 0.2, memory[0] + 2, memory[1] + 0.34),
                                           "swb", "swb"))
    with pytest.raises(LayoutError, match="drive net swb crosses the memory region"):
        floorplans.check(changed)


def test_a_missing_shield_is_refused(plan):
    changed = copy.deepcopy(plan)
    for route in changed.routes:
        if route.net == "vss":
            route.shapes = [shape for shape in route.shapes if shape.owner != "shield"]
    trunk = held_shapes(changed)[0]
    y = trunk.box[3] + 0.14 + 0.07
    changed.routes.append(Route("gin", [wire("m2", (trunk.box[0], y), (trunk.box[2], y), 0.14, "gin")], "memory"))
    with pytest.raises(LayoutError, match="gin runs beside ng on m2"):
        floorplans.check(changed)


def test_switch_gates_off_their_mirror_are_refused(plan):
    changed = copy.deepcopy(plan)
    for route in changed.routes:
        if route.net == "gdum" and route.region == "memory":
            shape = route.shapes[0]
            route.shapes[0] = Shape(shape.layer, (shape.box[0], shape.box[1] - 0.005, shape.box[2],
                                                  shape.box[3] - 0.005), shape.net, shape.owner)
    with pytest.raises(LayoutError, match="not symmetric about ng"):
        floorplans.check(changed)


def test_capacitors_too_close_are_refused(plan):
    changed = copy.deepcopy(plan)
    first, second = changed.tile("xr1"), changed.tile("xc1")
    second.x, second.y = first.plate[2] + 0.2, first.y
    with pytest.raises(LayoutError, match="closer than capm allows"):
        floorplans.check(changed)


def test_drive_estimate_counts_today_netlist():
    estimate = drive.estimate()
    assert len(estimate.transistors) == 58
    assert len(estimate.capacitors) == 6
    assert estimate.total_width == pytest.approx(64.78)
    assert [well.net for well in estimate.wells] == ["x1", "x2", "xd"]
    assert {item.instance for well in estimate.wells for item in well.stacks} == {
        "xdin", "xdsw", "xp1", "xdout", "xp2", "xsdum", "xspd", "xpd"}


def test_drive_estimate_follows_the_netlist_given(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(
        ".subckt small a y x vdd vss\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n"
        "xb x y x x sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5\n"
        "xc x y sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
        ".ends\n")
    estimate = drive.estimate(path, "small")
    assert len(estimate.transistors) == 3
    assert estimate.total_width == pytest.approx(5.42)
    assert [column.instance for column in estimate.columns] == ["xp", "xn"]

    # one finger: two 0.265 um ends and its 0.35 um gate; the 4 um pfet folds into two 2 um fingers
    assert estimate.columns[0].width == pytest.approx(0.265 * 2 + 0.35)
    well = estimate.wells[0]
    assert well.net == "x"
    stack = well.stacks[0]
    assert [finger.w for finger in stack.fingers] == [2.0, 2.0]
    assert stack.length == pytest.approx(0.265 * 2 + 2 * 0.5 + 0.28)
    assert well.width == pytest.approx(stack.length + 0.27 + 0.41 + 2 * 0.18)


def test_the_least_area_is_kept_whatever_the_order_of_widths(plan):
    width = plan.layout.width
    wider = round(width + 6.0, 6)
    one = floorplans.plan(widths=[width, wider])
    other = floorplans.plan(widths=[wider, width])
    assert one.area == pytest.approx(other.area)
    assert one.area == pytest.approx(min(floorplans.plan(widths=[value]).area for value in (width, wider)))


def test_a_missing_drive_or_description_fails(tmp_path):
    with pytest.raises(LayoutError, match="drive netlist not found"):
        drive.estimate(tmp_path / "none.spice")
    with pytest.raises(LayoutError, match="description not found"):
        floorplans.plan(tmp_path / "none.yaml")
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt clock_booster a vdd vss\nxp a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=one l=0.35\n.ends\n")
    with pytest.raises(LayoutError, match="size 'one' is not a number"):
        drive.estimate(path)
