import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from modcellkit import spice
from modcellkit.checks import pelgrom

LIMITS = "signoff/detector_quad.limits.toml"
GENERATOR = "Written by modcellkit/sizing/detector.py (make sizing); change the sizing code, not this file."

# Chosen sizes, um. M1, M1R and MB are one device of W L = 30 um2, which keeps
# the quad spread near 0.5 dB (3 sigma) with the loads' mismatch included.
# The cascodes are narrow enough to leave about 0.15 V across themselves at
# ff_hot_low, where X sits lowest, and wide enough to leave M1 as much.
# RG is long enough that CVB, not the gates, holds VB at 5 GHz even at
# ff_hot_high, where rhigh is lowest.
FIXED = {
    "rt_width_um": 10.0,
    "cc_side_um": 26.0,
    "vb_cap_side_um": 22.0,
    "vc_cap_side_um": 18.0,
    "vc_segments": 2,
    "rhigh_width_um": 0.5,
    "rg_length_um": 1.5,
    "m1_finger_width_um": 7.5,
    "m1_length_um": 1.0,
    "m1_fingers": 4,
    "cascode_finger_width_um": 4.0,
    "cascode_length_um": 1.0,
    "cascode_fingers": 1,
    "shift_finger_width_um": 0.6,
    "shift_length_um": 4.0,
    "shift_fingers": 1,
    "follower_finger_width_um": 4.0,
    "follower_length_um": 0.5,
    "follower_fingers": 1,
    "sink_finger_width_um": 2.0,
    "sink_length_um": 4.0,
    "sink_fingers": 1,
    "rl_segments": 2,
    "rbn_segments": 4,
    "ring_width_um": 0.6,
    "ring_rows": 1,
    "ring_contact_pitch_um": 4.0,
}

# Targets at tt
TERMINATION_OHM = 50.0
DRAIN_CURRENT = 2.0e-6  # M1, M1R and MB
FOLLOWER_CURRENT = 1.8e-6  # SF, SFR, MS and MN

# RVC and CVC keep the cascodes' gate charge off X, whose disturbance reaches VB through MS
# and rings in the bias loop for some 100 ns.
FILTER_OHM = 100e3

FREQUENCY = 5e9
SOURCE_OHM = 50.0
LOAD_F = 0.5e-12
POWER_M40 = 1e-3 * 10 ** (-40 / 10)
POWER_M25 = 1e-3 * 10 ** (-25 / 10)


class SizingError(Exception):
    pass


# CORNERS AND NGSPICE

def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners of {limits}: {error}") from None
    found = data.get("corner", [])
    if not found:
        raise SizingError(f"{limits} holds no corner")
    return found


def header(corner, pdk_root):
    return "\n".join(spice.corner_header(corner, pdk_root))


def ngspice(deck, pdk_root):
    """Run a deck in a folder of its own; return its output and the text of each file it wrote."""
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        try:
            result = spice.run(folder, deck, pdk_root)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SizingError(f"ngspice did not run: {error}") from None
        written = {path.name: path.read_text() for path in Path(folder).glob("*.txt")}
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise SizingError("ngspice failed:\n" + text[-2000:])
    return text, written


