"""Detector quad: the matched array in the middle, loads and followers above a Metal4 channel, one input on each side."""

import klayout.db as db

from .draw import Canvas, snap, snap_box, via_array, via_row, via_stack
from .guard_ring import ring_size, tap_ring
from .resistor_array import Segments
from .row import draw_row_devices, strap_to_ring

STRAP = 300  # Metal3 and Metal4 line width
LINE_SPACE = 300
TRACK_PITCH = 800  # Metal4 tracks in the channel
STRAP_PITCH = 1500  # Metal3 straps over the matched array, one rhigh pitch
FB_STRAP_PITCH = 1200
GAP = 2000  # between the rings of neighbouring blocks
ARM = 4000  # TopMetal2 arms of the VSS star
DROP = 3000  # TopMetal2 and TopMetal1 pads where VSS comes up

# MATCHED ARRAY
# Every device has one unit in each of the three rows. Its unit in a row sits
# at a place from -4 to 4, and the places of each device add up to zero, so
# every centroid falls on the array's centre. Each replica takes the places of
# its detector turned about the centre, MB the middle column. Of all such
# arrangements this one keeps the four detectors' second moments closest
# (14, 24, 26 and 26 squared places).
DETECTOR_PLACES = {1: (1, 2, -3), 2: (2, -4, 2), 3: (3, 1, -4), 4: (4, -3, -1)}
ARRAY_ROWS = 3


def array_places():
    places = {("M1", index): offsets for index, offsets in DETECTOR_PLACES.items()}
    places.update({("M1R", index): tuple(-offset for offset in offsets) for index, offsets in DETECTOR_PLACES.items()})
    places[("MB", 0)] = (0,) * ARRAY_ROWS
    return places


def device_nets(device, index):
    """(gate, drain) of a device of the matched array."""
    if device == "M1":
        return f"G{index}", f"D{index}"
    if device == "M1R":
        return f"GR{index}", f"DR{index}"
    return "VB", "X"


# Metal3 straps over the array, left to right. Drains leave upward, G2 and
# VB upward, G4 downward, G1 and G3 meet Metal4 from the sides. RG and RGR
# sit under their gates' straps.
ARRAY_STRAPS = ["D1", "DR1", "D2", "DR2", "GR1", "GR2", "G1", "G2", "VB", "G4", "G3", "GR3", "GR4",
                "X", "D3", "DR3", "D4", "DR4"]
ARRAY_GATES = ["GR1", "GR2", "G1", "G2", "VB", "G4", "G3", "GR3", "GR4"]
ARRAY_DRAINS = ["D1", "DR1", "D2", "DR2", "X", "D3", "DR3", "D4", "DR4"]
GATE_FEEDS = ["GR1", "GR2", "G1", "G2", "G4", "G3", "GR3", "GR4"]
UP = {"D1", "DR1", "D2", "DR2", "D3", "DR3", "D4", "DR4", "X", "VB", "G2"}
DOWN = {"G4"}

# LOADS: nine resistors of two segments, each pair placed about the centre
LOADS_BY_RADIUS = ["RL1", "RLR1", "RL2", "RLR2", "RL3", "RLR3", "RL4", "RLR4", "RB"]
LOAD_NETS = {"RB": "X", **{f"RL{index}": f"D{index}" for index in range(1, 5)},
             **{f"RLR{index}": f"DR{index}" for index in range(1, 5)}}

# FOLLOWERS AND SINKS
FB_STRAPS = ["VB", "X", "VDD", "VN", "D1", "DR1", "D2", "DR2", "D3", "DR3", "D4", "DR4",
             "OUT1", "REF1", "OUT2", "REF2", "OUT3", "REF3", "OUT4", "REF4"]
SINK_ROWS = [("OUT1", "REF1"), ("OUT2", "REF2"), ("VN", "VB"), ("OUT3", "REF3"), ("OUT4", "REF4")]
CHANNEL_NETS = ["VDD", "X", "VB", "D1", "DR1", "D2", "DR2", "D3", "DR3", "D4", "DR4"]


