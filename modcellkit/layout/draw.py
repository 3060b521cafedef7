"""Drawing helpers on one klayout.db cell, in integer nm."""

import klayout.db as db


def snap(value, grid):
    return int(round(value / grid)) * grid


def snap_box(box, grid):
    return db.Box(snap(box.left, grid), snap(box.bottom, grid), snap(box.right, grid), snap(box.top, grid))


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
        """Distinct boxes of one layer in a subcell (a placed PCell), sorted by x.

        The pmos PCell draws its first gate and some stripes twice, so equal
        boxes count once.
        """
        boxes = {shape.bbox() for shape in cell.each_shape(self.layer(name))}
        return sorted(boxes, key=lambda box: (box.left, box.bottom))


# VIAS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def via_stack(canvas, x, y, bottom="Metal1", top="Metal2", vertical_bottom=True):
    """Vias centred on (x, y) from metal `bottom` up to metal `top`, with their pads.

    A Metal1 bottom pad has its endcap along y when the wire it lands on is
    vertical, and other bottom pads are square. Pads between two vias are drawn square and at least at the kit's minimum
    metal area, because nothing else widens them.
    """
    rules = canvas.rules
    lower, upper = METALS.index(bottom), METALS.index(top)
    if upper <= lower:
        raise ValueError(f"no via stack from {bottom} up to {top}")

    def cut(level):
        return rules["topvia1_size"] if VIAS[level] == "TopVia1" else rules["via_size"]

    def below(level):  # enclosure of the cut at `level` by the metal under it
        return rules["metal5_over_topvia1"] if VIAS[level] == "TopVia1" else rules["metal_over_via_end"]

    def above(level):  # enclosure of the cut at `level` by the metal over it
        return rules["topmetal1_over_topvia1"] if VIAS[level] == "TopVia1" else rules["metal_over_via_end"]

    for level in range(lower, upper):
        half = cut(level) // 2
        canvas.rect(VIAS[level], x - half, y - half, x + half, y + half)

    half = cut(lower) // 2
    end = half + below(lower)
    side = half + rules["metal1_over_via"] if bottom == "Metal1" else end
    if vertical_bottom:
        canvas.rect(bottom, x - side, y - end, x + side, y + end)
    else:
        canvas.rect(bottom, x - end, y - side, x + end, y + side)
    for level in range(lower + 1, upper):
        pad = max(rules["min_pad"] // 2, cut(level - 1) // 2 + above(level - 1), cut(level) // 2 + below(level))
        canvas.rect(METALS[level], x - pad, y - pad, x + pad, y + pad)
    pad = cut(upper - 1) // 2 + above(upper - 1)
    if top == "TopMetal1":
        pad = max(pad, rules["topmetal1_width"] // 2)
    canvas.rect(top, x - pad, y - pad, x + pad, y + pad)


def cut_places(low, high, size, space, margin, grid):
    """Lower edges of as many cuts of `size` as fit from low to high, `margin` clear of both ends, centred."""
    pitch = size + space
    count = (high - low - 2 * margin - size) // pitch + 1
    first = snap((low + high) / 2 - ((count - 1) * pitch + size) / 2, grid)
    return [first + index * pitch for index in range(count)]


def via_row(canvas, via, x1, x2, y):
    """As many cuts of a Via1 to Via4 layer as fit along x from x1 to x2 at y, with their endcaps inside.

    The metals around them are the caller's wires.
    """
    rules = canvas.rules
    size = rules["via_size"]
    lefts = cut_places(x1, x2, size, rules["via_space"], rules["metal_over_via_end"], rules["grid"])
    if not lefts:
        raise ValueError(f"no {via} fits from {x1} to {x2}")
    for left in lefts:
        canvas.rect(via, left, y - size // 2, left + size, y + size // 2)
    return len(lefts)


def via_array(canvas, via, box, size, space):
    """As many cuts of one via layer as fit in `box`, centred in it; the pads are the caller's."""
    grid = canvas.rules["grid"]
    lefts = cut_places(box.left, box.right, size, space, 0, grid)
    bottoms = cut_places(box.bottom, box.top, size, space, 0, grid)
    if not lefts or not bottoms:
        raise ValueError(f"no {via} fits in {box}")
    for left in lefts:
        for bottom in bottoms:
            canvas.rect(via, left, bottom, left + size, bottom + size)


def via1_array(canvas, box):
    """As many Via1 cuts as fit in `box`, a Metal1 and Metal2 overlap drawn by the caller.

    The cuts keep the endcap enclosure along the box's longer side and the side
    enclosure across it. An array of more than three cuts both ways takes the
    wider array space across.
    """
    rules = canvas.rules
    size = rules["via_size"]
    grid = rules["grid"]

    along, across = (box.left, box.right), (box.bottom, box.top)
    if box.height() > box.width():
        along, across = across, along
    lines = cut_places(*along, size, rules["via_space"], rules["metal_over_via_end"], grid)
    places = cut_places(*across, size, rules["via_space"], rules["metal1_over_via"], grid)
    if len(lines) > rules["via_array_rows"] and len(places) > rules["via_array_rows"]:
        places = cut_places(*across, size, rules["via_space_array"], rules["metal1_over_via"], grid)
    columns, rows = (lines, places) if box.height() <= box.width() else (places, lines)
    if not columns or not rows:
        raise ValueError(f"no Via1 fits in {box}")
    for left in columns:
        for bottom in rows:
            canvas.rect("Via1", left, bottom, left + size, bottom + size)
    return len(columns) * len(rows)


def port_pad(canvas, x, y, name):
    """Via from Metal1 to a Metal2 pad of the kit's minimum area, and the port's label."""
    rules = canvas.rules
    via_stack(canvas, x, y, vertical_bottom=False)
    half_width, half_height = rules["port_pad"]
    canvas.rect("Metal2", x - half_width, y - half_height, x + half_width, y + half_height)
    canvas.label("Metal2.text", name, x, y)


def bus(canvas, layer, x1, x2, y_centre):
    half = canvas.rules["bus_width"] // 2
    end = canvas.rules["via_size"] // 2 + canvas.rules["metal_over_via_end"]
    return canvas.rect(layer, x1 - end, y_centre - half, x2 + end, y_centre + half)


def contact_line(canvas, start, stop, across, vertical=False, pitch=None):
    """As many contacts as fit between start and stop, centred, at the ring's pitch.

    A horizontal line runs along x at y = across, a vertical one along y at x = across.
    """
    rules = canvas.rules
    size = rules["cont_size"]
    pitch = pitch or rules["ring_cont_pitch"]
    count = max(1, (stop - start - size) // pitch + 1)
    first = snap((start + stop) / 2 - ((count - 1) * pitch + size) / 2, rules["grid"])
    for index in range(count):
        low = first + index * pitch
        if vertical:
            canvas.rect("Cont", across - size // 2, low, across + size // 2, low + size)
        else:
            canvas.rect("Cont", low, across - size // 2, low + size, across + size // 2)
