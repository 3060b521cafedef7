"""Drawing helpers on one klayout.db cell, in integer nm."""

import klayout.db as db


def snap(value, grid):
    return int(round(value / grid)) * grid


def snap_up(value, grid):
    return -((-int(value)) // grid) * grid


class Canvas:
    def __init__(self, layout, cell, rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.rules["layers"][name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def rect(self, name, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def shapes_of(self, cell, name):
        """Boxes of one layer in a subcell (a placed PCell), sorted by x."""
        boxes = [shape.bbox() for shape in cell.each_shape(self.layer(name))]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))


# VIAS

def via1(canvas, x, y, vertical_metal1=True):
    """Via1 centred on (x, y) with its Metal1 and Metal2 pads.

    The Metal1 endcap runs along y when the Metal1 wire is vertical, and the
    Metal2 endcap always along x, because every bus we draw on Metal2 is
    horizontal.
    """
    rules = canvas.rules
    half = rules["via_size"] // 2
    canvas.rect("Via1", x - half, y - half, x + half, y + half)

    side = half + rules["metal1_over_via"]
    end = half + rules["metal1_over_via_end"]
    if vertical_metal1:
        canvas.rect("Metal1", x - side, y - end, x + side, y + end)
    else:
        canvas.rect("Metal1", x - end, y - side, x + end, y + side)

    side = half + rules["metal2_over_via_end"]
    canvas.rect("Metal2", x - side, y - side, x + side, y + side)


def bus(canvas, layer, x1, x2, y_centre):
    half = canvas.rules["bus_width"] // 2
    end = canvas.rules["via_size"] // 2 + canvas.rules["metal2_over_via_end"]
    return canvas.rect(layer, x1 - end, y_centre - half, x2 + end, y_centre + half)


def contact_row(canvas, x1, x2, y_centre):
    """As many contacts as fit between x1 and x2, centred, at the kit's pitch."""
    rules = canvas.rules
    size = rules["cont_size"]
    pitch = rules["ring_cont_pitch"]
    count = max(1, (x2 - x1 - size) // pitch + 1)
    start = snap((x1 + x2) / 2 - ((count - 1) * pitch + size) / 2, rules["grid"])
    for index in range(count):
        left = start + index * pitch
        canvas.rect("Cont", left, y_centre - size // 2, left + size, y_centre + size // 2)


def contact_column(canvas, y1, y2, x_centre):
    rules = canvas.rules
    size = rules["cont_size"]
    pitch = rules["ring_cont_pitch"]
    count = max(1, (y2 - y1 - size) // pitch + 1)
    start = snap((y1 + y2) / 2 - ((count - 1) * pitch + size) / 2, rules["grid"])
    for index in range(count):
        bottom = start + index * pitch
        canvas.rect("Cont", x_centre - size // 2, bottom, x_centre + size // 2, bottom + size)
