from ..errors import LayoutError
from .shapes import WIDTH, Route, Tile, box, grown, inside, overlap, wire

PITCH = 0.56
SPACE = 0.14
# a clock or boosted plate keeps this far from the hold plate's guard, the guard as far again from the plate
GUARD_SPACE = 1.0
# plates keep this much more than capm asks, room for a metal 4 arm between them
ROOM = 0.6


def trunk(net, pins, y, layer="m2", stub="m1", owner="", extra=()):
    """A horizontal trunk at y across the pins, and a straight stub from each pin that is off it."""
    xs = [x for x, _ in pins] + [x for x, _ in extra]
    shapes = []
    if max(xs) - min(xs) > 1e-9:
        shapes.append(wire(layer, (min(xs), y), (max(xs), y), WIDTH[layer], net, owner))
    for x, pin_y in pins:
        if abs(pin_y - y) > 1e-9:
            shapes.append(wire(stub, (x, pin_y), (x, y), WIDTH[stub], net, owner))
    return shapes


def route(floorplan, block):
    spacings = floorplan.spacings
    regions = floorplan.regions
    cores = floorplan.cores
    bias = regions["bias"].box
    drive = regions["drive"].box
    inner = floorplan.ring

    def points(part, port):
        net = block.part(part).nets[port]
        return cores[part].points(net)

    routes = []

    # held gate: from the memory's gate along metal 2 to the gate switch's held node
    memory_core = cores["memory"]
    switch = cores["gate_switch"]
    gate = max(memory_core.points("ng"), key=lambda point: point[0])
    held = switch.point(switch.held)
    axis = gate[1]
    if abs(held[1] - axis) > 1e-6:
        raise LayoutError(f"the gate switch's held node is at y = {held[1]}, not on the gate strap at {axis}")
    floorplan.axis = axis
    drop = round((memory_core.box[2] + switch.box[0]) / 2, 6)
    held_shapes = [wire("m2", gate, held, WIDTH["m2"], "ng", "ng")]

    # the hold plate over the memory, its metal 4 arm out past capm.11 to a via stack on the held gate's route
    hold_part = next(part for part in block.parts if part.description.kind == "cap")
    hold = floorplan_tile(floorplan, hold_part.name, "ng", "vss", "hold", hold_part.description.unit,
                          hold_part.description.unit)
    arm = spacings.other_plate + WIDTH["m4"] / 2
    hold.x = round(drop - arm - hold.w, 6)
    hold.y = round(axis - hold.l / 2, 6)
    held_shapes.append(wire("m4", (hold.plate[2], axis), (drop, axis), WIDTH["m4"], "ng", "ng"))
    routes.append(Route("ng", held_shapes, "memory"))

    # metal 2 at vss on both sides of the held gate's run, a spacing past each of its ends
    trunk_box = held_shapes[0].box
    reach = (trunk_box[0] - SPACE, trunk_box[2] + SPACE)
    shields = [wire("m2", (reach[0], axis + side * PITCH), (reach[1], axis + side * PITCH), WIDTH["m2"], "vss",
                    "shield") for side in (1, -1)]

    # metal 4 at vss around the hold plate and its arm
    guarded = (hold.plate[0], hold.plate[1], drop + WIDTH["m4"] / 2, hold.plate[3])
    ring = grown(guarded, GUARD_SPACE + WIDTH["m4"] / 2)
    guard = [
        wire("m4", (ring[0], ring[1]), (ring[2], ring[1]), WIDTH["m4"], "vss", "guard"),
        wire("m4", (ring[0], ring[3]), (ring[2], ring[3]), WIDTH["m4"], "vss", "guard"),
        wire("m4", (ring[0], ring[1]), (ring[0], ring[3]), WIDTH["m4"], "vss", "guard"),
        wire("m4", (ring[2], ring[1]), (ring[2], ring[3]), WIDTH["m4"], "vss", "guard"),
    ]
    routes.append(Route("vss", shields + guard, "memory"))

    # switch gates: straight from each gate pin to the drive's edge, so gsw and gdum mirror each other about ng
    exits = {}
    for part, port, net in (("gate_switch", "g", "gsw"), ("gate_switch", "gd", "gdum"),
                            ("input_switch", "g", "gin"), ("output_switch", "g", "gout")):
        core_ = cores[part]
        pin = max(points(part, port), key=lambda point: point[0]) if core_.turned else max(
            points(part, port), key=lambda point: point[1])
        start = pin
        shapes = []
        if not core_.turned:
            # a gate strap on top: up to the first free level clear of the core, then across
            taken = [shape for route_ in routes for shape in route_.shapes if shape.layer == "m2"]
            level = round(core_.box[3] + PITCH / 2, 6)
            while abs(level - axis) < 2 * PITCH or any(
                    overlap(wire("m2", (pin[0], level), (drive[0], level), WIDTH["m2"], net).box,
                            grown(shape.box, PITCH / 2)) for shape in taken):
                level = round(level + PITCH, 6)
            shapes.append(wire("m1", pin, (pin[0], level), WIDTH["m1"], net, net))
            start = (pin[0], level)
        shapes.append(wire("m2", start, (drive[0], start[1]), WIDTH["m2"], net, net))
        exits[net] = (drive[0], start[1])
        routes.append(Route(net, shapes, "memory"))

    def free(pins, start, step, extra=()):
        """The first level from start, stepping by step, where a trunk across the pins clears every metal 2."""
        xs = [x for x, _ in pins] + [x for x, _ in extra]
        taken = [shape for route_ in routes for shape in route_.shapes if shape.layer == "m2"]
        level = round(start, 6)
        for _ in range(200):
            trunk_box = box(min(xs) - PITCH, level - PITCH / 2, max(xs) + PITCH, level + PITCH / 2)
            if not any(overlap(trunk_box, shape.box) for shape in taken):
                return level
            level = round(level + step, 6)
        raise LayoutError(f"no free metal 2 level for a trunk from {min(xs):.2f} to {max(xs):.2f} um")

    # local nets, each on a trunk near its pins' mean height
    for net, pins, region in (("ns", points("ncg_diode", "s") + points("ncg_tail", "d"), "memory"),
                              ("xo", points("bias_mirror", "iout1") + points("bias_cascode", "s"), "bias")):
        pins = _thinned(pins)
        level = free(pins, sum(y for _, y in pins) / len(pins), PITCH)
        routes.append(Route(net, trunk(net, pins, level), region))
    reference = _thinned(points("bias_mirror", "iin"))
    level = free(reference, reference[0][1], PITCH, [(inner[0], reference[0][1])])
    routes.append(Route("ibias", trunk("ibias", reference, level, extra=[(inner[0], level)]), "bias"))

    # nets between the memory and the bias well, on tracks over the well from its lower edge up
    channel = {
        "nd": points("memory", "d") + points("gate_switch", "d") + points("input_switch", "s")
        + points("output_switch", "s") + points("bias_cascode", "d"),
        "ncg": points("memory", "ncg") + points("ncg_diode", "d") + points("ncg_tail", "g")
        + points("pcg_source", "g") + points("bias_mirror", "iout2"),
        "pcg": points("pcg_source", "d") + points("pcg_diode", "d") + points("bias_cascode", "g"),
        "iin": points("input_switch", "d"),
        "iout": points("output_switch", "d"),
    }
    for net, pins in channel.items():
        pins = _thinned(pins)
        port = [(inner[0], bias[1])] if net in ("iin", "iout") else []
        level = free(pins, bias[1] + spacings.enclosure + PITCH / 2, PITCH, port)
        if level > bias[3]:
            raise LayoutError(f"no track for {net} over the bias well")
        extra = [(inner[0], level)] if port else []
        routes.append(Route(net, trunk(net, pins, level, extra=extra), "memory"))

    floorplan.tiles.append(hold)
    floorplan.routes.extend(routes)
    drive_routes(floorplan, exits)


