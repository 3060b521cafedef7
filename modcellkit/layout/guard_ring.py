"""Closed tap rings drawn from Activ, Cont and Metal1, with pSD for a ptap and NWell for an ntap."""

import klayout.db as db

from .draw import Canvas, contact_line, port_pad, snap


def tap_ring(canvas, hole, tap="ptap"):
    """Draw a ring whose hole is the box `hole` and return its outer box.

    An ntap ring also gets an NWell over itself and its whole hole.
    """
    rules = canvas.rules
    width = rules["ring_width"]
    outer = hole.enlarged(width, width)

    canvas.region("Activ", db.Region(outer) - db.Region(hole))
    if tap == "ptap":
        implant = rules["psd_over_activ"]
        canvas.region("pSD", db.Region(outer.enlarged(implant, implant)) - db.Region(hole.enlarged(-implant, -implant)))
    elif tap == "ntap":
        well = rules["nwell_over_ntap"]
        canvas.rect("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    else:
        raise ValueError(f"no tap ring of kind {tap}")

    metal_inset = (width - rules["cont_size"]) // 2 - rules["metal1_over_cont_end"]
    canvas.region("Metal1", db.Region(outer.enlarged(-metal_inset, -metal_inset)) - db.Region(hole.enlarged(metal_inset, metal_inset)))

    half = width // 2
    margin = rules["cont_space"]
    contact_line(canvas, outer.left + margin, outer.right - margin, hole.bottom - half)
    contact_line(canvas, outer.left + margin, outer.right - margin, hole.top + half)
    contact_line(canvas, hole.bottom + margin, hole.top - margin, hole.left - half, vertical=True)
    contact_line(canvas, hole.bottom + margin, hole.top - margin, hole.right + half, vertical=True)
    return outer


def ring_port(canvas, outer, name):
    """Via onto the middle of a ring's bottom side, a Metal2 pad and its label."""
    rules = canvas.rules
    width = rules["ring_width"]
    x = snap((outer.left + outer.right) / 2, rules["grid"])
    y = outer.bottom + width // 2
    port_pad(canvas, x, y, name)


def draw_guard_ring(layout, cell, params, rules):
    """A ring cell of its own around an empty hole of the given inner size."""
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    width = snap(params["inner_width_um"] * 1000, grid)
    height = snap(params["inner_height_um"] * 1000, grid)
    outer = tap_ring(canvas, db.Box(0, 0, width, height), "ptap")
    ring_port(canvas, outer, "VSS")
    return cell