def simulate(deck, pdk_root, names):
    """Run one ngspice deck and return the figures it echoes as 'name = value'."""
    text, _ = ngspice(deck, pdk_root)
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise SizingError(f"ngspice printed {len(found)} values of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise SizingError(f"ngspice printed {name} = {found[0]}") from None
    return figures


def vector_deck(corner, pdk_root, body, control, names):
    deck = "\n".join(["* sizing", header(corner, pdk_root), body, ".control", control]
                     + [f'echo "{name} = $&{name}"' for name in names] + [".endc", ".end", ""])
    return simulate(deck, pdk_root, names)


# DEVICE READINGS

def resistors(corner, pdk_root, sizes):
    """rhigh resistance per um of length at the sizes' width and its ends, and the termination rppd."""
    width = sizes["rhigh_width_um"]
    body = "\n".join([
        "vs a 0 1",
        f"xshort a 0 0 rhigh w={width}u l=10u",
        "vl b 0 1",
        f"xlong b 0 0 rhigh w={width}u l=110u",
        "vt t 0 1",
        f"xrt t 0 0 rppd w={sizes['rt_width_um']}u l={sizes['rt_length_um']}u",
    ])
    figures = vector_deck(corner, pdk_root, body, "op\nlet short = -1 / i(vs)\nlet long = -1 / i(vl)\nlet rt = -1 / i(vt)",
                          ["short", "long", "rt"])
    per_um = (figures["long"] - figures["short"]) / 100
    return {"rhigh_per_um": per_um, "rhigh_ends": figures["short"] - 10 * per_um, "rt": figures["rt"]}


def curve(corner, pdk_root, device, drain, source=0.0, points=601, top=0.6):
    """Drain current of one device against VGS from 0 to `top`, drain at `drain` volts above ground."""
    step = top / (points - 1)
    body = "\n".join([
        f"vd d 0 {drain}",
        f"vs s 0 {source}",
        "vg g 0 0",
        f"xm d g s 0 sg13_lv_nmos {device}",
    ])
    control = f"dc vg {source} {source + top} {step}\nlet id = -i(vd)\nwrdata currents.txt id"
    deck = "\n".join(["* sizing curve", header(corner, pdk_root), body, ".control", control, ".endc", ".end", ""])
    _, written = ngspice(deck, pdk_root)
    if "currents.txt" not in written:
        raise SizingError("ngspice wrote no device curve")
    rows = [line.split() for line in written["currents.txt"].splitlines() if line.strip()]
    try:
        pairs = [(float(row[0]) - source, float(row[1])) for row in rows]
    except (IndexError, ValueError):
        raise SizingError("unreadable device curve") from None
    if len(pairs) != points:
        raise SizingError(f"device curve holds {len(pairs)} points, {points} were swept")
    return pairs


def mos(width_um, length_um, fingers=1):
    return f"w={width_um * fingers:g}u l={length_um:g}u ng={fingers}"


def gate_voltage(pairs, current):
    """VGS at which a rising curve carries `current`, by linear interpolation."""
    for (low_v, low_i), (high_v, high_i) in zip(pairs, pairs[1:]):
        if low_i <= current <= high_i and high_i > low_i:
            return low_v + (current - low_i) * (high_v - low_v) / (high_i - low_i)
    raise SizingError(f"no VGS on the curve carries {current:.3g} A")


def drain_current(pairs, vgs):
    """Current of a curve at `vgs`, by linear interpolation."""
    for (low_v, low_i), (high_v, high_i) in zip(pairs, pairs[1:]):
        if low_v <= vgs <= high_v and high_v > low_v:
            return low_i + (vgs - low_v) * (high_i - low_i) / (high_v - low_v)
    raise SizingError(f"the curve does not reach VGS = {vgs:.3g} V")


def derivatives(pairs, vgs):
    """Current, gm and gm' at `vgs`, from central differences over the swept curve."""
    step = pairs[1][0] - pairs[0][0]
    index = min(range(2, len(pairs) - 2), key=lambda item: abs(pairs[item][0] - vgs))
    values = [current for _, current in pairs[index - 2:index + 3]]
    gm = (values[3] - values[1]) / (2 * step)
    gm_slope = (values[4] - 2 * values[2] + values[0]) / (4 * step * step)
    return values[2], gm, gm_slope


def small_signal(corner, pdk_root, sizes, state):
    """M1's gate capacitance at 5 GHz and output conductance, the cascoded drain's output resistance, the load
    node's capacitance and the follower's output conductance, each at its operating point."""
    square_law = mos(sizes["m1_finger_width_um"], sizes["m1_length_um"], sizes["m1_fingers"])
    cascode = mos(sizes["cascode_finger_width_um"], sizes["cascode_length_um"], sizes["cascode_fingers"])
    follower = mos(sizes["follower_finger_width_um"], sizes["follower_length_um"], sizes["follower_fingers"])
    vgs, drain, held, out = state["vb"], state["m1_drain"], state["drain"], state["out"]
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        f"vx x 0 {held}",
        # M1 alone: gate capacitance and drain conductance
        f"vg g 0 dc {vgs} ac 1",
        f"vd d 0 {drain}",
        f"vh h 0 {drain + 0.01}",
        f"xm d g 0 0 sg13_lv_nmos {square_law}",
        f"xn h g 0 0 sg13_lv_nmos {square_law}",
        # M1 under its cascode, drain 10 mV apart
        f"vk k 0 {vgs}",
        f"vp p 0 {held}",
        f"vq q 0 {held + 0.01}",
        f"xmp mp k 0 0 sg13_lv_nmos {square_law}",
        f"xcp p x mp 0 sg13_lv_nmos {cascode}",
        f"xmq mq k 0 0 sg13_lv_nmos {square_law}",
        f"xcq q x mq 0 sg13_lv_nmos {cascode}",
        # load node: the cascode's drain and the follower's gate
        f"vl l 0 dc {held} ac 0",
        f"vs s 0 {drain}",
        f"vo o 0 {out}",
        f"xcl l x s 0 sg13_lv_nmos {cascode}",
        f"xfl vdd l o 0 sg13_lv_nmos {follower}",
        # follower output, gate held
        f"vt t 0 dc {out} ac 0",
        f"xft vdd x2 t 0 sg13_lv_nmos {follower}",
        f"vx2 x2 0 {held}",
    ])
    # Each analysis makes a new plot, so every figure is printed before the next one runs.
    control = "\n".join([
        "op",
        "let gds = (i(vd) - i(vh)) / 0.01",
        'echo "gds = $&gds"',
        "let rout = 0.01 / (i(vp) - i(vq))",
        'echo "rout = $&rout"',
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let cgg = imag(-i(vg)) / (2 * pi * {FREQUENCY}) / 2",
        'echo "cgg = $&cgg"',
        "alter vg ac = 0",
        "alter vl ac = 1",
        "alter vt ac = 1",
        "ac lin 1 1e6 1e6",
        "let cload = imag(-i(vl)) / (2 * pi * 1e6)",
        "let gfollower = real(-i(vt))",
    ])
    return vector_deck(corner, pdk_root, body, control, ["cload", "gfollower"]) | simulate_printed(
        corner, pdk_root, body, control)


