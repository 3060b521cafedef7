"""Hdl21 generator of a resistor array, one kit resistor per segment."""

import hdl21 as h
from ihp_hdl21 import primitives as kit

from .common import micro, module_with_ports

RESISTORS = {"rppd": kit.RPPD, "rhigh": kit.RHIGH}


def resistor_array(params):
    resistor = RESISTORS[params["device"]]
    segment = kit.IhpResParams(w=micro(params["segment_width_um"]), l=micro(params["segment_length_um"]))
    module, ports = module_with_ports(params)
    vss = ports["VSS"]

    if params["pattern"] == "ladder":
        chains = {"t": [ports[f"T{tap}"] for tap in range(params["segments"] + 1)]}
    else:
        count = params["segments_per_resistor"]
        chains = {}
        for name in ("A", "B"):
            inner = [module.add(h.Signal(name=f"{name}_{index}")) for index in range(1, count)]
            chains[name.lower()] = [ports[f"{name}1"]] + inner + [ports[f"{name}2"]]

    for name, nodes in chains.items():
        for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
            module.add(resistor(segment)(p=first, n=second, b=vss), name=f"{name}{index}")
    for side in ("left", "right"):
        module.add(resistor(segment)(p=vss, n=vss, b=vss), name=f"dummy_{side}")
    return module

