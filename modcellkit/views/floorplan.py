"""Floorplan of a block as a small SVG, drawn from its GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# Device layers, drawn coarsely under the block rings
DEVICE_LAYERS = [
    ("Activ", (1, 0), "#7cb87c"),
    ("PolyRes", (128, 0), "#d9923f"),
    ("MIM", (36, 0), "#6f86d6"),
]
ACTIV = (1, 0)
# The ports' label layers. Inner nets are named on Metal1 and Metal2 for the benches' probes, and are left out.
LABEL_LAYERS = [(30, 25), (50, 25), (67, 25), (134, 25)]
RING_COLOUR = "#b9b9b9"

BLOCK_NAMES = {"array": "matched array", "output": "loads, cascodes, followers and sinks"}

CLOSING_UM = 0.3  # gaps this small between shapes of one layer are filled
FONT_UM = 1.8  # port names
PORT_PITCH_UM = 2.2
MARGIN_UM = 4.0
SCALE = 6  # pixels per um


class FloorplanError(Exception):
    pass


def read_layout(gds, cell_name):
    if not Path(gds).is_file():
        raise FloorplanError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise FloorplanError(f"{gds} holds no cell {cell_name}")
    return layout, cell


def short_name(top_name, cell_name):
    suffix = cell_name[len(top_name) + 1:] if cell_name.startswith(top_name + "_") else cell_name
    found = re.fullmatch(r"input(\d+)", suffix)
    if found:
        return f"input {found.group(1)}"
    return BLOCK_NAMES.get(suffix, suffix.replace("_", " "))


def ring_of(layout, cell):
    """The largest Activ ring drawn in the cell itself, as a polygon, or None."""
    index = layout.find_layer(*ACTIV)
    if index is None:
        return None
    rings = [polygon for polygon in db.Region(cell.shapes(index)).merged().each() if polygon.holes() > 0]
    if not rings:
        return None
    return max(rings, key=lambda polygon: polygon.bbox().area())


def blocks(layout, top):
    """(short name, outline polygon in the top cell's dbu, whether it is a tap ring) of every child block.

    A block with a tap ring of its own is outlined by the ring, one without (an input, which holds no
    MOS device) by its bounding box.
    """
    found = []
    for instance in top.each_inst():
        ring = ring_of(layout, instance.cell)
        outline = ring if ring is not None else db.Polygon(instance.cell.bbox())
        for trans in instance.cell_inst.each_cplx_trans():
            found.append((short_name(top.name, instance.cell.name), outline.transformed(trans), ring is not None))
    if not any(tapped for _, _, tapped in found):
        raise FloorplanError(f"{top.name} has no block subcells (children with their own Activ ring)")
    return sorted(found, key=lambda entry: entry[0])


def device_regions(layout, top, rings):
    regions = []
    closing = round(CLOSING_UM / layout.dbu)
    for name, (number, datatype), colour in DEVICE_LAYERS:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        if (number, datatype) == ACTIV:
            region -= rings
        regions.append((name, colour, region.sized(closing).sized(-closing)))
    return regions


def ports(layout, top):
    """(name, x, y) in um of every label on a pin text layer of the top cell itself."""
    found = {}
    for number, datatype in LABEL_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string, (text.string, text.x, text.y))
    return list(found.values())


def spread(wanted, pitch, low, high):
    """Places for labels wanted at the given places, at least one pitch apart and within low to high if they fit."""
    order = sorted(range(len(wanted)), key=lambda index: wanted[index])
    places = [wanted[index] for index in order]
    for index in range(1, len(places)):
        places[index] = max(places[index], places[index - 1] + pitch)
    if places and places[-1] > high:
        places[-1] = high
        for index in range(len(places) - 2, -1, -1):
            places[index] = min(places[index], places[index + 1] - pitch)
    if places and places[0] < low:
        shift = low - places[0]
        places = [place + shift for place in places]
    result = [0.0] * len(wanted)
    for index, place in zip(order, places):
        result[index] = place
    return result


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def escape(words):
    return words.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


class Drawing:
    def __init__(self, box):
        self.box = box
        self.lines = []

    def x(self, value):
        return number(value - self.box.left)

    def y(self, value):
        return number(self.box.top - value)

    def path(self, polygon, dbu):
        parts = []
        for contour in [polygon.each_point_hull()] + [polygon.each_point_hole(hole) for hole in range(polygon.holes())]:
            points = [(point.x * dbu, point.y * dbu) for point in contour]
            parts.append("M" + " L".join(f"{self.x(x)} {self.y(y)}" for x, y in points) + "Z")
        return "".join(parts)

    def text(self, x, y, words, size, anchor="middle", rotate=False):
        if rotate:
            place = f'transform="translate({self.x(x)} {self.y(y)}) rotate(-90)"'
        else:
            place = f'x="{self.x(x)}" y="{self.y(y)}"'
        self.lines.append(f'<text {place} font-size="{number(size)}" text-anchor="{anchor}">{escape(words)}</text>')

    def line(self, x1, y1, x2, y2):
        self.lines.append(f'<line x1="{self.x(x1)}" y1="{self.y(y1)}" x2="{self.x(x2)}" y2="{self.y(y2)}"/>')


def label_depth(names):
    return 1.0 + 0.62 * FONT_UM * max((len(name) for name in names), default=0)


def port_labels(drawing, outline, found):
    """Each port name outside the nearest side of the outline, joined to its place by a thin line."""
    sides = {"left": [], "right": [], "bottom": [], "top": []}
    for name, x, y in found:
        distances = {"left": x - outline.left, "right": outline.right - x,
                     "bottom": y - outline.bottom, "top": outline.top - y}
        sides[min(distances, key=distances.get)].append((name, x, y))
    drawing.lines.append('<g stroke="#333" stroke-width="0.1" fill="none">')
    places = {}
    for side, entries in sides.items():
        along = [y for _, _, y in entries] if side in ("left", "right") else [x for _, x, _ in entries]
        low, high = (outline.bottom, outline.top) if side in ("left", "right") else (outline.left, outline.right)
        for (name, x, y), place in zip(entries, spread(along, PORT_PITCH_UM, low, high)):
            places[name] = (side, x, y, place)
            if side == "left":
                end = (outline.left - 1.0, place)
            elif side == "right":
                end = (outline.right + 1.0, place)
            elif side == "bottom":
                end = (place, outline.bottom - 1.0)
            else:
                end = (place, outline.top + 1.0)
            drawing.line(x, y, *end)
    drawing.lines.append("</g>")

    drawing.lines.append('<g fill="#d22">')
    for name, x, y in found:
        drawing.lines.append(f'<circle cx="{drawing.x(x)}" cy="{drawing.y(y)}" r="0.35"/>')
    drawing.lines.append("</g>")

    drawing.lines.append('<g font-family="sans-serif" fill="#222">')
    for name, (side, x, y, place) in places.items():
        # Text sits on its baseline, so each name is moved a third of its height across to centre it on its place.
        if side == "left":
            drawing.text(outline.left - 1.2, place - FONT_UM / 3, name, FONT_UM, "end")
        elif side == "right":
            drawing.text(outline.right + 1.2, place - FONT_UM / 3, name, FONT_UM, "start")
        elif side == "bottom":
            drawing.text(place + FONT_UM / 3, outline.bottom - 1.2, name, FONT_UM, "end", rotate=True)
        else:
            drawing.text(place + FONT_UM / 3, outline.top + 1.2, name, FONT_UM, "start", rotate=True)
    drawing.lines.append("</g>")


def draw(gds, cell_name, command):
    layout, top = read_layout(gds, cell_name)
    dbu = layout.dbu
    found_blocks = blocks(layout, top)
    rings = db.Region()
    for _, ring, tapped in found_blocks:
        if tapped:
            rings.insert(ring)
    outline = top.dbbox()
    found_ports = ports(layout, top)
    depth = label_depth(name for name, _, _ in found_ports)
    dimension = depth + 2.5
    box = db.DBox(outline.left - depth - MARGIN_UM, outline.bottom - dimension - 7.0 - MARGIN_UM,
                  outline.right + dimension + 3.0 + MARGIN_UM, outline.top + depth + MARGIN_UM)
    drawing = Drawing(box)
    safe = command.replace("--", "- -")
    drawing.lines = [f"<!-- Generated by modcellkit/views/floorplan.py: {safe} -->",
                     f'<svg xmlns="http://www.w3.org/2000/svg" width="{round(box.width() * SCALE)}" '
                     f'height="{round(box.height() * SCALE)}" viewBox="0 0 {number(box.width())} {number(box.height())}">',
                     f'<rect width="{number(box.width())}" height="{number(box.height())}" fill="white"/>']

    # DEVICE LAYERS
    for name, colour, region in device_regions(layout, top, rings):
        if region.is_empty():
            continue
        paths = "".join(drawing.path(polygon, dbu) for polygon in region.each())
        drawing.lines.append(f'<path fill="{colour}" fill-opacity="0.8" fill-rule="evenodd" d="{paths}">'
                             f'<title>{name}</title></path>')

    # BLOCK RINGS
    drawing.lines.append(f'<g fill="{RING_COLOUR}" stroke="#555" stroke-width="0.15" fill-rule="evenodd">')
    for name, ring, tapped in found_blocks:
        shape = "" if tapped else ' fill="none" stroke-dasharray="1 0.6"'
        drawing.lines.append(f'<path d="{drawing.path(ring, dbu)}"{shape}><title>{escape(name)}</title></path>')
    drawing.lines.append("</g>")
    drawing.lines.append('<g font-family="sans-serif" fill="#111" stroke="white" stroke-width="0.5" paint-order="stroke">')
    for name, ring, _ in found_blocks:
        ring_box = ring.bbox().to_dtype(dbu)
        size = min(3.0, 0.8 * ring_box.width() / (0.6 * len(name)))
        centre = ring_box.center()
        drawing.text(centre.x, centre.y - size / 3, name, size)
    drawing.lines.append("</g>")

    # OUTLINE AND SIZE
    drawing.lines.append(f'<rect x="{drawing.x(outline.left)}" y="{drawing.y(outline.top)}" '
                         f'width="{number(outline.width())}" height="{number(outline.height())}" '
                         'fill="none" stroke="#000" stroke-width="0.25"/>')
    low = outline.bottom - dimension
    right = outline.right + dimension
    drawing.lines.append('<g stroke="#000" stroke-width="0.15">')
    drawing.line(outline.left, low, outline.right, low)
    drawing.line(right, outline.bottom, right, outline.top)
    for x in (outline.left, outline.right):
        drawing.line(x, low - 0.8, x, low + 0.8)
    for y in (outline.bottom, outline.top):
        drawing.line(right - 0.8, y, right + 0.8, y)
    drawing.lines.append("</g>")
    drawing.lines.append('<g font-family="sans-serif" fill="#000">')
    drawing.text(outline.center().x, low - 2.6, f"{number(outline.width())} um", 2.0)
    drawing.text(right + 2.6, outline.center().y, f"{number(outline.height())} um", 2.0, rotate=True)
    drawing.lines.append("</g>")

    # PORTS
    port_labels(drawing, outline, found_ports)

    # LEGEND
    legend = [(name, colour) for name, _, colour in DEVICE_LAYERS] + [("tap ring", RING_COLOUR)]
    x = outline.left
    y = outline.bottom - dimension - 6.0
    drawing.lines.append('<g font-family="sans-serif" font-size="1.8" fill="#222">')
    for name, colour in legend:
        drawing.lines.append(f'<rect x="{drawing.x(x)}" y="{drawing.y(y + 1.5)}" width="1.8" height="1.5" '
                             f'fill="{colour}" stroke="#555" stroke-width="0.1"/>')
        drawing.text(x + 2.4, y, name, 1.8, "start")
        x += 2.4 + 0.62 * 1.8 * len(name) + 3.0
    drawing.lines.append("</g>")

    drawing.lines.append("</svg>")
    return "\n".join(drawing.lines) + "\n", found_blocks, found_ports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modcellkit.views.floorplan")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    command = f"python -m modcellkit.views.floorplan {args.gds} {args.cell} {args.out}"
    try:
        text, found_blocks, found_ports = draw(args.gds, args.cell, command)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"floorplan: wrote {args.out}, {len(found_blocks)} blocks and {len(found_ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
