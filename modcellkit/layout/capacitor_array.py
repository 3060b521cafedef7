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
    """Top plates are wired on TopMetal1 alone.

    Each row's A units reach up into the channel above the row and its B units
    down into the channel below, so every channel carries one A bus near its
    lower row and one B bus near its upper row, and no wire crosses another.
    A buses end on a spine at the left, B buses on a spine at the right. Each
    dummy's top plate drops through a TopVia1 onto the shared Metal5 bottom
    plate, in a part of a channel that no bus uses.
    """
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    side = snap(params["unit_um"] * 1000, grid)
    unit = layout.create_cell(rules["device_cells"]["cmim"], rules["pcell_library"],
                              {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    if unit is None:
        raise RuntimeError("PCell cmim did not load; is KLAYOUT_PATH set?")
    plate = canvas.shapes_of(unit, "TopMetal1")[0]

    width = rules["topmetal1_width"]
    space = rules["topmetal1_space"]
    pitch_x = plate.width() + space + 20
    pitch_y = plate.height() + 3 * space + 2 * width + 20
    roles = unit_roles(params["active"])
    size = params["active"] + 2
    for (column, row) in roles:
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(column * pitch_x, row * pitch_y))))

    def centre_x(column):
        return column * pitch_x + (plate.left + plate.right) // 2

    def plate_top(row):
        return row * pitch_y + plate.top

    def plate_bottom(row):
        return row * pitch_y + plate.bottom

    def lower_bus(channel):  # the A bus of row `channel`, in the channel above it
        return plate_top(channel) + space + width // 2

    def upper_bus(channel):  # the B bus of row `channel` + 1, in the channel below that row
        return plate_bottom(channel + 1) - space - width // 2

    half = width // 2
    spine_a = snap(plate.left - space - half, grid)
    spine_b = snap((size - 1) * pitch_x + plate.right + space + half, grid)

    # A AND B TOP PLATES
    for row in range(1, size - 1):
        a_columns = [column for column in range(size) if roles[(column, row)] == "A"]
        b_columns = [column for column in range(size) if roles[(column, row)] == "B"]
        y_a, y_b = lower_bus(row), upper_bus(row - 1)
        for column in a_columns:
            canvas.rect("TopMetal1", centre_x(column) - half, plate_top(row) - 10, centre_x(column) + half, y_a + half)
        for column in b_columns:
            canvas.rect("TopMetal1", centre_x(column) - half, y_b - half, centre_x(column) + half, plate_bottom(row) + 10)
        canvas.rect("TopMetal1", spine_a - half, y_a - half, centre_x(max(a_columns)) + half, y_a + half)
        canvas.rect("TopMetal1", centre_x(min(b_columns)) - half, y_b - half, spine_b + half, y_b + half)
    canvas.rect("TopMetal1", spine_a - half, lower_bus(1) - half, spine_a + half, lower_bus(size - 2) + half)
    canvas.rect("TopMetal1", spine_b - half, upper_bus(0) - half, spine_b + half, upper_bus(size - 3) + half)

    # DUMMY TOP PLATES ONTO THE BOTTOM PLATE
    drops = []
    for (column, row), role in roles.items():
        if role != "D":
            continue
        x = centre_x(column)
        if row == 0:
            y = plate_bottom(0) - space - half
        elif row == size - 1:
            y = plate_top(size - 1) + space + half
        elif column == 0:
            y = upper_bus(row - 1)
        else:
            y = lower_bus(row)
        top, bottom = (plate_bottom(row) + 10, y - half) if y < plate_bottom(row) else (y + half, plate_top(row) - 10)
        canvas.rect("TopMetal1", x - half, bottom, x + half, top)
        drops.append((x, y))
    for x, y in drops:
        via_stack(canvas, x, y, "Metal5", "TopMetal1")

    # SHARED BOTTOM PLATE
    margin = rules["metal5_over_topvia1"] + rules["topvia1_size"]
    low = min(y for _, y in drops) - margin
    high = max(y for _, y in drops) + margin
    bottom_plate = db.Box(plate.left - space, low, (size - 1) * pitch_x + plate.right + space, high)
    canvas.rect("Metal5", bottom_plate.left, bottom_plate.bottom, bottom_plate.right, bottom_plate.top)

    # PORTS ON METAL2
    ports = {"TA": (spine_a, snap((lower_bus(1) + lower_bus(size - 2)) / 2, grid), "TopMetal1"),
             "TB": (spine_b, snap((upper_bus(0) + upper_bus(size - 3)) / 2, grid), "TopMetal1"),
             "BOT": (snap(bottom_plate.center().x, grid), bottom_plate.bottom + 400, "Metal5")}
    for name, (x, y, metal) in ports.items():
        via_stack(canvas, x, y, "Metal2", metal)
        pad_x, pad_y = rules["port_pad"]
        canvas.rect("Metal2", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        canvas.label("Metal2.text", name, x, y)

    # RING
    clearance = rules["ring_clearance"]
    hole = cell.bbox().enlarged(clearance, clearance)
    hole = snap_box(hole, grid)
    width, rows = ring_size(params, rules)
    ring_port(canvas, tap_ring(canvas, hole, "ptap", width, rows), "VSS", width, rows)
    return cell
