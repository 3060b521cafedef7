import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
}
STACK = ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
         "TopMetal2")

# DIMENSIONS IN NM
LENGTH = 500
DIFFUSION = 600
PITCH = LENGTH + DIFFUSION
ROW_HEIGHT = 1000
CONT = 160
STRIPE = 200
VIA = 190
BUS = 300
RING = 400
CLEARANCE = 400
IMPLANT = 100  # pSD over a PMOS row
WELL = 310  # NWell over the ntap ring
WELL_SPACE = 710  # NWell to the ptap ring
BODY_WIDTH = 1000
BODY_LENGTH = 4000
HEAD = 400
HEAD_PAD = 300
SEGMENT_PITCH = 2000
FIRST_TRACK = 600  # outer edge of a head to its first Metal2 track
TRACK_PITCH = 700
MIM_SIDE = 2000
CAP_PITCH = 5000
VMIM = 800
TOP_VIA = 400
TOP_WIDTH = 600  # top metal wires and the Metal5, TopMetal1 and TopMetal2 pads of a stack
TOP_TRACK = 1000  # edge of a unit to the centre of its nearer TopMetal1 track
LINE_OFFSET = 500  # centre of a unit to the centre of its TopMetal2 line
PLATE_MARGIN = 300  # Metal5 plate past the outermost pads
ISLAND_MARGIN = 200
ISLAND_SPACE = 400

BUS_Y = {
    "S": 1700, "DA": 2300, "DB": 2900, "DC": 3500, "GA": -1500, "GB": -2100, "GC": -2700,
    "VSS": 1700, "IREF": 2300, "IOUT1": 2900, "IOUT2": 3500, "IOUT3": 4100, "IOUT4": 4700,
}


def row_nets(units, source, dummies):
    """Gate, diffusion and device nets of a row of two-finger S-D-S units between two dummies.

    A unit is (gate, drain). A finger's device is its unit's drain, None for a dummy.
    """
    gates, diffusions, devices = [], [source], []
    for gate, drain in units:
        gates += [gate, gate]
        diffusions += [drain, source]
        devices += [drain, drain]
    if "left" in dummies:
        gates.insert(0, source)
        diffusions.insert(0, source)
        devices.insert(0, None)
    if "right" in dummies:
        gates.append(source)
        diffusions.append(source)
        devices.append(None)
    return gates, diffusions, devices


def split(region, hole, gap):
    """Cut a ring around `hole` across its right side into two pieces `gap` nm apart.

    With gap 0 the pieces touch and the ring stays closed.
    """
    far = region.bbox().enlarged(100, 100)
    upper = db.Box(hole.right - 100, hole.center().y, far.right, far.top)
    return (region - db.Region(upper)) + (region & db.Region(upper.moved(0, gap)))