def _thinned(pins):
    """One pin a column: the fingers of a row that share a net are already joined on its rail."""
    seen = {}
    for x, y in pins:
        seen.setdefault(round(y, 3), []).append(x)
    found = []
    for y, xs in seen.items():
        found.append((round(min(xs), 6), y))
        if max(xs) - min(xs) > 1e-9:
            found.append((round(max(xs), 6), y))
    return sorted(set(found))


def floorplan_tile(floorplan, name, top, bottom, kind, w, l):
    return Tile(name, top, bottom, kind, w, l, spacing=floorplan.spacings.caps)


# the drive: its devices where the layout put them, its capacitors over the cell, its nets on tracks


def drive_routes(floorplan, exits):
    spacings = floorplan.spacings
    layout = floorplan.layout
    estimate = floorplan.drive
    drive = floorplan.regions["drive"].box
    memory = floorplan.regions["memory"].box
    cell = floorplan.box
    dx, dy = drive[0], drive[1]

    def moved(point):
        return (round(point[0] + dx, 6), round(point[1] + dy, 6))

    pins = {net: [moved(point) for point in points] for net, points in layout.pins.items()}
    bands = [(low + dy, high + dy) for low, high in layout.pair_bands]

    # the drive's capacitors: each plate right of the memory region, the kick plates off the bias well where they fit
    tiles = [floorplan_tile(floorplan, device.name, device.top, device.bottom,
                            "reservoir" if device.bottom == "vss" else "kick", device.w, device.l)
             for device in estimate.capacitors]
    kicks = [tile for tile in tiles if tile.kind == "kick"]
    reservoirs = [tile for tile in tiles if tile.kind == "reservoir"]
    keep_out = grown(memory, GUARD_SPACE)
    hold = floorplan.tiles[0]
    guard_box = grown((hold.plate[0], hold.plate[1], floorplan.axis, hold.plate[3]), 2 * GUARD_SPACE)
    # kick plates keep off the bias well where they can, so that their edges reach only the drive's own nets
    # every plate of the drive lies right of the memory region, so that no net of the drive passes over it
    blocked = [keep_out, guard_box]
    area = (keep_out[2], cell[1], cell[2], cell[3])
    try:
        place_tiles(kicks, area, blocked + [floorplan.regions["bias"].well], spacings, [])
    except LayoutError:
        place_tiles(kicks, area, blocked, spacings, [])
    place_tiles(reservoirs, area, blocked, spacings, kicks)
    floorplan.tiles.extend(tiles)

    # a kick plate's bottom is reached at its landing, a top plate through a metal 4 arm past capm.11
    for tile in kicks:
        landing = (round(tile.sheet[0] + tile.spacing.landing / 2, 6), round((tile.plate[1] + tile.plate[3]) / 2, 6))
        pins.setdefault(tile.bottom, []).append(landing)
    # a boosted node's rail runs along its well; its plates come down beside them onto the drive's tracks
    routes = []
    for net, (x0, y, x1) in layout.rails.items():
        shapes = [wire("m1", moved((x0, y)), moved((x1, y)), WIDTH["m1"], net, net)]
        centre = moved(((x0 + x1) / 2, y))
        pins.setdefault(net, []).append(centre)
        for tile in tiles:
            if tile.top != net:
                continue
            taken = [shape for other in tiles for shape in other.shapes() if shape.layer == "m4"]
            taken += [shape for route_ in routes + floorplan.routes for shape in route_.shapes if shape.layer == "m4"]
            shape, drop = arm(tile, centre, spacings, net, keep_out, taken, floorplan.ring)
            shapes.append(shape)
            pins[net].append(drop)
        routes.append(Route(net, shapes, "drive"))

    # ports: the switch gates from where the memory's routes end, the clocks to the cell's right edge
    for net, point in exits.items():
        pins.setdefault(net, []).append(point)
    for index, net in enumerate(estimate.ports):
        if net in ("phi1", "phi1a", "phi2"):
            inside_ = [point for point in pins.get(net, [])]
            if not inside_:
                raise LayoutError(f"drive: clock {net} reaches no device")
            pins[net].append((round(drive[2], 6), inside_[0][1]))

    nets = sorted(net for net in pins if net not in ("vdd", "vss"))
    obstacles = [shape for route_ in floorplan.routes + routes for shape in route_.shapes if shape.layer == "m2"]
    routes += channel_routes(nets, pins, bands, drive, obstacles)
    floorplan.routes.extend(routes)


