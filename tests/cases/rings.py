import klayout.db as db

from alkmirrorkit import layers

NM = 1000
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
WIDTH = 0.41


def nm(value):
    return int(round(value * NM))


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def band(inner, width):
    x0, y0, x1, y1 = inner
    outer = db.Region(box(x0 - width, y0 - width, x1 + width, y1 + width))
    return outer - db.Region(box(*inner))


def side_centres(start, stop, pitch, gap=None, first=0.3):
    centres = []
    position = start + first
    while position <= stop - 0.3 + 1e-9:
        centres.append(round(position, 6))
        position += pitch
    if gap is not None:
        middle = len(centres) // 2
        centres = centres[:middle] + [round(value + gap - pitch, 6) for value in centres[middle:]]
        centres = [value for value in centres if value <= stop - 0.3 + 1e-9]
    return centres


class RingCell:
    def __init__(self, name="ringcase"):
        self.table = layers.load()
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / NM
        self.top = self.layout.create_cell(name)
        self.regions = {}

    def add(self, name, region):
        self.regions.setdefault(name, db.Region())
        self.regions[name] += region

    def cut(self, names, x0, y0, x1, y1):
        for name in names:
            self.regions[name] -= db.Region(box(x0, y0, x1, y1))

    def ring(self, kind, inner, width=WIDTH, gaps=None, firsts=None):
        implant = "psdm.drawing" if kind == "ptap" else "nsdm.drawing"
        shape = band(inner, width)
        for name in ("tap.drawing", "li1.drawing", "met1.drawing"):
            self.add(name, shape)
        self.add(implant, band((inner[0] + 0.125, inner[1] + 0.125, inner[2] - 0.125, inner[3] - 0.125), width + 0.25))
        x0, y0, x1, y1 = inner
        gaps = gaps or {}
        firsts = firsts or {}
        for name, pitch in (("licon1.drawing", LICON_PITCH), ("mcon.drawing", MCON_PITCH)):
            sides = {
                "bottom": ("x", x0 - width, x1 + width, y0 - width / 2),
                "top": ("x", x0 - width, x1 + width, y1 + width / 2),
                "left": ("y", y0, y1, x0 - width / 2),
                "right": ("y", y0, y1, x1 + width / 2),
            }
            for side, (axis, start, stop, across) in sides.items():
                first = firsts.get((name, side), 0.3)
                for centre in side_centres(start, stop, pitch, gaps.get((name, side)), first):
                    if axis == "x":
                        square = box(centre - CUT / 2, across - CUT / 2, centre + CUT / 2, across + CUT / 2)
                    else:
                        square = box(across - CUT / 2, centre - CUT / 2, across + CUT / 2, centre + CUT / 2)
                    self.add(name, db.Region(square))

    def outline_ring(self, kind, inner_boxes, outer_boxes):
        # a ring of any outline, without contacts
        implant = "psdm.drawing" if kind == "ptap" else "nsdm.drawing"
        inner = db.Region()
        outer = db.Region()
        for corners in inner_boxes:
            inner.insert(box(*corners))
        for corners in outer_boxes:
            outer.insert(box(*corners))
        shape = outer.merged() - inner.merged()
        for name in ("tap.drawing", "li1.drawing", "met1.drawing"):
            self.add(name, shape)
        self.add(implant, outer.sized(nm(0.125)) - inner.sized(nm(-0.125)))

    def tap(self, kind, x0, y0, x1, y1):
        implant = "psdm.drawing" if kind == "ptap" else "nsdm.drawing"
        self.add("tap.drawing", db.Region(box(x0, y0, x1, y1)))
        self.add(implant, db.Region(box(x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)))

    def device(self, x0, y0, x1, y1):
        self.add("diff.drawing", db.Region(box(x0, y0, x1, y1)))
        middle = (x0 + x1) / 2
        self.add("poly.drawing", db.Region(box(middle - 0.25, y0 - 0.13, middle + 0.25, y1 + 0.13)))

    def second_top(self, name="stray"):
        cell = self.layout.create_cell(name)
        cell.shapes(self.layout.layer(*self.table["tap.drawing"])).insert(box(20.0, 0.0, 21.0, 1.0))

    def write(self, path):
        for name, region in self.regions.items():
            index = self.layout.layer(*self.table[name])
            self.top.shapes(index).insert(region.merged())
        self.layout.write(str(path))
        return path


def closed(kind="ptap", gaps=None, firsts=None):
    cell = RingCell()
    cell.ring(kind, (0.0, 0.0, 8.0, 5.0), gaps=gaps, firsts=firsts)
    cell.device(2.0, 1.5, 6.0, 3.5)
    return cell
