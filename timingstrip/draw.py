import klayout.db as db

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


def read_cell(path, name, error=ValueError):
    """Layout and top cell of one GDS, raising error when either is missing or unreadable."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: {problem}") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: no cell {name}")
    return layout, cell


def region(layout, cell, rules, layer):
    """Every shape of one layer of a cell and its children, empty where the layout lacks the layer."""
    index = layout.find_layer(*rules.layer(layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, rules, layer):
    """(text, point) of each label on one layer of a cell."""
    index = layout.find_layer(*rules.layer(layer))
    if index is None:
        return []
    return [(shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y))
            for shape in cell.shapes(index).each() if shape.is_text()]


def contacts(start, stop, size, space, grid):
    """Lower edges of the most contacts of one column that fit between start and stop, on the grid."""
    count = int((stop - start + space) // (size + space) + 1e-9)
    if count < 1:
        raise ValueError(f"no contact fits between {start} and {stop}")
    used = count * size + (count - 1) * space
    first = start + grid * int((stop - start - used) / 2 / grid + 1e-9)
    return [round(first + k * (size + space), 3) for k in range(count)]


def snap(value, grid):
    """The grid point at or below value."""
    return round(grid * int(value / grid + 1e-6), 6)


class Frame:
    """One double-height cell: its layout, top cell and the rule table it is drawn to."""

    def __init__(self, rules, name, sites):
        self.rules = rules
        self.name = name
        self.sites = sites
        self.width = round(sites * rules.t("site_width"), 6)
        self.height = rules.t("height")
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}
        # CPU seconds that the router took, for cells whose nets are routed
        self.route_s = 0.0

    def index(self, layer):
        if layer not in self._index:
            number, datatype = self.rules.layer(layer)
            self._index[layer] = self.layout.layer(number, datatype)
        return self._index[layer]

    def rect(self, layer, x1, y1, x2, y2, mirror=False):
        if mirror:
            y1, y2 = self.height - y2, self.height - y1
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def halves(self, layer, x1, y1, x2, y2):
        """Draw a shape of the lower half and its mirror in the upper half."""
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer, x1, y1, x2, y2, mirror=True)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def write(self, path):
        self.layout.write(str(path))
