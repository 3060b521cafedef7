"""Pieces shared by the circuit generators."""

import hdl21 as h
from ihp_hdl21 import primitives as kit


def micro(value_um):
    """A length in um as an Hdl21 prefixed number, rounded to 1 nm."""
    return h.Prefixed(number=h.prefix.Decimal(str(round(value_um, 3))), prefix=h.Prefix.MICRO)


def row_devices(params):
    """Kit parameters of a two-finger unit and of a one-finger end dummy."""
    finger = micro(params["finger_width_um"])
    length = micro(params["length_um"])
    return kit.IhpMosParams(w=2 * finger, l=length, ng=2), kit.IhpMosParams(w=finger, l=length, ng=1)


def module_with_ports(params):
    module = h.Module(name=params["cell"])
    ports = {name: module.add(h.Inout(name=name)) for name in params["ports"]}
    return module, ports