class Block:
    """One block in a subcell of its own, with the ends of its Metal3 straps at its ring's edges."""

    def __init__(self, layout, rules, name):
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell, rules)
        self.rules = rules
        self.exits = {}  # net: [(x, y)] where a strap meets the ring's outer edge
        self.points = {}  # other named places: gate exits, pins
        self.ring = None
        self.hole = None
        self.trans = db.Trans()

    def strap(self, x, y1, y2):
        self.canvas.rect("Metal3", x - STRAP // 2, min(y1, y2), x + STRAP // 2, max(y1, y2))

    def close(self, params, landings, up=(), down=()):
        """Ring around what is drawn, then every strap from its landings out to the ring's edges."""
        rules = self.rules
        clearance = rules["ring_clearance"]
        self.hole = snap_box(self.cell.bbox().enlarged(clearance, clearance), rules["grid"])
        self.width, self.rows = ring_size(params, rules)
        pitch = snap(params["ring_contact_pitch_um"] * 1000, rules["grid"])
        self.ring = tap_ring(self.canvas, self.hole, "ptap", self.width, self.rows, pitch)
        for net, (x, heights) in landings.items():
            low, high = min(heights), max(heights)
            if net in up:
                high = self.ring.top
                self.exits.setdefault(net, []).append((x, self.ring.top))
            if net in down:
                low = self.ring.bottom
                self.exits.setdefault(net, []).append((x, self.ring.bottom))
            self.strap(x, low, high)

    def place(self, top, trans):
        self.trans = trans
        top.insert(db.CellInstArray(self.cell.cell_index(), trans))
        self.box = self.ring.transformed(trans)

    def at(self, point):
        return trans_point(self.trans, point)


def trans_point(trans, point):
    moved = trans * db.Point(*point)
    return moved.x, moved.y


def row_cell(layout, rules, name, device, finger_um, length_um, units, source, tracks):
    cell = layout.create_cell(name)
    params = {"cell": name, "device": device, "finger_width_um": finger_um, "length_um": length_um}
    track_y, buses = draw_row_devices(layout, cell, params, rules, units, source, tracks)
    left = min(box.left for box in buses.values())
    right = max(box.right for box in buses.values())
    return cell, track_y, (left, right)


def stack_rows(block, rows, space):
    """Place row cells bottom to top, `space` apart; return each row's height offset."""
    offsets = []
    top = None
    for cell in rows:
        box = cell.bbox()
        y = 0 if top is None else top + space - box.bottom
        block.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(0, y))))
        offsets.append(y)
        top = y + box.top
    return offsets


def strap_places(centre, count, pitch, grid):
    return [snap(centre + (index - (count - 1) / 2) * pitch, grid) for index in range(count)]


# BLOCKS

