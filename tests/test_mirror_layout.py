import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alkmirrorkit import cli, description, netlist

from drawn import drawn_devices, width_on


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = Path(__file__).resolve().parent.parent
    assert cli.main(["build", "--out", str(root / "build"), str(root / "cells" / "mirror_10to7.yaml")]) == 0
    return root


def test_drawn_widths(built):
    devices = drawn_devices(built / "build" / "gds" / "mirror_10to7.gds", "mirror_10to7")
    assert width_on(devices, "iin") == pytest.approx(40.0)
    assert width_on(devices, "iout") == pytest.approx(28.0)
    dummies = [device for device in devices if device["s"] == device["d"] == device["g"] == "vss"]
    assert len(dummies) == 2
    assert {device["l"] for device in devices} == {1.0}
    gates = {device["g"] for device in devices if device["s"] != device["d"]}
    assert gates == {"iin"}


def test_measured_ratio_against_drawn_widths(built):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    devices = drawn_devices(built / "build" / "gds" / "mirror_10to7.gds", "mirror_10to7")
    drawn = width_on(devices, "iout") / width_on(devices, "iin")
    result = subprocess.run(
        ["signoff", "sim", "signoff/si_memory.toml", "mirror", "--corner", "tt"],
        cwd=built,
        capture_output=True,
        text=True,
        check=False,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"ratio=([-0-9.eE+]+)", result.stdout)
    assert match, result.stdout
    measured = float(match.group(1))
    assert measured == pytest.approx(drawn, rel=0.005)


@pytest.mark.xfail(strict=True, reason="miss: schematic devices carry no junction areas or perimeters yet")
def test_schematic_junctions_match_drawn(built):
    cell = description.load(built / "cells" / "mirror_10to7.yaml")
    devices = drawn_devices(built / "build" / "gds" / "mirror_10to7.gds", "mirror_10to7")
    drawn = sum(device["as"] + device["ad"] for device in devices)
    written = 0.0
    for line in netlist.write(cell).splitlines()[1:-1]:
        fields = dict(field.split("=") for field in line.split() if "=" in field)
        written += (float(fields["as"]) + float(fields["ad"])) * int(fields["m"])
    assert written == pytest.approx(drawn, rel=0.05)
