"""LEF abstracts written by Magic from each cell's GDS, with the schematic's port order.

Magic reads the GDS the generator wrote, takes the port order from the cell's SPICE subcircuit (readspice), and
writes its own abstract: every port a PIN with its metal, the rest of the metal as obstructions. signoff's lef
check judges the result against the layout; this module only refuses a file that lacks the cell or one of its pins.
"""
import re
import shutil
import subprocess
from pathlib import Path

from . import kit
from .errors import AlkError


class LefError(AlkError):
    pass


def script(cells, gds, spice, out):
    """One Magic session for every cell: read, take the port order, write."""
    lines = ["crashbackups stop", "drc off"]
    for cell in cells:
        lines += [
            f"gds read {Path(gds) / f'{cell}.gds'}",
            f"load {cell}",
            f"readspice {Path(spice) / f'{cell}.spice'}",
            f"lef write {Path(out) / f'{cell}.lef'}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


MACRO = re.compile(r"^MACRO\s+(\S+)\s*$", re.M)
PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$", re.M)
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


def pins(text, source="LEF"):
    """The macro's name, its size in um and its pins in the order written."""
    macros = MACRO.findall(text)
    if len(macros) != 1:
        raise LefError(f"{source}: expected one MACRO, found {len(macros)}")
    size = SIZE.search(text)
    if size is None:
        raise LefError(f"{source}: no SIZE line")
    width, height = float(size.group(1)), float(size.group(2))
    if width <= 0 or height <= 0:
        raise LefError(f"{source}: SIZE {width:g} by {height:g} is empty")
    return macros[0], (width, height), PIN.findall(text)


def check(cell, ports, text, source="LEF"):
    """Refuse an abstract of another cell, or one whose pins are not the ports in their order."""
    macro, size, written = pins(text, source)
    if macro != cell:
        raise LefError(f"{source}: MACRO {macro}, expected {cell}")
    if list(written) != list(ports):
        missing = [port for port in ports if port not in written]
        extra = [pin for pin in written if pin not in ports]
        detail = []
        if missing:
            detail.append(f"missing {', '.join(missing)}")
        if extra:
            detail.append(f"not a port: {', '.join(extra)}")
        if not detail:
            detail.append(f"order {' '.join(written)}, expected {' '.join(ports)}")
        raise LefError(f"{source}: pins do not match the ports ({'; '.join(detail)})")
    return size


def write(cells, out="build", kit_name="sky130A", magic="magic"):
    """Write build/lef/CELL.lef for each (cell, ports) from build/gds and build/spice; return the paths."""
    cells = list(cells)
    out = Path(out)
    gds, spice, target = out / "gds", out / "spice", out / "lef"
    for cell, _ in cells:
        for path in (gds / f"{cell}.gds", spice / f"{cell}.spice"):
            if not path.is_file():
                raise LefError(f"{path}: not found; the LEF is written from the cell's GDS and SPICE views")
    if shutil.which(magic) is None:
        raise LefError(f"{magic}: not found on PATH")
    rc = kit.kit_file(kit_name, "magicrc")
    if not rc.is_file():
        raise LefError(f"{rc}: Magic start-up file not found")

    target.mkdir(parents=True, exist_ok=True)
    paths = [target / f"{cell}.lef" for cell, _ in cells]
    for path in paths:
        path.unlink(missing_ok=True)
    deck = target / "write_lef.tcl"
    deck.write_text(script([cell for cell, _ in cells], gds.resolve(), spice.resolve(), target.resolve()))
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(deck.resolve())],
                          capture_output=True, text=True, cwd=target)
    (target / "write_lef.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LefError(f"magic ended with code {done.returncode}; see {target / 'write_lef.log'}")
    for (cell, ports), path in zip(cells, paths):
        if not path.is_file():
            raise LefError(f"{path}: Magic wrote no LEF; see {target / 'write_lef.log'}")
        check(cell, ports, path.read_text(), str(path))
    return paths
