"""Closed tap rings drawn from Activ, Cont and Metal1, with pSD for a ptap and NWell for an ntap."""

import klayout.db as db

from .draw import Canvas, contact_line, snap, via1_array


def ring_size(params, rules):
    """Width in nm and contact rows of a cell's ptap ring, from its parameter file."""
    width = snap(params.get("ring_width_um", rules["ring_width"] / 1000) * 1000, rules["grid"])
    rows = params.get("ring_rows", 1)
    return width, rows


def contact_offsets(rules, width, rows):
    """Distances of the contact rows' centres from the ring's inner edge, spread over its width."""
    grid = rules["grid"]
    inset = rules["activ_over_cont"] + rules["cont_size"] // 2
    if rows < 1:
        raise ValueError(f"a ring with {rows} contact rows")
    if width < 2 * inset:
        raise ValueError(f"a ring {width} nm wide holds no contact row")

    # Rounded down to the grid, so that the outer rows keep their Activ enclosure
    if rows == 1:
        return [width // 2 // grid * grid]
    pitch = (width - 2 * inset) // (rows - 1) // grid * grid
    if pitch < rules["cont_size"] + rules["cont_space"]:
        raise ValueError(f"{rows} contact rows do not fit a ring {width} nm wide")
    first = inset + (width - 2 * inset - (rows - 1) * pitch) // 2 // grid * grid
    return [first + index * pitch for index in range(rows)]


def metal_band(rules, width, rows):
    """Distances from a ring's inner edge to the near and far edges of its Metal1."""
    offsets = contact_offsets(rules, width, rows)
    reach = rules["cont_size"] // 2 + rules["metal1_over_cont_end"]
    return offsets[0] - reach, offsets[-1] + reach


def tap_ring(canvas, hole, tap="ptap", width=None, rows=1, pitch=None):
    """Draw a ring whose hole is the box `hole` and return its outer box.

    An ntap ring also gets an NWell over itself and its whole hole. Contacts
    sit `pitch` apart along each row, by default as close as the rules allow.
    """
    rules = canvas.rules
    width = width or rules["ring_width"]
    outer = hole.enlarged(width, width)
    offsets = contact_offsets(rules, width, rows)
    near, far = metal_band(rules, width, rows)

    canvas.region("Activ", db.Region(outer) - db.Region(hole))
    if tap == "ptap":
        implant = rules["psd_over_activ"]
        canvas.region("pSD", db.Region(outer.enlarged(implant, implant)) - db.Region(hole.enlarged(-implant, -implant)))
    elif tap == "ntap":
        well = rules["nwell_over_ntap"]
        canvas.rect("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    else:
        raise ValueError(f"no tap ring of kind {tap}")

    # METAL1 OVER THE CONTACT ROWS
    canvas.region("Metal1", db.Region(hole.enlarged(far, far)) - db.Region(hole.enlarged(near, near)))

    margin = rules["cont_space"]
    for offset in offsets:
        contact_line(canvas, outer.left + margin, outer.right - margin, hole.bottom - offset, pitch=pitch)
        contact_line(canvas, outer.left + margin, outer.right - margin, hole.top + offset, pitch=pitch)
        contact_line(canvas, hole.bottom + margin, hole.top - margin, hole.left - offset, vertical=True, pitch=pitch)
        contact_line(canvas, hole.bottom + margin, hole.top - margin, hole.right + offset, vertical=True, pitch=pitch)
    return outer


def ring_port(canvas, outer, name, width=None, rows=1, side="bottom"):
    """Supply pin in the middle of one side of a ring: a Metal2 pad over the ring's
    Metal1, as many Via1 as it holds, and the label."""
    rules = canvas.rules
    width = width or rules["ring_width"]
    near, far = metal_band(rules, width, rows)
    half = rules["ring_pin_length"] // 2
    x = snap((outer.left + outer.right) / 2, rules["grid"])
    y = snap((outer.bottom + outer.top) / 2, rules["grid"])
    pads = {
        "bottom": db.Box(x - half, outer.bottom + width - far, x + half, outer.bottom + width - near),
        "left": db.Box(outer.left + width - far, y - half, outer.left + width - near, y + half),
        "right": db.Box(outer.right - width + near, y - half, outer.right - width + far, y + half),
    }
    if side not in pads:
        raise ValueError(f"no ring side {side}")
    pad = pads[side]
    canvas.rect("Metal2", pad.left, pad.bottom, pad.right, pad.top)
    via1_array(canvas, pad)
    canvas.label("Metal2.text", name, snap(pad.center().x, rules["grid"]), snap(pad.center().y, rules["grid"]))


def draw_guard_ring(layout, cell, params, rules):
    """A ring cell of its own around an empty hole of the given inner size."""
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    width = snap(params["inner_width_um"] * 1000, grid)
    height = snap(params["inner_height_um"] * 1000, grid)
    ring_width, rows = ring_size(params, rules)
    outer = tap_ring(canvas, db.Box(0, 0, width, height), "ptap", ring_width, rows)
    ring_port(canvas, outer, "VSS", ring_width, rows)
    return cell
