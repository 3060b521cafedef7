"""Hdl21 generator of the detector quad: four square-law detectors, their replicas and followers, one bias.

Each detector k couples RFINk through CC onto the gate of M1, which is fed
from VB through RG and loaded by RL. Its replica M1R has its gate on VB
through RGR and no RF. Followers SF and SFR drive OUTk and REFk, sunk by
mirror outputs of MN. MB mirrors into every M1 and M1R at 1:1 with its
drain held one VGS of MS above VB, at M1's drain voltage, because RB is
RL's resistor.
"""

import hdl21 as h
from ihp_hdl21 import primitives as kit

from .common import micro, module_with_ports


def mos(width_um, length_um, fingers=1):
    return kit.IhpMosParams(w=micro(width_um * fingers), l=micro(length_um), ng=fingers)


def rhigh(params, length_um):
    return kit.IhpResParams(w=micro(params["rhigh_width_um"]), l=micro(length_um))


SINK_DEVICES = 10  # sink1..4, sinkr1..4, sink_ms and mn, two to a row


def segments(module, params, kind, name, top, bottom, vss):
    """An RL-sized or RBN-sized rhigh as the layout draws it: equal segments in series from `top` to `bottom`."""
    count = params[f"{kind}_segments"]
    length = params[f"{kind}_length_um"] / count
    joints = [module.add(h.Signal(name=f"{name.upper()}_{index}")) for index in range(1, count)]
    nodes = [top] + joints + [bottom]
    for index in range(count):
        module.add(kit.RHIGH(rhigh(params, length))(p=nodes[index], n=nodes[index + 1], b=vss),
                   name=f"{name}_{index + 1}" if count > 1 else name)


def detector_quad(params):
    module, ports = module_with_ports(params)
    vdd, vss = ports["VDD"], ports["VSS"]
    nmos = kit.LV_NMOS

    square_law = mos(params["m1_finger_width_um"], params["m1_length_um"], params["m1_fingers"])
    follower = mos(params["follower_finger_width_um"], params["follower_length_um"], params["follower_fingers"])
    sink = mos(params["sink_finger_width_um"], params["sink_length_um"], params["sink_fingers"])
    shift = mos(params["shift_finger_width_um"], params["shift_length_um"], params["shift_fingers"])
    feed = rhigh(params, params["rg_length_um"])
    termination = kit.IhpResParams(w=micro(params["rt_width_um"]), l=micro(params["rt_length_um"]))
    coupling = kit.IhpCapParams(w=micro(params["cc_side_um"]), l=micro(params["cc_side_um"]))

    # BIAS
    vb = module.add(h.Signal(name="VB"))
    vn = module.add(h.Signal(name="VN"))
    held = module.add(h.Signal(name="X"))
    segments(module, params, "rl", "rb", vdd, held, vss)
    module.add(nmos(square_law)(d=held, g=vb, s=vss, b=vss), name="mb")
    module.add(nmos(shift)(d=vdd, g=held, s=vb, b=vss), name="ms")
    module.add(nmos(sink)(d=vb, g=vn, s=vss, b=vss), name="sink_ms")
    segments(module, params, "rbn", "rbn", vdd, vn, vss)
    module.add(nmos(sink)(d=vn, g=vn, s=vss, b=vss), name="mn")

    # DETECTORS
    for index in range(1, 5):
        rfin, out, ref = ports[f"RFIN{index}"], ports[f"OUT{index}"], ports[f"REF{index}"]
        gate = module.add(h.Signal(name=f"G{index}"))
        drain = module.add(h.Signal(name=f"D{index}"))
        replica_gate = module.add(h.Signal(name=f"GR{index}"))
        replica_drain = module.add(h.Signal(name=f"DR{index}"))

        module.add(kit.RPPD(termination)(p=rfin, n=vss, b=vss), name=f"rt{index}")
        module.add(kit.CAP_CMIM(coupling)(p=gate, n=rfin), name=f"cc{index}")
        module.add(kit.RHIGH(feed)(p=gate, n=vb, b=vss), name=f"rg{index}")
        module.add(nmos(square_law)(d=drain, g=gate, s=vss, b=vss), name=f"m1_{index}")
        segments(module, params, "rl", f"rl{index}", vdd, drain, vss)

        module.add(kit.RHIGH(feed)(p=replica_gate, n=vb, b=vss), name=f"rgr{index}")
        module.add(nmos(square_law)(d=replica_drain, g=replica_gate, s=vss, b=vss), name=f"m1r_{index}")
        segments(module, params, "rl", f"rlr{index}", vdd, replica_drain, vss)

        module.add(nmos(follower)(d=vdd, g=drain, s=out, b=vss), name=f"sf{index}")
        module.add(nmos(follower)(d=vdd, g=replica_drain, s=ref, b=vss), name=f"sfr{index}")
        module.add(nmos(sink)(d=out, g=vn, s=vss, b=vss), name=f"sink{index}")
        module.add(nmos(sink)(d=ref, g=vn, s=vss, b=vss), name=f"sinkr{index}")

    # DUMMIES
    # One finger at each end of every device row, and one segment at each end
    # of each resistor column, as the layout draws them. A row's dummies sit
    # on its shared diffusion net: VSS, the followers' VDD, MS's VB.
    rows = [("array", "m1", vss)] * (params["m1_fingers"] // 2) + [("follower", "follower", vdd)]
    rows += [("sink", "sink", vss)] * (SINK_DEVICES // 2) + [("shift", "shift", vb)]
    for number, (name, device, net) in enumerate(rows, start=1):
        dummy = mos(params[f"{device}_finger_width_um"], params[f"{device}_length_um"])
        for side in ("left", "right"):
            module.add(nmos(dummy)(d=net, g=net, s=net, b=vss), name=f"dummy_{name}{number}_{side}")
    for kind in ("rl", "rbn"):
        segment = rhigh(params, params[f"{kind}_length_um"] / params[f"{kind}_segments"])
        for side in ("left", "right"):
            module.add(kit.RHIGH(segment)(p=vss, n=vss, b=vss), name=f"dummy_{kind}_{side}")
    return module
