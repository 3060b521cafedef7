import klayout.db as db

from .draw import Canvas, snap, snap_box, via_array, via_row, via_stack
from .guard_ring import ring_size, tap_ring
from .resistor_array import Segments
from .row import Island, draw_row_devices, strap_to_ring

STRAP = 300  # Metal3 and Metal4 line width
GATE_STRAP = 600  # RF gates, whose series resistance takes RF off M1 and sets the detectors apart
FEED_CLEARANCE = 600  # from the G1 and G3 feeds down to VB's capacitor
LINE_SPACE = 300
TRACK_PITCH = 800  # Metal4 tracks in the channel
STRAP_PITCH = 1500  # Metal3 straps over the matched array, one rhigh pitch
GAP = 2000  # between the rings of neighbouring blocks
ARM = 4000  # TopMetal2 arms of the VSS star
DROP = 3000  # TopMetal2 and TopMetal1 pads where VSS comes up

# MATCHED ARRAY
# Every device has one unit in each of the two rows, at places p and -p, so
# every centroid falls on the array's centre. Each replica takes the places of
# its detector turned about the centre, MB the middle column.
DETECTOR_PLACES = {1: (1, -1), 2: (2, -2), 3: (3, -3), 4: (4, -4)}
ARRAY_ROWS = 2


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
    return "VB", "DB"


# Metal3 straps over the array, left to right. Drains leave upward, G2 and
# VB upward, G4 downward, G1 and G3 meet Metal4 from the sides. RG and RGR
# sit under their gates' straps. Every gate and every pair of drains has a
# shield strap on either side, half a pitch away, so no detector's gate or drain
# runs beside another detector's net, and no RF gate beside a replica gate or VB.
# VB is every detector's own net. The shields (SHIELD) are VSS, joined to it at
# one via only.
ARRAY_STRAPS = ["D1", "DR1", "SHIELD", "D2", "DR2", "SHIELD", "G1", "SHIELD", "G2", "SHIELD", "GR1", "SHIELD", "GR2",
                "VB", "GR3", "SHIELD", "GR4", "SHIELD", "G4", "SHIELD", "G3", "SHIELD", "DB", "SHIELD", "D3", "DR3",
                "SHIELD", "D4", "DR4"]
# Metal2 buses of each row, nearest the row first. Only the first carries the sources.
ARRAY_GATES = ["VSS", "G1", "SHIELD", "G2", "SHIELD", "G3", "SHIELD", "G4", "SHIELD", "GR1", "SHIELD", "GR2", "VB",
               "GR3", "SHIELD", "GR4"]
ARRAY_DRAINS = ["VSS", "D1", "DR1", "SHIELD", "D2", "DR2", "SHIELD", "DB", "SHIELD", "D3", "DR3", "SHIELD", "D4", "DR4",
                "SHIELD"]
GATE_FEEDS = ["G1", "G2", "GR1", "GR2", "GR3", "GR4", "G4", "G3"]
# Every RF gate's strap runs the array's whole height, so the four gates see the same wiring there.
UP = {"D1", "DR1", "D2", "DR2", "D3", "DR3", "D4", "DR4", "DB", "VB", "G1", "G2", "G3", "G4"}
DOWN = {"G1", "G2", "G3", "G4"}
RF_GATES = {"G1", "G2", "G3", "G4"}

