"""One row of two-finger source-drain-source units with a dummy at each end, wired on Metal2."""

import klayout.db as db

from .draw import Canvas, bus, snap, snap_box, via_stack
from .guard_ring import ring_port, tap_ring


def row_nets(units, source):
    """Nets of the gates and diffusions of a row, from its units as (gate, drain) in row order.

    Gate i lies between diffusion i and diffusion i + 1. The end gates are
    dummies whose gate and both diffusions sit on the source net.
    """
    gates = [source]
    diffusions = [source, source]
    for gate, drain in units:
        gates += [gate, gate]
        diffusions += [drain, source]
    gates.append(source)
    diffusions.append(source)
    return gates, diffusions


def first_seen(names, skip=()):
    seen = []
    for name in names:
        if name not in seen and name not in skip:
            seen.append(name)
    return seen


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


def draw_row(layout, cell, params, rules, units, source):
    """Draw the row, its buses and its rings, and label the ports.

    A gate net that is also a drain net (a mirror's reference) gets one
    Metal3 strap from its gate bus to its drain bus. A source on the cell's
    supply is strapped to the ring at both ends of its bus.
    """
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    kind = params["device"]
    finger_width = snap(params["finger_width_um"] * 1000, rules["finger_grid"])
    length = snap(params["length_um"] * 1000, rules["finger_grid"])
    if finger_width < rules["min_finger_width"]:
        raise ValueError(f"{params['cell']}: finger width {finger_width} nm has no contacts")

    gate_nets, diffusion_nets = row_nets(units, source)
    device = place_device(layout, rules, kind, finger_width, length, len(gate_nets))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    gates = canvas.shapes_of(device, "GatPoly")
    stripes = canvas.shapes_of(device, "Metal1")
    if len(gates) != len(gate_nets) or len(stripes) != len(diffusion_nets):
        raise RuntimeError(f"{params['cell']}: PCell drew {len(gates)} gates and {len(stripes)} stripes")

    pitch = rules["bus_width"] + rules["bus_space"]
    via_end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    buses = {}

    # DRAIN AND SOURCE BUSES ABOVE THE ROW
    top_nets = [source] + first_seen([drain for _, drain in units], skip=(source,))
    bus_y = {net: finger_width + 500 + index * pitch for index, net in enumerate(top_nets)}
    for stripe, net in zip(stripes, diffusion_nets):
        canvas.rect("Metal1", stripe.left, stripe.top - 10, stripe.right, bus_y[net] + via_end)
        via_stack(canvas, stripe.center().x, bus_y[net])
    for net in top_nets:
        xs = [stripe.center().x for stripe, name in zip(stripes, diffusion_nets) if name == net]
        buses[("drain", net)] = bus(canvas, "Metal2", min(xs), max(xs), bus_y[net])

    # GATE CONTACTS AND GATE BUSES BELOW THE ROW
    cont = rules["cont_size"]
    cont_top = -max(rules["cont_on_poly_to_activ"], rules["metal1_space"] + rules["metal1_over_cont_end"] + 50)
    cont_bottom = cont_top - cont
    pad_half = cont // 2 + rules["poly_over_cont"]
    gate_bus_nets = first_seen([gate for gate, _ in units])
    gate_bus_y = {net: cont_bottom - 600 - index * pitch for index, net in enumerate(gate_bus_nets)}
    metal_bottom = cont_bottom - rules["metal1_over_cont_end"]
    metal_top = cont_top + rules["metal1_over_cont_end"]
    for index, (gate, net) in enumerate(zip(gates, gate_nets)):
        x = gate.center().x
        canvas.rect("GatPoly", gate.left, cont_bottom - rules["poly_over_cont"], gate.right, gate.bottom + 10)
        canvas.rect("GatPoly", x - pad_half, cont_bottom - rules["poly_over_cont"],
                    x + pad_half, cont_top + rules["poly_over_cont"])
        canvas.rect("Cont", x - cont // 2, cont_bottom, x + cont // 2, cont_top)
        canvas.rect("Metal1", x - cont // 2, metal_bottom, x + cont // 2, metal_top)
        if 0 < index < len(gates) - 1:
            side = rules["via_size"] // 2 + rules["metal1_over_via"]
            canvas.rect("Metal1", x - side, gate_bus_y[net] - via_end, x + side, metal_top)
            via_stack(canvas, x, gate_bus_y[net])
    for net in gate_bus_nets:
        xs = [gate.center().x for gate, name in zip(gates[1:-1], gate_nets[1:-1]) if name == net]
        buses[("gate", net)] = bus(canvas, "Metal2", min(xs), max(xs), gate_bus_y[net])

    # DUMMY GATES TIED TO THE OUTER SOURCE DIFFUSIONS
    for gate, stripe in ((gates[0], stripes[0]), (gates[-1], stripes[-1])):
        x = gate.center().x
        canvas.rect("Metal1", stripe.left, metal_bottom, stripe.right, stripe.bottom + 10)
        canvas.rect("Metal1", min(stripe.left, x - cont // 2), metal_bottom,
                    max(stripe.right, x + cont // 2), metal_top)

    # GATE TO DRAIN STRAPS
    for net in gate_bus_nets:
        if net in bus_y:
            x = snap(buses[("drain", net)].center().x, grid)
            via_stack(canvas, x, gate_bus_y[net], "Metal2", "Metal3", vertical_bottom=False)
            via_stack(canvas, x, bus_y[net], "Metal2", "Metal3", vertical_bottom=False)
            half = rules["bus_width"] // 2
            canvas.rect("Metal3", x - half, gate_bus_y[net] - via_end, x + half, bus_y[net] + via_end)

    # RINGS
    clearance = rules["ring_clearance"]
    hole = cell.bbox().enlarged(clearance, clearance)
    hole = snap_box(hole, grid)
    if kind == "pmos":
        ntap = tap_ring(canvas, hole, "ntap")
        ring_port(canvas, ntap, "VDD")
        hole = ntap.enlarged(rules["nwell_to_ptap"], rules["nwell_to_ptap"])
        hole = snap_box(hole, grid)
    ptap = tap_ring(canvas, hole, "ptap")
    ring_port(canvas, ptap, "VSS")

    if source == "VSS":
        width = rules["ring_width"]
        y = bus_y[source]
        for x in (hole.left - width // 2, hole.right + width // 2):
            via_stack(canvas, x, y)
        canvas.rect("Metal2", hole.left - width // 2 - via_end, y - rules["bus_width"] // 2,
                    hole.right + width // 2 + via_end, y + rules["bus_width"] // 2)

    # PORTS
    labelled = {"VSS", "VDD"}
    for (_, net), box in buses.items():
        if net not in labelled:
            canvas.label("Metal2.text", net, snap(box.center().x, grid), box.center().y)
            labelled.add(net)
    return cell
