from dataclasses import dataclass, field

from ..geometry import Canvas, bounds


@dataclass
class Core:
    """A ringless core as a wrapper or a block sees it, in the core's own coordinates."""

    canvas: Canvas
    supply: str
    ports: list
    implant: tuple
    shapes: list = field(default_factory=list)
    supply_rails: list = field(default_factory=list)
    ring_links: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    well_taps: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    plan: object = None

    def extent(self, layers=None):
        return bounds(box for layer, box, _ in self.shapes if layers is None or layer in layers)
