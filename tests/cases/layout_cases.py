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

BUS_Y = {"S": 1700, "DA": 2300, "DB": 2900, "DC": 3500, "GA": -1500, "GB": -2100, "GC": -2700}


def row_nets(pattern, dummies):
    """Gate and diffusion nets of a row of two-finger S-D-S units between two dummies."""
    gates, diffusions = [], ["S"]
    for letter in pattern:
        gates += ["G" + letter, "G" + letter]
        diffusions += ["D" + letter, "S"]
    if "left" in dummies:
        gates.insert(0, "S")
        diffusions.insert(0, "S")
    if "right" in dummies:
        gates.append("S")
        diffusions.append("S")
    return gates, diffusions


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


def draw_pair(path, cell_name="pair_case", pattern="ABBA", shift=None, dummies=("left", "right"),
              left_gate="S", left_outer="S", left_inner="S", ring_gap=None, gap=5, missing_labels=()):
    """Write a pair to `path` and return the path.

    `shift` moves every finger of a device along the row, for example {"A": 5}.
    `left_gate`, `left_outer` and `left_inner` put the left dummy's gate or diffusions on other nets.
    `ring_gap` cuts a slit `gap` nm wide through that ring layer (Activ or pSD).
    """
    shift = shift or {}
    drawing = Drawing(cell_name)
    gate_nets, diffusion_nets = row_nets(pattern, dummies)
    if "left" in dummies:
        gate_nets[0], diffusion_nets[0], diffusion_nets[1] = left_gate, left_outer, left_inner

    # ROW AND DIFFUSION CONTACTS
    width = (len(diffusion_nets) - 1) * PITCH + DIFFUSION
    drawing.rect("Activ", 0, 0, width, ROW_HEIGHT)
    reach = {}
    for index, net in enumerate(diffusion_nets):
        x = index * PITCH + DIFFUSION // 2
        drawing.square("Cont", x, ROW_HEIGHT // 2, CONT)
        drawing.rect("Metal1", x - STRIPE // 2, ROW_HEIGHT // 2 - STRIPE // 2, x + STRIPE // 2, BUS_Y[net])
        drawing.via(x, BUS_Y[net])
        reach.setdefault(net, []).append(x)

    # FINGERS
    for index, net in enumerate(gate_nets):
        letter = net[1:] if net.startswith("G") else None
        left = index * PITCH + DIFFUSION + shift.get(letter, 0)
        x = left + LENGTH // 2
        if BUS_Y[net] < 0:
            drawing.rect("GatPoly", left, -700, left + LENGTH, ROW_HEIGHT + 200)
            drawing.square("Cont", x, -520, CONT)
            drawing.rect("Metal1", x - STRIPE // 2, -420, x + STRIPE // 2, BUS_Y[net])
        else:
            drawing.rect("GatPoly", left, -200, left + LENGTH, BUS_Y[net] + 200)
            drawing.square("Cont", x, BUS_Y[net], CONT)
        drawing.via(x, BUS_Y[net])
        reach.setdefault(net, []).append(x)

    # BUSES AND PORTS
    for net, xs in reach.items():
        drawing.rect("Metal2", min(xs) - 200, BUS_Y[net] - BUS // 2, max(xs) + 200, BUS_Y[net] + BUS // 2)
        if net not in missing_labels:
            drawing.label(net, (min(xs) + max(xs)) // 2, BUS_Y[net])

    # GUARD RING
    hole = drawing.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
    outer = hole.enlarged(RING, RING)
    ring = {
        "Activ": db.Region(outer) - db.Region(hole),
        "pSD": db.Region(outer.enlarged(30, 30)) - db.Region(hole.enlarged(-30, -30)),
        "Metal1": db.Region(outer.enlarged(-60, -60)) - db.Region(hole.enlarged(60, 60)),
    }
    if ring_gap:
        middle = hole.center().y
        slit = db.Box(hole.right - 100, middle, outer.right + 100, middle + gap)
        ring[ring_gap] -= db.Region(slit)
    for name, region in ring.items():
        drawing.shapes(name).insert(region)
    for x in range(outer.left + 400, outer.right - 400, 1000):
        drawing.square("Cont", x, hole.bottom - RING // 2, CONT)
    x = hole.center().x
    drawing.via(x, hole.bottom - RING // 2)
    if "VSS" not in missing_labels:
        drawing.label("VSS", x, hole.bottom - RING // 2)

    drawing.layout.write(str(path))
    return path
