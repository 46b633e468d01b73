from . import rules as rule_table
from .errors import DescriptionError
from .primitives import mirror
from .primitives.row import centroid_fault


def _fail(cell, key, message):
    raise DescriptionError(f"{cell}: {key}: {message}")


def validate(description):
    cell = description.cell
    table = rule_table.load(description.kit)

    for key in ("w", "l"):
        value = getattr(description, key)
        steps = value / table.grid
        if abs(steps - round(steps)) > 1e-6:
            _fail(cell, key, f"{value} um is off the {table.grid:g} um grid")

    if len(description.pattern) != 1:
        _fail(cell, "pattern", "patterns of more than one row are not drawn yet")
    if description.cascode:
        for key in ("w", "l"):
            value = getattr(description.cascode, key)
            steps = value / table.grid
            if abs(steps - round(steps)) > 1e-6:
                _fail(cell, f"cascode.{key}", f"{value} um is off the {table.grid:g} um grid")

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
