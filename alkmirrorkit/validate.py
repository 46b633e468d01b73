from fractions import Fraction

from . import rules as rule_table
from .errors import DescriptionError
from .primitives import mirror, patterns
from .primitives.row import centroid_fault, row_centroids, worst_pair

HALF = Fraction(1, 2)


def _fail(cell, key, message):
    raise DescriptionError(f"{cell}: {key}: {message}")


def _on_grid(description, table):
    values = [("w", description.w), ("l", description.l)]
    if description.dummy_w is not None:
        values.append(("dummy_w", description.dummy_w))
    if description.cascode:
        values += [("cascode.w", description.cascode.w), ("cascode.l", description.cascode.l)]
    for key, value in values:
        steps = value / table.grid
        if abs(steps - round(steps)) > 1e-6:
            _fail(description.cell, key, f"{value} um is off the {table.grid:g} um grid")


def _auto(description, table):
    pattern, offset = patterns.choose(
        description.ratio, lambda text: mirror.planned(description, table, pattern=[text])
    )
    if offset > HALF:
        _fail(
            description.cell,
            "pattern",
            f"no one-row pattern of ratio {description.ratio} keeps the drawn centroids within half a unit pitch "
            f"(best {pattern!r} at {float(offset):.3f} unit pitches)",
        )
    description.pattern = [pattern]


def _array(description, table):
    rows = mirror.planned(description, table)
    places = row_centroids([row for _, row, _ in rows], description.l)
    unit_pitch = rows[0][1].unit_pitch
    across = worst_pair({device: place[0] for device, place in places.items()}, unit_pitch)
    along = worst_pair({device: Fraction(place[1]) for device, place in places.items()}, 1.0)
    if across[4] > HALF:
        first, first_x, second, second_x, pitches = across
        _fail(
            description.cell,
            "pattern",
            f"drawn centroids of {first} ({float(first_x):.3f} um) and {second} ({float(second_x):.3f} um) "
            f"are {float(pitches):.3f} unit pitches apart across the rows, more than half a unit pitch",
        )
    if along[4] > HALF:
        first, first_y, second, second_y, pitches = along
        _fail(
            description.cell,
            "pattern",
            f"centroids of {first} (row {float(first_y) + 1:g}) and {second} (row {float(second_y) + 1:g}) "
            f"are {float(pitches):.3f} row pitches apart, more than half a row pitch",
        )


def validate(description):
    cell = description.cell
    table = rule_table.load(description.kit)
    if description.kind == "block":
        for part in description.parts:
            try:
                validate(part.description)
            except DescriptionError as error:
                raise DescriptionError(f"{cell}: parts.{part.name}: {str(error).split(': ', 1)[1]}") from None
        return description
    if description.kind == "netlist":
        return description
    if description.kind == "cap":
        steps = description.unit / table.grid
        if abs(steps - round(steps)) > 1e-6:
            _fail(cell, "unit", f"{description.unit} um is off the {table.grid:g} um grid")
        return description
    _on_grid(description, table)

    if description.auto:
        _auto(description, table)
    if description.kind == "array":
        _array(description, table)
        return description
    if description.kind == "switch":
        return description

    for spec, row, _ in mirror.planned(description, table):
        fault = centroid_fault(row, spec.l)
        if fault:
            first, first_x, second, second_x, pitches = fault
            _fail(
                cell,
                "pattern",
                f"drawn centroids of {first} ({float(first_x):.3f} um) and {second} ({float(second_x):.3f} um) "
                f"in the {spec.name} row are {float(pitches):.3f} unit pitches apart, more than half a unit pitch "
                f"(row 1 {description.pattern[0]!r})",
            )
    return description
