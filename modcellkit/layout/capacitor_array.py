"""Capacitor array: cap_cmim units in a square grid, A and B in a checkerboard, a ring of dummy units."""

import klayout.db as db

from .draw import Canvas, snap, snap_box, via_stack
from .guard_ring import ring_port, ring_size, tap_ring


def unit_roles(active):
    """Role of each unit by (column, row) over the whole grid, dummies on its border."""
    if active % 2:
        raise ValueError(f"a checkerboard of {active} x {active} units has no common centroid")
    size = active + 2
    roles = {}
    for column in range(size):
        for row in range(size):
            border = column in (0, size - 1) or row in (0, size - 1)
            roles[(column, row)] = "D" if border else ("A" if (column + row) % 2 == 0 else "B")
    return roles


def draw_capacitor_array(layout, cell, params, rules):
    """Top plates are wired on TopMetal2, over the units.

    Every active row carries two TopMetal2 lines, the A line over the lower part
    of its plates and the B line over the upper part, and each unit reaches its
    own line through one TopVia2. A lines start on a spine over the left dummy
    column and stop a TopMetal2 space short of the B spine over the right one.
    B lines do the same from the right, so the B wiring is the A wiring turned
    by 180 degrees about the centre of the array, and only its via sites are one
    column apart. The pitch is two lines and two spaces, across and down.

    Each dummy's top plate reaches outward past its own Metal5 and drops through
    a TopVia1 onto the Metal5 sheet that joins every bottom plate. TA and TB go
    down to Metal2 beside the sheet at its middle height, and BOT goes down from
    the middle of the sheet, between four units.
    """
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    side = snap(params["unit_um"] * 1000, grid)
    unit = layout.create_cell(rules["device_cells"]["cmim"], rules["pcell_library"],
                              {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    if unit is None:
        raise RuntimeError("PCell cmim did not load; is KLAYOUT_PATH set?")
    plate = canvas.shapes_of(unit, "TopMetal1")[0]
    mim = canvas.shapes_of(unit, "MIM")[0]
    bottom = canvas.shapes_of(unit, "Metal5")[0]

    # PITCH
    line = rules["topmetal2_width"]
    gap = rules["topmetal2_space"]
    cut = rules["topvia2_size"]
    offset = (line + gap) // 2  # A and B line centres below and above the plate centre
    needed = 2 * (offset + cut // 2 + rules["topmetal1_over_topvia2"])
    if plate.height() < needed:
        raise ValueError(f"cmim of {side / 1000:g} um has a top plate {plate.height() / 1000:g} um tall, "
                         f"and an A and a B TopVia2 need {needed / 1000:g} um")
    pitch = max(2 * (line + gap), plate.width() + rules["topmetal1_space"], mim.width() + rules["mim_space"])
    roles = unit_roles(params["active"])
    size = params["active"] + 2
    for (column, row) in roles:
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(column * pitch, row * pitch))))

    def centre_x(column):
        return column * pitch + plate.center().x

    def centre_y(row):
        return row * pitch + plate.center().y

    middle_x = (centre_x(0) + centre_x(size - 1)) // 2
    middle_y = (centre_y(0) + centre_y(size - 1)) // 2

    # A AND B LINES ON TOPMETAL2
    half = line // 2
    track = {"A": -offset, "B": offset}
    spine = {"A": centre_x(0), "B": centre_x(size - 1)}
    start = {"A": spine["A"] - half, "B": spine["A"] + half + gap}
    stop = {"A": spine["B"] - half - gap, "B": spine["B"] + half}
    for role in "AB":
        heights = [centre_y(row) + track[role] for row in range(1, size - 1)]
        for y in heights:
            canvas.rect("TopMetal2", start[role], y - half, stop[role], y + half)
        canvas.rect("TopMetal2", spine[role] - half, heights[0] - half, spine[role] + half, heights[-1] + half)

    via = cut // 2
    for (column, row), role in roles.items():
        if role != "D":
            x, y = centre_x(column), centre_y(row) + track[role]
            canvas.rect("TopVia2", x - via, y - via, x + via, y + via)

    # DUMMY TOP PLATES ONTO THE BOTTOM PLATE
    drop = rules["topvia1_size"] // 2
    reach = bottom.width() // 2 + drop
    strap_end = reach + drop + rules["topmetal1_over_topvia1"]
    strap = rules["topmetal1_width"] // 2
    for (column, row), role in roles.items():
        if role != "D":
            continue
        if column in (0, size - 1):
            dx, dy = (-1 if column == 0 else 1), 0
        else:
            dx, dy = 0, (-1 if row == 0 else 1)
        x, y = centre_x(column), centre_y(row)
        canvas.rect("TopMetal1", x - dy * strap, y - dx * strap, x + dx * strap_end + dy * strap,
                    y + dy * strap_end + dx * strap)
        x, y = x + dx * reach, y + dy * reach
        canvas.rect("TopVia1", x - drop, y - drop, x + drop, y + drop)

    # SHARED BOTTOM PLATE
    margin = 2 * drop + rules["metal5_over_topvia1"]
    far = (size - 1) * pitch
    sheet = db.Box(bottom.left, bottom.bottom, far + bottom.right, far + bottom.top).enlarged(margin, margin)
    canvas.rect("Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)

    # PORTS ON METAL2
    # TA and TB stacks sit at the middle height, half a pitch from the dummy straps
    # on either side, so only the dummy plates and the sheet set how far out they go.
    top_pad = max(via + rules["topmetal1_over_topvia2"], rules["topmetal1_width"] // 2)
    metal5_pad = drop + rules["metal5_over_topvia1"]
    x_ta = min(plate.left - rules["topmetal1_space"] - top_pad, sheet.left - rules["metal5_space"] - metal5_pad)
    x_tb = 2 * middle_x - x_ta
    for x, end in ((x_ta, spine["A"]), (x_tb, spine["B"])):
        via_stack(canvas, x, middle_y, "Metal2", "TopMetal1")
        canvas.rect("TopMetal1", x - top_pad, middle_y - top_pad, x + top_pad, middle_y + top_pad)
        canvas.rect("TopVia2", x - via, middle_y - via, x + via, middle_y + via)
        canvas.rect("TopMetal2", x + (half if x > end else -half), middle_y - half, end, middle_y + half)
    via_stack(canvas, middle_x, middle_y, "Metal2", "Metal5")
    pad_x, pad_y = rules["port_pad"]
    for name, x in (("TA", x_ta), ("TB", x_tb), ("BOT", middle_x)):
        canvas.rect("Metal2", x - pad_x, middle_y - pad_y, x + pad_x, middle_y + pad_y)
        canvas.label("Metal2.text", name, x, middle_y)

    # RING
    clearance = rules["ring_clearance"]
    hole = cell.bbox().enlarged(clearance, clearance)
    hole = snap_box(hole, grid)
    width, rows = ring_size(params, rules)
    ring_port(canvas, tap_ring(canvas, hole, "ptap", width, rows), "VSS", width, rows)
    return cell
