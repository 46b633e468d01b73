import hashlib
import json

import pytest

from alkmirrorkit import datasheet
from alkmirrorkit.characterisation.runner import SizingError

VALUES = """row,where,value,unit,netlist
gain,tt,0.996425,A/A,schematic
gain,ss_1v1_m40,0.989725,A/A,schematic
offset_sigma,"tt, sigma of 30 samples",20.5,nA,schematic
offset_sigma,"ff_1v3_m40, sigma of 30 samples",42.5,nA,schematic
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain row | at least 0.98, at most 1.02 | 0.98972 | A/A | ss_1v1_m40 | 0.98972 | 0.99643 | met on the schematic |
| offset row | at most 150 | 42.5 | nA | ff_1v3_m40 | 20.5 | 42.5 | met on the schematic |
"""


def files(tmp_path, values=VALUES, table=TABLE):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "table.md").write_text(table)
    return datasheet.read_values(tmp_path / "values.csv"), datasheet.read_table(tmp_path / "table.md")


def test_values_by_row_and_corner(tmp_path):
    values, table = files(tmp_path)
    assert values["offset_sigma"]["ff_1v3_m40"][0] == 42.5
    assert list(values) == ["gain", "offset_sigma"]
    lines = datasheet.spec_lines(values, table)
    assert "| gain | A/A | 0.99643 | 0.98972 |  |" in lines
    assert "| offset_sigma | nA | 20.5 |  | 42.5 |" in lines


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_extremes_in_both_orders(order):
    per_corner = {"a": (order[0], "", "", "a"), "b": (order[1], "", "", "b")}
    (least_corner, least), (greatest_corner, greatest) = datasheet.extremes(per_corner)
    assert (least, greatest) == (1.0, 2.0)
    assert least_corner == ("a" if order[0] == 1.0 else "b")


def test_table_of_another_run_fails(tmp_path):
    values, table = files(tmp_path, table=TABLE.replace("| 20.5 | 42.5 |", "| 20.5 | 42.7 |"))
    with pytest.raises(SizingError, match="greatest"):
        datasheet.agree(values, table)


def test_table_with_a_row_less_fails(tmp_path):
    values, table = files(tmp_path, table="\n".join(TABLE.splitlines()[:3]) + "\n")
    with pytest.raises(SizingError, match="2 rows, table.md 1"):
        datasheet.agree(values, table)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ngain,tt,1\n", "columns"),
    ("row,where,value,unit,netlist\ngain,tt,abc,A/A,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ngain,tt,inf,A/A,schematic\n", "finite"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(SizingError, match=message):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("second", [
    "gain,tt,0.9971,A/A,layout",
    "gain,tt,0.9964,A/A,schematic",
    'gain,"tt, temp=85",0.9958,A/A,schematic',
])
def test_second_line_of_a_row_and_corner_fails(tmp_path, second):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + second + "\n")
    with pytest.raises(SizingError, match=r"values\.csv:6: row gain at tt again, after line 2"):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(SizingError, match="make signoff"):
        datasheet.read_values(tmp_path / "values.csv")


def test_stale_sign_off_run_is_found(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cell.spice").write_text("* now\n")
    digest = hashlib.sha256(b"* then\n").hexdigest()
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {"cell.spice": digest}}))
    _, changed = datasheet.stale(tmp_path / "report.json")
    assert changed == ["cell.spice"]
    (tmp_path / "cell.spice").write_text("* then\n")
    assert datasheet.stale(tmp_path / "report.json")[1] == []


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "not JSON"),
    ('{"verdict": "OPEN", "inputs": {', "not JSON"),
    ('["OPEN"]', "not an object"),
    ('{"verdict": "OPEN"}', "no inputs"),
    ('{"verdict": "OPEN", "inputs": {}}', "no inputs"),
    ('{"inputs": {"cell.spice": "%s"}}' % ("0" * 64), "no verdict"),
    ('{"verdict": "", "inputs": {"cell.spice": "%s"}}' % ("0" * 64), "no verdict"),
    ('{"verdict": "OPEN", "inputs": {"cell.spice": 0}}', "input cell.spice has no digest"),
])
def test_missing_or_garbled_report_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cell.spice").write_text("* now\n")
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=rf"report\.json: {message}"):
        datasheet.stale(path)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "no table"),
    ("\n".join(TABLE.splitlines()[:2]) + "\n", "no table"),
    (TABLE.replace("| Greatest |", "|"), "no column Greatest"),
    ("\n".join(TABLE.splitlines()[0:1] + TABLE.splitlines()[2:]) + "\n", "line 2 is not the header's rule"),
    (TABLE.replace("| offset row |", "offset row |"), "line 4 is not a table row"),
    (TABLE.replace("| met on the schematic |\n| offset", "|\n| offset"), "row .* has 7 cells, the header 8"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.md"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=rf"table\.md: {message}"):
        datasheet.read_table(path)


def test_waveform_columns_garbled_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1e-6\n 1e-9 x\n")
    with pytest.raises(SizingError, match="not numbers"):
        datasheet.read_columns(path, 1)
    path.write_text(" 0 1e-6 3\n 1e-9 2e-6 3\n")
    with pytest.raises(SizingError, match="columns"):
        datasheet.read_columns(path, 1)


def test_sampled_at_each_periods_instant():
    # a ramp of 1 per ns sampled 48.8 ns into each 50 ns period, the last instant inside the waveform
    rows = [[index * 1e-9, float(index)] for index in range(0, 151)]
    found = datasheet.sampled(rows)
    assert [round(time * 1e9, 3) for time, _ in found] == [48.8, 98.8, 148.8]
    assert [value for _, value in found] == pytest.approx([48.8, 98.8, 148.8])


def test_rows_not_measured_are_kept_apart(tmp_path):
    table = TABLE + "| area row | at most 650 |  | um^2 |  |  |  | not measured |\n"
    values, parsed = files(tmp_path, table=table)
    lines = datasheet.spec_lines(values, parsed)
    assert "| area row | at most 650 | um^2 | | | not measured |" in lines
    assert lines[2].startswith("| gain: gain row |")
