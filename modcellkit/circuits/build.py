"""Writes build/netlist/CELL.spice for every cell that has a parameter file."""

import json
import sys
from pathlib import Path

import hdl21 as h

from .capacitor_array import capacitor_array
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
}


def build_cell(params, out_dir):
    module = GENERATORS[params["primitive"]](params)
    path = Path(out_dir) / f"{params['cell']}.spice"
    with open(path, "w") as handle:
        handle.write(f"* {params['cell']}, written by modcellkit/circuits (make netlists) from cells/params/{params['cell']}.json\n")
        h.netlist(module, handle, fmt="spice")
    return path


def main(params_dir="cells/params", out_dir="build/netlist"):
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    failed = 0
    for path in sorted(Path(params_dir).glob("*.json")):
        params = json.loads(path.read_text())
        if params["primitive"] not in GENERATORS:
            print(f"netlists: {path.stem}: no circuit generator for {params['primitive']}")
            failed += 1
            continue
        print("netlists: wrote", build_cell(params, out_dir))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
