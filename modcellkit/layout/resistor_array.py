"""Resistor array: equal segments side by side, joined in series on Metal2, a dummy segment at each end."""

import klayout.db as db

from .draw import Canvas, port_pad, snap, snap_box, via1_row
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


def draw_resistor_array(layout, cell, params, rules):
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    width = snap(params["segment_width_um"] * 1000, grid)
    length = snap(params["segment_length_um"] * 1000, grid)
    device = layout.create_cell(rules["device_cells"][params["device"]], rules["pcell_library"],
                                {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "b": "0"})
    if device is None:
        raise RuntimeError(f"PCell {params['device']} did not load; is KLAYOUT_PATH set?")
    pads = sorted(canvas.shapes_of(device, "Metal1"), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"{params['cell']}: {params['device']} PCell drew {len(pads)} Metal1 pads")
    bottom_pad, top_pad = pads
    pad_left, pad_right = bottom_pad.left, bottom_pad.right

    order = segment_order(params)
    pitch = width + rules["segment_space"]
    count = len(order) + 2
    for index in range(count):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(index * pitch, 0))))
    centre = [snap(index * pitch + width / 2, grid) for index in range(count)]
    pad_y = {"bottom": bottom_pad.center().y, "top": top_pad.center().y}

    # SERIES JOINTS ON METAL2 TRACKS
    # Segment i of the order sits at position i + 1, after the left dummy. Each
    # joint leaves its pads on Metal1 as wide as the pad, so that the stubs of
    # a near and a far track differ by a fraction of an ohm.
    jumper = rules["jumper_width"]
    track_pitch = jumper + rules["bus_space"]
    links = series_links(order)

    def track(end_name, index):
        direction = 1 if end_name == "top" else -1
        start = (top_pad.top if end_name == "top" else bottom_pad.bottom) + direction * (rules["bus_space"] + jumper // 2)
        return start + direction * index * track_pitch

    def stub(position, end_name, y):
        left, right = pad_left + position * pitch, pad_right + position * pitch
        direction = 1 if end_name == "top" else -1
        canvas.rect("Metal1", left, pad_y[end_name], right, y + direction * jumper // 2)
        via1_row(canvas, left, right, y)
        return left, right

    joints = {}
    for end_name in ("top", "bottom"):
        chosen = [link for link in links if link[2] == end_name]
        tracks = assign_tracks([(first, second) for first, second, _ in chosen])
        for (first, second, _), index in zip(chosen, tracks):
            y = track(end_name, index)
            left, _ = stub(first + 1, end_name, y)
            _, right = stub(second + 1, end_name, y)
            canvas.rect("Metal2", left, y - jumper // 2, right, y + jumper // 2)
            joints[(first, second)] = (snap((centre[first + 1] + centre[second + 1]) / 2, grid), y)

    # PORTS
    if params["pattern"] == "ladder":
        # The end taps sit on half a jumper each, so the end segments see the
        # same stubs and vias as the inner ones.
        ends = [(1, "bottom", -1), (len(order), "bottom" if len(order) % 2 == 0 else "top", 1)]
        for (position, end_name, outward), tap in zip(ends, (0, len(order))):
            y = track(end_name, 0)
            left, right = stub(position, end_name, y)
            x = snap(centre[position] + outward * pitch / 2, grid)
            canvas.rect("Metal2", min(left, x), y - jumper // 2, max(right, x), y + jumper // 2)
            canvas.label("Metal2.text", f"T{tap}", x, y)
        for tap, (first, second, _) in enumerate(links, start=1):
            x, y = joints[(first, second)]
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
    reach = width // 2
    for position in (0, count - 1):
        left, right = pad_left + position * pitch, pad_right + position * pitch
        canvas.rect("Metal1", left, hole.bottom - reach, right, pad_y["bottom"])
        canvas.rect("Metal1", left, pad_y["top"], right, hole.top + reach)
    return cell
