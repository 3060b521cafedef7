"""Hdl21 generator of a guard ring cell, which holds no device."""

import hdl21 as h


def guard_ring(params):
    module = h.Module(name=params["cell"])
    module.add(h.Inout(name="VSS"))
    return module