def arm(tile, target, spacings, net, keep_out=None, taken=(), within=None):
    """Metal 4 from the plate's side nearest the target out past capm.11, where a via stack takes the net down;
    the arm and the point where it drops."""
    plate = tile.plate
    reach = spacings.other_plate + WIDTH["m4"] / 2
    sides = []
    for share in (0.5, 0.25, 0.75):
        x = round(plate[0] + share * (plate[2] - plate[0]), 6)
        y = round(plate[1] + share * (plate[3] - plate[1]), 6)
        sides += [((plate[2], y), (plate[2] + reach, y)), ((plate[0], y), (plate[0] - reach, y)),
                  ((x, plate[3]), (x, plate[3] + reach)), ((x, plate[1]), (x, plate[1] - reach))]
    clearance = spacings.m4_space + WIDTH["m4"] / 2
    best = None
    for start, out in sides:
        shape = wire("m4", start, out, WIDTH["m4"], net, tile.name)
        if keep_out is not None and overlap(shape.box, keep_out):
            continue
        if within is not None and not inside(shape.box, within):
            continue
        if any(overlap(shape.box, grown(other.box, clearance)) for other in taken if other.net != net):
            continue
        distance = abs(out[0] - target[0]) + abs(out[1] - target[1])
        if best is None or distance < best[0]:
            best = (distance, shape, (round(out[0], 6), round(out[1], 6)))
    if best is None:
        raise LayoutError(f"capacitor {tile.name}: no side of its plate is free for the metal 4 arm of {net}")
    return best[1], best[2]


