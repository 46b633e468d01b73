from dataclasses import dataclass

from ..errors import LayoutError

LAYERS = ("m1", "m2", "m3", "m4")
EPSILON = 1e-9

# planned wires are as wide as each layer allows
WIDTH = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}


@dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    net: str
    owner: str = ""

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def area(self):
        return self.width * self.height

    @property
    def perimeter(self):
        return 2 * (self.width + self.height)

    @property
    def length(self):
        """Centre-line length of a wire, the longer side of its box."""
        return max(self.width, self.height)


def box(x0, y0, x1, y1):
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    return (round(left, 6), round(bottom, 6), round(right, 6), round(top, 6))


def wire(layer, start, end, width, net, owner=""):
    """A straight wire from one point to another, its ends carried half a width past both points."""
    (x0, y0), (x1, y1) = start, end
    if abs(x0 - x1) > EPSILON and abs(y0 - y1) > EPSILON:
        raise LayoutError(f"{net}: a wire from {start} to {end} is neither horizontal nor vertical")
    half = width / 2
    return Shape(layer, box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half),
                 net, owner or net)


def overlap(first, second):
    """The common box of two boxes, or None."""
    x0, y0 = max(first[0], second[0]), max(first[1], second[1])
    x1, y1 = min(first[2], second[2]), min(first[3], second[3])
    if x1 - x0 <= EPSILON or y1 - y0 <= EPSILON:
        return None
    return (x0, y0, x1, y1)


def inside(inner, outer):
    return (inner[0] >= outer[0] - EPSILON and inner[1] >= outer[1] - EPSILON
            and inner[2] <= outer[2] + EPSILON and inner[3] <= outer[3] + EPSILON)


def grown(area, margin):
    return (area[0] - margin, area[1] - margin, area[2] + margin, area[3] + margin)


def _subtract(intervals, cut):
    low, high = cut
    kept = []
    for start, stop in intervals:
        if stop <= low + EPSILON or start >= high - EPSILON:
            kept.append((start, stop))
            continue
        if start < low - EPSILON:
            kept.append((start, low))
        if stop > high + EPSILON:
            kept.append((high, stop))
    return kept


@dataclass(frozen=True)
class Facing:
    """Two shapes of one layer whose edges face each other across a gap with nothing between."""

    first: Shape
    second: Shape
    spacing: float
    length: float
    axis: int = 0

    def alongside(self, shape):
        """Whether the facing is across the shape's long side, so that the other runs beside it, not off its end."""
        width, height = shape.width, shape.height
        if abs(width - height) < EPSILON:
            return True
        return (self.axis == 1) == (width > height)


def facings(shapes, halo, net=None):
    """Each pair of same-layer shapes of different nets that face each other within the halo, or with net only
    the pairs that one of its shapes is in.

    As in magic, a shape between two others blocks them from each other where it lies in their gap, so only the
    nearest neighbour along each stretch of an edge is counted."""
    found = []
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for layer_shapes in by_layer.values():
        layer_shapes.sort(key=lambda shape: shape.box[0])
        for index, first in enumerate(layer_shapes):
            for second in layer_shapes[index + 1:]:
                if second.box[0] > first.box[2] + halo:
                    break
                if first.net == second.net or (net is not None and net not in (first.net, second.net)):
                    continue
                if second.box[1] > first.box[3] + halo or first.box[1] > second.box[3] + halo:
                    continue
                for axis in (0, 1):
                    facing = _facing(first, second, axis, layer_shapes, halo)
                    if facing is not None:
                        found.append(facing)
    return found


def _facing(first, second, axis, others, halo):
    # axis 0: the gap runs along x (edges are vertical), axis 1: along y
    a, b = first.box, second.box
    low, high = (a, b) if a[axis] <= b[axis] else (b, a)
    gap = high[axis] - low[axis + 2]
    if gap <= EPSILON or gap > halo:
        return None
    across = 1 - axis
    start, stop = max(a[across], b[across]), min(a[across + 2], b[across + 2])
    if stop - start <= EPSILON:
        return None
    intervals = [(start, stop)]
    for shape in others:
        if shape is first or shape is second:
            continue
        box_ = shape.box
        if box_[axis + 2] <= low[axis + 2] + EPSILON or box_[axis] >= high[axis] - EPSILON:
            continue
        intervals = _subtract(intervals, (box_[across], box_[across + 2]))
        if not intervals:
            return None
    length = sum(stop_ - start_ for start_, stop_ in intervals)
    if length <= EPSILON:
        return None
    return Facing(first, second, round(gap, 6), round(length, 6), axis)


def crossings(shapes):
    """Each pair of shapes of different nets on different layers whose boxes overlap, with the common area."""
    found = []
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.net == second.net or first.layer == second.layer:
                continue
            common = overlap(first.box, second.box)
            if common is not None:
                upper, lower = (first, second) if LAYERS.index(first.layer) > LAYERS.index(second.layer) else (second, first)
                found.append((upper, lower, (common[2] - common[0]) * (common[3] - common[1])))
    return found


@dataclass
class Route:
    net: str
    shapes: list
    region: str = ""

    @property
    def length(self):
        return round(sum(shape.length - WIDTH[shape.layer] for shape in self.shapes), 6)

    def layers(self):
        return sorted({shape.layer for shape in self.shapes})


@dataclass
class Tile:
    """A MIM capacitor: its capm plate under the top net's metal 4, on its bottom net's metal 3 sheet."""

    name: str
    top: str
    bottom: str
    kind: str
    w: float
    l: float
    x: float = 0.0
    y: float = 0.0
    spacing: object = None

    @property
    def plate(self):
        return box(self.x, self.y, self.x + self.w, self.y + self.l)

    @property
    def sheet(self):
        # the sheet carries the bottom plate's landing past the plate's left edge, as cap.plan draws it
        around = self.spacing.m3_over_plate
        return box(self.x - self.spacing.landing, self.y - around, self.x + self.w + around, self.y + self.l + around)

    def shapes(self):
        return [Shape("m3", self.sheet, self.bottom, self.name), Shape("m4", self.plate, self.top, self.name)]