def simulate_printed(corner, pdk_root, body, control):
    deck = "\n".join(["* sizing", header(corner, pdk_root), body, ".control", control, ".endc", ".end", ""])
    return simulate(deck, pdk_root, ["gds", "rout", "cgg"])


def capacitance(corner, pdk_root, side):
    body = f"vs a 0 dc 0 ac 1\nxc a 0 cap_cmim w={side}u l={side}u"
    control = f"ac lin 1 {FREQUENCY} {FREQUENCY}\nlet c = imag(-i(vs)) / (2 * pi * {FREQUENCY})"
    return vector_deck(corner, pdk_root, body, control, ["c"])["c"]


def follower_gain(corner, pdk_root, sizes, drain, current):
    device = mos(sizes["follower_finger_width_um"], sizes["follower_length_um"], sizes["follower_fingers"])
    body = "\n".join([
        "vsupply v 0 {vdd}",
        f"vg g 0 {drain}",
        f"xm v g o 0 sg13_lv_nmos {device}",
        f"isink o 0 {current}",
    ])
    control = "\n".join([
        f"dc vg {drain - 0.001} {drain + 0.001} 0.001",
        "let gain = (v(o)[2] - v(o)[0]) / 0.002",
        "let out = v(o)[1]",
    ])
    return vector_deck(corner, pdk_root, body, control, ["gain", "out"])


# BIAS

def bottom(pairs):
    """The least current a swept curve reaches, a little over its start."""
    return 1.001 * max(pairs[0][1], 1e-15)


def top(pairs):
    """The largest current a swept curve reaches, a little under its end."""
    return 0.999 * pairs[-1][1]