class Drawing:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*LAYERS[name]))

    def rect(self, name, x1, y1, x2, y2):
        self.shapes(name).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.rect(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via(self, x, y):
        self.square("Via1", x, y, VIA)
        self.square("Metal1", x, y, VIA + 100)
        self.square("Metal2", x, y, VIA + 100)

    def stack(self, x, y, lowest, highest):
        """Square pads of every metal from `lowest` up to `highest` at (x, y), with the vias between them."""
        sizes = {"TopVia1": TOP_VIA, "Metal5": TOP_WIDTH, "TopMetal1": TOP_WIDTH, "TopVia2": TOP_VIA,
                 "TopMetal2": TOP_WIDTH}
        for name in STACK[STACK.index(lowest):STACK.index(highest) + 1]:
            self.square(name, x, y, sizes.get(name, VIA if "Via" in name else VIA + 100))

    def label(self, text, x, y):
        self.shapes("Metal2.text").insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path

    # ROW

    def row(self, gate_nets, diffusion_nets, devices, shift, device="nmos"):
        """Draw the row with its contacts and return the x of every contact by net.

        `shift` moves every finger of a device along the row, keyed by the device's drain.
        """
        width = (len(diffusion_nets) - 1) * PITCH + DIFFUSION
        self.rect("Activ", 0, 0, width, ROW_HEIGHT)
        if device == "pmos":
            self.rect("pSD", -IMPLANT, -IMPLANT, width + IMPLANT, ROW_HEIGHT + IMPLANT)

        reach = {}
        for index, net in enumerate(diffusion_nets):
            x = index * PITCH + DIFFUSION // 2
            self.square("Cont", x, ROW_HEIGHT // 2, CONT)
            self.rect("Metal1", x - STRIPE // 2, ROW_HEIGHT // 2 - STRIPE // 2, x + STRIPE // 2, BUS_Y[net])
            self.via(x, BUS_Y[net])
            reach.setdefault(net, []).append(x)

        for index, (net, owner) in enumerate(zip(gate_nets, devices)):
            left = index * PITCH + DIFFUSION + shift.get(owner, 0)
            x = left + LENGTH // 2
            if BUS_Y[net] < 0:
                self.rect("GatPoly", left, -700, left + LENGTH, ROW_HEIGHT + 200)
                self.square("Cont", x, -520, CONT)
                self.rect("Metal1", x - STRIPE // 2, -420, x + STRIPE // 2, BUS_Y[net])
            else:
                self.rect("GatPoly", left, -200, left + LENGTH, BUS_Y[net] + 200)
                self.square("Cont", x, BUS_Y[net], CONT)
            self.via(x, BUS_Y[net])
            reach.setdefault(net, []).append(x)
        return reach

    def buses(self, reach, missing_labels=()):
        for net, xs in reach.items():
            self.rect("Metal2", min(xs) - 200, BUS_Y[net] - BUS // 2, max(xs) + 200, BUS_Y[net] + BUS // 2)
            if net not in missing_labels:
                self.label(net, (min(xs) + max(xs)) // 2, BUS_Y[net])

    # TAP RINGS

    def tap_ring(self, hole, tap, net, gap_layer=None, gap=5, labelled=True):
        """Draw a ptap or ntap ring around the box `hole` and return its outer box.

        `gap_layer` is split across the right side of the ring. The NWell of an ntap ring is left to the caller.
        """
        outer = hole.enlarged(RING, RING)
        ring = {
            "Activ": db.Region(outer) - db.Region(hole),
            "Metal1": db.Region(outer.enlarged(-60, -60)) - db.Region(hole.enlarged(60, 60)),
        }
        if tap == "ptap":
            ring["pSD"] = db.Region(outer.enlarged(30, 30)) - db.Region(hole.enlarged(-30, -30))
        for name, region in ring.items():
            self.shapes(name).insert(split(region, hole, gap) if name == gap_layer else region)

        for x in range(outer.left + 400, outer.right - 400, 1000):
            self.square("Cont", x, hole.bottom - RING // 2, CONT)
        x = hole.center().x
        self.via(x, hole.bottom - RING // 2)
        if labelled:
            self.label(net, x, hole.bottom - RING // 2)
        return outer

    def rings(self, device="nmos", rings=("ptap", "ntap"), ring_gap=None, ntap_gap=None, gap=5,
              missing_labels=(), ring_shift=0):
        """Draw the rings around everything drawn so far and return the hole of the ptap ring.

        A PMOS cell gets its NWell and ntap ring on VDD inside the ptap ring on VSS.
        `ring_shift` moves the ptap ring along x, away from what it should enclose.
        """
        hole = self.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        if device == "pmos":
            outer = hole.enlarged(RING, RING)
            well = db.Region(outer.enlarged(WELL, WELL))
            self.shapes("NWell").insert(split(well, hole, gap) if ntap_gap == "NWell" else well)
            if "ntap" in rings:
                self.tap_ring(hole, "ntap", "VDD", ntap_gap, gap, "VDD" not in missing_labels)
            hole = outer.enlarged(WELL + WELL_SPACE, WELL + WELL_SPACE)
        hole = hole.moved(ring_shift, 0)
        if "ptap" in rings:
            self.tap_ring(hole, "ptap", "VSS", ring_gap, gap, "VSS" not in missing_labels)
        return hole


def draw_pair(path, cell_name="pair_case", pattern="ABBABAAB", shift=None, dummies=("left", "right"),
              left_gate="S", left_outer="S", left_inner="S", ring_gap=None, gap=5, missing_labels=(),
              device="nmos", rings=("ptap", "ntap"), ntap_gap=None, ring_shift=0):
    """Write a pair to `path` and return the path.

    `shift` moves every finger of a device along the row, for example {"A": 5}.
    `left_gate`, `left_outer` and `left_inner` put the left dummy's gate or diffusions on other nets.
    `ring_gap` cuts the ptap ring on that layer (Activ or pSD) and `ntap_gap` the ntap ring
    (Activ or NWell), `gap` nm wide.
    """
    drawing = Drawing(cell_name)
    units = [("G" + letter, "D" + letter) for letter in pattern]
    gate_nets, diffusion_nets, devices = row_nets(units, "S", dummies)
    if "left" in dummies:
        gate_nets[0], diffusion_nets[0], diffusion_nets[1] = left_gate, left_outer, left_inner

    shift = {"D" + letter: offset for letter, offset in (shift or {}).items()}
    drawing.buses(drawing.row(gate_nets, diffusion_nets, devices, shift, device), missing_labels)
    drawing.rings(device, rings, ring_gap, ntap_gap, gap, missing_labels, ring_shift)
    return drawing.write(path)


# Orders that give every device the row's centroid and nearly the reference's second moment.
SPREAD = {
    (4, (4,)): "R11R1RR1",
    (4, (8,)): "R1111R11RR11",
    (4, (4, 4, 4, 4)): "R123434214R21R3R3124",
}


def spread_order(reference, outputs):
    """Drains of a mirror's units in one of the SPREAD orders."""
    return ["IREF" if letter == "R" else f"IOUT{letter}" for letter in SPREAD[(reference, tuple(outputs))]]


def mirror_order(reference, outputs):
    """Drains of a mirror's units nested around the centre: the reference in the middle and the outputs mirrored
    around it, each output in one pair of places."""
    half = []
    for index in reversed(range(len(outputs))):
        half += [f"IOUT{index + 1}"] * (outputs[index] // 2)
    half += ["IREF"] * (reference // 2)
    return half + half[::-1]


def draw_mirror(path, cell_name="mirror_case", reference=4, outputs=(4,), order=None, shift=None,
                dummies=("left", "right"), source="VSS", gates=None):
    """Write an NMOS mirror to `path` and return the path.

    `order` gives the drain of every unit in row order instead of the spread one.
    `shift` moves every finger of a device, for example {"IOUT2": 5}.
    `gates` puts a device's gate on another net than IREF, for example {"IOUT1": "GA"}.
    """
    drawing = Drawing(cell_name)
    units = [((gates or {}).get(drain, "IREF"), drain) for drain in order or spread_order(reference, outputs)]
    drawing.buses(drawing.row(*row_nets(units, source, dummies), shift or {}))
    hole = drawing.rings(rings=("ptap",))

    # Strap a VSS source to both sides of the ring, because its bus label would otherwise sit on a second VSS net.
    if source == "VSS":
        y = BUS_Y[source]
        left, right = hole.left - RING // 2, hole.right + RING // 2
        drawing.rect("Metal2", left - 200, y - BUS // 2, right + 200, y + BUS // 2)
        drawing.via(left, y)
        drawing.via(right, y)
    return drawing.write(path)


def draw_guard_ring(path, cell_name="ring_case", size=5000, ring_gap=None, gap=5, gate_overlap=None):
    """Write a ptap ring around an empty square hole of `size` nm to `path` and return the path.

    `gate_overlap` places an Activ strip in the hole and a poly finger reaching that far into it
    from its right end, so 0 just touches the Activ.
    """
    drawing = Drawing(cell_name)
    if gate_overlap is not None:
        right = size - 1000
        drawing.rect("Activ", 1000, 1000, right, 1000 + ROW_HEIGHT)
        drawing.rect("GatPoly", right - gate_overlap, 800, right - gate_overlap + LENGTH, 1200 + ROW_HEIGHT)
    drawing.tap_ring(db.Box(0, 0, size, size), "ptap", "VSS", ring_gap, gap)
    return drawing.write(path)


def series(owner, nodes):
    """Segments (owner, bottom net, top net) of one resistor through `nodes`, joined alternately at top and bottom."""
    segments = []
    for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
        segments.append((owner, first, second) if index % 2 == 0 else (owner, second, first))
    return segments


def pattern_segments(pattern, broken=""):
    """Segments of the resistors in `pattern` in row order.

    Resistor X runs from X1 to X2 through joints x1, x2 and so on. A resistor named in `broken`
    has its first joint cut, so its first two segments end on separate nets.
    """
    resistors = {}
    for letter in dict.fromkeys(pattern):
        joints = [f"{letter.lower()}{index}" for index in range(1, pattern.count(letter))]
        segments = series(letter, [f"{letter}1", *joints, f"{letter}2"])
        if letter in broken:
            owner, bottom, top = segments[1]
            segments[1] = (owner, bottom, top + "_open")
        resistors[letter] = segments
    return [resistors[letter].pop(0) for letter in pattern]


def draw_resistor_array(path, cell_name="resistor_case", pattern="ABBA", ladder=None, swap=None, broken="",
                        extra=(), dummies=("left", "right"), left_dummy=("VSS", "VSS"), shift=None, head_gap=0,
                        ring_gap=None, gap=5, ring_shift=0):
    """Write a row of PolyRes bodies between GatPoly heads to `path` and return the path.

    `pattern` gives the resistor of every segment in row order. `ladder` draws that many segments
    in series instead, tapped T0 to Tn, and `swap` exchanges the labels of two taps.
    `extra` inserts segments (position, bottom net, top net) into the row, each position counted
    in the row as it was before the insertions and without its dummies.
    `left_dummy` gives the bottom and top nets of the left dummy. `shift` moves every segment of a
    resistor along the row, for example {"A": 5}, and `head_gap` lifts the top head of the second
    segment in the row that far off its body.
    Nets in lower case are joints and carry no label. Heads on VSS are strapped to the ring on Metal1.
    Keep every net at one end of the row, because the tracks of the two ends are not joined.
    """
    if ladder:
        taps = [f"T{index}" for index in range(ladder + 1)]
        if swap:
            first, second = swap
            taps[first], taps[second] = taps[second], taps[first]
        segments = series("T", taps)
    else:
        segments = pattern_segments(pattern, broken)
    for position, bottom, top in sorted(extra, reverse=True):
        segments.insert(position, (None, bottom, top))
    if "left" in dummies:
        segments.insert(0, (None, *left_dummy))
    if "right" in dummies:
        segments.append((None, "VSS", "VSS"))

    # BODIES AND HEADS
    drawing = Drawing(cell_name)
    heads = {}
    for index, (owner, bottom, top) in enumerate(segments):
        left = index * SEGMENT_PITCH + (shift or {}).get(owner, 0)
        x = left + BODY_WIDTH // 2
        drawing.rect("PolyRes", left, 0, left + BODY_WIDTH, BODY_LENGTH)
        for net, end, edge, outward in ((bottom, "bottom", 0, -1), (top, "top", BODY_LENGTH, 1)):
            lift = head_gap if (index, end) == (1, "top") else 0
            drawing.rect("GatPoly", left, edge + outward * lift, left + BODY_WIDTH, edge + outward * (HEAD + lift))
            y = edge + outward * HEAD // 2
            drawing.square("Cont", x, y, CONT)
            drawing.square("Metal1", x, y, HEAD_PAD)
            heads.setdefault((net, end), []).append((x, y))

    # JOINTS AND PORTS
    tracks = {"bottom": 0, "top": 0}
    for (net, end), points in heads.items():
        if net == "VSS":
            continue
        outward = 1 if end == "top" else -1
        edge = BODY_LENGTH + HEAD if end == "top" else -HEAD
        y = edge + outward * (FIRST_TRACK + tracks[end] * TRACK_PITCH)
        tracks[end] += 1
        xs = [x for x, _ in points]
        for x, head_y in points:
            drawing.rect("Metal1", x - STRIPE // 2, head_y, x + STRIPE // 2, y)
            drawing.via(x, y)
        drawing.rect("Metal2", min(xs) - 200, y - BUS // 2, max(xs) + 200, y + BUS // 2)
        if not net.islower():
            drawing.label(net, (min(xs) + max(xs)) // 2, y)

    # RING AND VSS STRAPS
    hole = drawing.rings(rings=("ptap",), ring_gap=ring_gap, gap=gap, ring_shift=ring_shift)
    for end, ring_y in (("bottom", hole.bottom - RING // 2), ("top", hole.top + RING // 2)):
        for x, head_y in heads.get(("VSS", end), []):
            drawing.rect("Metal1", x - STRIPE // 2, head_y, x + STRIPE // 2, ring_y)
    return drawing.write(path)


def capacitor_roles(active, pattern="checkerboard"):
    """Role of every site by (column, row), with a ring of dummies (D) around `active` x `active` units."""
    size = active + 2
    roles = {}
    for column in range(size):
        for row in range(size):
            if column in (0, size - 1) or row in (0, size - 1):
                roles[(column, row)] = "D"
            elif pattern == "halves":
                roles[(column, row)] = "A" if column <= active // 2 else "B"
            else:
                roles[(column, row)] = "A" if (column + row) % 2 == 0 else "B"
    return roles


def draw_capacitor_array(path, cell_name="capacitor_case", active=2, pattern="checkerboard", roles=None,
                         shift=None, islands=(), mim=True, ring_gap=None, gap=5, wiring="TopMetal1", joined=()):
    """Write a grid of MIM units on one shared Metal5 plate to `path` and return the path.

    A unit's role is A or B (top plate on TA or TB), D (a dummy shorted onto the plate), F (a floating
    top plate) or "." (no unit). `pattern` fills the inner sites as a checkerboard or as halves with A
    on the left, and `roles` overrides single sites, for example {(1, 0): "A"}. `shift` moves single
    units, for example {(1, 1): (10, 0)}, and every unit in `islands` gets its own Metal5 plate off BOT.
    With `mim` false the MIM layer is left out.

    A units reach up to a TA track in the channel above their row and B units down to a TB track below
    it. Keep border units on A to the bottom, left and right edges, because the dummies of the top row
    drop onto the plate where a top-row A track would run.

    With `wiring` "TopMetal2" every row has a TA line over the lower half of its units and a TB line over
    the upper half instead, each unit reaching its line through a TopVia2, and the ports come up to
    TopMetal2. Every B unit in `joined` also gets a TopVia2 under its row's TA line.
    """
    size = active + 2
    sites = capacitor_roles(active, pattern)
    sites.update(roles or {})
    drawing = Drawing(cell_name)
    half = TOP_WIDTH // 2
    reach = MIM_SIDE // 2 + TOP_TRACK
    spines = {"A": -reach, "B": (size - 1) * CAP_PITCH + reach}

    # UNITS
    tracks = {}
    for (column, row), role in sorted(sites.items()):
        if role == ".":
            continue
        dx, dy = (shift or {}).get((column, row), (0, 0))
        x, y = column * CAP_PITCH + dx, row * CAP_PITCH + dy
        drawing.square("MIM", x, y, MIM_SIDE)
        drawing.square("Vmim", x, y, VMIM)
        drawing.square("TopMetal1", x, y, MIM_SIDE)
        if role in "AB" and wiring == "TopMetal2":
            for owner in [role] + (["A"] if (column, row) in joined else []):
                line = row * CAP_PITCH + (-LINE_OFFSET if owner == "A" else LINE_OFFSET)
                drawing.square("TopVia2", x, line, TOP_VIA)
                tracks.setdefault((owner, line), []).append(x)
        elif role in "AB":
            track = row * CAP_PITCH + (reach if role == "A" else -reach)
            drawing.rect("TopMetal1", x - half, y, x + half, track + (half if role == "A" else -half))
            tracks.setdefault((role, track), []).append(x)
        elif role == "D":
            # A left-column dummy drops into the TB track below its row, which its row's TB bus never reaches.
            down = row == 0 or (column == 0 and row < size - 1)
            drop = row * CAP_PITCH + (-reach if down else reach)
            drawing.rect("TopMetal1", x - half, y, x + half, drop)
            drawing.stack(x, drop, "Metal5", "TopMetal1")

    # TA AND TB
    for role, port in (("A", "TA"), ("B", "TB")):
        spine = spines[role]
        heights = sorted(track for owner, track in tracks if owner == role)
        if not heights:
            continue
        for track in heights:
            xs = tracks[(role, track)] + [spine]
            drawing.rect(wiring, min(xs) - half, track - half, max(xs) + half, track + half)
        drawing.rect(wiring, spine - half, heights[0] - half, spine + half, heights[-1] + half)
        y = (heights[0] + heights[-1]) // 2
        drawing.stack(spine, y, "Metal2", wiring)
        drawing.label(port, spine, y)

    # BOTTOM PLATE
    edge = (size - 1) * CAP_PITCH + MIM_SIDE // 2
    units = db.Box(-MIM_SIDE // 2, -MIM_SIDE // 2, edge, edge)
    plate = db.Region(units.enlarged(PLATE_MARGIN, reach + half + PLATE_MARGIN))
    for column, row in islands:
        island = db.Box(-MIM_SIDE // 2, -MIM_SIDE // 2, MIM_SIDE // 2, MIM_SIDE // 2).moved(
            column * CAP_PITCH, row * CAP_PITCH).enlarged(ISLAND_MARGIN, ISLAND_MARGIN)
        plate = plate - db.Region(island.enlarged(ISLAND_SPACE, ISLAND_SPACE)) + db.Region(island)
    drawing.shapes("Metal5").insert(plate)
    drawing.stack(CAP_PITCH // 2, -reach, "Metal2", "Metal5")
    drawing.label("BOT", CAP_PITCH // 2, -reach)
    if not mim:
        drawing.shapes("MIM").clear()

    # RING
    drawing.rings(rings=("ptap",), ring_gap=ring_gap, gap=gap)
    return drawing.write(path)
