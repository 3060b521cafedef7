"""Resistor array: equal segments side by side, joined in series on Metal2, a dummy segment at each end."""

import klayout.db as db

from .draw import Canvas, port_pad, snap, snap_box, via_row
from .guard_ring import ring_port, ring_size, tap_ring


def segment_order(params):
    """The resistor each segment belongs to, in row order, dummies left out."""
    if params["pattern"] == "ladder":
        return ["T"] * params["segments"]
    if params["pattern"] != "ABBA" or params["segments_per_resistor"] % 2:
        raise ValueError(f"{params['cell']}: pattern {params['pattern']} is not common-centroid")
    return list("ABBA" * (params["segments_per_resistor"] // 2))


def series_links(order):
    """Joints of each resistor's segments in order along it, as (first, second, end).

    Consecutive segments of one resistor are joined at their top ends, then at
    their bottom ends, and so on, so a resistor of an even segment count starts
    and ends at the bottom.
    """
    links = []
    for name in dict.fromkeys(order):
        positions = [index for index, item in enumerate(order) if item == name]
        for step, (first, second) in enumerate(zip(positions, positions[1:])):
            links.append((first, second, "top" if step % 2 == 0 else "bottom"))
    return links


def assign_tracks(intervals):
    """Track index of each (left, right) interval so that no two on one track overlap."""
    ends = []
    tracks = []
    for left, right in intervals:
        for index, end in enumerate(ends):
            if left > end:
                ends[index] = right
                tracks.append(index)
                break
        else:
            ends.append(right)
            tracks.append(len(ends) - 1)
    return tracks


class Segments:
    """Equal resistor segments side by side, a dummy at each end, joined in series on Metal2 tracks.

    Segment i of `order` sits at position i + 1, after the left dummy. Each
    joint leaves its pads on Metal1 as wide as the pad, so that the stubs of a
    near and a far track differ by a fraction of an ohm.
    """

    def __init__(self, canvas, device, width, length, order, jumper=None, name="resistor array"):
        rules = canvas.rules
        layout, cell = canvas.layout, canvas.cell
        grid = rules["grid"]
        self.canvas = canvas
        self.order = order
        cut = layout.create_cell(rules["device_cells"][device], rules["pcell_library"],
                                 {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "b": "0"})
        if cut is None:
            raise RuntimeError(f"PCell {device} did not load; is KLAYOUT_PATH set?")
        pads = sorted(canvas.shapes_of(cut, "Metal1"), key=lambda box: box.bottom)
        if len(pads) != 2:
            raise RuntimeError(f"{name}: {device} PCell drew {len(pads)} Metal1 pads")
        self.bottom_pad, self.top_pad = pads
        self.pitch = width + rules["segment_space"]
        self.count = len(order) + 2
        for index in range(self.count):
            cell.insert(db.CellInstArray(cut.cell_index(), db.Trans(db.Vector(index * self.pitch, 0))))
        self.centre = [snap(index * self.pitch + width / 2, grid) for index in range(self.count)]
        self.pad_y = {"bottom": self.bottom_pad.center().y, "top": self.top_pad.center().y}
        self.jumper = jumper or rules["jumper_width"]
        self.track_pitch = self.jumper + rules["bus_space"]

        # SERIES JOINTS ON METAL2 TRACKS
        self.links = series_links(order)
        self.joints = {}
        for end_name in ("top", "bottom"):
            chosen = [link for link in self.links if link[2] == end_name]
            tracks = assign_tracks([(first, second) for first, second, _ in chosen])
            for (first, second, _), index in zip(chosen, tracks):
                y = self.track(end_name, index)
                left, _ = self.stub(first + 1, end_name, y)
                _, right = self.stub(second + 1, end_name, y)
                canvas.rect("Metal2", left, y - self.jumper // 2, right, y + self.jumper // 2)
                self.joints[(first, second)] = (snap((self.centre[first + 1] + self.centre[second + 1]) / 2, grid), y)

    def track(self, end_name, index):
        rules = self.canvas.rules
        direction = 1 if end_name == "top" else -1
        start = (self.top_pad.top if end_name == "top" else self.bottom_pad.bottom) \
            + direction * (rules["bus_space"] + self.jumper // 2)
        return start + direction * index * self.track_pitch

    def pad_span(self, position):
        return self.bottom_pad.left + position * self.pitch, self.bottom_pad.right + position * self.pitch

    def stub(self, position, end_name, y):
        left, right = self.pad_span(position)
        direction = 1 if end_name == "top" else -1
        self.canvas.rect("Metal1", left, self.pad_y[end_name], right, y + direction * self.jumper // 2)
        via_row(self.canvas, "Via1", left, right, y)
        return left, right

    def ends(self, name):
        """(position, end) of the two free ends of one resistor's chain."""
        positions = [index + 1 for index, item in enumerate(self.order) if item == name]
        used = {}
        for first, second, end_name in self.links:
            if self.order[first] == name:
                used.setdefault(first + 1, set()).add(end_name)
                used.setdefault(second + 1, set()).add(end_name)
        free = []
        for position in positions:
            for end_name in ("bottom", "top"):
                if end_name not in used.get(position, set()):
                    free.append((position, end_name))
        return free

    def tie_dummies(self, hole, reach):
        """Both heads of each end dummy run out on Metal1 to the ring around `hole`."""
        for position in (0, self.count - 1):
            left, right = self.pad_span(position)
            self.canvas.rect("Metal1", left, hole.bottom - reach, right, self.pad_y["bottom"])
            self.canvas.rect("Metal1", left, self.pad_y["top"], right, hole.top + reach)


def draw_resistor_array(layout, cell, params, rules):
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    width = snap(params["segment_width_um"] * 1000, grid)
    length = snap(params["segment_length_um"] * 1000, grid)
    order = segment_order(params)
    segments = Segments(canvas, params["device"], width, length, order, name=params["cell"])
    centre, pitch, pad_y, jumper = segments.centre, segments.pitch, segments.pad_y, segments.jumper

    # PORTS
    if params["pattern"] == "ladder":
        # The end taps sit on half a jumper each, so the end segments see the
        # same stubs and vias as the inner ones.
        ends = [(1, "bottom", -1), (len(order), "bottom" if len(order) % 2 == 0 else "top", 1)]
        for (position, end_name, outward), tap in zip(ends, (0, len(order))):
            y = segments.track(end_name, 0)
            left, right = segments.stub(position, end_name, y)
            x = snap(centre[position] + outward * pitch / 2, grid)
            canvas.rect("Metal2", min(left, x), y - jumper // 2, max(right, x), y + jumper // 2)
            canvas.label("Metal2.text", f"T{tap}", x, y)
        for tap, (first, second, _) in enumerate(segments.links, start=1):
            x, y = segments.joints[(first, second)]
            canvas.label("Metal2.text", f"T{tap}", x, y)
    else:
        for name in ("A", "B"):
            positions = [index + 1 for index, item in enumerate(order) if item == name]
            port_pad(canvas, centre[positions[0]], pad_y["bottom"], f"{name}1")
            port_pad(canvas, centre[positions[-1]], pad_y["bottom"], f"{name}2")

    # RING, DUMMIES TIED TO IT
    clearance = rules["ring_clearance"]
    hole = cell.bbox().enlarged(clearance, clearance)
    hole = snap_box(hole, grid)
    width, rows = ring_size(params, rules)
    ring = tap_ring(canvas, hole, "ptap", width, rows)
    ring_port(canvas, ring, "VSS", width, rows)
    segments.tie_dummies(hole, width // 2)
    return cell
