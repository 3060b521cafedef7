import argparse
import itertools
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

from modcellkit.layout.rules import kit_rules

KIT = kit_rules("ihp-sg13g2")
GRID_NM = KIT["grid"]
LAYERS = {name: KIT["layers"][name] for name in (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.text", "Metal2", "Metal2.text",
    "pSD", "Via1", "Via2", "Metal3", "Metal3.text", "NWell", "PolyRes", "Via3", "Metal4", "Metal4.text",
    "Via4", "Metal5", "Metal5.text", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "TopMetal2.text",
    "MIM", "Vmim")}

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}


def pair_devices(ports):
    return {"GA (DA, S)", "GB (DB, S)"}


def mirror_devices(ports):
    outputs = [port for port in ports if port.startswith("IOUT")]
    return {"IREF (IREF, VSS)"} | {f"IREF ({output}, VSS)" for output in outputs}


class Primitive:
    def __init__(self, ports, devices=None):
        self.ports = ports  # labels every cell of this kind carries
        self.devices = devices  # gate net (diffusion nets) of each matched device, from the ports


PRIMITIVES = {
    "pair": Primitive(("DA", "DB", "GA", "GB", "S", "VSS"), pair_devices),
    "mirror": Primitive(("IREF", "IOUT1", "VSS"), mirror_devices),
    "guard_ring": Primitive(("VSS",)),
    "resistor_array": Primitive(("VSS",)),
    "capacitor_array": Primitive(("TA", "TB", "BOT", "VSS")),
    "detector_quad": Primitive(tuple(f"{port}{index}" for port in ("RFIN", "OUT", "REF") for index in range(1, 5))
                               + ("VDD", "VSS")),
}


class CheckError(Exception):
    pass


# EXTRACTION

class Extraction:
    """Flattened drawn layers of one cell and the nets KLayout extracts from them."""

    def __init__(self, layout, cell):
        cell.flatten(-1, True)
        self.dbu = Fraction(str(layout.dbu))
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1

        drawn = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.layer(number, datatype)
            if name.endswith(".text"):
                drawn[name] = self.l2n.make_text_layer(index, name)
            else:
                drawn[name] = self.l2n.make_polygon_layer(index, name)
        self.activ = drawn["Activ"]
        self.poly = drawn["GatPoly"]
        self.psd = drawn["pSD"]
        self.nwell = drawn["NWell"]
        self.bodies = drawn["PolyRes"]

        self.gates = self.poly & self.activ
        self.diffusion = self.activ - self.poly
        self.ptap = (self.activ & self.psd) - self.nwell
        self.ntap = (self.activ & self.nwell) - self.psd
        self.pmos_gates = self.gates & self.psd & self.nwell
        self.l2n.register(self.gates, "gate")
        self.l2n.register(self.diffusion, "diffusion")
        self.l2n.register(self.ptap, "ptap")
        self.l2n.register(self.ntap, "ntap")

        # CONNECTIVITY
        stack = [self.diffusion, self.poly, drawn["Cont"], drawn["Metal1"], drawn["Via1"],
                 drawn["Metal2"], drawn["Via2"], drawn["Metal3"], drawn["Via3"], drawn["Metal4"],
                 drawn["Via4"], drawn["Metal5"], drawn["TopVia1"], drawn["TopMetal1"], drawn["TopVia2"],
                 drawn["TopMetal2"]]
        self.mim = drawn["MIM"]
        self.metal5 = drawn["Metal5"]
        for layer in stack + [self.mim, drawn["Vmim"]]:
            self.l2n.connect(layer)
        for lower, upper in ((self.diffusion, drawn["Cont"]), (self.poly, drawn["Cont"]),
                             (self.mim, drawn["Vmim"]), (drawn["Vmim"], drawn["TopMetal1"])):
            self.l2n.connect(lower, upper)
        for lower, upper in zip(stack[2:], stack[3:]):
            self.l2n.connect(lower, upper)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
            self.l2n.connect(drawn[metal], drawn[metal + ".text"])
        self.l2n.extract_netlist()

        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.nets = list(self.circuit.each_net()) if self.circuit else []
        self.diffusion_nets = self.shapes_by_net(self.diffusion)
        self.poly_nets = self.shapes_by_net(self.poly)
        self.mim_nets = self.shapes_by_net(self.mim)
        self.metal5_nets = self.shapes_by_net(self.metal5)

    def shapes_by_net(self, layer):
        shapes = [(net, self.l2n.shapes_of_net(net, layer, True)) for net in self.nets]
        return [(net, region) for net, region in shapes if not region.is_empty()]

    def net_over(self, shapes, polygon, what):
        # Look the net up by overlap rather than probe_net, which also finds shapes 1 dbu away.
        piece = db.Region(polygon)
        nets = [net for net, region in shapes if not (region & piece).is_empty()]
        if len(nets) != 1:
            raise CheckError(f"{what} at {self.where(polygon.bbox())} lies on {len(nets)} nets")
        return nets[0]

    def gate_net(self, gate):
        return self.net_over(self.poly_nets, gate, "gate")

    def diffusion_net(self, piece):
        return self.net_over(self.diffusion_nets, piece, "diffusion")

    def where(self, box):
        return f"({float(box.left * self.dbu):.3f}, {float(box.bottom * self.dbu):.3f}) um"

    def span(self, box):
        corners = [float(value * self.dbu) for value in (box.left, box.bottom, box.right, box.top)]
        return "({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*corners)

    def nm(self, value):
        return value * self.dbu * 1000


