"""Current mirror: every device's units spread over one row in the order of its parameter file."""

from .row import draw_row


def unit_order(params):
    """Drain nets of the row's units, checked against each device's unit count."""
    counts = {"IREF": params["reference_units"]}
    counts.update({f"IOUT{index + 1}": count for index, count in enumerate(params["output_units"])})
    order = params["order"]
    found = {name: order.count(name) for name in set(order)}
    if found != counts:
        raise ValueError(f"{params['cell']}: order holds units {found}, the sizes give {counts}")
    return order


def draw_mirror(layout, cell, params, rules):
    order = unit_order(params)
    outputs = [f"IOUT{index + 1}" for index in range(len(params["output_units"]))]
    # VSS shields on both sides of every output keep the outputs apart and load them alike.
    tracks = {"top": ["IREF", "VSS"] + [net for output in outputs for net in (output, "VSS")], "bottom": ["VSS"]}
    units = [("IREF", drain) for drain in order]
    return draw_row(layout, cell, params, rules, units, "VSS", tracks)
