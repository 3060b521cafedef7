"""One row of two-finger source-drain-source units with a dummy at each end, wired on Metal2 above and below it."""

import klayout.db as db

from .draw import Canvas, bus, snap, snap_box, via1_array, via_stack
from .guard_ring import metal_band, ring_port, ring_size, tap_ring

SIDES = ("top", "bottom")


def row_nets(units, source):
    """Nets of the gates and diffusions of a row, from its units as (gate, drain) in row order.

    Gate i lies between diffusion i and diffusion i + 1. The end gates are
    dummies whose gate and both diffusions sit on the source net, and so is a
    unit given as (source, source).
    """
    gates = [source]
    diffusions = [source, source]
    for gate, drain in units:
        gates += [gate, gate]
        diffusions += [drain, source]
    gates.append(source)
    diffusions.append(source)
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


def side_of_gate(net, tracks):
    sides = [side for side in SIDES if net in tracks[side]]
    if len(sides) != 1:
        raise ValueError(f"gate net {net} is on the tracks of {len(sides)} sides, a gate is contacted on one")
    return sides[0]


def draw_row(layout, cell, params, rules, units, source, tracks, pins="bottom"):
    """Draw the row, its buses and its rings, and label the ports.

    A source on the cell's supply has its nearest bus on each side strapped
    to the ring at both ends. The supply pins sit in the middle of the ring's
    bottom side, or with `pins` = "sides" on its left (VSS) and right (VDD)
    sides, where a row mirrored top to bottom sees them alike from either half.
    """
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    kind = params["device"]
    track_y, buses = draw_row_devices(layout, cell, params, rules, units, source, tracks)

    # RINGS
    clearance = rules["ring_clearance"]
    hole = snap_box(cell.bbox().enlarged(clearance, clearance), grid)
    if kind == "pmos":
        ntap = tap_ring(canvas, hole, "ntap")
        ring_port(canvas, ntap, "VDD", side="right" if pins == "sides" else "bottom")
        hole = snap_box(ntap.enlarged(rules["nwell_to_ptap"], rules["nwell_to_ptap"]), grid)
    width, rows = ring_size(params, rules)
    ptap = tap_ring(canvas, hole, "ptap", width, rows)
    ring_port(canvas, ptap, "VSS", width, rows, side="left" if pins == "sides" else "bottom")

    if source == "VSS":
        for side in SIDES:
            if (side, source) in track_y:
                strap_to_ring(canvas, hole, ptap, track_y[(side, source)][0], width, rows)

    # PORTS
    labelled = {"VSS", "VDD"}
    for (_, net, _), box in buses.items():
        if net not in labelled:
            canvas.label("Metal2.text", net, snap(box.center().x, grid), box.center().y)
            labelled.add(net)
    return cell