def solve(function, low, high, what):
    """Root of a function that changes sign once over [low, high], by bisection to 1e-12 of the span."""
    low_value = function(low)
    if low_value * function(high) > 0:
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(100):
        middle = (low + high) / 2
        if (function(middle) > 0) == (low_value > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bias(readings, sizes, vdd):
    """Currents and voltages of the bias from the device curves, with RL and RBN in ohm.

    MN runs as a diode on RBN. MS carries a sink's copy of MN's current and
    holds X one VGS above VB. MB and every M1 then share one current, with
    their drains one cascode VGS below X and every load node at X, VDD - I RL.

    MS's sink has VB on its drain, which at the hot ff corners is only a
    few thermal voltages, so its current is read at that drain voltage.
    """
    rl = readings["rl"]
    rbn = readings["rbn"]
    follower = solve(lambda current: current * rbn - (vdd - gate_voltage(readings["sink"], current)),
                     bottom(readings["sink"]), top(readings["sink"]), "follower reference")
    shift_current = drain_current(readings["sink_ms"], gate_voltage(readings["sink"], follower))
    shift = gate_voltage(readings["shift"], shift_current)

    def residual(current):
        vb = gate_voltage(readings["m1"], current)
        return current * rl - (vdd - vb - shift)

    current = solve(residual, bottom(readings["m1"]), top(readings["m1"]), "bias current")
    vb = gate_voltage(readings["m1"], current)
    m1_drain = vb + shift - gate_voltage(readings["cascode"], current)
    return {"current": current, "follower": follower, "vb": vb, "drain": vb + shift, "m1_drain": m1_drain}


# PREDICTIONS

def responsivity(gm_slope, output, rl, gain, transfer):
    """Detected output per available power: the gate amplitude squared times gm' / 4, on RL and the cascoded drain's
    output resistance in parallel, through the follower.

    `transfer` is the gate voltage over the source's EMF at 5 GHz, and the EMF
    for available power P is sqrt(8 RS P).
    """
    load = rl * output / (rl + output)
    return gm_slope / 4 * abs(transfer) ** 2 * 8 * SOURCE_OHM * load * gain


def input_network(rt, cc, cg, rg):
    """Input impedance and gate transfer (gate over EMF) of one input at 5 GHz."""
    omega = 2 * math.pi * FREQUENCY
    gate = 1 / (1 / rg + 1j * omega * cg)
    branch = 1 / (1j * omega * cc) + gate
    zin = rt * branch / (rt + branch)
    node = zin / (zin + SOURCE_OHM)
    return zin, node * gate / branch


def s11_db(zin):
    return 20 * math.log10(abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))


def positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{name} = {value} is not a positive number")


def gate_impedance(cg, cc=None, rt=None):
    """Impedance of one gate to VSS at 5 GHz: its Cgg and, at an RF gate, CC to RFIN on RT and the 50 ohm source."""
    positive(cg=cg)
    omega = 2 * math.pi * FREQUENCY
    own = 1 / (1j * omega * cg)
    if cc is None:
        return own
    positive(cc=cc, rt=rt)
    feed = 1 / (1j * omega * cc) + rt * SOURCE_OHM / (rt + SOURCE_OHM)
    return own * feed / (own + feed)


def bias_node(rg, cvb, cmb, gates, driven):
    """VB and every other gate against the driven gate at 5 GHz, and the share of VB's admittance held by CVB.

    Every gate in `gates` (name and impedance) hangs on VB through its own RG,
    and VB is held by CVB and MB's gate. The driven gate is set by its source,
    so its branch feeds VB through RG alone. The share counts VB's admittance
    with every source at rest, every branch RG and its gate.
    """
    positive(rg=rg, cvb=cvb, cmb=cmb)
    if driven not in gates:
        raise SizingError(f"the driven gate {driven} is not among the gates")
    omega = 2 * math.pi * FREQUENCY
    decoupling = 1j * omega * cvb
    branches = {name: 1 / (rg + impedance) for name, impedance in gates.items()}
    total = decoupling + 1j * omega * cmb + sum(branches.values())
    vb = (1 / rg) / (1 / rg + total - branches[driven])
    transfer = {"VB": vb}
    for name, impedance in gates.items():
        if name != driven:
            transfer[name] = vb * impedance / (rg + impedance)
    return transfer, abs(decoupling) / abs(total)