# OUTPUT BLOCK
# Nine loads of two segments, each pair placed about the centre of one row,
# both ends at the bottom. Each resistor's load end sits at an even place and
# its VDD end at an odd one, so the load ends lie 3 um apart across the whole
# row, and under each a column holds its follower, cascode and sink.
LOADS_BY_RADIUS = ["RL1", "RLR1", "RL2", "RLR2", "RL3", "RLR3", "RL4", "RLR4", "RB"]
PATHS = {  # load: (load node, M1's drain, output)
    **{f"RL{index}": (f"L{index}", f"D{index}", f"OUT{index}") for index in range(1, 5)},
    **{f"RLR{index}": (f"LR{index}", f"DR{index}", f"REF{index}") for index in range(1, 5)},
    "RB": ("X", "DB", None),
}
COLUMN_PITCH = 3000
CHANNEL_NETS = ["VB", "SHIELD", "DB", "SHIELD", "D1", "DR1", "SHIELD", "D2", "DR2", "SHIELD", "D3", "DR3", "SHIELD",
                "D4", "DR4"]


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

    def strap(self, x, y1, y2, width=STRAP):
        self.canvas.rect("Metal3", x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))

    def close(self, params, landings, up=(), down=(), wide=(), tap=True):
        """Ring around what is drawn, then every strap from its landings out to the ring's edges.

        Without `tap` the ring is only the block's outline, for a block that holds no MOS device.
        """
        rules = self.rules
        clearance = rules["ring_clearance"]
        self.hole = snap_box(self.cell.bbox().enlarged(clearance, clearance), rules["grid"])
        self.width, self.rows = ring_size(params, rules)
        pitch = snap(params["ring_contact_pitch_um"] * 1000, rules["grid"])
        if tap:
            self.ring = tap_ring(self.canvas, self.hole, "ptap", self.width, self.rows, pitch)
        else:
            self.ring = self.hole.enlarged(self.width, self.width)
        for net, (x, heights) in landings.items():
            low, high = min(heights), max(heights)
            if net in up:
                high = self.ring.top
                self.exits.setdefault(net, []).append((x, self.ring.top))
            if net in down:
                low = self.ring.bottom
                self.exits.setdefault(net, []).append((x, self.ring.bottom))
            self.strap(x, low, high, GATE_STRAP if net in wide else STRAP)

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