def labels_of(net):
    return set(net.name.split(",")) if net.name else set()


def name_of(net):
    return net.expanded_name()


# READING

def read_cell(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise CheckError(f"no GDS file {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as error:
        raise CheckError(f"cannot read {gds_path} ({str(error).strip()})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"no cell {cell_name} in {gds_path}")
    return layout, cell


# PORTS

def check_ports(extraction, ports):
    failures = []
    carriers = {port: [net for net in extraction.nets if port in labels_of(net)] for port in ports}
    for port in ports:
        if not carriers[port]:
            failures.append(f"no net labelled {port}")
        elif len(carriers[port]) > 1:
            failures.append(f"label {port} is on {len(carriers[port])} separate nets")
    for net in extraction.nets:
        shorted = sorted(labels_of(net) & set(ports))
        if len(shorted) > 1:
            failures.append(f"ports {' and '.join(shorted)} are shorted")
    return failures


# GUARD RING

def ring_holes(taps):
    """Every closed tap polygon with the region of each of its holes."""
    return [(polygon, db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
            for polygon in taps.merged().each() for hole in range(polygon.holes())]


def closed_ring(taps, gates):
    """The tap polygon with a hole that holds every gate, or None."""
    return next((polygon for polygon, inside in ring_holes(taps) if (gates - inside).is_empty()), None)


def check_ring(extraction, inside=None, what="gates"):
    """A closed ptap ring on VSS around every gate (or `inside`), and a closed ntap ring on VDD around every PMOS gate."""
    failures = []
    rings = [("ptap", extraction.ptap, extraction.gates if inside is None else inside, "VSS")]
    if not extraction.pmos_gates.is_empty():
        rings.append(("ntap", extraction.ntap, extraction.pmos_gates, "VDD"))
    for name, taps, gates, supply in rings:
        ring = closed_ring(taps, gates)
        if ring is None:
            failures.append(f"no closed {name} ring around the {gates.count()} {'gates' if name == 'ntap' else what}")
            continue
        net = extraction.diffusion_net(ring)
        if supply not in labels_of(net):
            failures.append(f"{name} ring is on net {name_of(net)}, not {supply}")
    return failures


# ROWS AND DEVICES

class Gate:
    def __init__(self, polygon, net, diffusions):
        self.net = net
        self.diffusions = diffusions  # nets on either side, in row order
        box = polygon.bbox()
        self.x = Fraction(box.left + box.right, 2)
        self.y = Fraction(box.bottom + box.top, 2)

    def is_shorted(self):
        return len(self.diffusions) == 2 and self.diffusions[0].cluster_id == self.diffusions[1].cluster_id


def device_type(extraction, row):
    piece = db.Region(row)
    if (piece & extraction.psd).is_empty() and (piece & extraction.nwell).is_empty():
        return "nmos"
    if (piece - extraction.psd).is_empty() and (piece - extraction.nwell).is_empty():
        return "pmos"
    raise CheckError(f"row at {extraction.where(row.bbox())} is neither NMOS nor PMOS")


def read_row(extraction, row):
    """Gates of one Activ piece in row order, and the names of the row's two ends."""
    box = row.bbox()
    piece = db.Region(row)
    polygons = list((extraction.gates & piece).each())

    # An upright single-finger island is taller than it is wide, so a row runs
    # across its gates, which span it from edge to edge. Its longer side decides
    # only where the gates do not tell.
    across_y = all(polygon.bbox().height() == box.height() for polygon in polygons)
    across_x = all(polygon.bbox().width() == box.width() for polygon in polygons)
    along_x = across_y if across_y != across_x else box.width() >= box.height()
    position = (lambda item: item.bbox().center().x) if along_x else (lambda item: item.bbox().center().y)

    diffusions = list((piece - extraction.poly).each())
    gates = []
    for polygon in polygons:
        touching = sorted((item for item in diffusions if db.Region(item).interacting(db.Region(polygon)).count()),
                          key=position)
        nets = [extraction.diffusion_net(item) for item in touching]
        gates.append(Gate(polygon, extraction.gate_net(polygon), nets))

    gates.sort(key=lambda gate: gate.x if along_x else gate.y)
    return gates, ("left", "right") if along_x else ("bottom", "top")


def check_dummy(extraction, row, kind, gate, end, last):
    place = f"row at {extraction.where(row.bbox())}, {end} end"
    if len(gate.diffusions) != 2:
        return f"{place}: gate touches {len(gate.diffusions)} diffusions, a dummy needs one on each side"
    inner_net, outer_net = gate.diffusions if last else reversed(gate.diffusions)
    if inner_net.cluster_id != outer_net.cluster_id:
        return (f"{place}: gate on {name_of(gate.net)} joins inner diffusion {name_of(inner_net)} and "
                f"outer diffusion {name_of(outer_net)} and is not a dummy")
    if gate.net.cluster_id != inner_net.cluster_id and SUPPLY[kind] not in labels_of(gate.net):
        return (f"{place}: dummy gate on {name_of(gate.net)} is tied to neither its diffusion "
                f"{name_of(inner_net)} nor {SUPPLY[kind]}")
    return None


def devices_of(gates):
    devices = {}
    for gate in gates:
        if len(gate.diffusions) != 2 or gate.is_shorted():
            continue
        key = (gate.net.cluster_id, frozenset(net.cluster_id for net in gate.diffusions))
        devices.setdefault(key, []).append(gate)
    return devices


def device_name(gates):
    gate = gates[0]
    first, second = sorted(name_of(net) for net in gate.diffusions)
    return f"{name_of(gate.net)} ({first}, {second})"


# CENTROIDS AND SECOND MOMENTS

# A quadratic gradient (a bowl in threshold or sheet resistance centred on the
# array) moves a device by its gates' mean squared distance from the centre.
# Any two matched devices whose second moments differ by 5 % of the squared
# half-length (centre to outermost gate) see at most a twentieth of the
# gradient's rise from centre to edge as a difference. Spreading four units a
# device over the row reaches 0 to 3.3 % on our cells, while nesting each device
# in one pair of places, as an ABBA pair of two units a device or a mirror with
# its reference in the middle does, reaches 16 to 99 %.
SECOND_MOMENT_LIMIT = 0.05


def check_centroids(extraction, points):
    """Every group's mean point, from name: [(x, y), ...], against every other group's."""
    grid = Fraction(GRID_NM) / extraction.nm(1)
    centres = {name: (sum(x for x, _ in group) / len(group), sum(y for _, y in group) / len(group))
               for name, group in points.items()}

    worst = None
    failing = 0
    for first, second in itertools.combinations(sorted(centres), 2):
        dx = abs(centres[first][0] - centres[second][0])
        dy = abs(centres[first][1] - centres[second][1])
        if dx < grid and dy < grid:
            continue
        failing += 1
        if worst is None or dx * dx + dy * dy > worst[2] * worst[2] + worst[3] * worst[3]:
            worst = (first, second, dx, dy)
    if worst is None:
        return []

    first, second, dx, dy = worst
    dx, dy = float(extraction.nm(dx)), float(extraction.nm(dy))
    text = (f"centroids of {first} and {second} are {math.hypot(dx, dy):.1f} nm apart "
            f"(dx {dx:.1f} nm, dy {dy:.1f} nm, grid {GRID_NM} nm)")
    if failing > 1:
        text += f", the worst of {failing} device pairs off centre"
    return [text]


def moments(points, reference):
    """Centroid offset, rms distance and second-moment difference of every group of gates.

    Distances are taken from the mean point of all groups. The difference is
    the group's mean squared distance less the reference group's, over the
    squared distance of the outermost gate.
    """
    every = [point for group in points.values() for point in group]
    centre = (sum(x for x, _ in every) / len(every), sum(y for _, y in every) / len(every))

    def squared(point):
        return (point[0] - centre[0]) ** 2 + (point[1] - centre[1]) ** 2

    half = max(squared(point) for point in every)
    second = {name: sum(squared(point) for point in group) / len(group) for name, group in points.items()}
    figures = {}
    for name, group in points.items():
        offset = (sum(x for x, _ in group) / len(group) - centre[0], sum(y for _, y in group) / len(group) - centre[1])
        figures[name] = (offset, math.sqrt(second[name]), float((second[name] - second[reference]) / half) if half else 0.0)
    return figures


def check_moments(figures):
    """The largest difference of second moment between any two devices, against the limit."""
    ordered = sorted(figures, key=lambda name: (figures[name][2], name))
    low, high = ordered[0], ordered[-1]
    spread = figures[high][2] - figures[low][2]
    if spread > SECOND_MOMENT_LIMIT:
        return [f"second moments of {low} and {high} differ by {spread * 100:.1f} % "
                f"of the squared half-length (limit {SECOND_MOMENT_LIMIT * 100:g} %)"]
    return []


def reference_device(devices):
    """Name of the diode of a mirror, else of the first device by name (GA of a pair)."""
    diodes = [device_name(gates) for (gate, diffusions), gates in devices.items() if gate in diffusions]
    return sorted(diodes or [device_name(gates) for gates in devices.values()])[0]


# RESISTOR ARRAYS

def read_segments(extraction):
    """Resistor bodies in row order, each with the nets of the two heads that touch it."""
    heads = list(extraction.poly.merged().each())
    segments = []
    for body in extraction.bodies.merged().each():
        near = db.Region(body).sized(1)
        touching = [head for head in heads if not (db.Region(head) & near).is_empty()]
        if len(touching) != 2:
            raise CheckError(f"resistor body at {extraction.where(body.bbox())} touches {len(touching)} heads")
        box = body.bbox()
        nets = [extraction.gate_net(head) for head in touching]
        segments.append((Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), nets))
    return sorted(segments, key=lambda segment: segment[0])


def chains(segments):
    """Cluster ids of the nets joined through the given segments, as one set per resistor."""
    owner = {}

    def find(item):
        while owner.setdefault(item, item) != item:
            item = owner[item]
        return item

    for _, _, nets in segments:
        owner[find(nets[0].cluster_id)] = find(nets[1].cluster_id)
    groups = {}
    for item in list(owner):
        groups.setdefault(find(item), set()).add(item)
    return list(groups.values())


def judge_resistor_array(extraction, kind, ports):
    if extraction.bodies.is_empty():
        raise CheckError("no resistor bodies in the cell")
    failures = check_ports(extraction, ports) + check_ring(extraction, extraction.bodies, "resistor bodies")
    segments = read_segments(extraction)
    if len(segments) < 3:
        raise CheckError(f"{len(segments)} resistor bodies, an array needs a dummy at each end")

    # DUMMY SEGMENTS
    for (_, _, nets), end in ((segments[0], "left"), (segments[-1], "right")):
        if nets[0].cluster_id != nets[1].cluster_id or "VSS" not in labels_of(nets[0]):
            failures.append(f"{end} end segment joins {name_of(nets[0])} and {name_of(nets[1])} "
                            f"and is not a dummy on VSS")
    active = segments[1:-1]
    port_nets = {name: net.cluster_id for net in extraction.nets for name in labels_of(net)}

    # LADDER
    taps = sorted(int(port[1:]) for port in ports if port[:1] == "T" and port[1:].isdigit())
    if taps:
        names = {cluster: name for name, cluster in port_nets.items()}
        found = sorted(tuple(sorted(names.get(net.cluster_id, name_of(net)) for net in nets)) for _, _, nets in active)
        wanted = sorted(tuple(sorted((f"T{tap - 1}", f"T{tap}"))) for tap in taps[1:])
        if found != wanted:
            failures.append("ladder segments do not join consecutive taps: "
                            + ", ".join("-".join(pair) for pair in found if pair not in wanted))
        return failures

    # A AND B
    # Each resistor must be one unbranched chain of segments from its first port
    # to its second, on no net of another port.
    groups = chains(active)
    points = {}
    members = set()
    chained = True
    for resistor in ("A", "B"):
        first, last = port_nets.get(f"{resistor}1"), port_nets.get(f"{resistor}2")
        chain = next((group for group in groups if first in group), set())
        segments_in = [(x, y, nets) for x, y, nets in active if nets[0].cluster_id in chain]
        degree = {}
        for _, _, nets in segments_in:
            for net in nets:
                degree[net.cluster_id] = degree.get(net.cluster_id, 0) + 1
        strangers = sorted(name for name, cluster in port_nets.items()
                           if cluster in chain and not name.startswith(resistor))
        ends = {cluster for cluster, count in degree.items() if count != 2}
        if last not in chain or first == last or ends != {first, last} or degree.get(first) != 1 \
                or degree.get(last) != 1:
            failures.append(f"{resistor}1 and {resistor}2 are not joined by one unbranched chain of segments")
            chained = False
        if strangers:
            failures.append(f"resistor {resistor} also reaches {', '.join(strangers)}")
            chained = False
        points[resistor] = [(x, y) for x, y, _ in segments_in]
        members |= chain
    for _, _, nets in active:
        if nets[0].cluster_id not in members:
            failures.append(f"segment joining {name_of(nets[0])} and {name_of(nets[1])} belongs to neither A nor B")
    if chained:
        failures += check_centroids(extraction, points)
    return failures


# CAPACITOR ARRAYS

class GridLines:
    """Index of the grid line of a coordinate, lines being centres closer than `tolerance`."""

    def __init__(self, values, tolerance):
        self.lines = []
        for value in sorted(values):
            if not self.lines or value - self.lines[-1][-1] >= tolerance:
                self.lines.append([])
            self.lines[-1].append(value)
        self.count = len(self.lines)

    def __call__(self, value):
        return next(index for index, line in enumerate(self.lines) if value in line)


def judge_capacitor_array(extraction, kind, ports):
    if extraction.mim.is_empty():
        raise CheckError("no MIM units in the cell")
    failures = check_ports(extraction, ports) + check_ring(extraction, extraction.mim, "MIM units")
    units = []
    for polygon in extraction.mim.merged().each():
        box = polygon.bbox()
        top = extraction.net_over(extraction.mim_nets, polygon, "MIM top plate")
        bottom = extraction.net_over(extraction.metal5_nets, polygon, "MIM bottom plate")
        units.append((Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), top, bottom))
    # Units are placed in columns and rows by their centres within half a unit,
    # so a unit moved by a few nm stays in its place and the centroid judges it.
    size = min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in extraction.mim.merged().each())
    columns = GridLines([x for x, _, _, _ in units], Fraction(size, 2))
    rows = GridLines([y for _, y, _, _ in units], Fraction(size, 2))
    places = {(columns(x), rows(y)) for x, y, _, _ in units}
    count_x, count_y = columns.count, rows.count
    if len(places) != len(units) or len(units) != count_x * count_y or count_x < 3 or count_y < 3:
        raise CheckError(f"{len(units)} MIM units do not fill a grid of {count_x} x {count_y} with a dummy ring")

    points = {}
    for x, y, top, bottom in units:
        border = columns(x) in (0, count_x - 1) or rows(y) in (0, count_y - 1)
        where = extraction.where(db.Box(int(x), int(y), int(x), int(y)))
        if "BOT" not in labels_of(bottom):
            failures.append(f"unit at {where} has its bottom plate on {name_of(bottom)}, not BOT")
        if border:
            if top.cluster_id != bottom.cluster_id:
                failures.append(f"border unit at {where} has its top plate on {name_of(top)} and is not a shorted dummy")
            continue
        names = labels_of(top) & {"TA", "TB"}
        if len(names) != 1:
            failures.append(f"inner unit at {where} has its top plate on {name_of(top)}, neither TA nor TB")
            continue
        points.setdefault(names.pop(), []).append((x, y))
    if set(points) != {"TA", "TB"}:
        failures.append(f"top plates found: {', '.join(sorted(points)) or 'none'}, an array has TA and TB")
    elif len(points["TA"]) != len(points["TB"]):
        failures.append(f"TA has {len(points['TA'])} units and TB {len(points['TB'])}")
    else:
        failures += check_centroids(extraction, points)
    return failures


# DETECTOR QUAD

ARRAY_UNIT_GATES = 4  # two two-finger units a device, one in each row


def detector_devices(devices, port_nets, nets):
    """M1_k and M1R_k of the matched array by name, as keys of `devices`; the inner nets met on the way, by the
    label each should carry; and the failures met finding them.

    Each device is found from its follower, the device between VDD and OUTk
    (REFk). The follower's gate is the load node, the one other device with a
    diffusion on it is the cascode, and the cascode's other diffusion is the
    drain of the device between it and VSS.
    """
    named = {}
    found = {}
    failures = []
    vss, vdd = port_nets.get("VSS"), port_nets.get("VDD")
    for index in range(1, 5):
        for device, port, side in ((f"M1_{index}", f"OUT{index}", ""), (f"M1R_{index}", f"REF{index}", "R")):
            load, drain, gate = (f"{net}{side}{index}" for net in ("L", "D", "G"))
            followers = [key for key in devices if key[1] == {vdd, port_nets.get(port)}]
            if len(followers) != 1:
                failures.append(f"{len(followers)} devices join VDD and {port}, so {device} cannot be named")
                continue
            node = followers[0][0]
            cascodes = [key for key in devices if node in key[1]]
            if len(cascodes) != 1:
                failures.append(f"{len(cascodes)} devices have a diffusion on {name_of(nets[node])}, the gate of "
                                f"the follower on {port}, so {device} cannot be named")
                continue
            (source,) = cascodes[0][1] - {node}
            detectors = [key for key in devices if key[1] == {vss, source}]
            if len(detectors) != 1:
                failures.append(f"{len(detectors)} devices join VSS and {name_of(nets[source])}, the source of "
                                f"the cascode under the follower on {port}, so {device} cannot be named")
                continue
            named[device] = detectors[0]
            for label, cluster in ((load, node), (drain, source), (gate, detectors[0][0])):
                found.setdefault(label, set()).add(cluster)
    return named, found, failures


def check_inner_labels(extraction, found):
    """The label of each inner net on the very net the devices lead to, and on no other."""
    nets = {net.cluster_id: net for net in extraction.nets}
    failures = []
    for label, clusters in sorted(found.items()):
        carriers = {net.cluster_id for net in extraction.nets if label in labels_of(net)}
        if carriers != clusters:
            through = " and ".join(sorted(name_of(nets[cluster]) for cluster in clusters))
            labelled = " and ".join(sorted(name_of(nets[cluster]) for cluster in carriers)) or "no net"
            failures.append(f"{label} found through the devices is net {through}, but label {label} is on {labelled}")
    return failures


def check_rows_in_rings(extraction, rows, what):
    """Every row inside a closed ptap ring on VSS, all in one ring or each in its own."""
    holes = ring_holes(extraction.ptap)
    used = set()
    outside = db.Box()
    count = 0
    for row in rows:
        gates = extraction.gates & db.Region(row)
        index = next((index for index, (_, inside) in enumerate(holes) if (gates - inside).is_empty()), None)
        if index is None:
            outside += row.bbox()
            count += 1
        else:
            used.add(index)

    failures = []
    if count:
        failures.append(f"no closed ptap ring around the gates of {count} of the {len(rows)} {what}, "
                        f"within {extraction.span(outside)}")
    for index in sorted(used):
        ring = holes[index][0]
        net = extraction.diffusion_net(ring)
        if "VSS" not in labels_of(net):
            failures.append(f"ptap ring at {extraction.where(ring.bbox())} is on net {name_of(net)}, not VSS")
    return failures


def judge_detector_quad(extraction, kind, ports, report):
    if extraction.gates.is_empty():
        raise CheckError("no gates in the cell")
    rows = []
    for row in extraction.activ.merged().each():
        if not (db.Region(row) & extraction.gates).is_empty():
            rows.append((row, device_type(extraction, row), *read_row(extraction, row)))
    failures = check_ports(extraction, ports)

    # NAMES
    # The inner labels are only checked against the devices, never trusted to
    # name them, so a layout labelled wrong fails.
    port_nets = {name: net.cluster_id for net in extraction.nets for name in labels_of(net)}
    nets = {net.cluster_id: net for net in extraction.nets}
    named, found, missing = detector_devices(devices_of([gate for row in rows for gate in row[2]]), port_nets, nets)
    failures += missing

    # MATCHED ARRAY
    # Its rows are those holding M1 or M1R, and MB is the one other device in them.
    keys = set(named.values())
    array_rows = [row for row in rows if any(key in keys for key in devices_of(row[2]))]
    elsewhere = [row for row in rows if all(row is not other for other in array_rows)]
    devices = devices_of([gate for row in array_rows for gate in row[2]])
    others = sorted((key for key in devices if key not in keys), key=lambda key: device_name(devices[key]))
    if len(others) == 1:
        named["MB"] = others[0]
        gate, diffusions = others[0]
        found.setdefault("VB", set()).add(gate)
        if port_nets.get("VSS") in diffusions and len(diffusions) == 2:
            found.setdefault("DB", set()).update(diffusions - {port_nets["VSS"]})
    elif array_rows:
        names = ", ".join(device_name(devices[key]) for key in others)
        failures.append(f"the matched array holds {len(others)} devices besides M1 and M1R, not one MB ({names})")
    failures += check_inner_labels(extraction, found)

    # DUMMIES
    # Only the matched array and rows of more than one gate end in dummies. An
    # island of one finger on a diffusion of its own sees the same edges as
    # every other island, so it has none.
    for entry in rows:
        row, row_kind, row_gates, ends = entry
        if len(row_gates) == 1 and any(entry is other for other in elsewhere):
            continue
        for gate, end, last in ((row_gates[0], ends[0], False), (row_gates[-1], ends[1], True)):
            failure = check_dummy(extraction, row, row_kind, gate, end, last)
            if failure:
                failures.append(failure)

    # RINGS
    if array_rows:
        inside = db.Region()
        for row in array_rows:
            inside += extraction.gates & db.Region(row[0])
        failures += check_ring(extraction, inside, "gates of the matched array")
    if elsewhere:
        failures += check_rows_in_rings(extraction, [row[0] for row in elsewhere], "rows outside the matched array")

    # CENTROIDS AGAINST THE ARRAY'S CENTRE
    points = {}
    for name, key in named.items():
        label = f"{name} {device_name(devices[key])}"
        if len(devices[key]) != ARRAY_UNIT_GATES:
            failures.append(f"{label} has {len(devices[key])} gates, not {ARRAY_UNIT_GATES}")
        points[label] = [(gate.x, gate.y) for gate in devices[key]]
    if points:
        every = [point for group in points.values() for point in group]
        for label in points:
            failures += check_centroids(extraction, {label: points[label], "the matched array": every})
        for label, ((dx, dy), rms, _) in moments(points, next(iter(points))).items():
            report.append(f"{label}: centroid off the array's centre by ({float(extraction.nm(dx)):.1f}, "
                          f"{float(extraction.nm(dy)):.1f}) nm, rms distance {float(extraction.nm(rms)) / 1000:.3f} um")
    return failures


# CELL CHECK

def judge(extraction, kind, ports, report):
    if kind == "detector_quad":
        return judge_detector_quad(extraction, kind, ports, report)
    if kind == "resistor_array":
        return judge_resistor_array(extraction, kind, ports)
    if kind == "capacitor_array":
        return judge_capacitor_array(extraction, kind, ports)
    primitive = PRIMITIVES[kind]
    if primitive.devices is None:
        if not extraction.gates.is_empty():
            raise CheckError(f"a {kind} holds no gate, this one has {extraction.gates.count()}")
        return check_ports(extraction, ports) + check_ring(extraction)
    if extraction.gates.is_empty():
        raise CheckError("no gates in the cell")

    rows = []
    for row in extraction.activ.merged().each():
        if not (db.Region(row) & extraction.gates).is_empty():
            rows.append((row, device_type(extraction, row), *read_row(extraction, row)))

    supplies = {SUPPLY[row_kind] for _, row_kind, _, _ in rows}
    failures = check_ports(extraction, sorted(set(ports) | supplies | {"VSS"}))
    failures += check_ring(extraction)

    gates = [gate for row in rows for gate in row[2]]
    devices = devices_of(gates)
    sources = None
    for key in devices:
        sources = set(key[1]) if sources is None else sources & key[1]

    # DUMMIES
    for row, row_kind, row_gates, ends in rows:
        for gate, end, last in ((row_gates[0], ends[0], False), (row_gates[-1], ends[1], True)):
            failure = check_dummy(extraction, row, row_kind, gate, end, last)
            if failure is None and sources is not None and gate.diffusions[0].cluster_id not in sources:
                failure = (f"row at {extraction.where(row.bbox())}, {end} end: dummy sits on "
                           f"{name_of(gate.diffusions[0])}, which is not a source shared by every device")
            if failure:
                failures.append(failure)

    # DEVICES
    expected = primitive.devices(ports)
    found = {device_name(gates) for gates in devices.values()}
    for name in sorted(expected - found):
        failures.append(f"no device {name}, which a {kind} with ports {', '.join(ports)} holds")
    for name in sorted(found - expected):
        failures.append(f"device {name} is not one of a {kind}'s")
    if devices:
        points = {device_name(gates): [(gate.x, gate.y) for gate in gates] for gates in devices.values()}
        failures += check_centroids(extraction, points)
        reference = reference_device(devices)
        figures = moments(points, reference)
        failures += check_moments(figures)
        for name in sorted(figures):
            (dx, dy), rms, difference = figures[name]
            report.append(f"{name}: centroid off by ({float(extraction.nm(dx)):.1f}, {float(extraction.nm(dy)):.1f}) nm, "
                          f"rms distance {float(extraction.nm(rms)) / 1000:.3f} um, second moment "
                          f"{difference * 100:+.1f} % of the squared half-length against {reference}")
    return failures


def check_layout(gds_path, cell_name, kind, ports=(), report=None):
    """Failures of one cell of a GDS file, judged as primitive `kind`; empty when the cell passes.

    Lines on each matched device (centroid and second moment) are appended to `report` when given.
    """
    report = [] if report is None else report
    if kind not in PRIMITIVES:
        return [f"no layout check for primitive {kind}"]
    try:
        layout, cell = read_cell(str(gds_path), cell_name)
        extraction = Extraction(layout, cell)
        return judge(extraction, kind, tuple(ports) or PRIMITIVES[kind].ports, report)
    except CheckError as error:
        return [str(error)]
    except Exception as error:
        # An unexpected error fails this cell with its text, so the other cells are still checked.
        return [f"check stopped on {type(error).__name__}: {error}"]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modcellkit.checks.layout",
                                     description="Check the guard ring, dummies and centroids of built layouts.")
    parser.add_argument("--gds", required=True, help="directory of CELL.gds files")
    parser.add_argument("descriptions", nargs="+", help="cell descriptions (CELL.json) or folders of them")
    args = parser.parse_args(argv)

    from modcellkit.describe import DescriptionError, load_all
    try:
        cells = [description.params() for description in load_all(args.descriptions)]
    except DescriptionError as error:
        print(error)
        print("layout check: the descriptions were refused")
        return 1

    failed = 0
    for params in cells:
        name = params["cell"]
        report = []
        failures = check_layout(os.path.join(args.gds, name + ".gds"), name, params["primitive"], params["ports"], report)
        for line in report:
            print(f"{name}: {line}")
        for failure in failures:
            print(f"{name}: {failure}")
        failed += bool(failures)

    if failed:
        print(f"layout check: {failed} of {len(cells)} cells failed")
        return 1
    print(f"layout check: {len(cells)} cells passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
