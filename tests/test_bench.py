import klayout.db as db

from alkmirrorkit import cli


def bench(capsys, *arguments):
    status = cli.main(["bench", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def row_of(output, name):
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields
    raise AssertionError(f"no row for {name} in\n{output}")


def test_one_cell(cases, tmp_path, capsys):
    status, output = bench(capsys, "--repeat", 1, "--out", tmp_path, cases / "descriptions" / "mirror_ok.yaml")
    assert status == 0, output
    assert "shapes (flat)" in output
    _, layout_ms, netlist_ms, shapes, size = row_of(output, "mirror_ok")

    gds = tmp_path / "gds" / "mirror_ok.gds"
    layout = db.Layout()
    layout.read(str(gds))
    shapes_read = 0
    shape = db.RecursiveShapeIterator(layout, layout.top_cell(), layout.layer_indexes())
    while not shape.at_end():
        shapes_read += 1
        shape.next()

    assert int(shapes) > 0
    assert int(shapes) == shapes_read
    assert int(size) == gds.stat().st_size
    assert float(layout_ms) > 0 and float(netlist_ms) >= 0
    assert row_of(output, "total")[1:] == [layout_ms, netlist_ms, shapes, size]
    assert (tmp_path / "spice" / "mirror_ok.spice").read_text().startswith(".subckt mirror_ok ")


def test_missing_description(tmp_path, capsys):
    status, output = bench(capsys, "--repeat", 1, "--out", tmp_path, tmp_path / "absent.yaml")
    assert status == 1
    assert row_of(output, "absent")[1] == "error:"
    assert "absent.yaml: description not found" in output
    assert "1 of 1 descriptions refused" in output


def test_refused_descriptions_beside_a_good_one(cases, tmp_path, capsys):
    names = ("not_yaml", "mirror_ok", "off_grid")
    paths = [cases / "descriptions" / f"{name}.yaml" for name in names]
    status, output = bench(capsys, "--repeat", 1, "--out", tmp_path, *paths)
    assert status == 1
    assert row_of(output, "not_yaml")[1] == "error:"
    assert "not YAML" in output
    assert row_of(output, "off_grid")[1] == "error:"
    assert "off the 0.005 um grid" in output
    assert int(row_of(output, "mirror_ok")[3]) > 0
    assert "2 of 3 descriptions refused" in output
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == ["mirror_ok.gds"]


def test_repeat_below_one(cases, tmp_path, capsys):
    status, output = bench(capsys, "--repeat", 0, "--out", tmp_path, cases / "descriptions" / "mirror_ok.yaml")
    assert status == 1
    assert "--repeat: expected at least 1 run, got 0" in output
    assert not (tmp_path / "gds").exists()
