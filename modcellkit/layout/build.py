"""Writes the GDS of every cell that has a parameter file, in one KLayout process.

Run as: klayout -zz -r modcellkit/layout/build.py -rd root=. -rd params=cells/params -rd out=build/gds
"""

import json
import os
import sys

sys.path.insert(0, os.path.abspath(globals().get("root", ".")))

import klayout.db as db  # noqa: E402

from modcellkit.layout.capacitor_array import draw_capacitor_array  # noqa: E402
from modcellkit.layout.guard_ring import draw_guard_ring  # noqa: E402
from modcellkit.layout.mirror import draw_mirror  # noqa: E402
from modcellkit.layout.pair import draw_pair  # noqa: E402
from modcellkit.layout.resistor_array import draw_resistor_array  # noqa: E402
from modcellkit.layout.rules import kit_rules  # noqa: E402

GENERATORS = {
    "pair": draw_pair,
    "mirror": draw_mirror,
    "guard_ring": draw_guard_ring,
    "resistor_array": draw_resistor_array,
    "capacitor_array": draw_capacitor_array,
}


def build_cell(params, out_dir):
    rules = kit_rules(params["kit"])
    layout = db.Layout()
    layout.dbu = rules["dbu"]
    layout.technology_name = rules["technology"]
    cell = layout.create_cell(params["cell"])
    GENERATORS[params["primitive"]](layout, cell, params, rules)
    path = os.path.join(out_dir, params["cell"] + ".gds")
    layout.write(path)
    return path


def main():
    params_dir = globals().get("params", "cells/params")
    out_dir = globals().get("out", "build/gds")
    wanted = globals().get("cells", "").split()
    os.makedirs(out_dir, exist_ok=True)
    names = sorted(name[:-5] for name in os.listdir(params_dir) if name.endswith(".json"))
    failed = 0
    for name in names:
        if wanted and name not in wanted:
            continue
        with open(os.path.join(params_dir, name + ".json")) as handle:
            params = json.load(handle)
        if params["primitive"] not in GENERATORS:
            print(f"layouts: {name}: no layout generator for {params['primitive']}")
            failed += 1
            continue
        try:
            print("layouts: wrote", build_cell(params, out_dir))
        except Exception as error:  # report every cell, then fail
            print(f"layouts: {name}: {error}")
            failed += 1
    if failed:
        sys.exit(1)


main()
