"""Common-centroid differential pair: ABBA units in one row, a dummy at each end."""

from .row import draw_row


def unit_order(units_per_device, pattern):
    """Letters of the row's units, such as ABBA ABBA for four units a device."""
    if pattern != "ABBA" or units_per_device % 2:
        raise ValueError(f"pair pattern {pattern} with {units_per_device} units a device is not common-centroid")
    return "ABBA" * (units_per_device // 2)


def draw_pair(layout, cell, params, rules):
    order = unit_order(params["units_per_device"], params["pattern"])
    units = [("G" + letter, "D" + letter) for letter in order]
    return draw_row(layout, cell, params, rules, units, "S")