def worst_gate_db(transfer):
    """The largest of the other gates' transfers, VB aside, in dB."""
    gates = [abs(value) for name, value in transfer.items() if name != "VB"]
    if not gates:
        raise SizingError("no other gate to read")
    return 20 * math.log10(max(gates))


def coupling(rt, cc, cg, rg, cvb):
    """VB and the worst other gate against G1 in dB, and CVB's share of VB's admittance, for the quad.

    MB and every M1 and M1R are one device, so each gate's Cgg is M1's. The
    cascodes' shared gate VC is a second path from G1 to the replica gates,
    which this leaves out. On the schematic it brings them below this figure.
    """
    rf, replica = gate_impedance(cg, cc, rt), gate_impedance(cg)
    gates = {f"G{index}": rf for index in range(1, 5)} | {f"GR{index}": replica for index in range(1, 5)}
    transfer, share = bias_node(rg, cvb, cg, gates, "G1")
    return 20 * math.log10(abs(transfer["VB"])), worst_gate_db(transfer), share


def video_mhz(load_tau, follower_conductance):
    """-3 dB point of the load node's pole and the follower's pole into 0.5 pF, two real poles."""
    first = 1 / (2 * math.pi * load_tau)
    second = follower_conductance / (2 * math.pi * LOAD_F)
    product, total = first * second, first ** 2 + second ** 2
    # |H(f)|^2 = 1/2 for two poles: f^4 + (p1^2 + p2^2) f^2 - p1^2 p2^2 = 0
    squared = (-total + math.sqrt(total ** 2 + 4 * product ** 2)) / 2
    return math.sqrt(squared) / 1e6


def spread_sigma_pct(libraries, sizes, n_vt, sensitivity):
    """Sigma of one detector's responsivity against the quad mean, in %.

    M1's threshold moves its current, of which the responsivity follows the
    fraction `sensitivity`, and RL moves the responsivity one for one. MB is
    shared by all four, so only M1 and RL count, and the quad mean takes a
    quarter of each detector's own deviation away.
    """
    area = sizes["m1_finger_width_um"] * sizes["m1_fingers"] * sizes["m1_length_um"]
    threshold = pelgrom.threshold_coefficient_mv_um("nmos", libraries["mos"]) / math.sqrt(area) / 1000
    current = threshold / n_vt * 100 * sensitivity
    resistor = pelgrom.resistor_segment_sigma_pct(pelgrom.resistor_coefficients("rhigh", libraries["res"]),
                                                  sizes["rhigh_width_um"], sizes["rl_length_um"])
    return math.sqrt(current ** 2 + resistor ** 2) * math.sqrt(3 / 4)


def current_sensitivity(pairs, vgs, rl, output):
    """Fraction of a change of M1's current that reaches the responsivity.

    gm' follows the current by the ratio of their logarithmic slopes, the
    drain's output resistance falls as the current rises, and the load node's
    own move through it takes back part of the change.
    """
    step = 0.005
    low, high = derivatives(pairs, vgs - step), derivatives(pairs, vgs + step)
    slope = math.log(high[2] / low[2]) / math.log(high[0] / low[0])
    load = -rl / (rl + output)
    return (slope + load) / (1 + rl / output)


def flatness_db(transfer, n_vt):
    """Expansion at -25 dBm from the next term of the exponential, A^2 / (16 (n V_T)^2), in dB."""
    amplitude_squared = abs(transfer) ** 2 * 8 * SOURCE_OHM * POWER_M25
    return 20 * math.log10(1 + amplitude_squared / (16 * n_vt ** 2))


# SIZING

def read_devices(corner, pdk_root, sizes, drain, held, vb):
    """Curves of M1 at its drain voltage, the cascode between M1's drain and X, the sinks, MS's sink at VB and MS."""
    square_law = mos(sizes["m1_finger_width_um"], sizes["m1_length_um"], sizes["m1_fingers"])
    cascode = mos(sizes["cascode_finger_width_um"], sizes["cascode_length_um"], sizes["cascode_fingers"])
    sink = mos(sizes["sink_finger_width_um"], sizes["sink_length_um"], sizes["sink_fingers"])
    shift = mos(sizes["shift_finger_width_um"], sizes["shift_length_um"], sizes["shift_fingers"])
    vdd = corner["vdd"]
    return {
        "m1": curve(corner, pdk_root, square_law, drain),
        "cascode": curve(corner, pdk_root, cascode, held, source=drain),
        "sink": curve(corner, pdk_root, sink, 0.35),
        "sink_ms": curve(corner, pdk_root, sink, vb),
        "shift": curve(corner, pdk_root, shift, vdd, source=0.15),
    }


