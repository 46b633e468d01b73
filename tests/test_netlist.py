import ast
import re

import pytest

from alkmirrorkit import cli, description, netlist
from alkmirrorkit.errors import DescriptionError
from conftest import changed_mapping, mirror_mapping

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def build(**values):
    return description.from_mapping(mirror_mapping(**values))


def build_switch(**values):
    base = changed_mapping(mirror_mapping(), kind="switch", ratio=None, pattern=None, w=0.84, l=0.35, dummy_w=0.48)
    return description.from_mapping(changed_mapping(base, **values))


def fields_of(text):
    return {line.split()[0]: line.split() for line in plain(text)[1:-1]}


def plain(text):
    """Lines of a netlist without the junction sizes, which test_junctions checks."""
    return [re.sub(r" ad=\S+ as=\S+ pd=\S+ ps=\S+", "", line) for line in text.splitlines()]


def test_mirror_netlist(root):
    cell = description.load(root / "cells" / "mirror_10to7.yaml")
    text = netlist.write(cell)
    lines = text.splitlines()
    assert lines[0] == ".subckt mirror_10to7 iin iout vss"
    assert lines[-1] == ".ends"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert devices["XMA"][1:5] == ["iin", "iin", "vss", "vss"]
    assert devices["XMB"][1:5] == ["iout", "iin", "vss", "vss"]
    assert devices["XDUMMY"][1:5] == ["vss"] * 4
    multipliers = {name: int(fields[-1].split("=")[1]) for name, fields in devices.items()}
    assert multipliers == {"XMA": 20, "XMB": 14, "XDUMMY": 2}
    assert all("sky130_fd_pr__nfet_01v8_lvt" in fields for fields in devices.values())
    assert all("w=2" in fields and "l=1" in fields for fields in devices.values())


def test_three_outputs(cases):
    cell = description.load(cases / "descriptions" / "mirror_ok.yaml")
    cell.ratio = [2, 1, 1]
    assert netlist.ports(cell) == ["iin", "iout1", "iout2", "vss"]


def test_unknown_model(cases):
    cell = description.load(cases / "descriptions" / "mirror_ok.yaml")
    cell.device = "nokit_fet"
    with pytest.raises(DescriptionError, match="no model"):
        netlist.write(cell)