def matched_array(layout, rules, params, name):
    block = Block(layout, rules, f"{name}_array")
    canvas = block.canvas
    grid = rules["grid"]
    units_per_device = params["m1_fingers"] // 2
    if units_per_device != ARRAY_ROWS:
        raise ValueError(f"{name}: the matched array is drawn for {ARRAY_ROWS} units a device, "
                         f"{params['m1_fingers']} fingers give {units_per_device}")

    places = array_places()
    tracks = {"top": ["VSS"] + ARRAY_DRAINS, "bottom": ["VSS"] + ARRAY_GATES}
    rows = []
    for row in range(ARRAY_ROWS):
        by_place = {offsets[row]: device_nets(*device) for device, offsets in places.items()}
        units = [by_place[place] for place in range(-4, 5)]
        cell, track_y, span = row_cell(layout, rules, f"{name}_array_row{row + 1}", "nmos",
                                       params["m1_finger_width_um"], params["m1_length_um"], units, "VSS", tracks)
        rows.append(cell)
    offsets = stack_rows(block, rows, 400)

    xs = dict(zip(ARRAY_STRAPS, strap_places((span[0] + span[1]) / 2, len(ARRAY_STRAPS), STRAP_PITCH, grid)))
    landings = {net: (xs[net], []) for net in ARRAY_STRAPS}
    for offset in offsets:
        for (side, net), heights in track_y.items():
            if net in xs:
                y = heights[0] + offset
                via_stack(canvas, xs[net], y, "Metal2", "Metal3")
                landings[net][1].append(y)

    # RG AND RGR UNDER THEIR GATES' STRAPS, FED FROM A VB BUS
    width = snap(params["rhigh_width_um"] * 1000, grid)
    length = snap(params["rg_length_um"] * 1000, grid)
    feed = layout.create_cell(rules["device_cells"]["rhigh"], rules["pcell_library"],
                              {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "b": "0"})
    heads = sorted(canvas.shapes_of(feed, "Metal1"), key=lambda box: box.bottom)
    lowest = min(offset + cell.bbox().bottom for offset, cell in zip(offsets, rows))
    origin_y = lowest - 800 - feed.bbox().top
    vb_y = origin_y + heads[0].bottom - 900
    for net in GATE_FEEDS:
        x = xs[net]
        block.cell.insert(db.CellInstArray(feed.cell_index(), db.Trans(db.Vector(x - width // 2, origin_y))))
        top_y = origin_y + heads[1].center().y
        via_stack(canvas, x, top_y, "Metal1", "Metal3")
        landings[net][1].append(top_y)
        canvas.rect("Metal1", x - heads[0].width() // 2, vb_y, x + heads[0].width() // 2, origin_y + heads[0].top)
        via_stack(canvas, x, vb_y)
    vb_left = min(xs[net] for net in GATE_FEEDS)
    vb_right = max(xs[net] for net in GATE_FEEDS)
    end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    canvas.rect("Metal2", vb_left - end, vb_y - rules["bus_width"] // 2, vb_right + end, vb_y + rules["bus_width"] // 2)
    via_stack(canvas, xs["VB"], vb_y, "Metal2", "Metal3")
    landings["VB"][1].append(vb_y)

    # G1 AND G3 ARRIVE ON METAL4 ACROSS THE MIDDLE ROW
    middle = offsets[ARRAY_ROWS // 2] + snap(params["m1_finger_width_um"] * 1000 / 2, grid)
    block.points["feed_y"] = middle
    for net in ("G1", "G3"):
        via_stack(canvas, xs[net], middle, "Metal3", "Metal4")
        landings[net][1].append(middle)

    block.close(params, landings, up=UP, down=DOWN)
    band = block.width // 2
    heights = []
    for offset in offsets:
        for side in ("top", "bottom"):
            y = track_y[(side, "VSS")][0] + offset
            strap_to_ring(canvas, block.hole, block.ring, y, block.width, block.rows)
            heights.append(y)

    # VSS UP TO TOPMETAL2 AT EVERY BUS'S ENDS, AND BARS ALONG BOTH SIDES
    for x in (block.ring.left + band, block.ring.right - band):
        for y in heights:
            drop(canvas, x, y, "Metal2")
        canvas.rect("TopMetal2", x - ARM // 2, min(heights) - DROP // 2, x + ARM // 2, max(heights) + DROP // 2)
    block.points["straps"] = xs
    return block


def input_cell(layout, rules, params, name, index):
    """RT and CC of one input, drawn with the pin at the bottom and the gate exit at the top."""
    block = Block(layout, rules, f"{name}_input{index}")
    canvas = block.canvas
    grid = rules["grid"]
    rt_width = snap(params["rt_width_um"] * 1000, grid)
    rt_length = snap(params["rt_length_um"] * 1000, grid)
    side = snap(params["cc_side_um"] * 1000, 2 * grid)

    termination = layout.create_cell(rules["device_cells"]["rppd"], rules["pcell_library"],
                                     {"w": f"{rt_width / 1000:.3f}u", "l": f"{rt_length / 1000:.3f}u", "b": "0"})
    coupling = layout.create_cell(rules["device_cells"]["cmim"], rules["pcell_library"],
                                  {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    heads = sorted(canvas.shapes_of(termination, "Metal1"), key=lambda box: box.bottom)
    plate = canvas.shapes_of(coupling, "Metal5")[0]
    top_plate = canvas.shapes_of(coupling, "TopMetal1")[0]

    rt_x = snap((side - rt_width) / 2, grid)
    block.cell.insert(db.CellInstArray(termination.cell_index(), db.Trans(db.Vector(rt_x, 0))))
    cap_y = heads[1].top + 600 - plate.bottom
    block.cell.insert(db.CellInstArray(coupling.cell_index(), db.Trans(db.Vector(0, cap_y))))

    # RFIN: THE UPPER HEAD OF RT UP TO METAL5, WHICH IS CC'S BOTTOM PLATE
    left, right = rt_x + heads[1].left, rt_x + heads[1].right
    head_y = heads[1].center().y
    half = 300
    for metal in ("Metal2", "Metal3", "Metal4"):
        canvas.rect(metal, left, head_y - half, right, head_y + half)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        via_row(canvas, via, left, right, head_y)

    # VSS: THE LOWER HEAD OF RT UP TO METAL4 UNDER THE RFIN SHEET, OUT TO A DROP ON EITHER SIDE
    ground_y = heads[0].center().y
    below, above = ground_y - 600, ground_y + 600
    for metal in ("Metal2", "Metal3", "Metal4"):
        canvas.rect(metal, left, below, right, above)
    via_row(canvas, "Via1", left, right, ground_y)
    for via in ("Via2", "Via3"):
        for y in (ground_y - 205, ground_y + 205):
            via_row(canvas, via, left, right, y)
    reach = 1000 + DROP // 2
    canvas.rect("Metal4", left - reach - DROP // 2, below, right + reach + DROP // 2, above)
    for x in (left - reach, right + reach):
        drop(canvas, x, ground_y)
    canvas.rect("TopMetal2", left - reach - DROP // 2, ground_y - DROP // 2, right + reach + DROP // 2,
                ground_y + DROP // 2)
    block.points["ground"] = (snap((left + right) / 2, grid), ground_y)

    # GATE EXIT: TOPMETAL1 FROM THE TOP PLATE PAST THE BOTTOM PLATE, DOWN TO METAL3
    gate_x = snap(side / 2, grid)
    exit_y = cap_y + plate.top + rules["metal5_space"] + rules["topvia1_size"] // 2 + rules["metal5_over_topvia1"] + 100
    exit_y = snap(exit_y, grid)
    tab = rules["topmetal1_width"] // 2
    canvas.rect("TopMetal1", gate_x - tab, cap_y + top_plate.top - tab, gate_x + tab, exit_y + tab)
    via_stack(canvas, gate_x, exit_y, "Metal3", "TopMetal1")
    pad = rules["min_pad"] // 2  # inputs 1 and 3 leave on Metal4, so this Metal3 pad stands alone
    canvas.rect("Metal3", gate_x - pad, exit_y - pad, gate_x + pad, exit_y + pad)
    block.points["gate"] = (gate_x, exit_y)

    block.close(params, {})
    reach = block.width // 2
    canvas.rect("Metal1", left, block.hole.bottom - reach, right, heads[0].top)
    canvas.rect("Metal5", left, block.ring.bottom, right, cap_y + plate.bottom + 1000)
    block.points["pin"] = (snap((left + right) / 2, grid), block.ring.bottom + 500)
    return block


def drop(canvas, x, y, bottom="Metal4"):
    """VSS from `bottom` up to a TopMetal2 pad at (x, y).

    From Metal4 the pads are DROP wide with full via arrays, for a termination's
    return. From a lower metal a single via stack does, for DC currents.
    """
    rules = canvas.rules
    half = DROP // 2
    pad = db.Box(x - half, y - half, x + half, y + half)
    if bottom == "Metal4":
        for metal in ("Metal4", "Metal5"):
            canvas.rect(metal, pad.left, pad.bottom, pad.right, pad.top)
        via_array(canvas, "Via4", pad.enlarged(-rules["metal_over_via_end"], -rules["metal_over_via_end"]),
                  rules["via_size"], rules["via_space_array"])
        inset = rules["topmetal1_over_topvia1"]
        via_array(canvas, "TopVia1", pad.enlarged(-inset, -inset), rules["topvia1_size"], rules["topvia1_size"])
    else:
        via_stack(canvas, x, y, bottom, "TopMetal1")
    canvas.rect("TopMetal1", pad.left, pad.bottom, pad.right, pad.top)
    cut = rules["topvia2_size"] // 2
    canvas.rect("TopVia2", x - cut, y - cut, x + cut, y + cut)
    canvas.rect("TopMetal2", pad.left, pad.bottom, pad.right, pad.top)


def loads(layout, rules, params, name):
    block = Block(layout, rules, f"{name}_loads")
    canvas = block.canvas
    grid = rules["grid"]
    width = snap(params["rhigh_width_um"] * 1000, grid)
    segment = snap(params["rl_length_um"] * 1000 / params["rl_segments"], grid)
    if params["rl_segments"] != 2:
        raise ValueError(f"{name}: the load array is drawn for two segments a resistor")
    half = len(LOADS_BY_RADIUS)
    order = [LOADS_BY_RADIUS[abs(position - half) - (position < half)] for position in range(2 * half)]
    segments = Segments(canvas, "rhigh", width, segment, order, jumper=500, name=name)

    # VDD ENDS ON THE LEFT HALF, DRAIN ENDS ON THE RIGHT
    vdd_y = segments.bottom_pad.bottom - 900
    landings = {}
    vdd_xs = []
    for resistor in LOADS_BY_RADIUS:
        (first, _), (second, _) = sorted(segments.ends(resistor))
        x = segments.centre[first]
        left, right = segments.pad_span(first)
        canvas.rect("Metal1", left, vdd_y, right, segments.pad_y["bottom"])
        via_stack(canvas, x, vdd_y)
        vdd_xs.append(x)
        x = segments.centre[second]
        via_stack(canvas, x, segments.pad_y["bottom"], "Metal1", "Metal3")
        landings[LOAD_NETS[resistor]] = (x, [segments.pad_y["bottom"]])
    end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    canvas.rect("Metal2", min(vdd_xs) - end, vdd_y - rules["bus_width"] // 2, max(vdd_xs) + end,
                vdd_y + rules["bus_width"] // 2)
    vdd_x = snap((sorted(vdd_xs)[3] + sorted(vdd_xs)[4]) / 2, grid)
    via_stack(canvas, vdd_x, vdd_y, "Metal2", "Metal3")
    landings["VDD"] = (vdd_x, [vdd_y])

    block.close(params, landings, down=set(landings))
    segments.tie_dummies(block.hole, block.width // 2)
    return block


def followers(layout, rules, params, name):
    block = Block(layout, rules, f"{name}_followers")
    canvas = block.canvas
    grid = rules["grid"]

    follower_units = [unit for index in range(1, 5) for unit in ((f"D{index}", f"OUT{index}"), (f"DR{index}", f"REF{index}"))]
    follower_tracks = {"bottom": ["VDD"] + [gate for gate, _ in follower_units],
                       "top": ["VDD"] + [drain for _, drain in follower_units]}
    rows = [row_cell(layout, rules, f"{name}_followers_row", "nmos", params["follower_finger_width_um"],
                     params["follower_length_um"], follower_units, "VDD", follower_tracks)]
    for index, (first, second) in enumerate(SINK_ROWS, start=1):
        if first == "VN":
            units, tracks = [("VN", "VN"), ("VN", second)], {"bottom": ["VSS"], "top": ["VSS", "VN", second]}
        else:
            units, tracks = [("VN", first), ("VN", second)], {"bottom": ["VSS", "VN"], "top": ["VSS", first, second]}
        rows.append(row_cell(layout, rules, f"{name}_sinks_row{index}", "nmos", params["sink_finger_width_um"],
                             params["sink_length_um"], units, "VSS", tracks))
    rows.append(row_cell(layout, rules, f"{name}_shift_row", "nmos", params["shift_finger_width_um"],
                         params["shift_length_um"], [("X", "VDD")], "VB", {"bottom": ["VB", "X"], "top": ["VB", "VDD"]}))
    offsets = stack_rows(block, [cell for cell, _, _ in rows], 400)

    xs = dict(zip(FB_STRAPS, [1000 + index * FB_STRAP_PITCH for index in range(len(FB_STRAPS))]))
    landings = {net: (xs[net], []) for net in FB_STRAPS}
    vss = []
    for offset, (cell, track_y, span) in zip(offsets, rows):
        for (side, net), heights in track_y.items():
            y = heights[0] + offset
            if net == "VSS":
                vss.append(y)
                continue
            if not span[0] < xs[net] < span[1]:
                raise ValueError(f"{name}: strap {net} at {xs[net]} nm misses its bus ({span[0]} to {span[1]} nm)")
            via_stack(canvas, xs[net], y, "Metal2", "Metal3")
            landings[net][1].append(y)

    # RBN: A COLUMN OF SEGMENTS RIGHT OF THE ROWS, ENDS ON METAL4 TO THE VDD AND VN STRAPS
    width = snap(params["rhigh_width_um"] * 1000, grid)
    segment = snap(params["rbn_length_um"] * 1000 / params["rbn_segments"], grid)
    column = layout.create_cell(f"{name}_rbn")
    segments = Segments(Canvas(layout, column, rules), "rhigh", width, segment, ["RBN"] * params["rbn_segments"],
                        jumper=500, name=name)
    rbn_x = max(span[1] for _, _, span in rows) + 2000
    rbn_y = offsets[0] - segments.track("bottom", 0) + 1000
    block.cell.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Vector(rbn_x, rbn_y))))
    ends = sorted(segments.ends("RBN"))
    if len(ends) != 2 or any(end_name != "bottom" for _, end_name in ends):
        raise ValueError(f"{name}: RBN of {params['rbn_segments']} segments does not end at its bottom twice")
    head_y = rbn_y + segments.pad_y["bottom"]
    for (position, _), net, rise in ((ends[0], "VDD", 0), (ends[1], "VN", 2500)):
        x = rbn_x + segments.centre[position]
        if rise:
            via_stack(canvas, x, head_y, "Metal1", "Metal3")
            block.strap(x, head_y, head_y + rise)
            via_stack(canvas, x, head_y + rise, "Metal3", "Metal4")
        else:
            via_stack(canvas, x, head_y, "Metal1", "Metal4")
        y = head_y + rise
        canvas.rect("Metal4", xs[net] - STRAP // 2, y - STRAP // 2, x, y + STRAP // 2)
        via_stack(canvas, xs[net], y, "Metal3", "Metal4")
        landings[net][1].append(y)

    block.close(params, landings, up={"VDD"} | {net for net in FB_STRAPS if net[:3] in ("OUT", "REF")},
                down={"VDD", "X", "VB"} | {net for net in FB_STRAPS if net[:1] == "D"})
    for y in vss:
        strap_to_ring(canvas, block.hole, block.ring, y, block.width, block.rows, sides=("left",))
    segments.tie_dummies(block.hole.moved(db.Vector(-rbn_x, -rbn_y)), block.width // 2)
    return block


# TOP LEVEL

ROTATIONS = {1: db.Trans.R270, 2: db.Trans.R180, 3: db.Trans.R90, 4: db.Trans.R0}


def draw_detector_quad(layout, cell, params, rules):
    name = params["cell"]
    grid = rules["grid"]
    canvas = Canvas(layout, cell, rules)

    array = matched_array(layout, rules, params, name)
    load = loads(layout, rules, params, name)
    follow = followers(layout, rules, params, name)
    inputs = {index: input_cell(layout, rules, params, name, index) for index in range(1, 5)}

    # MIDDLE ROW
    array.place(cell, db.Trans())
    xs = array.points["straps"]
    feed_y = array.points["feed_y"]
    for index, net, side in ((1, "G1", "left"), (3, "G3", "right")):
        block = inputs[index]
        gate = trans_point(db.Trans(ROTATIONS[index], db.Vector(0, 0)), block.points["gate"])
        ring = block.ring.transformed(db.Trans(ROTATIONS[index], db.Vector(0, 0)))
        dx = array.box.left - GAP - ring.right if side == "left" else array.box.right + GAP - ring.left
        block.place(cell, db.Trans(ROTATIONS[index], db.Vector(dx, feed_y - gate[1])))
        x, y = block.at(block.points["gate"])
        canvas.rect("Metal4", min(x, xs[net]), y - STRAP // 2, max(x, xs[net]), y + STRAP // 2)

    block = inputs[4]
    gate = block.points["gate"]
    block.place(cell, db.Trans(db.Vector(xs["G4"] - gate[0], array.box.bottom - GAP - block.ring.top)))
    x, y = block.at(gate)
    canvas.rect("Metal3", x - STRAP // 2, y, x + STRAP // 2, array.box.bottom)

    # TOP ROW, ABOVE THE CHANNEL
    channel_bottom = array.box.top
    channel_top = channel_bottom + 2 * GAP + len(CHANNEL_NETS) * TRACK_PITCH
    block = inputs[2]
    ring = block.ring.transformed(db.Trans(ROTATIONS[2], db.Vector(0, 0)))
    gate = trans_point(db.Trans(ROTATIONS[2], db.Vector(0, 0)), block.points["gate"])
    block.place(cell, db.Trans(ROTATIONS[2], db.Vector(xs["G2"] - gate[0], channel_top - ring.bottom)))
    x, y = block.at(block.points["gate"])
    canvas.rect("Metal3", x - STRAP // 2, array.box.top, x + STRAP // 2, y)

    # Loads and followers keep their straps clear of the array's in the channel.
    array_exits = sorted(x for exits in array.exits.values() for x, _ in exits)
    load_right = max(x for exits in load.exits.values() for x, _ in exits) - load.ring.right
    dx = min(inputs[2].box.left - GAP - load.ring.right, array_exits[0] - TRACK_PITCH - load_right - load.ring.right)
    load.place(cell, db.Trans(db.Vector(dx, channel_top - load.ring.bottom)))
    follow_left = min(x for exits in follow.exits.values() for x, _ in exits) - follow.ring.left
    dx = max(inputs[2].box.right + GAP - follow.ring.left, array_exits[-1] + TRACK_PITCH - follow_left - follow.ring.left)
    follow.place(cell, db.Trans(db.Vector(dx, channel_top - follow.ring.bottom)))

    # CHANNEL TRACKS
    for index, net in enumerate(CHANNEL_NETS):
        y = channel_bottom + GAP + TRACK_PITCH // 2 + index * TRACK_PITCH
        points = []
        for block, side in ((array, array.ring.top), (load, load.ring.bottom), (follow, follow.ring.bottom)):
            for point in block.exits.get(net, []):
                if point[1] != side:
                    continue
                x, edge = block.at(point)
                canvas.rect("Metal3", x - STRAP // 2, min(y, edge), x + STRAP // 2, max(y, edge))
                via_stack(canvas, x, y, "Metal3", "Metal4")
                points.append(x)
        if len(points) < 2:
            raise ValueError(f"{name}: net {net} reaches the channel from {len(points)} place")
        canvas.rect("Metal4", min(points), y - STRAP // 2, max(points), y + STRAP // 2)

    # PINS
    top = max(block.box.top for block in (load, follow, inputs[2]))
    for net in [f"{kind}{index}" for index in range(1, 5) for kind in ("OUT", "REF")] + ["VDD"]:
        x, edge = follow.at(next(point for point in follow.exits[net] if point[1] == follow.ring.top))
        canvas.rect("Metal3", x - STRAP // 2, edge, x + STRAP // 2, top)
        canvas.label("Metal3.text", net, x, top - 500)
    for index, block in inputs.items():
        x, y = block.at(block.points["pin"])
        canvas.label("Metal5.text", f"RFIN{index}", x, y)

    # VSS STAR ON TOPMETAL2
    # Each termination returns on its own arm to the pin at the centre, so no RF
    # return current flows through the matched array's ground. The array has arms
    # along its sides, and the loads and followers share a bar along the channel's top.
    centre_x = snap((xs["G2"] + xs["G4"]) / 2, grid)
    half = ARM // 2
    ends = {index: block.at(block.points["ground"]) for index, block in inputs.items()}
    canvas.rect("TopMetal2", ends[1][0], feed_y - half, ends[3][0], feed_y + half)
    canvas.rect("TopMetal2", centre_x - half, ends[4][1], centre_x + half, ends[2][1])
    top_bar = channel_top + load.width // 2
    corners = [(load.box.left + 2000, top_bar), (follow.box.right - 2000, top_bar)]
    for x, y in corners:
        drop(canvas, x, y, "Metal1")
    canvas.rect("TopMetal2", corners[0][0] - DROP // 2, top_bar - DROP // 2, corners[1][0] + DROP // 2,
                top_bar + DROP // 2)
    canvas.label("TopMetal2.text", "VSS", centre_x, feed_y)
    return cell
