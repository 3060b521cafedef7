"""Common-centroid differential pair in one row, A routed above it and B below as its mirror image."""

from .row import draw_row

TRACKS = {"top": ["GA", "S", "DA"], "bottom": ["GB", "S", "DB"]}


def unit_order(params):
    """Letters of the row's units from the parameter file, checked against the unit count."""
    order = params["order"]
    units = params["units_per_device"]
    if sorted(order) != ["A"] * units + ["B"] * units:
        raise ValueError(f"{params['cell']}: order {order} does not hold {units} units of A and of B")
    return order


def draw_pair(layout, cell, params, rules):
    units = [("G" + letter, "D" + letter) for letter in unit_order(params)]
    return draw_row(layout, cell, params, rules, units, "S", TRACKS, pins="sides")