def test_bad_description_writes_nothing(cases, tmp_path, capsys):
    code = cli.main(
        [
            "build",
            "--out",
            str(tmp_path),
            str(cases / "descriptions" / "mirror_ok.yaml"),
            str(cases / "descriptions" / "not_yaml.yaml"),
        ]
    )
    assert code == 1
    assert "not YAML" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_good_description_writes_views(cases, tmp_path):
    code = cli.main(["build", "--out", str(tmp_path), str(cases / "descriptions" / "mirror_ok.yaml")])
    assert code == 0
    assert (tmp_path / "gds" / "mirror_ok.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "mirror_ok.spice").read_text().startswith(".subckt mirror_ok ")


def test_missing_description_writes_nothing(cases, tmp_path, capsys):
    code = cli.main(["build", "--views", "spice", "--out", str(tmp_path), str(cases / "descriptions" / "absent.yaml")])
    assert code == 1
    assert "description not found" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_off_grid_writes_no_view(cases, tmp_path, capsys):
    for views in ("spice", "gds", "gds,spice"):
        code = cli.main(["build", "--views", views, "--out", str(tmp_path), str(cases / "descriptions" / "off_grid.yaml")])
        assert code == 1
        assert "off_grid: w: 1.003 um is off the 0.005 um grid" in capsys.readouterr().err
        assert list(tmp_path.iterdir()) == []


def test_check_reports_every_file(cases, capsys):
    names = ["off_grid.yaml", "mirror_ok.yaml", "not_yaml.yaml", "absent.yaml"]
    code = cli.main(["check"] + [str(cases / "descriptions" / name) for name in names])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out.splitlines() == ["ok     mirror_ok"]
    errors = captured.err.splitlines()
    assert len(errors) == 3
    assert "off_grid: w:" in errors[0]
    assert "not YAML" in errors[1]
    assert "description not found" in errors[2]


def test_check_passes_good_files(cases, capsys):
    assert cli.main(["check", str(cases / "descriptions" / "mirror_ok.yaml")]) == 0
    assert capsys.readouterr().out == "ok     mirror_ok\n"


def test_pfet_device():
    cell = build(kind="device", device="pfet_01v8_lvt", ring="ntap", ratio=[3], pattern=None, fingers=1, w=2.0, l=0.35)
    assert plain(netlist.write(cell)) == [
        ".subckt probe d g vdd",
        f"XM d g vdd vdd {PFET} w=2 l=0.35 m=3 mult=3",
        f"XDUMMY vdd vdd vdd vdd {PFET} w=2 l=0.35 m=2 mult=2",
        ".ends",
    ]


def test_nfet_device_fingers():
    cell = build(kind="device", ratio=[2], pattern=None, fingers=4, dummies=2, w=0.42)
    assert plain(netlist.write(cell)) == [
        ".subckt probe d g vss",
        f"XM d g vss vss {NFET} w=0.42 l=0.5 m=8 mult=8",
        f"XDUMMY vss vss vss vss {NFET} w=0.42 l=0.5 m=4 mult=4",
        ".ends",
    ]


def test_pfet_cascode_double_ring():
    cascode = {"w": 1.5, "l": 0.5, "gate": "vcas"}
    cell = build(device="pfet_01v8_lvt", ring="double", ratio=[1, 4], pattern="BBABB", w=2.0, cascode=cascode)
    lines = plain(netlist.write(cell))
    assert lines == [
        ".subckt probe iin iout vcas vdd vss",
        f"XMA mid_a iin vdd vdd {PFET} w=2 l=0.5 m=2 mult=2",
        f"XCA iin vcas mid_a vdd {PFET} w=1.5 l=0.5 m=2 mult=2",
        f"XMB mid_b iin vdd vdd {PFET} w=2 l=0.5 m=8 mult=8",
        f"XCB iout vcas mid_b vdd {PFET} w=1.5 l=0.5 m=8 mult=8",
        f"XDUMMY vdd vdd vdd vdd {PFET} w=2 l=0.5 m=2 mult=2",
        f"XDUMMYC vdd vdd vdd vdd {PFET} w=1.5 l=0.5 m=2 mult=2",
        ".ends",
    ]
    assert all("vss" not in line.split() for line in lines[1:-1])


def test_self_biased_cascode():
    cell = build(cascode={"w": 1.0, "l": 0.5, "gate": "iin"})
    devices = fields_of(netlist.write(cell))
    assert netlist.ports(cell) == ["iin", "iout", "vss"]
    assert devices["XCA"][1:5] == ["iin", "iin", "mid_a", "vss"]
    assert devices["XCB"][1:5] == ["iout", "iin", "mid_b", "vss"]


def test_three_output_cascode():
    cell = build(ratio=[2, 1, 1], pattern="BACA", cascode={"w": 1.0, "l": 0.5, "gate": "vcas"})
    text = netlist.write(cell)
    devices = fields_of(text)
    assert text.splitlines()[0] == ".subckt probe iin iout1 iout2 vcas vss"
    assert devices["XCA"][1:5] == ["iin", "vcas", "mid_a", "vss"]
    assert devices["XCB"][1:5] == ["iout1", "vcas", "mid_b", "vss"]
    assert devices["XCC"][1:5] == ["iout2", "vcas", "mid_c", "vss"]
    assert {name: fields[-1] for name, fields in devices.items() if name[:2] in ("XM", "XC")} == {
        "XMA": "mult=4",
        "XCA": "mult=4",
        "XMB": "mult=2",
        "XCB": "mult=2",
        "XMC": "mult=2",
        "XCC": "mult=2",
    }


@pytest.mark.parametrize(
    "values",
    [
        {"cascode": {"w": 1.0, "l": 0.5, "gate": "iin"}},
        {"ratio": [2, 1, 1], "pattern": "BACA", "cascode": {"w": 1.0, "l": 0.5, "gate": "vcas"}},
        {"device": "pfet_01v8_lvt", "ring": "double", "ratio": [1, 4], "pattern": "BBABB", "cascode": {"w": 2.0, "l": 1.0, "gate": "vb"}},
    ],
)
def test_cascode_in_series(values):
    cell = build(**values)
    devices = fields_of(netlist.write(cell))
    terminals = [net for fields in devices.values() for net in fields[1:5]]
    for letter in cell.letters:
        middle = f"mid_{letter.lower()}"
        assert devices[f"XM{letter}"][1] == devices[f"XC{letter}"][3] == middle
        assert devices[f"XM{letter}"][2] == "iin"
        assert terminals.count(middle) == 2


def test_no_cascode_no_middle_nets():
    text = netlist.write(build(ratio=[2, 1, 1], pattern="BACA"))
    assert "mid_" not in text
    assert "XC" not in text
    assert "XDUMMYC" not in text


def test_no_dummies_no_dummy_lines():
    text = netlist.write(build(dummies=0, cascode={"w": 1.0, "l": 0.5, "gate": "vcas"}))
    assert "XDUMMY" not in text


def test_ports_follow_description():
    for values in ({}, {"device": "pfet_01v8_lvt", "ring": "double"}, {"cascode": {"w": 1.0, "l": 0.5, "gate": "vcas"}}):
        cell = build(**values)
        assert netlist.ports(cell) == cell.ports
        assert plain(netlist.write(cell))[0] == f".subckt probe {' '.join(cell.ports)}"


def test_netlister_shares_no_layout_code(root):
    tree = ast.parse((root / "alkmirrorkit" / "netlist.py").read_text())
    local = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and (node.level or (node.module or "").startswith("alkmirrorkit")):
            module = (node.module or "").removeprefix("alkmirrorkit").strip(".")
            local |= {module} if module else {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            local |= {alias.name.removeprefix("alkmirrorkit.") for alias in node.names if alias.name.startswith("alkmirrorkit")}
    assert local and local <= {"errors", "description", "rules"}


def test_nfet_pair():
    cell = build(kind="pair", ratio=[2, 2], pattern="ABBA", fingers=2)
    assert plain(netlist.write(cell)) == [
        ".subckt probe d1 d2 g1 g2 s vss",
        f"XMA d1 g1 s vss {NFET} w=1 l=0.5 m=4 mult=4",
        f"XMB d2 g2 s vss {NFET} w=1 l=0.5 m=4 mult=4",
        f"XDUMMY vss vss vss vss {NFET} w=1 l=0.5 m=2 mult=2",
        ".ends",
    ]


def test_pfet_pair_double_ring():
    cell = build(kind="pair", device="pfet_01v8_lvt", ring="double", ratio=[1, 3], pattern="BABB", fingers=1, w=2.0)
    lines = plain(netlist.write(cell))
    assert lines == [
        ".subckt probe d1 d2 g1 g2 s vdd vss",
        f"XMA d1 g1 s vdd {PFET} w=2 l=0.5 m=1 mult=1",
        f"XMB d2 g2 s vdd {PFET} w=2 l=0.5 m=3 mult=3",
        f"XDUMMY vdd vdd vdd vdd {PFET} w=2 l=0.5 m=2 mult=2",
        ".ends",
    ]
    assert all("vss" not in line.split() for line in lines[1:-1])


def test_array_dummies_per_row():
    cell = build(kind="array", ratio=[4, 4], pattern=["ABBA", "BAAB"], fingers=1, dummies=2)
    assert cell.rows == 2
    assert plain(netlist.write(cell)) == [
        ".subckt probe d1 d2 g1 g2 s vss",
        f"XMA d1 g1 s vss {NFET} w=1 l=0.5 m=4 mult=4",
        f"XMB d2 g2 s vss {NFET} w=1 l=0.5 m=4 mult=4",
        f"XDUMMY vss vss vss vss {NFET} w=1 l=0.5 m=8 mult=8",
        ".ends",
    ]


def test_switch():
    cell = build_switch()
    assert plain(netlist.write(cell)) == [
        ".subckt probe d s g gd vss",
        f"XMA d g s vss {NFET} w=0.84 l=0.35 m=2 mult=2",
        f"XMB s gd s vss {NFET} w=0.48 l=0.35 m=2 mult=2",
        f"XDUMMYB vss vss vss vss {NFET} w=0.48 l=0.35 m=1 mult=1",
        f"XDUMMYA vss vss vss vss {NFET} w=0.84 l=0.35 m=1 mult=1",
        ".ends",
    ]


def test_switch_without_dummies():
    text = netlist.write(build_switch(dummies=0, fingers=3))
    assert plain(text) == [
        ".subckt probe d s g gd vss",
        f"XMA d g s vss {NFET} w=0.84 l=0.35 m=3 mult=3",
        f"XMB s gd s vss {NFET} w=0.48 l=0.35 m=3 mult=3",
        ".ends",
    ]
    assert "XDUMMY" not in text


def test_pfet_switch_double_ring():
    cell = build_switch(device="pfet_01v8_lvt", ring="double", dummies=2)
    text = netlist.write(cell)
    devices = fields_of(text)
    assert text.splitlines()[0] == ".subckt probe d s g gd vdd vss"
    assert devices["XDUMMYB"][-4:] == ["w=0.48", "l=0.35", "m=2", "mult=2"]
    assert devices["XDUMMYA"][-4:] == ["w=0.84", "l=0.35", "m=2", "mult=2"]
    assert all("vss" not in fields[1:5] for fields in devices.values())


@pytest.mark.parametrize(
    "values, pattern",
    [
        ({}, "ABA"),
        ({"ratio": [2, 1, 1], "dummies": 2}, "BACA"),
        ({"cascode": {"w": 1.0, "l": 0.5, "gate": "vcas"}}, "ABA"),
        ({"kind": "pair", "ratio": [2, 2]}, "ABBA"),
        ({"kind": "pair", "ratio": [1, 3], "device": "pfet_01v8_lvt", "ring": "double"}, "BABB"),
    ],
)
def test_auto_pattern_matches_explicit(values, pattern):
    automatic = build(pattern="auto", **values)
    assert automatic.auto and automatic.pattern == []
    expected = netlist.write(build(pattern=pattern, **values))
    assert netlist.write(automatic) == expected

    # the layout side fills the pattern in later, which must change nothing
    automatic.pattern = [pattern[::-1]]
    assert netlist.write(automatic) == expected


def test_junctions_of_a_unit_device_by_hand(root):
    # licon.11 (0.055 um) + licon.1 (0.17 um) + licon.11 between two gates: 0.28 um, half to each finger side
    cell = description.load(root / "cells" / "nfet_unit.yaml")
    lines = netlist.write(cell).splitlines()
    device = dict(field.split("=") for field in lines[1].split() if "=" in field)
    assert float(device["ad"]) == pytest.approx(2.0 * 0.14)
    assert float(device["as"]) == pytest.approx(2.0 * 0.14)
    assert float(device["pd"]) == pytest.approx(0.28)
    assert float(device["ps"]) == pytest.approx(0.28)
    assert device["m"] == "4"


def test_junctions_on_every_device(root):
    for path in sorted((root / "cells").glob("*.yaml")):
        for line in netlist.write(description.load(path)).splitlines():
            if line.startswith("XM") or line.startswith("XC") or line.startswith("XDUMMY"):
                if "cap_mim" in line:
                    continue
                assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_cap_netlist():
    cap = description.from_mapping({"cell": "probe", "kind": "cap", "unit": 4.25, "rows": 2, "columns": 2})
    assert netlist.write(cap).splitlines() == [
        ".subckt probe top bottom",
        "XC top bottom sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25 m=4 mult=4",
        ".ends",
    ]


BLOCK = {
    "cell": "probe",
    "kind": "block",
    "ports": ["a", "b", "g", "vss"],
    "parts": [
        {"name": "upper", "kind": "device", "device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "fingers": 2,
         "nets": {"d": "a", "g": "g", "vss": "vss"}},
        {"name": "hold", "kind": "cap", "unit": 4.0, "rows": 1, "columns": 1, "nets": {"top": "a", "bottom": "b"}},
    ],
}


def test_block_netlist():
    block = description.from_mapping(BLOCK)
    text = netlist.write(block)
    assert ".subckt probe_upper d g vss" in text
    assert ".subckt probe_hold top bottom" in text
    lines = text.splitlines()
    assert lines[-4:] == [".subckt probe a b g vss", "Xupper a g vss probe_upper", "Xhold a b probe_hold", ".ends"]