def place_tiles(tiles, area, forbidden, spacings, others):
    """Plates from the bottom left of the area, each clear of the others by capm.11 or, on one sheet, capm.2a."""
    placed = []
    for tile in sorted(tiles, key=lambda item: -item.w * item.l):
        best = None
        blockers = [(other, True) for other in others] + [(other, False) for other in placed]
        xs = {area[0] + tile.spacing.landing}
        ys = {area[1] + tile.spacing.m3_over_plate}
        for other, _ in blockers:
            xs.update({other.sheet[2] + spacings.other_plate + ROOM + tile.spacing.landing,
                       other.plate[2] + spacings.shared_plate + ROOM, other.plate[0]})
            ys.update({other.sheet[3] + spacings.other_plate + ROOM + tile.spacing.m3_over_plate,
                       other.plate[3] + spacings.shared_plate + ROOM, other.plate[1]})
        for box_ in forbidden:
            xs.add(box_[2] + tile.spacing.landing)
            ys.add(box_[3] + tile.spacing.m3_over_plate)
        for y in sorted(ys):
            for x in sorted(xs):
                tile.x, tile.y = round(x, 6), round(y, 6)
                if not inside(tile.sheet, area):
                    continue
                if any(overlap(tile.sheet, box_) is not None for box_ in forbidden):
                    continue
                if all(tiles_clear(tile, other, spacings, ROOM) for other in others + placed):
                    best = (y, x)
                    break
            if best:
                break
        if best is None:
            raise LayoutError(f"capacitor {tile.name} does not fit in {area}")
        tile.y, tile.x = best
        placed.append(tile)
    return placed


