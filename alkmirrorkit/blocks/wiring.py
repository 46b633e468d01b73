import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import capacitance
from .. import description as descriptions
from .. import netlist
from ..errors import AlkError, LayoutError
from . import floorplan as floorplans
from .shapes import LAYERS, crossings, facings, overlap

GROUND = "vss"
OUT = "build/planned"
DRIVE_CELL = "clock_booster"
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$")


@dataclass(frozen=True)
class Capacitor:
    """Planned wiring between two nets in fF; a net is a path from the cell, 'booster/xsdum/outb' for example."""

    first: str
    second: str
    value: float
    kind: str
    drive: bool


def estimate(shapes, table, covered=(), owners=None):
    """Capacitance of planned shapes, as magic extracts it from the kit's values.

    Each wire has its area and perimeter to the substrate, less the fringe that a facing neighbour takes away,
    each pair of facing edges the sidewall coupling, and each overlap of two layers its area coupling unless a
    layer between covers it. A metal 3 sheet whose net is not the ground, a MIM's bottom plate, takes the overlap
    with metal 1 over the device rows it covers. A MIM's top plate lies on its own capacitor and adds nothing to
    the ground. Returns {(net, net, kind): fF}."""
    found = {}
    owners = owners or {}

    def add(first, second, value, kind):
        if first == second:
            return
        first, second = sorted((first, second))
        key = (first, second, kind)
        found[key] = found.get(key, 0.0) + value / 1000.0

    wires = [shape for shape in shapes if owners.get(shape.owner) != "plate"]
    for shape in shapes:
        layer = table[shape.layer]
        role = owners.get(shape.owner)
        if role == "plate":
            continue
        if role == "sheet":
            rows = sum(_area(overlap(shape.box, area)) for area in covered)
            rows = min(rows, shape.area)
            value = (rows * table.overlap("m3", "m1") + (shape.area - rows) * layer.area
                     + shape.perimeter * layer.perimeter)
            add(shape.net, GROUND, value, "plate")
            continue
        add(shape.net, GROUND, shape.area * layer.area + shape.perimeter * layer.perimeter, "ground")

    for facing in facings(shapes, table.halo):
        first, second = facing.first, facing.second
        layer = table[first.layer]
        add(first.net, second.net, layer.coupling(facing.spacing, facing.length), "coupling")
        for shape in (first, second):
            if owners.get(shape.owner) in ("plate",):
                continue
            kind = "plate" if owners.get(shape.owner) == "sheet" else "ground"
            add(shape.net, GROUND, -layer.shielded(facing.spacing) * facing.length * layer.perimeter, kind)

    for upper, lower, area in crossings(shapes):
        if owners.get(upper.owner) == "plate" and upper.owner.rsplit(".", 1)[0] == lower.owner.rsplit(".", 1)[0]:
            # a top plate over its own bottom plate is the capacitor itself
            continue
        between = LAYERS[LAYERS.index(lower.layer) + 1:LAYERS.index(upper.layer)]
        common = overlap(upper.box, lower.box)
        if any(shape.layer in between and _covers(shape.box, common) for shape in wires):
            continue
        add(upper.net, lower.net, area * table.overlap(upper.layer, lower.layer), "coupling")
        if owners.get(upper.owner) not in ("plate", "sheet"):
            add(upper.net, GROUND, -area * table[upper.layer].area, "ground")
    return {key: value for key, value in found.items() if abs(value) > 1e-12}


def _area(common):
    return 0.0 if common is None else (common[2] - common[0]) * (common[3] - common[1])


def _covers(outer, inner):
    return (outer[0] <= inner[0] + 1e-9 and outer[1] <= inner[1] + 1e-9 and outer[2] >= inner[2] - 1e-9
            and outer[3] >= inner[3] - 1e-9)


def planned(floorplan, table=None):
    """The planned capacitors of the floorplan, each marked as the drive's own or the cell's."""
    table = table or capacitance.load()
    owners = {}
    shapes = []
    drive_owned = set()
    for route in floorplan.routes:
        for shape in route.shapes:
            shapes.append(shape)
            if route.region == "drive":
                drive_owned.add(id(shape))
    for tile in floorplan.tiles:
        sheet, plate = tile.shapes()
        sheet = type(sheet)(sheet.layer, sheet.box, sheet.net, f"{tile.name}.sheet")
        plate = type(plate)(plate.layer, plate.box, plate.net, f"{tile.name}.plate")
        owners[sheet.owner] = "sheet"
        owners[plate.owner] = "plate"
        shapes += [sheet, plate]
        if tile.kind != "hold":
            drive_owned.update({id(sheet), id(plate)})
    covered = floorplan.device_rows()

    # one estimate of everything, then each capacitor is the drive's when all its shapes are
    values = estimate(shapes, table, covered, owners)
    drive_values = estimate([shape for shape in shapes if id(shape) in drive_owned], table, covered, owners)
    capacitors = []
    for (first, second, kind), value in sorted(values.items()):
        inside = drive_values.get((first, second, kind), 0.0)
        inside = min(inside, value)
        if inside > 1e-9 and _drive_net(floorplan, first) and _drive_net(floorplan, second):
            capacitors.append(Capacitor(first, second, round(inside, 6), kind, True))
            rest = value - inside
        else:
            rest = value
        if rest > 1e-9:
            capacitors.append(Capacitor(first, second, round(rest, 6), kind, False))
    return capacitors