def strap_places(centre, nets, pitch, grid):
    """x of each strap, centred on `centre`: a pitch between two signal straps, half a pitch beside a shield."""
    steps = [pitch if "SHIELD" not in pair else pitch // 2 for pair in zip(nets, nets[1:])]
    places = [0]
    for step in steps:
        places.append(places[-1] + step)
    middle = places[-1] / 2
    return [snap(centre + place - middle, grid) for place in places]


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
    tracks = {"top": ARRAY_DRAINS, "bottom": ARRAY_GATES}
    rows = []
    for row in range(ARRAY_ROWS):
        by_place = {offsets[row]: device_nets(*device) for device, offsets in places.items()}
        units = [by_place[place] for place in range(-4, 5)]
        cell, track_y, span = row_cell(layout, rules, f"{name}_array_row{row + 1}", "nmos",
                                       params["m1_finger_width_um"], params["m1_length_um"], units, "VSS", tracks)
        rows.append(cell)
    offsets = stack_rows(block, rows, 400)
    block.points["terminals"] = unit_terminals(canvas, rows[0], offsets[0], places, track_y)

    places = strap_places((span[0] + span[1]) / 2, ARRAY_STRAPS, STRAP_PITCH, grid)
    if places[0] < span[0] or places[-1] > span[1]:
        raise ValueError(f"{name}: the array's straps span {places[-1] - places[0]} nm, its buses {span[1] - span[0]} nm")
    xs = {net: x for net, x in zip(ARRAY_STRAPS, places) if net != "SHIELD"}
    shields = [x for net, x in zip(ARRAY_STRAPS, places) if net == "SHIELD"]
    # Only the shields beside a drain go on up into the channel, to its shield tracks.
    # Those beside G2 stop at the ring, because G2 crosses the channel, and wiring
    # that one RF gate has and the others lack sets its detector apart.
    rising = [x for index, (net, x) in enumerate(zip(ARRAY_STRAPS, places)) if net == "SHIELD"
              and any(ARRAY_STRAPS[index + step].startswith("D") for step in (-1, 1))]
    landings = {net: (xs[net], []) for net in xs}
    for offset in offsets:
        for (side, net), heights in track_y.items():
            if net in xs:
                y = heights[0] + offset
                via_stack(canvas, xs[net], y, "Metal2", "Metal3")
                landings[net][1].append(y)
            if net == "SHIELD":
                for y in heights:
                    for x in shields:
                        via_stack(canvas, x, y + offset, "Metal2", "Metal3")

    # SHIELDS ONTO VSS AT ONE VIA
    # Tied to the sources' buses everywhere, the shields made the extracted VSS network
    # a dense mesh among the device terminals, which doubled the transient benches' cost.
    tie = min(shields, key=lambda x: abs(x - (span[0] + span[1]) / 2))
    via_stack(canvas, tie, track_y[("bottom", "VSS")][0] + offsets[0], "Metal2", "Metal3")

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

    # VB DECOUPLING OVER THE ARRAY
    # The cap_cmim sits over the devices below the G1 and G3 feeds, VB on its bottom
    # plate and VSS on its top plate up to the star, so that RF coupled onto VB in
    # the array is shunted where it arrives. A Metal4 plate on the shields' net lies
    # between VB's plate and the straps under it, open only along VB's own strap,
    # which rises to the plate on a column of vias.
    side = snap(params["vb_cap_side_um"] * 1000, 2 * grid)
    cap = layout.create_cell(rules["device_cells"]["cmim"], rules["pcell_library"],
                             {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    top = middle - GATE_STRAP // 2 - FEED_CLEARANCE
    origin = db.Vector(xs["VB"] - side // 2, top - side)
    block.cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(origin)))
    block.points["top_plate"] = canvas.shapes_of(cap, "TopMetal1")[0].moved(origin)
    column = db.Box(xs["VB"] - STRAP // 2, top - side // 2 - 1000, xs["VB"] + STRAP // 2, top - side // 2 + 1000)
    canvas.rect("Metal4", column.left, column.bottom, column.right, column.top)
    inset = rules["metal_over_via_end"]
    for via in ("Via3", "Via4"):
        via_array(canvas, via, column.enlarged(-inset, -inset), rules["via_size"], rules["via_space_array"])
    slot = STRAP // 2 + 300
    for left, right in ((xs["VB"] - side // 2, xs["VB"] - slot), (xs["VB"] + slot, xs["VB"] + side // 2)):
        canvas.rect("Metal4", left, top - side, right, top)
        for x in shields:
            if left < x < right:
                for y in (top - side + 600, top - 600):
                    via_stack(canvas, x, y, "Metal3", "Metal4")

    block.close(params, landings, up=UP, down=DOWN, wide=RF_GATES)
    for x in shields:
        block.strap(x, block.ring.bottom, block.ring.top)
    block.exits["SHIELD"] = [(x, block.ring.top) for x in rising]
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

    # THE BARS ACROSS ONTO VB'S CAPACITOR
    plate = block.points["top_plate"]
    inset = rules["topmetal1_over_topvia2"]
    canvas.rect("TopMetal2", block.ring.left + band, plate.bottom, block.ring.right - band, plate.top)
    via_array(canvas, "TopVia2", plate.enlarged(-inset, -inset), rules["topvia2_size"], rules["topvia2_space"])
    block.points["straps"] = xs
    return block


def unit_terminals(canvas, row, offset, places, track_y):
    """Where each device's gate and drain meet their Metal2 buses in one row of the array: {net: (layer, x, y)}.

    Unit i of the row, counted from 1 after the left dummy, holds gates 2i - 1
    and 2i and drain stripe 2i of the row's device.
    """
    device = next(row.each_inst()).cell
    gates = canvas.shapes_of(device, "GatPoly")
    stripes = canvas.shapes_of(device, "Metal1")
    terminals = {}
    for key, row_places in places.items():
        gate_net, drain_net = device_nets(*key)
        unit = row_places[0] + 5
        terminals[gate_net] = ("Metal2.text", gates[2 * unit - 1].center().x, track_y[("bottom", gate_net)][0] + offset)
        terminals[drain_net] = ("Metal2.text", stripes[2 * unit].center().x, track_y[("top", drain_net)][0] + offset)
    return terminals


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

    block.close(params, {}, tap=False)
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


def load_order():
    """Resistor of each segment in row order, and for each resistor its (load end, VDD end) places.

    Places count from 1, after the left dummy. Resistor r of LOADS_BY_RADIUS
    takes the places 9 - r and 10 + r, and its load end is the right one for
    an even r and the left one for an odd r.
    """
    half = len(LOADS_BY_RADIUS)
    order = [LOADS_BY_RADIUS[abs(position - half) - (position < half)] for position in range(2 * half)]
    ends = {}
    for radius, resistor in enumerate(LOADS_BY_RADIUS):
        left, right = half - radius, half + 1 + radius
        ends[resistor] = (right, left) if radius % 2 == 0 else (left, right)
    return order, ends


def output_block(layout, rules, params, name):
    """Loads, cascodes, followers, sinks, MS, MN and RBN in one ring.

    The loads' row is on top with both ends of every resistor at its bottom.
    Under each load end a column holds, top to bottom, the follower, the
    cascode and the sink of one path, and the load node runs straight down
    on Metal1 from the resistor's end over the follower's gate to the
    cascode's drain, which keeps it to a few femtofarads of wiring.
    """
    block = Block(layout, rules, f"{name}_output")
    canvas = block.canvas
    cell = block.cell
    grid = rules["grid"]
    bus_half = rules["bus_width"] // 2

    # LOADS
    width = snap(params["rhigh_width_um"] * 1000, grid)
    segment = snap(params["rl_length_um"] * 1000 / params["rl_segments"], grid)
    if params["rl_segments"] != 2:
        raise ValueError(f"{name}: the load row is drawn for two segments a resistor")
    order, ends = load_order()
    loads = Segments(canvas, "rhigh", width, segment, order, jumper=500, name=name)
    pad_bottom = loads.bottom_pad.bottom

    # ISLANDS
    finger = {device: snap(params[f"{device}_finger_width_um"] * 1000, rules["finger_grid"])
              for device in ("cascode", "follower", "sink", "shift")}
    length = {device: snap(params[f"{device}_length_um"] * 1000, rules["finger_grid"])
              for device in ("cascode", "follower", "sink", "shift")}
    follower = Island(layout, rules, f"{name}_follower", "nmos", finger["follower"], length["follower"], "top")
    cascode = Island(layout, rules, f"{name}_cascode", "nmos", finger["cascode"], length["cascode"], "bottom")
    sink = Island(layout, rules, f"{name}_sink", "nmos", finger["sink"], length["sink"], "top")
    shift = Island(layout, rules, f"{name}_shift", "nmos", finger["shift"], length["shift"], "bottom")

    # HEIGHTS, TOP TO BOTTOM
    vdd_y = pad_bottom - 900
    follower_top = vdd_y - 1000
    follower_bottom = follower_top - finger["follower"]
    cascode_top = follower_bottom - 1000
    cascode_bottom = cascode_top - finger["cascode"]
    vc_y = cascode_bottom - 1000
    x_y = vc_y - 600
    vb_y = x_y - 600
    sink_top = vb_y - bus_half - 600
    sink_bottom = sink_top - (length["sink"] + 680)  # a turned sink stands as tall as its diffusion is long
    vn_y = None

    # VDD ENDS ONTO A METAL2 BUS UNDER THE ROW
    vdd_xs = []
    for resistor in LOADS_BY_RADIUS:
        _, vdd_end = ends[resistor]
        left, right = loads.pad_span(vdd_end)
        x = loads.centre[vdd_end]
        canvas.rect("Metal1", left, vdd_y, right, loads.pad_y["bottom"])
        via_stack(canvas, x, vdd_y)
        vdd_xs.append(x)

    # COLUMNS
    terminals = {}
    landings = {}
    gate_xs = []
    out_xs = {}
    columns = []
    for resistor in LOADS_BY_RADIUS:
        load_end, _ = ends[resistor]
        x = loads.centre[load_end]
        node, drain, output = PATHS[resistor]
        columns.append(x)

        # load node down from the resistor's end to the cascode's drain
        canvas.rect("Metal1", x - 80, cascode_top - 10, x + 80, loads.pad_y["bottom"])

        # cascode: drain stripe on the column, source stripe to a Metal3 strap, gate to the VC track
        gate, (source_stripe, drain_stripe) = cascode.place(cell, x - cascode.stripes[1].center().x, cascode_bottom)
        terminals[node] = ("Metal1.text", drain_stripe.center().x, drain_stripe.center().y)
        source_x = source_stripe.center().x
        middle = (cascode_bottom + cascode_top) // 2
        via_stack(canvas, source_x, middle, "Metal1", "Metal3")
        landings[drain] = (source_x, [middle])
        gate_x = gate.center().x
        canvas.rect("Metal1", gate_x - 105, vc_y, gate_x + 105, gate.top)
        via_stack(canvas, gate_x, vc_y)
        gate_xs.append(gate_x)
        if output is None:
            # MCB: its drain, X, runs down past the VC track to the X track
            canvas.rect("Metal1", drain_stripe.left, x_y, drain_stripe.right, drain_stripe.bottom)
            via_stack(canvas, drain_stripe.center().x, x_y)
            x_left = drain_stripe.center().x
            terminals["X"] = ("Metal1.text", x_left, x_y)
            continue

        # follower: gate on the load node, drain up to the VDD bus, source to the output strap
        gate, (vdd_stripe, out_stripe) = follower.place(cell, x - follower.gate.center().x, follower_bottom)
        canvas.rect("Metal1", vdd_stripe.left, vdd_stripe.top, vdd_stripe.right, vdd_y)
        via_stack(canvas, vdd_stripe.center().x, vdd_y)
        out_x = out_stripe.center().x
        via_stack(canvas, out_x, follower_bottom + 400, "Metal1", "Metal4")
        out_xs[output] = out_x
        vdd_xs.append(vdd_stripe.center().x)

        # sink, turned a quarter: source stripe at the bottom, drain stripe at the top
        stripes = place_sink(sink, cell, x, sink_bottom, finger["sink"])
        via_stack(canvas, out_x, stripes["drain"].center().y, "Metal1", "Metal4", vertical_bottom=False)
        canvas.rect("Metal4", out_x - STRAP // 2, stripes["drain"].center().y, out_x + STRAP // 2, follower_bottom + 400)
        vn_y = stripes["gate"].center().y
        gate_pad(canvas, stripes["gate"], vn_y)
        block.points.setdefault("sources", []).append(stripes["source"])

    # BIAS COLUMNS RIGHT OF THE LOADS: MS, MS'S SINK, MN
    # The loads' right dummy is tied down to the ring past these columns, so they keep a column's width clear of it.
    bias_x = max(columns) + 3 * COLUMN_PITCH // 2
    mn_x = bias_x + COLUMN_PITCH
    gate, (ms_vdd, ms_vb) = shift.place(cell, bias_x - shift.stripes[0].center().x - 1000, follower_bottom)
    canvas.rect("Metal1", ms_vdd.left, ms_vdd.top, ms_vdd.right, vdd_y)
    via_stack(canvas, ms_vdd.center().x, vdd_y)
    vdd_xs.append(ms_vdd.center().x)
    canvas.rect("Metal1", ms_vb.left, vb_y, ms_vb.right, ms_vb.bottom)
    via_stack(canvas, ms_vb.center().x, vb_y)
    gate_x = gate.center().x
    canvas.rect("Metal1", gate_x - 105, x_y, gate_x + 105, gate.top)
    via_stack(canvas, gate_x, x_y)
    x_right = gate_x

    stripes = place_sink(sink, cell, bias_x, sink_bottom, finger["sink"])
    vb_x = stripes["drain"].center().x
    canvas.rect("Metal1", vb_x - 105, stripes["drain"].bottom, vb_x + 105, vb_y)
    via_stack(canvas, vb_x, vb_y)
    gate_pad(canvas, stripes["gate"], vn_y)
    block.points["sources"].append(stripes["source"])
    vb_right = max(vb_x, ms_vb.center().x)
    via_stack(canvas, bias_x - 1380, vb_y, "Metal2", "Metal3")
    landings["VB"] = (bias_x - 1380, [vb_y])

    stripes = place_sink(sink, cell, mn_x, sink_bottom, finger["sink"])
    diode_x = stripes["drain"].center().x
    via_stack(canvas, diode_x, stripes["drain"].center().y, vertical_bottom=False)
    canvas.rect("Metal2", diode_x - bus_half, vn_y, diode_x + bus_half, stripes["drain"].center().y)
    gate_pad(canvas, stripes["gate"], vn_y)
    block.points["sources"].append(stripes["source"])
    terminals["VN"] = ("Metal1.text", stripes["gate"].center().x, vn_y)
    block.points["terminals"] = terminals

    # RBN: A ROW OF SEGMENTS RIGHT OF MN, ENDS ON THE VDD BUS AND DOWN TO THE VN TRACK
    rbn_x = mn_x + 3 * COLUMN_PITCH // 2
    rbn, rbn_y, (first, last) = bias_resistor(layout, rules, cell, name, "RBN", width, params["rbn_length_um"],
                                              params["rbn_segments"], rbn_x, pad_bottom)
    vdd_xs.append(lead_down(canvas, rbn, rbn_x, rbn_y, first, vdd_y))
    vn_x = lead_down(canvas, rbn, rbn_x, rbn_y, last, vn_y)

    # RVC: TWO SEGMENTS RIGHT OF RBN, ENDS DOWN TO THE X AND VC TRACKS
    rvc_x = rbn_x + (params["rbn_segments"] + 2) * rbn.pitch + COLUMN_PITCH // 2
    rvc, rvc_y, rvc_ends = bias_resistor(layout, rules, cell, name, "RVC", width, params["vc_length_um"],
                                         params["vc_segments"], rvc_x, pad_bottom)
    filter_xs = {net: lead_down(canvas, rvc, rvc_x, rvc_y, position, y)
                 for position, net, y in zip(rvc_ends, ("X", "VC"), (x_y, vc_y))}

    # CVC OVER THE COLUMNS, VC ON ITS BOTTOM PLATE, VSS ON ITS TOP PLATE
    side = snap(params["vc_cap_side_um"] * 1000, 2 * grid)
    cap = layout.create_cell(rules["device_cells"]["cmim"], rules["pcell_library"],
                             {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    middle = sorted(gate_xs)[len(gate_xs) // 2]
    origin = db.Vector(snap(middle - side / 2, grid), snap((sink_bottom + follower_top - side) / 2, grid))
    cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(origin)))
    via_stack(canvas, middle, vc_y, "Metal2", "Metal5")
    block.points["top_plate"] = canvas.shapes_of(cap, "TopMetal1")[0].moved(origin)
    terminals["VC"] = ("Metal2.text", middle, vc_y)

    # TRACKS
    end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    vdd_left, vdd_right = min(vdd_xs), max(vdd_xs)
    canvas.rect("Metal2", vdd_left - end, vdd_y - bus_half, vdd_right + end, vdd_y + bus_half)
    canvas.rect("Metal2", min(gate_xs) - end, vc_y - bus_half, filter_xs["VC"] + end, vc_y + bus_half)
    canvas.rect("Metal2", x_left - end, x_y - bus_half, filter_xs["X"] + end, x_y + bus_half)
    canvas.rect("Metal2", bias_x - 1380 - end, vb_y - bus_half, vb_right + end, vb_y + bus_half)
    canvas.rect("Metal2", min(columns) - 1360 - end, vn_y - bus_half, vn_x + end, vn_y + bus_half)

    # VDD PIN STRAP BETWEEN MN AND RBN
    vdd_pin = mn_x + COLUMN_PITCH // 2 + 600
    via_stack(canvas, vdd_pin, vdd_y, "Metal2", "Metal4")
    out_xs["VDD"] = vdd_pin

    block.close(params, landings, down=set(landings))
    reach = block.width // 2
    for stripe in block.points["sources"]:
        canvas.rect("Metal1", stripe.left, block.hole.bottom - reach, stripe.right, stripe.top)
    loads.tie_dummies(block.hole, reach)
    rbn.tie_dummies(block.hole.moved(db.Vector(-rbn_x, -rbn_y)), reach)
    rvc.tie_dummies(block.hole.moved(db.Vector(-rvc_x, -rvc_y)), reach)

    # OUTPUT AND VDD STRAPS UP TO THE RING'S TOP EDGE
    for net, x in out_xs.items():
        start = vdd_y if net == "VDD" else follower_bottom + 400
        canvas.rect("Metal4", x - STRAP // 2, start, x + STRAP // 2, block.ring.top)
        block.exits.setdefault(net, []).append((x, block.ring.top))
    return block


def bias_resistor(layout, rules, cell, name, label, width, length_um, count, x, pad_bottom):
    """A row of `count` rhigh segments in series, in a cell of its own at x with its pads level with the loads'.

    Returns the segments, their height offset and the places of the two free ends, both at the bottom.
    """
    segment = snap(length_um * 1000 / count, rules["grid"])
    row = layout.create_cell(f"{name}_{label.lower()}")
    segments = Segments(Canvas(layout, row, rules), "rhigh", width, segment, [label] * count, jumper=500, name=name)
    y = pad_bottom - segments.bottom_pad.bottom
    cell.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Vector(x, y))))
    ends = sorted(segments.ends(label))
    if len(ends) != 2 or any(end_name != "bottom" for _, end_name in ends):
        raise ValueError(f"{name}: {label} of {count} segments does not end at its bottom twice")
    return segments, y, [position for position, _ in ends]


def lead_down(canvas, segments, x, y, position, to_y):
    """Metal1 from a bottom pad of a segment row placed at (x, y) down to a Metal2 track at to_y; returns its x."""
    left, right = segments.pad_span(position)
    canvas.rect("Metal1", x + left, to_y, x + right, y + segments.pad_y["bottom"])
    centre = x + segments.centre[position]
    via_stack(canvas, centre, to_y)
    return centre


def gate_pad(canvas, contact, y):
    """A turned sink's gate contact onto the VN track at y, on a Metal1 pad of the kit's least area."""
    x = contact.center().x
    half = 150
    canvas.rect("Metal1", x - half, y - half, x + half, y + half)
    via_stack(canvas, x, y)


def place_sink(sink, cell, x, bottom, finger_width):
    """A sink turned a quarter, its diffusion centred on x from `bottom` up; its gate contact and its source
    (lower) and drain (upper) stripes as boxes in the cell."""
    gate, (source, drain) = sink.place(cell, x + finger_width // 2, bottom, db.Trans.R90)
    return {"gate": gate, "source": source, "drain": drain}


# TOP LEVEL

ROTATIONS = {1: db.Trans.R270, 2: db.Trans.R180, 3: db.Trans.R90, 4: db.Trans.R0}


def draw_detector_quad(layout, cell, params, rules):
    name = params["cell"]
    grid = rules["grid"]
    canvas = Canvas(layout, cell, rules)

    array = matched_array(layout, rules, params, name)
    output = output_block(layout, rules, params, name)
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
        canvas.rect("Metal4", min(x, xs[net]), y - GATE_STRAP // 2, max(x, xs[net]), y + GATE_STRAP // 2)

    block = inputs[4]
    gate = block.points["gate"]
    block.place(cell, db.Trans(db.Vector(xs["G4"] - gate[0], array.box.bottom - GAP - block.ring.top)))
    x, y = block.at(gate)
    canvas.rect("Metal3", x - GATE_STRAP // 2, y, x + GATE_STRAP // 2, array.box.bottom)

    # TOP ROW, ABOVE THE CHANNEL
    # The output block stands left of input 2 with its exits clear of the array's.
    channel_bottom = array.box.top
    channel_top = channel_bottom + 2 * GAP + len(CHANNEL_NETS) * TRACK_PITCH
    block = inputs[2]
    ring = block.ring.transformed(db.Trans(ROTATIONS[2], db.Vector(0, 0)))
    gate = trans_point(db.Trans(ROTATIONS[2], db.Vector(0, 0)), block.points["gate"])
    block.place(cell, db.Trans(ROTATIONS[2], db.Vector(xs["G2"] - gate[0], channel_top - ring.bottom)))
    x, y = block.at(block.points["gate"])
    canvas.rect("Metal3", x - GATE_STRAP // 2, array.box.top, x + GATE_STRAP // 2, y)

    array_exits = sorted(x for exits in array.exits.values() for x, _ in exits)
    output_right = max(x for exits in output.exits.values() for x, y in exits if y == output.ring.bottom)
    dx = min(inputs[2].box.left - GAP - output.ring.right, array_exits[0] - TRACK_PITCH - output_right)
    output.place(cell, db.Trans(db.Vector(dx, channel_top - output.ring.bottom)))

    # CHANNEL TRACKS
    # Each net's track joins its exits from the array and the output block. The
    # shield tracks between them come up on the array's shield straps and run the
    # whole length of the channel.
    heights = {}
    spans = []
    for index, net in enumerate(CHANNEL_NETS):
        y = channel_bottom + GAP + TRACK_PITCH // 2 + index * TRACK_PITCH
        heights.setdefault(net, []).append(y)
        if net == "SHIELD":
            continue
        ends = [array.at(point) for point in array.exits.get(net, []) if point[1] == array.ring.top]
        ends += [output.at(point) for point in output.exits.get(net, []) if point[1] == output.ring.bottom]
        if len(ends) < 2:
            raise ValueError(f"{name}: net {net} reaches the channel from {len(ends)} place")
        for x, edge in ends:
            canvas.rect("Metal3", x - STRAP // 2, min(y, edge), x + STRAP // 2, max(y, edge))
            via_stack(canvas, x, y, "Metal3", "Metal4")
        xs_of_net = [x for x, _ in ends]
        spans += [min(xs_of_net), max(xs_of_net)]
        canvas.rect("Metal4", min(xs_of_net), y - STRAP // 2, max(xs_of_net), y + STRAP // 2)
    shields = [array.at(point) for point in array.exits["SHIELD"]]
    for x, edge in shields:
        canvas.rect("Metal3", x - STRAP // 2, edge, x + STRAP // 2, max(heights["SHIELD"]))
        for y in heights["SHIELD"]:
            via_stack(canvas, x, y, "Metal3", "Metal4")
    end = rules["via_size"] // 2 + rules["metal_over_via_end"]
    for y in heights["SHIELD"]:
        canvas.rect("Metal4", min(spans) - end, y - STRAP // 2, max(spans) + end, y + STRAP // 2)

    # PINS
    top = max(block.box.top for block in (output, inputs[2]))
    for net in [f"{kind}{index}" for index in range(1, 5) for kind in ("OUT", "REF")] + ["VDD"]:
        x, edge = output.at(next(point for point in output.exits[net] if point[1] == output.ring.top))
        canvas.rect("Metal4", x - STRAP // 2, edge, x + STRAP // 2, top)
        canvas.label("Metal4.text", net, x, top - 500)
    for index, block in inputs.items():
        x, y = block.at(block.points["pin"])
        canvas.label("Metal5.text", f"RFIN{index}", x, y)

    # INNER NETS NAMED AT A TERMINAL OF THEIR DEVICE, FOR THE BENCHES' PROBES
    for block in (array, output):
        for net, (layer, x, y) in block.points["terminals"].items():
            canvas.label(layer, net, *block.at((x, y)))

    # VSS STAR ON TOPMETAL2
    # Each termination returns on its own arm to the pin at the centre, so no RF
    # return current flows through the matched array's ground. The array has arms
    # along its sides, and the output block has a bar along the channel's top.
    centre_x = snap((xs["G2"] + xs["G4"]) / 2, grid)
    half = ARM // 2
    ends = {index: block.at(block.points["ground"]) for index, block in inputs.items()}
    canvas.rect("TopMetal2", ends[1][0], feed_y - half, ends[3][0], feed_y + half)
    canvas.rect("TopMetal2", centre_x - half, ends[4][1], centre_x + half, ends[2][1])
    top_bar = channel_top + output.width // 2
    corners = [(output.box.left + 2000, top_bar), (output.box.right - 2000, top_bar)]
    for x, y in corners:
        drop(canvas, x, y, "Metal1")
    canvas.rect("TopMetal2", corners[0][0] - DROP // 2, top_bar - DROP // 2,
                max(corners[1][0] + DROP // 2, centre_x + half), top_bar + DROP // 2)

    # THE STAR ONTO THE TOP PLATE OF VC'S CAPACITOR
    inset = rules["topmetal1_over_topvia2"]
    plate = output.points["top_plate"].transformed(output.trans)
    strip = db.Box(plate.left + inset, top_bar - DROP // 2, plate.right - inset, plate.top - inset)
    canvas.rect("TopMetal2", strip.left, strip.bottom, strip.right, strip.top)
    via_array(canvas, "TopVia2", (strip & plate).enlarged(-inset, -inset), rules["topvia2_size"], rules["topvia2_space"])
    canvas.label("TopMetal2.text", "VSS", centre_x, feed_y)
    return cell