def tiles_clear(first, second, spacings, room=0.0):
    """capm.2a between plates on one sheet, capm.11 from a plate to another net's sheet; room adds to either."""
    if first.bottom == second.bottom:
        return _distance(first.plate, second.plate) >= spacings.shared_plate + room - 1e-9
    return (_distance(first.plate, second.sheet) >= spacings.other_plate + room - 1e-9
            and _distance(second.plate, first.sheet) >= spacings.other_plate + room - 1e-9)


def _distance(first, second):
    dx = max(0.0, max(first[0], second[0]) - min(first[2], second[2]))
    dy = max(0.0, max(first[1], second[1]) - min(first[3], second[3]))
    return (dx * dx + dy * dy) ** 0.5


def channel_routes(nets, pins, bands, drive, obstacles=()):
    """Each net on a metal 2 track over the logic pair nearest each of its pins, the pairs joined on metal 1."""
    def band_of(y):
        return min(range(len(bands)), key=lambda index: 0 if bands[index][0] <= y <= bands[index][1]
                   else min(abs(y - bands[index][0]), abs(y - bands[index][1])))

    spans = {}
    for net in nets:
        for point in pins[net]:
            spans.setdefault((band_of(point[1]), net), []).append(point)

    # a net over several pairs is joined on one metal 1 column at its middle pin; its trunks reach that column
    columns = {}
    for net in nets:
        bands_of = {band for band, name in spans if name == net}
        if len(bands_of) > 1:
            xs = sorted(x for (band, name), points in spans.items() if name == net for x, _ in points)
            columns[net] = xs[len(xs) // 2]

    # left-edge assignment of tracks in each band, spread evenly over its height
    tracks = {}
    for index, (low, high) in enumerate(bands):
        members = []
        for (band, net), points in spans.items():
            if band != index:
                continue
            xs = [x for x, _ in points] + ([columns[net]] if net in columns else [])
            members.append((min(xs), max(xs), net))
        ends = []
        assigned = {}
        for left, right, net in sorted(members):
            for number, end in enumerate(ends):
                if left > end + PITCH:
                    ends[number] = right
                    assigned[net] = number
                    break
            else:
                ends.append(right)
                assigned[net] = len(ends) - 1
        step = (high - low) / (len(ends) + 1) if ends else 0
        spans_of = {net: (left, right) for left, right, net in members}
        placed = []
        for net, number in sorted(assigned.items(), key=lambda entry: entry[1]):
            left, right = spans_of[net]
            wanted = low + step * (number + 1)

            # a track that would meet another metal 2 shape moves along the band to the nearest free level
            for shift in sorted({0.0} | {sign * 0.01 * count for count in range(1, 200) for sign in (1, -1)},
                                key=abs):
                y = round(wanted + shift, 6)
                if not low <= y <= high:
                    continue
                clear = WIDTH["m2"] / 2 + SPACE
                candidate = box(left - clear, y - clear, right + clear, y + clear)
                if not any(overlap(candidate, other) for other in placed + [shape.box for shape in obstacles]):
                    break
            else:
                raise LayoutError(f"drive: no free track for {net} in pair {index}")
            tracks[(index, net)] = y
            placed.append(box(left, y - WIDTH["m2"] / 2, right, y + WIDTH["m2"] / 2))

    routes = []
    for net in nets:
        shapes = []
        levels = []
        for (band, name), points in spans.items():
            if name != net:
                continue
            y = tracks[(band, name)]
            levels.append(y)
            extra = [(columns[net], y)] if net in columns else []
            shapes += trunk(net, _thinned(points), y, owner=net, extra=extra)
        if net in columns:
            shapes.append(wire("m1", (columns[net], min(levels)), (columns[net], max(levels)), WIDTH["m1"], net, net))
        if shapes:
            routes.append(Route(net, shapes, "drive"))
    return routes
