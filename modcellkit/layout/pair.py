"""Common-centroid differential pair in one row, wired above and below it as mirror images."""

from .row import draw_row

# Each gate is contacted on the side away from its own drain, which keeps the
# gate-to-drain wiring (and the kickback it carries) as small as the old layout's.
TRACKS = {"top": ["GB", "S", "DA"], "bottom": ["GA", "S", "DB"]}


def unit_order(params):
    """Letters of the row's units, checked against the unit count. A '-' is a dummy unit on S."""
    order = params["order"]
    units = params["units_per_device"]
    dummies = ["-"] if units % 2 else []
    if sorted(order) != dummies + ["A"] * units + ["B"] * units:
        raise ValueError(f"{params['cell']}: order {order} does not hold {units} units of A and of B")
    return order


def draw_pair(layout, cell, params, rules):
    units = [("S", "S") if letter == "-" else ("G" + letter, "D" + letter) for letter in unit_order(params)]
    return draw_row(layout, cell, params, rules, units, "S", TRACKS, pins="sides")
