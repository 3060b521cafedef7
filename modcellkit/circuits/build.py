"""Schematic netlists of the primitives, from their derived parameters."""

import io

import hdl21 as h

from .capacitor_array import capacitor_array
from .detector import detector_quad
from .guard_ring import guard_ring
from .mirror import mirror
from .pair import pair
from .resistor_array import resistor_array

GENERATORS = {
    "pair": pair,
    "mirror": mirror,
    "guard_ring": guard_ring,
    "resistor_array": resistor_array,
    "capacitor_array": capacitor_array,
    "detector_quad": detector_quad,
}


def netlist(params):
    module = GENERATORS[params["primitive"]](params)
    text = io.StringIO()
    text.write(f"* {params['cell']}, written by modcellkit (modcellkit build) from its description\n")
    h.netlist(module, text, fmt="spice")
    return text.getvalue()
