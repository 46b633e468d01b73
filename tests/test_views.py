import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alkmirrorkit import cli, lef, netlist, symbol
from alkmirrorkit import description as descriptions
from alkmirrorkit.validate import validate

from conftest import ROOT

CELLS = sorted((ROOT / "cells").glob("*.yaml"))


def label_symbol():
    # the label symbol of xschem's own device library, beside the xschem on PATH
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    found = Path(xschem).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices" / "lab_pin.sym"
    assert found.is_file(), f"{found}: not found"
    return found


def load(path):
    return validate(descriptions.load(path))


# symbols

def test_sides_put_supplies_top_and_bottom():
    edges = symbol.sides(["iin", "iout", "ibias", "phi1", "vdd", "vss"])
    assert edges == {"left": ["iin", "iout"], "right": ["ibias", "phi1"], "top": ["vdd"], "bottom": ["vss"]}


@pytest.mark.parametrize("ports", [[], ["a", "b", "a"]])
def test_sides_refuse_bad_ports(ports):
    with pytest.raises(symbol.SymbolError):
        symbol.sides(ports)


def test_pins_numbered_in_the_subcircuit_order():
    written = symbol.text("si_memory", ["iin", "iout", "vdd", "vss"])
    found = re.findall(r"\{name=(\S+) dir=inout sim_pinnumber=(\d+)\}", written)
    assert found == [("iin", "1"), ("iout", "2"), ("vdd", "3"), ("vss", "4")]


def schematic(sym, points):
    label = label_symbol()
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym}}} 0 0 0 0 {{name=x7}}"]
    for number, (port, (x, y, edge)) in enumerate(points.items()):
        # each pin gets a wire out to a label named net_<port>
        dx, dy = {"left": (-40, 0), "right": (40, 0), "top": (0, -40), "bottom": (0, 40)}[edge]
        lines.append(f"N {x} {y} {x + dx} {y + dy} {{}}")
        lines.append(f"C {{{label}}} {x + dx} {y + dy} 0 0 {{name=l{number} lab=net_{port}}}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_xschem_netlists_the_symbol_in_the_cells_port_order(path, tmp_path):
    described = load(path)
    sym = symbol.save(described, tmp_path / f"{described.cell}.sym")
    points, _, _ = symbol.pin_points(list(described.ports))
    top = tmp_path / "top.sch"
    top.write_text(schematic(sym, points))
    done = subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--no_x", "-o", str(tmp_path), "-N", "top.spice",
                           str(top)], capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "top.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("x7 "))
    nets = line.split()[1:-1]
    assert line.split()[-1] == described.cell
    assert nets == [f"net_{port}" for port in described.ports]
    assert nets == [f"net_{port}" for port in netlist.ports(described)]
    assert f".include {described.cell}.spice" in text


# LEF abstracts

ABSTRACT = """VERSION 5.7 ;
MACRO cellx
  CLASS BLOCK ;
  SIZE 4.000 BY 2.000 ;
  PIN a
  END a
  PIN b
  END b
END cellx
"""


def test_pins_read_in_order():
    assert lef.pins(ABSTRACT) == ("cellx", (4.0, 2.0), ["a", "b"])
    assert lef.check("cellx", ["a", "b"], ABSTRACT) == (4.0, 2.0)


@pytest.mark.parametrize("cell, ports, message", [
    ("celly", ["a", "b"], "MACRO cellx"),
    ("cellx", ["a", "b", "c"], "missing c"),
    ("cellx", ["a"], "not a port: b"),
    ("cellx", ["b", "a"], "order a b"),
])
def test_check_refuses_wrong_pins(cell, ports, message):
    with pytest.raises(lef.LefError, match=message):
        lef.check(cell, ports, ABSTRACT)


@pytest.mark.parametrize("text, message", [
    ("", "one MACRO"),
    (ABSTRACT + ABSTRACT, "one MACRO"),
    (ABSTRACT.replace("  SIZE 4.000 BY 2.000 ;\n", ""), "SIZE"),
    (ABSTRACT.replace("4.000", "0.000"), "empty"),
])
def test_garbled_abstract_fails(text, message):
    with pytest.raises(lef.LefError, match=message):
        lef.pins(text)


def test_write_without_views_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not found"):
        lef.write([("nfet_unit", ["d", "g", "vss"])], tmp_path)


def test_write_without_magic_fails(tmp_path):
    cli.build([ROOT / "cells" / "nfet_unit.yaml"], ["gds", "spice"], tmp_path)
    with pytest.raises(lef.LefError, match="nomagic"):
        lef.write([("nfet_unit", ["d", "g", "vss"])], tmp_path, magic="nomagic")


def test_magic_writes_every_port_as_a_pin(tmp_path):
    cli.build([ROOT / "cells" / "mirror_1to4.yaml"], ["gds", "spice", "lef"], tmp_path)
    text = (tmp_path / "lef" / "mirror_1to4.lef").read_text()
    macro, (width, height), pins = lef.pins(text)
    assert (macro, pins) == ("mirror_1to4", ["iin", "iout", "vcas", "vdd", "vss"])
    assert width > 1 and height > 1


def test_same_description_same_gds_bytes(tmp_path):
    # no timestamps in the GDS, so signoff's input hashes and make datasheet's check of them hold across builds
    cli.build([ROOT / "cells" / "pair_matched.yaml"], ["gds"], tmp_path / "first")
    cli.build([ROOT / "cells" / "pair_matched.yaml"], ["gds"], tmp_path / "second")
    first = (tmp_path / "first" / "gds" / "pair_matched.gds").read_bytes()
    assert first == (tmp_path / "second" / "gds" / "pair_matched.gds").read_bytes()
    # two builds may fall in one second, so the library's dates are read as well: BGNLIB (record 0x0102)
    # follows the 6-byte HEADER and holds 24 bytes of modification and access time, all zero
    assert first[6:10] == bytes([0, 28, 1, 2])
    assert first[10:34] == bytes(24)
