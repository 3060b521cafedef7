"""Row orders of matched devices with equal centroids and nearly equal second moments."""

import itertools

# An exhaustive search over a longer row would take minutes, so longer rows are refused.
MOST_UNITS = 24


def second_moment(positions, count):
    """Mean squared distance of unit positions from the centre of a row of `count` units, in unit pitches."""
    centre = (count - 1) / 2
    return sum((position - centre) ** 2 for position in positions) / len(positions)


def deviation(groups, count):
    """Largest difference of second moment between any two devices, over the squared half-length."""
    half = (count - 1) / 2
    moments = [second_moment(group, count) for group in groups]
    return (max(moments) - min(moments)) / half ** 2


def centred_subsets(free, size, count):
    """Subsets of the free positions whose mean is the row's centre."""
    return [group for group in itertools.combinations(free, size) if 2 * sum(group) == size * (count - 1)]


def interleave(devices, spare=()):
    """Row order of units from [(name, units)], the reference first.

    Every device's units have their mean exactly at the row's centre, so a
    linear gradient cancels. Among such orders the one whose largest
    difference of second moment between any two devices is least is chosen,
    and of those the one closest to the reference, so that a quadratic
    gradient moves every device nearly alike. Devices of equal unit count
    after the reference are interchangeable, which the search uses to skip
    repeats. Devices named in `spare` (a dummy unit) are placed on the centre
    too but left out of the second moments.
    """
    if not devices:
        raise ValueError("no devices to place")
    for name, units in devices:
        if units < 1:
            raise ValueError(f"device {name} has {units} units")
    count = sum(units for _, units in devices)
    if count > MOST_UNITS:
        raise ValueError(f"{count} units in one row, more than the {MOST_UNITS} that the placement search takes")
    if count == 1:
        return [devices[0][0]]

    half_squared = ((count - 1) / 2) ** 2
    sizes = [units for _, units in devices]
    matched = [name not in spare for name, _ in devices]
    best = {"cost": None, "groups": None}

    def search(free, index, groups, reference):
        if index == len(sizes):
            kept = [group for group, keep in zip(groups, matched) if keep]
            cost = (deviation(kept, count), from_reference(kept))
            if best["cost"] is None or cost < best["cost"]:
                best["cost"], best["groups"] = cost, list(groups)
            return
        for group in centred_subsets(free, sizes[index], count):
            if index > 1 and sizes[index] == sizes[index - 1] and group < groups[-1]:
                continue
            moment = second_moment(group, count)
            if index > 0 and matched[index] and best["cost"] is not None \
                    and abs(moment - reference) / half_squared > best["cost"][0] + 1e-12:
                continue
            taken = set(group)
            search([position for position in free if position not in taken], index + 1, groups + [group],
                   moment if index == 0 else reference)

    def from_reference(groups):
        moments = [second_moment(group, count) for group in groups]
        return max(abs(moment - moments[0]) for moment in moments) / half_squared

    search(list(range(count)), 0, [], None)
    if best["groups"] is None:
        raise ValueError("no order gives every device of " + ", ".join(f"{name} ({units} units)" for name, units in devices)
                         + " the row's centre")
    order = [None] * count
    for (name, _), group in zip(devices, best["groups"]):
        for position in group:
            order[position] = name
    return order


def moments(order):
    """Centroid offset and second moment of each name in a row order, in unit pitches from the row's centre."""
    count = len(order)
    centre = (count - 1) / 2
    figures = {}
    for name in dict.fromkeys(order):
        positions = [index for index, item in enumerate(order) if item == name]
        figures[name] = (sum(positions) / len(positions) - centre, second_moment(positions, count))
    return figures