def _drive_net(floorplan, net):
    return net in floorplan.drive_nets or net in floorplan.drive.ports


def per_net(capacitors):
    """Total planned capacitance on each net, and its part to the ground."""
    totals = {}
    for item in capacitors:
        for net in (item.first, item.second):
            total, ground = totals.get(net, (0.0, 0.0))
            other = item.second if net == item.first else item.first
            totals[net] = (total + item.value, ground + item.value * (other == GROUND))
    return totals


def onto(capacitors, net):
    """Capacitance from each other net onto one net, largest first."""
    found = {}
    for item in capacitors:
        if net in (item.first, item.second):
            other = item.second if item.first == net else item.first
            found[other] = found.get(other, 0.0) + item.value
    return sorted(found.items(), key=lambda entry: (-entry[1], entry[0]))


# netlists with the capacitors inside the subcircuits that hold their nets


def _blocks(text):
    """Each subcircuit's name, ports and body lines, in order, with continuation lines joined."""
    blocks = {}
    order = []
    current = None
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if stripped.startswith("+") and current is not None and current[2]:
            current[2][-1] += " " + stripped[1:].strip()
            continue
        words = stripped.split()
        if words and words[0].lower() == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
            blocks[words[1]] = current
            order.append(words[1])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and stripped and not stripped.startswith("*"):
            current[2].append(stripped)
    return blocks, order


def _instances(blocks, name):
    found = {}
    for line in blocks[name][2]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model in blocks:
            found[words[0].lower()] = (plain[:-1], model)
    return found


class Hierarchy:
    """A netlist read as subcircuits, into which capacitors are put at the deepest level that holds both nets;
    an inner net needed higher up is brought out as a port of a copy of each subcircuit on its way."""

    def __init__(self, text, top):
        self.blocks, self.order = _blocks(text)
        if top not in self.blocks:
            raise LayoutError(f"the netlist has no subcircuit {top}")
        self.top = top
        self.models = {(): top}
        self.lines = {}
        self.extra = {}

    def model(self, level):
        if level not in self.models:
            parent = self.model(level[:-1])
            instances = _instances(self.blocks, parent)
            if level[-1] not in instances:
                raise LayoutError(f"{parent} has no instance {level[-1]}")
            self.models[level] = instances[level[-1]][1]
        return self.models[level]

    def places(self, path):
        """The levels at which a net is present, with its local name there, from its own level downwards."""
        *instances, net = path.split("/")
        level = tuple(name.lower() for name in instances)
        model = self.model(level)
        ports, body = self.blocks[model][:2]
        if not any(net in line.split() for line in self.blocks[model][2]) and net not in ports:
            raise LayoutError(f"{'/'.join(instances) or self.top}: no net {net}")
        found = [(level, net)]
        frontier = [(level, net)]
        while frontier:
            here, local = frontier.pop()
            for name, (nets, child) in _instances(self.blocks, self.model(here)).items():
                child_ports = self.blocks[child][1]
                for port, joined in zip(child_ports, nets):
                    if joined == local:
                        found.append((here + (name,), port))
                        frontier.append((here + (name,), port))
        return found

    def add(self, first, second, value, name):
        one, two = dict(self.places(first)), dict(self.places(second))
        tops = (min(one, key=len), min(two, key=len))

        # as deep as the more deeply held net's way up allows: the first level on it that the other net reaches
        deep, other = (one, two) if len(tops[0]) >= len(tops[1]) else (two, one)
        home = min(deep, key=len)
        for depth in range(len(home), -1, -1):
            level = home[:depth]
            if level in other:
                local = self.expose(home, deep[home], level)
                first_name, second_name = (local, other[level]) if deep is one else (other[level], local)
                self.lines.setdefault(level, []).append((name, first_name, second_name, value))
                return
        level = tuple(_common(*tops))
        local = [self.expose(path_level, net, level) for path_level, net in ((tops[0], one[tops[0]]),
                                                                           (tops[1], two[tops[1]]))]
        self.lines.setdefault(level, []).append((name, local[0], local[1], value))

    def expose(self, level, net, upto):
        """Bring a net at level out to the level upto, a port a subcircuit on the way; its name there."""
        name = net
        while len(level) > len(upto):
            added = self.extra.setdefault(level, [])
            if name not in added:
                added.append(name)
            name = f"{level[-1]}_{name}"
            level = level[:-1]
        return name

    def touched(self, level):
        marked = list(self.extra) + list(self.lines)
        return any(other[:len(level)] == level for other in marked)

    def text(self):
        uses = {}

        def count(level):
            for name, (_, child) in _instances(self.blocks, self.model(level)).items():
                uses[child] = uses.get(child, 0) + 1
                count(level + (name,))

        count(())

        def name_of(level):
            model = self.model(level)
            if level == () or not self.touched(level) or uses.get(model) == 1:
                return model
            return f"{model}__{'_'.join(level)}"

        emitted = {}

        def emit(level):
            model = self.model(level)
            name = name_of(level)
            if name in emitted:
                return
            emitted[name] = None
            ports, body = self.blocks[model][1], self.blocks[model][2]
            instances = _instances(self.blocks, model)
            lines = [f".subckt {name} {' '.join(ports + self.extra.get(level, []))}"]
            for line in body:
                words = line.split()
                key = words[0].lower()
                if key in instances:
                    child = level + (key,)
                    if self.touched(child):
                        plain = [word for word in words[1:] if "=" not in word]
                        params = [word for word in words[1:] if "=" in word]
                        outward = [f"{key}_{port}" for port in self.extra.get(child, [])]
                        words = [words[0]] + plain[:-1] + outward + [name_of(child)] + params
                    emit(child)
                lines.append(" ".join(words))
            for label, first, second, value in self.lines.get(level, []):
                lines.append(f"{label} {first} {second} {value:.4g}f")
            lines.append(".ends")
            emitted[name] = "\n".join(lines)

        emit(())
        top = emitted.pop(self.top)
        return "\n\n".join(list(emitted.values()) + [top]) + "\n"


