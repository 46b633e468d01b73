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

    polarity = description.polarity
    if polarity not in mirror.DEVICE_IMPLANT:
        _fail(cell, "device", f"{description.device} rows are not drawn yet")
    if description.ring != mirror.RING_OF[polarity]:
        _fail(cell, "ring", f"a {description.ring} ring is not drawn yet for {description.device}")
    if len(description.pattern) != 1:
        _fail(cell, "pattern", "patterns of more than one row are not drawn yet")

    row, _ = mirror.planned(description, table)
    fault = centroid_fault(row, description.l)
    if fault:
        first, first_x, second, second_x, pitches = fault
        _fail(
            cell,
            "pattern",
            f"drawn centroids of {first} ({float(first_x):.3f} um) and {second} ({float(second_x):.3f} um) "
            f"are {float(pitches):.3f} unit pitches apart, more than half a unit pitch "
            f"(row 1 {description.pattern[0]!r})",
        )
    return description
