import klayout.db as db

from . import layers as layer_map
from . import rules as rule_table
from .errors import LayoutError

DBU = 0.001


class Canvas:
    def __init__(self, name, kit="sky130A", parent=None):
        self.kit = kit
        self.rules = rule_table.load(kit)
        self.layers = layer_map.load(kit)
        self.grid = self.rules.grid
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = DBU
            self._indices = {}
        else:
            self.layout = parent.layout
            self._indices = parent._indices
        self.top = self.layout.create_cell(name)

    def child(self, name):
        return Canvas(name, self.kit, parent=self)

    def place(self, child, x=0.0, y=0.0):
        transform = db.Trans(self.to_dbu(x), self.to_dbu(y))
        self.top.insert(db.CellInstArray(child.top.cell_index(), transform))

    def flatten(self):
        self.top.flatten(-1, True)

    def index(self, name):
        if name not in self._indices:
            number, datatype = self.layers[name]
            self._indices[name] = self.layout.layer(number, datatype)
        return self._indices[name]

    def to_dbu(self, value):
        steps = value / self.grid
        if abs(steps - round(steps)) > 1e-6:
            raise LayoutError(f"{value} um is off the {self.grid} um grid")
        return int(round(value / DBU))

    def box(self, name, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        if right - left <= 0 or top - bottom <= 0:
            raise LayoutError(f"empty {name} box at ({x0}, {y0}, {x1}, {y1})")
        shape = db.Box(self.to_dbu(left), self.to_dbu(bottom), self.to_dbu(right), self.to_dbu(top))
        self.top.shapes(self.index(name)).insert(shape)
        return shape

    def label(self, metal, text, x0, y0, x1, y1):
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        x = self.snap((x0 + x1) / 2)
        y = self.snap((y0 + y1) / 2)
        self.top.shapes(self.index(f"{metal}.label")).insert(
            db.Text(text, db.Trans(self.to_dbu(x), self.to_dbu(y)))
        )

    def snap(self, value):
        return self.rules.snap(value)

    def snap_up(self, value):
        return self.rules.snap_up(value)

    def snap_down(self, value):
        return self.rules.snap_down(value)

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.index(name)))

    def extent(self, names):
        bounds = db.Box()
        for name in names:
            if name in self._indices:
                bounds += self.region(name).bbox()
        if bounds.empty():
            return None
        return (bounds.left * DBU, bounds.bottom * DBU, bounds.right * DBU, bounds.top * DBU)

    def merge(self, name):
        index = self.index(name)
        merged = db.Region(self.top.shapes(index)).merged()
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(merged)

    def write(self, path):
        # no timestamps, so that the same description gives the same bytes, which signoff's input hashes and
        # make datasheet's check of them rely on
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def bounds(boxes):
    boxes = list(boxes)
    return (
        min(box[0] for box in boxes),
        min(box[1] for box in boxes),
        max(box[2] for box in boxes),
        max(box[3] for box in boxes),
    )


def cuts_along(start, stop, size, space, enclosure, grid):
    steps = [int(round(value / grid)) for value in (start, stop, size, space, enclosure)]
    low, high, cut, gap, margin = steps
    room = high - low - 2 * margin
    if room < cut:
        return []
    count = (room - cut) // (cut + gap) + 1
    used = count * cut + (count - 1) * gap
    first = low + margin + (room - used) // 2
    return [round((first + index * (cut + gap)) * grid, 6) for index in range(count)]
