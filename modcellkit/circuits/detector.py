import hdl21 as h
from ihp_hdl21 import primitives as kit

from .common import micro, module_with_ports

ARRAY_ROWS = 2  # the matched array: one unit of each device in each row, a dummy finger at each row end


def mos(width_um, length_um, fingers=1):
    return kit.IhpMosParams(w=micro(width_um * fingers), l=micro(length_um), ng=fingers)


def sized(params, device):
    return mos(params[f"{device}_finger_width_um"], params[f"{device}_length_um"], params[f"{device}_fingers"])


def rhigh(params, length_um):
    return kit.IhpResParams(w=micro(params["rhigh_width_um"]), l=micro(length_um))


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

    square_law = sized(params, "m1")
    cascode = sized(params, "cascode")
    follower = sized(params, "follower")
    sink = sized(params, "sink")
    shift = sized(params, "shift")
    feed = rhigh(params, params["rg_length_um"])
    termination = kit.IhpResParams(w=micro(params["rt_width_um"]), l=micro(params["rt_length_um"]))
    coupling = kit.IhpCapParams(w=micro(params["cc_side_um"]), l=micro(params["cc_side_um"]))
    decoupling = kit.IhpCapParams(w=micro(params["vb_cap_side_um"]), l=micro(params["vb_cap_side_um"]))
    filtering = kit.IhpCapParams(w=micro(params["vc_cap_side_um"]), l=micro(params["vc_cap_side_um"]))

    # BIAS
    # MB and every M1 carry one current at one drain voltage: each sits under a
    # cascode whose gate is VC, which is X through the filter RVC and CVC.
    vb = module.add(h.Signal(name="VB"))
    vn = module.add(h.Signal(name="VN"))
    held = module.add(h.Signal(name="X"))
    gates = module.add(h.Signal(name="VC"))
    bias_drain = module.add(h.Signal(name="DB"))
    segments(module, params, "rl", "rb", vdd, held, vss)
    segments(module, params, "vc", "rvc", held, gates, vss)
    module.add(kit.CAP_CMIM(filtering)(p=vss, n=gates), name="cvc")
    module.add(nmos(cascode)(d=held, g=gates, s=bias_drain, b=vss), name="mcb")
    module.add(nmos(square_law)(d=bias_drain, g=vb, s=vss, b=vss), name="mb")
    module.add(nmos(shift)(d=vdd, g=held, s=vb, b=vss), name="ms")
    module.add(nmos(sink)(d=vb, g=vn, s=vss, b=vss), name="sink_ms")
    module.add(kit.CAP_CMIM(decoupling)(p=vss, n=vb), name="cvb")
    segments(module, params, "rbn", "rbn", vdd, vn, vss)
    module.add(nmos(sink)(d=vn, g=vn, s=vss, b=vss), name="mn")

    # DETECTORS
    for index in range(1, 5):
        rfin, out, ref = ports[f"RFIN{index}"], ports[f"OUT{index}"], ports[f"REF{index}"]
        gate = module.add(h.Signal(name=f"G{index}"))
        drain = module.add(h.Signal(name=f"D{index}"))
        load = module.add(h.Signal(name=f"L{index}"))
        replica_gate = module.add(h.Signal(name=f"GR{index}"))
        replica_drain = module.add(h.Signal(name=f"DR{index}"))
        replica_load = module.add(h.Signal(name=f"LR{index}"))

        module.add(kit.RPPD(termination)(p=rfin, n=vss, b=vss), name=f"rt{index}")
        module.add(kit.CAP_CMIM(coupling)(p=gate, n=rfin), name=f"cc{index}")
        module.add(kit.RHIGH(feed)(p=gate, n=vb, b=vss), name=f"rg{index}")
        module.add(nmos(square_law)(d=drain, g=gate, s=vss, b=vss), name=f"m1_{index}")
        module.add(nmos(cascode)(d=load, g=gates, s=drain, b=vss), name=f"mc{index}")
        segments(module, params, "rl", f"rl{index}", vdd, load, vss)

        module.add(kit.RHIGH(feed)(p=replica_gate, n=vb, b=vss), name=f"rgr{index}")
        module.add(nmos(square_law)(d=replica_drain, g=replica_gate, s=vss, b=vss), name=f"m1r_{index}")
        module.add(nmos(cascode)(d=replica_load, g=gates, s=replica_drain, b=vss), name=f"mcr{index}")
        segments(module, params, "rl", f"rlr{index}", vdd, replica_load, vss)

        module.add(nmos(follower)(d=vdd, g=load, s=out, b=vss), name=f"sf{index}")
        module.add(nmos(follower)(d=vdd, g=replica_load, s=ref, b=vss), name=f"sfr{index}")
        module.add(nmos(sink)(d=out, g=vn, s=vss, b=vss), name=f"sink{index}")
        module.add(nmos(sink)(d=ref, g=vn, s=vss, b=vss), name=f"sinkr{index}")

    # DUMMIES
    # One finger at each end of each row of the matched array, and one segment
    # at each end of the load row and of the RBN and RVC row, as the layout draws them.
    dummy = mos(params["m1_finger_width_um"], params["m1_length_um"])
    for row in range(1, ARRAY_ROWS + 1):
        for side in ("left", "right"):
            module.add(nmos(dummy)(d=vss, g=vss, s=vss, b=vss), name=f"dummy_array{row}_{side}")
    for kind in ("rl", "rbn", "vc"):
        segment = rhigh(params, params[f"{kind}_length_um"] / params[f"{kind}_segments"])
        for side in ("left", "right"):
            module.add(kit.RHIGH(segment)(p=vss, n=vss, b=vss), name=f"dummy_{kind}_{side}")
    return module
