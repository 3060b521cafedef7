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
}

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


def draw_pair(path, cell_name="pair_case", pattern="ABBA", shift=None, dummies=("left", "right"),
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


def mirror_order(reference, outputs):
    """Drains of a mirror's units, the reference in the middle and the outputs mirrored around it."""
    half = []
    for index in reversed(range(len(outputs))):
        half += [f"IOUT{index + 1}"] * (outputs[index] // 2)
    half += ["IREF"] * (reference // 2)
    return half + half[::-1]


def draw_mirror(path, cell_name="mirror_case", reference=2, outputs=(2,), order=None, shift=None,
                dummies=("left", "right"), source="VSS", gates=None):
    """Write an NMOS mirror to `path` and return the path.

    `order` gives the drain of every unit in row order instead of the centred one.
    `shift` moves every finger of a device, for example {"IOUT2": 5}.
    `gates` puts a device's gate on another net than IREF, for example {"IOUT1": "GA"}.
    """
    drawing = Drawing(cell_name)
    units = [((gates or {}).get(drain, "IREF"), drain) for drain in order or mirror_order(reference, outputs)]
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
