"""Common-centroid differential pair in one row, wired above and below it as mirror images."""

from .row import draw_row

# Each gate is contacted on the side away from its own drain, which keeps the
# gate-to-drain wiring (and the kickback it carries) as small as the old layout's.
TRACKS = {"top": ["GB", "S", "DA"], "bottom": ["GA", "S", "DB"]}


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
