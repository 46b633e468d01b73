import pytest

from alkmirrorkit import cli, description, netlist
from alkmirrorkit.errors import DescriptionError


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
