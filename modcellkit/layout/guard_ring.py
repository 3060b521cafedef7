"""Closed ptap guard ring drawn from Activ, pSD, Cont and Metal1."""

import klayout.db as db

from .draw import contact_line, via_stack


def ptap_ring(canvas, hole, width=None):
    """Draw a ring whose hole is the box `hole` and return its outer box."""
    rules = canvas.rules
    width = width or rules["ring_width"]
    outer = hole.enlarged(width, width)

    ring = db.Region(outer) - db.Region(hole)
    canvas.region("Activ", ring)
    implant = rules["psd_over_activ"]
    canvas.region("pSD", db.Region(outer.enlarged(implant, implant)) - db.Region(hole.enlarged(-implant, -implant)))

    metal_inset = (width - rules["cont_size"]) // 2 - rules["metal1_over_cont_end"]
    canvas.region("Metal1", db.Region(outer.enlarged(-metal_inset, -metal_inset)) - db.Region(hole.enlarged(metal_inset, metal_inset)))

    half = width // 2
    margin = rules["cont_space"]
    contact_line(canvas, outer.left + margin, outer.right - margin, hole.bottom - half)
    contact_line(canvas, outer.left + margin, outer.right - margin, hole.top + half)
    contact_line(canvas, hole.bottom + margin, hole.top - margin, hole.left - half, vertical=True)
    contact_line(canvas, hole.bottom + margin, hole.top - margin, hole.right + half, vertical=True)
    return outer


def ring_port(canvas, outer, width, name):
    """Via onto the bottom side of a ring and a Metal2 label there."""
    width = width or canvas.rules["ring_width"]
    x = (outer.left + outer.right) // 2
    x -= x % canvas.rules["grid"]
    y = outer.bottom + width // 2
    via_stack(canvas, x, y, vertical_bottom=False)
    canvas.rect("Metal2", x - 3 * width // 4, y - width * 3 // 8, x + 3 * width // 4, y + width * 3 // 8)
    canvas.label("Metal2.text", name, x, y)