def lengths_for(resistance, readings, segments=1):
    """Total body length of an rhigh drawn as `segments` equal segments in series, each with its own ends."""
    return (resistance - segments * readings["rhigh_ends"]) / readings["rhigh_per_um"]


def segmented(readings, length, segments=1):
    return segments * readings["rhigh_ends"] + readings["rhigh_per_um"] * length


def choose(pdk_root, tt, sizes):
    """RL and RBN lengths that give the target currents at tt, and the termination's length."""
    # RT: rppd of fixed width, length scaled to 50 ohm
    sizes = dict(sizes, rt_length_um=1.9)
    for _ in range(3):
        readings = resistors(tt, pdk_root, sizes)
        sizes["rt_length_um"] = round(sizes["rt_length_um"] * TERMINATION_OHM / readings["rt"], 2)

    devices = read_devices(tt, pdk_root, sizes, 0.3, 0.6, 0.15)
    vn = gate_voltage(devices["sink"], FOLLOWER_CURRENT)
    rbn = (tt["vdd"] - vn) / FOLLOWER_CURRENT
    shift = gate_voltage(devices["shift"], FOLLOWER_CURRENT)
    vb = gate_voltage(devices["m1"], DRAIN_CURRENT)
    rl = (tt["vdd"] - vb - shift) / DRAIN_CURRENT
    sizes["rl_length_um"] = round(lengths_for(rl, readings, sizes["rl_segments"]), 1)
    sizes["rbn_length_um"] = round(lengths_for(rbn, readings, sizes["rbn_segments"]), 1)
    sizes["vc_length_um"] = round(lengths_for(FILTER_OHM, readings, sizes["vc_segments"]), 1)
    return sizes


def predict(corner, pdk_root, sizes, libraries):
    """Every figure the sizing can give at one corner."""
    readings = resistors(corner, pdk_root, sizes)
    rl = segmented(readings, sizes["rl_length_um"], sizes["rl_segments"])
    rbn = segmented(readings, sizes["rbn_length_um"], sizes["rbn_segments"])
    rg = segmented(readings, sizes["rg_length_um"])

    drain, held, vb = 0.3, 0.6, 0.15
    for _ in range(5):
        devices = read_devices(corner, pdk_root, sizes, drain, held, vb)
        state = bias(dict(devices, rl=rl, rbn=rbn), sizes, corner["vdd"])
        drain, held, vb = state["m1_drain"], state["drain"], state["vb"]

    current, gm, gm_slope = derivatives(devices["m1"], state["vb"])
    n_vt = current / gm
    plain = curve(corner, pdk_root, mos(sizes["m1_finger_width_um"], sizes["m1_length_um"], sizes["m1_fingers"]),
                  state["vb"], points=601)
    diode_ratio = current / derivatives(plain, state["vb"])[0]

    follower = follower_gain(corner, pdk_root, sizes, state["drain"], state["follower"])
    signal = small_signal(corner, pdk_root, sizes, dict(state, out=follower["out"]))
    rds, output = 1 / signal["gds"], signal["rout"]
    load_tau = rl * output / (rl + output) * signal["cload"]
    cc = capacitance(corner, pdk_root, sizes["cc_side_um"])
    zin, transfer = input_network(readings["rt"], cc, signal["cgg"], rg)
    cvb = capacitance(corner, pdk_root, sizes["vb_cap_side_um"])
    vb_coupling, gate_coupling, share = coupling(readings["rt"], cc, signal["cgg"], rg, cvb)

    per_detector = 2 * state["current"] + 2 * state["follower"] + (state["current"] + 2 * state["follower"]) / 4
    return {
        "current_per_detector_ua": round(per_detector * 1e6, 2),
        "drain_current_ua": round(state["current"] * 1e6, 3),
        "follower_current_ua": round(state["follower"] * 1e6, 3),
        "vb_v": round(state["vb"], 3),
        "m1_drain_v": round(state["m1_drain"], 3),
        "drain_v": round(state["drain"], 3),
        "out_v": round(follower["out"], 3),
        "n_vt_mv": round(n_vt * 1000, 2),
        "rds_kohm": round(rds / 1000, 1),
        "output_mohm": round(output / 1e6, 1),
        "rl_kohm": round(rl / 1000, 1),
        "plain_diode_ratio": round(diode_ratio, 3),
        "load_node_ff": round(signal["cload"] * 1e15, 1),
        "load_tau_ns": round(load_tau * 1e9, 2),
        "resp_m40": round(responsivity(gm_slope, output, rl, follower["gain"], transfer)),
        "flat_db": round(flatness_db(transfer, n_vt), 3),
        "spread_3sigma_db": round(3 * 20 * math.log10(1 + spread_sigma_pct(
            libraries, sizes, n_vt, current_sensitivity(devices["m1"], state["vb"], rl, output)) / 100), 3),
        "s11_db": round(s11_db(zin), 1),
        "video_bw_mhz": round(video_mhz(load_tau, signal["gfollower"]), 1),
        "vb_coupling_db": round(vb_coupling, 1),
        "replica_coupling_db": round(gate_coupling, 1),
        "decoupling_share": round(share, 3),
    }


