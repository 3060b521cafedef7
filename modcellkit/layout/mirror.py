"""Current mirror: reference units in the middle of one row, outputs mirrored around them."""

from .row import draw_row


def unit_order(devices):
    """Drain nets of the row's units from (drain, units) with the reference first.

    Half of every device's units go left of the centre, outputs outermost, and
    the right half is the left one mirrored, so every device's centroid is the
    row's centre.
    """
    half = []
    for drain, count in reversed(devices):
        if count % 2:
            raise ValueError(f"mirror device {drain} has {count} units, which can't sit on the centre")
        half += [drain] * (count // 2)
    return half + half[::-1]


def draw_mirror(layout, cell, params, rules):
    devices = [("IREF", params["reference_units"])]
    devices += [(f"IOUT{index + 1}", count) for index, count in enumerate(params["output_units"])]
    units = [("IREF", drain) for drain in unit_order(devices)]
    return draw_row(layout, cell, params, rules, units, "VSS")
