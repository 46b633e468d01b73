"""xschem symbols: a box with the cell's ports as pins, in the schematic's order.

The pins are written in the order of the cell's SPICE subcircuit and numbered with sim_pinnumber, so xschem's
@pinlist gives the subcircuit's order. Supply pins (vdd..., vss...) sit on the top and bottom edges; the other
ports are split in order between the left edge and the right. The symbol's SPICE definition is an .include of
CELL.spice, the view `alkmirrorkit build --views spice` writes, which ngspice looks for beside the deck.
"""
from pathlib import Path

from .errors import AlkError

VERSION = "v {xschem version=3.4.7 file_version=1.2"
PITCH = 20
STUB = 20
CHAR = 8
HALF = 2.5


class SymbolError(AlkError):
    pass


def sides(ports):
    """Each port's edge: top for vdd, bottom for vss, the rest split in order, first half on the left."""
    ports = list(ports)
    if not ports or len(set(ports)) != len(ports):
        raise SymbolError(f"ports must be named once each, got {ports!r}")
    top = [port for port in ports if port.startswith("vdd")]
    bottom = [port for port in ports if port.startswith("vss")]
    rest = [port for port in ports if port not in top and port not in bottom]
    half = (len(rest) + 1) // 2
    return {"left": rest[:half], "right": rest[half:], "top": top, "bottom": bottom}


def pin_points(ports):
    """Each port's connection point, on the 10 unit grid, and the box's half width and half height."""
    edges = sides(ports)
    longest = max(len(port) for port in ports)
    rows = max(len(edges["left"]), len(edges["right"]), 1)
    columns = max(len(edges["top"]), len(edges["bottom"]), 1)
    half_w = max(10 * -(-(CHAR * longest + 30) // 10), 10 * -(-(PITCH * (columns + 1)) // 20))
    half_h = 10 * -(-(PITCH * (rows + 1)) // 20)

    points = {}
    for edge, x in (("left", -half_w - STUB), ("right", half_w + STUB)):
        for index, port in enumerate(edges[edge]):
            points[port] = (x, -half_h + PITCH * (index + 1), edge)
    for edge, y in (("top", -half_h - STUB), ("bottom", half_h + STUB)):
        count = len(edges[edge])
        for index, port in enumerate(edges[edge]):
            points[port] = (PITCH * index - PITCH * (count - 1) // 2, y, edge)
    return points, half_w, half_h


def text(cell, ports):
    """The symbol file for one cell."""
    points, half_w, half_h = pin_points(ports)
    lines = [
        VERSION,
        f"* written by alkmirrorkit.symbol from the description of {cell}; pins in the subcircuit's order",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def=".include {cell}.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    corners = [(-half_w, -half_h), (half_w, -half_h), (half_w, half_h), (-half_w, half_h)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    for number, port in enumerate(ports, 1):
        x, y, edge = points[port]
        inner = {"left": (-half_w, y), "right": (half_w, y), "top": (x, -half_h), "bottom": (x, half_h)}[edge]
        lines.append(f"L 4 {x} {y} {inner[0]} {inner[1]} {{}}")
        lines.append(f"B 5 {x - HALF} {y - HALF} {x + HALF} {y + HALF} "
                     f"{{name={port} dir=inout sim_pinnumber={number}}}")
        label = {
            "left": (inner[0] + 5, y - 6, 0, 0),
            "right": (inner[0] - 5, y - 6, 0, 1),
            "top": (x + 3, inner[1] + 4, 0, 0),
            "bottom": (x + 3, inner[1] - 16, 0, 0),
        }[edge]
        lines.append(f"T {{{port}}} {label[0]} {label[1]} {label[2]} {label[3]} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_w} {-half_h - 40} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-half_w} {half_h + 25} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def save(description, path):
    ports = list(description.ports)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(description.cell, ports))
    return path
