import csv
import hashlib
import json
import math
import re
from pathlib import Path

from .runner import SizingError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """signoff's values.csv as {row: {corner: (value, unit, netlist, where)}}; every line must parse, and a row
    has one line a corner."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found; run `make signoff` first")
    values = {}
    lines = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SizingError(f"{path}: columns {reader.fieldnames}, expected {', '.join(COLUMNS)}")
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise SizingError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value) or not entry["row"] or not entry["where"]:
                raise SizingError(f"{path}:{number}: not a row, a corner and a finite value")
            corner = entry["where"].split(",")[0].strip()

            # a second figure of a row at one corner (the other netlist, or another point of the corner) would
            # stand in for the first unseen, so it is refused
            first = lines.get((entry["row"], corner))
            if first is not None:
                earlier = values[entry["row"]][corner]
                raise SizingError(f"{path}:{number}: row {entry['row']} at {corner} again, after line {first} "
                                  f"({earlier[3]!r} on the {earlier[2]} netlist, here {entry['where']!r} on the "
                                  f"{entry['netlist']} netlist)")
            lines[(entry["row"], corner)] = number
            values.setdefault(entry["row"], {})[corner] = (value, entry["unit"], entry["netlist"], entry["where"])
    if not values:
        raise SizingError(f"{path}: no values")
    return values


TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
RULE = re.compile(r"\|(\s*:?-+:?\s*\|)+")


def read_table(path):
    """signoff's table.md rows as dictionaries keyed by its header; every line must be the table's."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found; run `make signoff` first")
    numbered = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
                if line.strip()]
    for number, line in numbered:
        if not line.startswith("|"):
            raise SizingError(f"{path}: line {number} is not a table row: {line!r}")
    lines = [line for _, line in numbered]
    if len(lines) < 3:
        raise SizingError(f"{path}: no table")
    header = [cell_.strip() for cell_ in lines[0].strip("|").split("|")]
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise SizingError(f"{path}: no column {', '.join(missing)} in the header {lines[0]!r}")
    if not RULE.fullmatch(lines[1]) or lines[1].count("|") != len(header) + 1:
        raise SizingError(f"{path}: line {numbered[1][0]} is not the header's rule: {lines[1]!r}")
    rows = []
    for line in lines[2:]:
        cells = [cell_.strip() for cell_ in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SizingError(f"{path}: row {line!r} has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def stale(report_path):
    """Inputs of the sign-off run that differ from the files now on disk."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise SizingError(f"{report_path}: not found; run `make signoff` first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise SizingError(f"{report_path}: not an object")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise SizingError(f"{report_path}: no inputs")
    if not isinstance(report.get("verdict"), str) or not report["verdict"]:
        raise SizingError(f"{report_path}: no verdict")
    changed = []
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not digest:
            raise SizingError(f"{report_path}: input {name} has no digest")
        path = Path(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return report, changed
