"""Common-centroid differential pair: one row of two-finger units, a dummy at each end."""

import klayout.db as db

from .draw import Canvas, bus, snap, via_stack
from .guard_ring import ptap_ring, ring_port


def unit_order(units_per_device, pattern):
    """Letters of the row's units, such as ABBA ABBA for four units a device."""
    if pattern != "ABBA" or units_per_device % 2:
        raise ValueError(f"pair pattern {pattern} with {units_per_device} units a device is not common-centroid")
    return "ABBA" * (units_per_device // 2)


def row_nets(order):
    """Nets of the gates and diffusions of a row of source-drain-source units.

    Gate i lies between diffusion i and diffusion i + 1. The end gates are
    dummies whose gate and both diffusions sit on the source net S.
    """
    gates = ["S"]
    diffusions = ["S", "S"]
    for letter in order:
        gates += ["G" + letter, "G" + letter]
        diffusions += ["D" + letter, "S"]
    gates.append("S")
    diffusions.append("S")
    return gates, diffusions


def place_device(layout, rules, kind, finger_width, length, fingers):
    params = {
        "w": f"{finger_width * fingers / 1000:.3f}u",
        "l": f"{length / 1000:.3f}u",
        "ng": str(fingers),
    }
    device = layout.create_cell(rules["device_cells"][kind], rules["pcell_library"], params)
    if device is None:
        raise RuntimeError(f"PCell {kind} of {rules['pcell_library']} did not load; is KLAYOUT_PATH set?")
    return device


def draw_pair(layout, cell, params, rules):
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    finger_width = snap(params["finger_width_um"] * 1000, rules["finger_grid"])
    length = snap(params["length_um"] * 1000, rules["finger_grid"])
    if finger_width < rules["min_finger_width"]:
        raise ValueError(f"{params['cell']}: finger width {finger_width} nm has no contacts")

    order = unit_order(params["units_per_device"], params["pattern"])
    gate_nets, diffusion_nets = row_nets(order)
    device = place_device(layout, rules, params["device"], finger_width, length, len(gate_nets))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    gates = [box for box in canvas.shapes_of(device, "GatPoly")]
    stripes = [box for box in canvas.shapes_of(device, "Metal1")]
    if len(gates) != len(gate_nets) or len(stripes) != len(diffusion_nets):
        raise RuntimeError(f"{params['cell']}: PCell drew {len(gates)} gates and {len(stripes)} stripes")

    # DRAIN AND SOURCE BUSES ABOVE THE ROW
    pitch = rules["bus_width"] + rules["bus_space"]
    top_buses = ["S", "DA", "DB"]
    bus_y = {net: finger_width + 500 + index * pitch for index, net in enumerate(top_buses)}
    via_end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    for stripe, net in zip(stripes, diffusion_nets):
        x = stripe.center().x
        canvas.rect("Metal1", stripe.left, stripe.top - 10, stripe.right, bus_y[net] + via_end)
        via_stack(canvas, x, bus_y[net])
    buses = {}
    for net in top_buses:
        xs = [stripe.center().x for stripe, name in zip(stripes, diffusion_nets) if name == net]
        buses[net] = bus(canvas, "Metal2", min(xs), max(xs), bus_y[net])

    # GATE CONTACTS AND GATE BUSES BELOW THE ROW
    cont = rules["cont_size"]
    cont_top = -max(rules["cont_on_poly_to_activ"], rules["metal1_space"] + rules["metal1_over_cont_end"] + 50)
    cont_bottom = cont_top - cont
    pad_half = max(cont // 2 + rules["poly_over_cont"], 0)
    gate_bus_y = {"GA": cont_bottom - 600, "GB": cont_bottom - 600 - pitch}
    metal_bottom = cont_bottom - rules["metal1_over_cont_end"]
    metal_top = cont_top + rules["metal1_over_cont_end"]
    for gate, net in zip(gates, gate_nets):
        x = gate.center().x
        canvas.rect("GatPoly", gate.left, cont_bottom - rules["poly_over_cont"], gate.right, gate.bottom + 10)
        canvas.rect("GatPoly", x - pad_half, cont_bottom - rules["poly_over_cont"],
                    x + pad_half, cont_top + rules["poly_over_cont"])
        canvas.rect("Cont", x - cont // 2, cont_bottom, x + cont // 2, cont_top)
        canvas.rect("Metal1", x - cont // 2, metal_bottom, x + cont // 2, metal_top)
        if net in gate_bus_y:
            side = rules["via_size"] // 2 + rules["metal1_over_via"]
            canvas.rect("Metal1", x - side, gate_bus_y[net] - via_end, x + side, metal_top)
            via_stack(canvas, x, gate_bus_y[net])

    # DUMMY GATES TIED TO THE OUTER SOURCE DIFFUSIONS
    for gate, stripe in ((gates[0], stripes[0]), (gates[-1], stripes[-1])):
        x = gate.center().x
        canvas.rect("Metal1", stripe.left, metal_bottom, stripe.right, stripe.bottom + 10)
        canvas.rect("Metal1", min(stripe.left, x - cont // 2), metal_bottom,
                    max(stripe.right, x + cont // 2), metal_top)

    for net in ("GA", "GB"):
        xs = [gate.center().x for gate, name in zip(gates, gate_nets) if name == net]
        buses[net] = bus(canvas, "Metal2", min(xs), max(xs), gate_bus_y[net])

    # PORTS
    for net, box in buses.items():
        canvas.label("Metal2.text", net, snap(box.center().x, grid), box.center().y)

    # GUARD RING
    inner = cell.bbox().enlarged(rules["ring_clearance"], rules["ring_clearance"])
    inner = db.Box(snap(inner.left, grid), snap(inner.bottom, grid), snap(inner.right, grid), snap(inner.top, grid))
    outer = ptap_ring(canvas, inner)
    ring_port(canvas, outer, None, "VSS")
    return cell