def _common(first, second):
    common = []
    for one, two in zip(first, second):
        if one != two:
            break
        common.append(one)
    return common


def write(text, top, capacitors, title):
    hierarchy = Hierarchy(text, top)
    for number, item in enumerate(capacitors, 1):
        hierarchy.add(item.first, item.second, item.value, f"cw{number}")
    return f"* {title}\n" + hierarchy.text()


def names(floorplan, block, capacitors, inside_drive):
    """Each capacitor's nets as paths from the cell, or from the drive for its own netlist."""
    part = block.part(floorplans.DRIVE)
    ports = part.description.ports
    renamed = []
    for item in capacitors:
        nets = []
        for net in (item.first, item.second):
            if inside_drive:
                nets.append(net)
            elif net in ports:
                nets.append(part.nets[net])
            elif _drive_net(floorplan, net):
                nets.append(f"{floorplans.DRIVE}/{net}")
            else:
                nets.append(net)
        renamed.append(Capacitor(nets[0], nets[1], item.value, item.kind, item.drive))
    return renamed


def build(out=OUT, path=floorplans.CELL, changes=None, drive=None):
    """The planned netlists of the cell and of its drive, and a summary of the wiring."""
    floorplan = floorplans.plan(path, changes, drive)
    floorplans.check(floorplan)
    block = floorplans.load(path, changes, drive)
    capacitors = planned(floorplan, capacitance.load())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # the cell: its drive is the instance of its booster part
    part = block.part(floorplans.DRIVE)
    instance = f"x{part.name}"
    cell_caps = [Capacitor(_instance_path(item.first, instance), _instance_path(item.second, instance), item.value,
                           item.kind, item.drive) for item in names(floorplan, block, capacitors, False)]
    cell_path = out / f"{block.cell}.spice"
    cell_path.write_text(write(netlist.write(block), block.cell, cell_caps,
                               f"{block.cell} with its planned wiring, written by python -m alkmirrorkit.blocks.wiring"))

    # the drive alone, as the sign-off run knows it, with the capacitors that lie wholly inside it
    drive_cell = descriptions.from_mapping({"cell": DRIVE_CELL, "kind": "netlist", "file": str(part.description.path),
                                            "subckt": part.description.subckt})
    drive_path = out / f"{DRIVE_CELL}.spice"
    drive_path.write_text(write(netlist.write(drive_cell), DRIVE_CELL, [item for item in capacitors if item.drive],
                                f"{DRIVE_CELL} with its planned wiring, written by python -m alkmirrorkit.blocks.wiring"))
    report = out / "wiring.md"
    report.write_text(summary(floorplan, capacitors))
    return [cell_path, drive_path, report]


def _instance_path(net, instance):
    if "/" not in net:
        return net
    first, rest = net.split("/", 1)
    return f"{instance}/{rest}" if first == floorplans.DRIVE else net


def summary(floorplan, capacitors):
    totals = per_net(capacitors)
    lines = ["# Planned wiring of si_memory", "",
             "Written by `python -m alkmirrorkit.blocks.wiring` from the floorplan and the kit's extraction values.",
             "", "| net | total fF | to ground fF | planned length um |", "|---|---:|---:|---:|"]
    for net in sorted(totals, key=lambda name: -totals[name][0]):
        if net in ("vss", "vdd"):
            continue
        total, ground = totals[net]
        lines.append(f"| {net} | {total:.3f} | {ground:.3f} | {floorplan.length(net):.2f} |")
    lines += ["", "Onto ng:", "", "| net | fF |", "|---|---:|"]
    lines += [f"| {net} | {value:.4f} |" for net, value in onto(capacitors, floorplans.HELD)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.blocks.wiring",
                                     description="the memory cell and its drive with their planned wiring")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    try:
        for path in build(arguments.out):
            print(f"planned {path}")
    except AlkError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