def strap_to_ring(canvas, hole, ring, y, width, rows, sides=("left", "right")):
    """A Metal2 bus at height y carried across the ring's hole and landed on the ring on the given sides."""
    rules = canvas.rules
    landing = rules["strap_landing"] // 2
    near, far = metal_band(rules, width, rows)
    left = ring.left if "left" in sides else hole.left
    right = ring.right if "right" in sides else hole.right
    canvas.rect("Metal2", left, y - rules["bus_width"] // 2, right, y + rules["bus_width"] // 2)
    pads = {"left": db.Box(hole.left - far, y - landing, hole.left - near, y + landing),
            "right": db.Box(hole.right + near, y - landing, hole.right + far, y + landing)}
    for side in sides:
        pad = pads[side]
        canvas.rect("Metal2", pad.left, pad.bottom, pad.right, pad.top)
        via1_array(canvas, pad)


def draw_row_devices(layout, cell, params, rules, units, source, tracks):
    """Draw the row's device and its Metal2 buses; return the buses' heights and boxes.

    `tracks` lists the nets of the Metal2 buses on each side, nearest the row
    first. A gate is contacted on the side that holds its net and joins the
    nearest of its buses there. A diffusion stripe runs out to the farthest bus
    of its net on every side that holds it, with a via at each, so a net listed
    on both sides (the source) or more than once (a shield) is strapped through
    its stripes. Every bus spans the whole row, so two nets whose buses take
    the same places on either side see the same wiring.

    A unit given as (source, source) is a dummy whose gates are tied to its
    stripes on every side that holds the source.
    """
    canvas = Canvas(layout, cell, rules)
    grid = rules["grid"]
    kind = params["device"]
    finger_width = snap(params["finger_width_um"] * 1000, rules["finger_grid"])
    length = snap(params["length_um"] * 1000, rules["finger_grid"])
    if finger_width < rules["min_finger_width"]:
        raise ValueError(f"{params['cell']}: finger width {finger_width} nm has no contacts")

    gate_nets, diffusion_nets = row_nets(units, source)
    for net in set(gate_nets[1:-1]) | set(diffusion_nets):
        if not any(net in tracks[side] for side in SIDES):
            raise ValueError(f"{params['cell']}: net {net} has no track")
    device = place_device(layout, rules, kind, finger_width, length, len(gate_nets))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    gates = canvas.shapes_of(device, "GatPoly")
    stripes = canvas.shapes_of(device, "Metal1")
    if len(gates) != len(gate_nets) or len(stripes) != len(diffusion_nets):
        raise RuntimeError(f"{params['cell']}: PCell drew {len(gates)} gates and {len(stripes)} stripes")

    # PLACES ON EITHER SIDE
    # Distances are counted outward from the row's edge on each side, so the
    # bottom side is the top side mirrored.
    edge = {"top": finger_width, "bottom": 0}
    outward = {"top": 1, "bottom": -1}

    def at(side, distance):
        return edge[side] + outward[side] * distance

    cont = rules["cont_size"]
    cont_near = max(rules["cont_on_poly_to_activ"], rules["metal1_space"] + rules["metal1_over_cont_end"] + 50)
    cont_far = cont_near + cont
    metal_near = cont_near - rules["metal1_over_cont_end"]
    metal_far = cont_far + rules["metal1_over_cont_end"]
    pitch = rules["bus_width"] + rules["bus_space"]
    first_track = cont_far + 600
    via_end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    track_y = {}
    for side in SIDES:
        for index, net in enumerate(tracks[side]):
            track_y.setdefault((side, net), []).append(at(side, first_track + index * pitch))

    # DIFFUSION STRIPES OUT TO THEIR BUSES
    for stripe, net in zip(stripes, diffusion_nets):
        x = stripe.center().x
        for side in SIDES:
            if (side, net) in track_y:
                places = track_y[(side, net)]
                canvas.rect("Metal1", stripe.left, at(side, -10), stripe.right, places[-1] + outward[side] * via_end)
                for y in places:
                    via_stack(canvas, x, y)

    # GATE CONTACTS
    pad_half = cont // 2 + rules["poly_over_cont"]

    def gate_contact(gate, side):
        x = gate.center().x
        poly_end = gate.top if side == "top" else gate.bottom
        canvas.rect("GatPoly", gate.left, poly_end - outward[side] * 10, gate.right,
                    at(side, cont_far + rules["poly_over_cont"]))
        canvas.rect("GatPoly", x - pad_half, at(side, cont_near - rules["poly_over_cont"]),
                    x + pad_half, at(side, cont_far + rules["poly_over_cont"]))
        canvas.rect("Cont", x - cont // 2, at(side, cont_near), x + cont // 2, at(side, cont_far))
        canvas.rect("Metal1", x - cont // 2, at(side, metal_near), x + cont // 2, at(side, metal_far))

    for index, (gate, net) in enumerate(zip(gates[1:-1], gate_nets[1:-1]), start=1):
        if net == source:
            # A dummy unit inside the row, its gates tied to the stripes on either side.
            left, right = stripes[index], stripes[index + 1]
            for side in SIDES:
                if (side, source) in track_y:
                    gate_contact(gate, side)
                    canvas.rect("Metal1", left.left, at(side, metal_near), right.right, at(side, metal_far))
            continue
        side = side_of_gate(net, tracks)
        gate_contact(gate, side)
        x = gate.center().x

        # A diode's gate next to its own drain stripe on a short gate would put
        # two vias too close on one bus, so it joins the stripe beside it instead.
        own = [stripe for stripe, stripe_net in ((stripes[index], diffusion_nets[index]),
                                                 (stripes[index + 1], diffusion_nets[index + 1]))
               if stripe_net == net and abs(stripe.center().x - x) < rules["via_size"] + rules["via_space"]]
        if own:
            canvas.rect("Metal1", min(own[0].left, x - cont // 2), at(side, metal_near),
                        max(own[0].right, x + cont // 2), at(side, metal_far))
            continue
        y = track_y[(side, net)][0]
        half = rules["via_size"] // 2 + rules["metal1_over_via"]
        canvas.rect("Metal1", x - half, at(side, metal_near), x + half, y + outward[side] * via_end)
        via_stack(canvas, x, y)

    # DUMMY GATES TIED TO THE OUTER SOURCE DIFFUSIONS ON EVERY SIDE OF THE SOURCE
    for gate, stripe in ((gates[0], stripes[0]), (gates[-1], stripes[-1])):
        x = gate.center().x
        for side in SIDES:
            if (side, source) in track_y:
                gate_contact(gate, side)
                canvas.rect("Metal1", min(stripe.left, x - cont // 2), at(side, metal_near),
                            max(stripe.right, x + cont // 2), at(side, metal_far))

    # BUSES
    left = stripes[0].center().x
    right = stripes[-1].center().x
    buses = {(side, net, y): bus(canvas, "Metal2", left, right, y)
             for (side, net), places in track_y.items() for y in places}

    return track_y, buses


class Island:
    """A single-finger device on a diffusion of its own, with its gate contacted at one end.

    The device and its contact are drawn once into a cell of their own, which
    is then placed as often as needed, turned by `rotation` (one of the
    db.Trans rotations) about its origin.
    """

    def __init__(self, layout, rules, name, kind, finger_width, length, gate_side="top"):
        self.cell = layout.create_cell(name)
        canvas = Canvas(layout, self.cell, rules)
        device = place_device(layout, rules, kind, finger_width, length, 1)
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        gate = canvas.shapes_of(device, "GatPoly")[0]
        self.stripes = canvas.shapes_of(device, "Metal1")
        if len(self.stripes) != 2:
            raise RuntimeError(f"{name}: PCell drew {len(self.stripes)} stripes for one finger")

        # GATE CONTACT BEYOND THE DIFFUSION'S END
        cont = rules["cont_size"]
        near = max(rules["cont_on_poly_to_activ"], rules["metal1_space"] + rules["metal1_over_cont_end"] + 50)
        outward = 1 if gate_side == "top" else -1
        edge = finger_width if gate_side == "top" else 0
        x = gate.center().x
        pad = cont // 2 + rules["poly_over_cont"]
        poly_end = gate.top if gate_side == "top" else gate.bottom
        canvas.rect("GatPoly", gate.left, poly_end - outward * 10, gate.right,
                    edge + outward * (near + cont + rules["poly_over_cont"]))
        canvas.rect("GatPoly", x - pad, edge + outward * (near - rules["poly_over_cont"]),
                    x + pad, edge + outward * (near + cont + rules["poly_over_cont"]))
        canvas.rect("Cont", x - cont // 2, edge + outward * near, x + cont // 2, edge + outward * (near + cont))
        self.contact = canvas.rect("Metal1", x - cont // 2, edge + outward * (near - rules["metal1_over_cont_end"]),
                                   x + cont // 2, edge + outward * (near + cont + rules["metal1_over_cont_end"]))
        self.gate = gate

    def place(self, target, x, y, rotation=db.Trans.R0):
        """Place at (x, y); return the gate contact's Metal1 and the two stripes, as boxes in the target cell."""
        trans = db.Trans(rotation, db.Vector(x, y))
        target.insert(db.CellInstArray(self.cell.cell_index(), trans))
        return self.contact.transformed(trans), [stripe.transformed(trans) for stripe in self.stripes]