# Each predicted figure and the row it must meet
ROWS = {
    "resp_m40": ("min", 1000),
    "flat_db": ("max", 1),
    "spread_3sigma_db": ("max", 1),
    "s11_db": ("max", -10),
    "video_bw_mhz": ("min", 2),
    "current_per_detector_ua": ("max", 25),
    "vb_coupling_db": ("max", -30),  # rf_coupling
    "replica_coupling_db": ("max", -30),  # rf_coupling
}

# Our own aims, with margin on the rows for the extracted quad: the loaded video
# pole at 10 MHz, and the load node's time constant before its wiring, which
# keeps the DC benches' windows short. VB keeps 6 dB from rf_coupling for the
# wiring's direct coupling, which the sizing cannot see, and CVB rather than
# the gates must set VB at 5 GHz.
AIMS = {
    "resp_m40": ("min", 2500),
    "current_per_detector_ua": ("max", 23),
    "video_bw_mhz": ("min", 10),
    "load_tau_ns": ("max", 6),
    "vb_coupling_db": ("max", -36),
    "decoupling_share": ("min", 0.8),
}


def misses(predicted):
    """Rows and aims that a corner's prediction does not meet."""
    found = []
    for kind, table in (("row", ROWS), ("aim", AIMS)):
        for name, (side, limit) in table.items():
            value = predicted[name]
            if (side == "min" and value < limit) or (side == "max" and value > limit):
                found.append(f"{name} = {value} ({kind}: {side} {limit})")
    return found


def size(pdk_root, limits=LIMITS):
    every = corners(limits)
    typical = next((corner for corner in every if corner["name"] == "tt"), None)
    if typical is None:
        raise SizingError(f"{limits} holds no corner tt")
    sizes = choose(pdk_root, typical, dict(FIXED))
    libraries = pelgrom.kit_libraries(pdk_root)
    predicted = {corner["name"]: predict(corner, pdk_root, sizes, libraries) for corner in every}
    failing = [f"{name}: {miss}" for name, figures in predicted.items() for miss in misses(figures)]
    if failing:
        raise SizingError("the sizes miss rows:\n" + "\n".join(failing))
    return {"primitive": "detector_quad", "cell": "detector_quad", "note": GENERATOR, **sizes, "predicted": predicted}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modcellkit.sizing.detector")
    parser.add_argument("out", help="description file to write")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("sizing: PDK_ROOT is not set")
        return 1
    try:
        description = size(pdk_root, args.limits)
    except (SizingError, pelgrom.PelgromError) as error:
        print(f"sizing: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(description, indent=2) + "\n")
    print(f"sizing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
