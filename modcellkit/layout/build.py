"""Layouts of the primitives, from their derived parameters, in KLayout's Python or any other."""

import klayout.db as db

from .capacitor_array import draw_capacitor_array
from .detector_quad import draw_detector_quad
from .guard_ring import draw_guard_ring
from .kit import load_pcells
from .mirror import draw_mirror
from .pair import draw_pair
from .resistor_array import draw_resistor_array
from .rules import kit_rules

GENERATORS = {
    "pair": draw_pair,
    "mirror": draw_mirror,
    "guard_ring": draw_guard_ring,
    "resistor_array": draw_resistor_array,
    "capacitor_array": draw_capacitor_array,
    "detector_quad": draw_detector_quad,
}


def draw(params):
    rules = kit_rules(params["kit"])
    load_pcells(rules)
    layout = db.Layout()
    layout.dbu = rules["dbu"]
    layout.technology_name = rules["technology"]
    cell = layout.create_cell(params["cell"])
    GENERATORS[params["primitive"]](layout, cell, params, rules)
    return layout
