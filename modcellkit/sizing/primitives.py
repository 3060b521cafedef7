"""Sizes of the signed-off primitive cells, written to cells/params/CELL.json."""

import json
import sys
from pathlib import Path

from modcellkit.sizing.placement import interleave

KIT = "ihp-sg13g2"
GENERATOR = "modcellkit/sizing/primitives.py (make params); do not edit"

# pair_large is the converter's comparator input: 4 um2 a device gives 1.56 mV of
# offset sigma at 2.2 mV um, room for the 11 % error of a 40-sample sigma under 2 mV.
# Every device has four units, the fewest that give A and B equal second moments.
PAIRS = {
    "pair_small": {"device": "nmos", "finger_width_um": 0.5, "length_um": 0.5, "units_per_device": 4},
    "pair_medium": {"device": "nmos", "finger_width_um": 2.0, "length_um": 1.0, "units_per_device": 4},
    "pair_large": {"device": "pmos", "finger_width_um": 1.0, "length_um": 0.5, "units_per_device": 4},
}

# Four reference units spread over the row bring every output's second moment
# within 2.2 % of the half-length squared of the reference's.
MIRRORS = {
    "mirror_small": {"finger_width_um": 0.5, "length_um": 1.0, "reference_units": 4, "output_units": [4]},
    "mirror_medium": {"finger_width_um": 1.0, "length_um": 2.0, "reference_units": 4, "output_units": [8]},
    "mirror_large": {"finger_width_um": 0.5, "length_um": 2.0, "reference_units": 4, "output_units": [4, 4, 4, 4]},
}

RESISTOR_ARRAYS = {
    "resistor_array_small": {"device": "rppd", "segment_width_um": 2.0, "segment_length_um": 10.0,
                             "pattern": "ABBA", "segments_per_resistor": 2},
    "resistor_array_medium": {"device": "rhigh", "segment_width_um": 1.0, "segment_length_um": 10.0,
                              "pattern": "ABBA", "segments_per_resistor": 2},
    "resistor_array_large": {"device": "rppd", "segment_width_um": 2.0, "segment_length_um": 8.0,
                             "pattern": "ladder", "segments": 16},
}

CAPACITOR_ARRAYS = {
    "capacitor_array_small": {"unit_um": 6.2, "active": 2},
    "capacitor_array_medium": {"unit_um": 6.2, "active": 4},
    "capacitor_array_large": {"unit_um": 6.2, "active": 6},
}

GUARD_RINGS = {
    "guard_ring_small": {"inner_width_um": 5.0, "inner_height_um": 5.0, "ring_width_um": 0.4, "ring_rows": 1},
    "guard_ring_medium": {"inner_width_um": 10.0, "inner_height_um": 10.0, "ring_width_um": 1.0, "ring_rows": 2},
    "guard_ring_large": {"inner_width_um": 20.0, "inner_height_um": 20.0, "ring_width_um": 2.0, "ring_rows": 3},
}


# Cells that will sit beside the detector's RF inputs get two contact rows.
RING = {"ring_width_um": 1.0, "ring_rows": 2}


def base(cell, primitive, ports):
    return {"generator": GENERATOR, "cell": cell, "kit": KIT, "primitive": primitive, "ports": ports, **RING}


def pair_params(cell, size):
    ports = ["DA", "DB", "GA", "GB", "S"] + (["VDD"] if size["device"] == "pmos" else []) + ["VSS"]
    params = base(cell, "pair", ports)
    params.update(size)
    params["fingers_per_device"] = 2 * size["units_per_device"]
    units = size["units_per_device"]
    params["order"] = "".join(interleave([("A", units), ("B", units)]))
    return params


def mirror_params(cell, size):
    outputs = [f"IOUT{index + 1}" for index in range(len(size["output_units"]))]
    params = base(cell, "mirror", ["IREF"] + outputs + ["VSS"])
    params["device"] = "nmos"
    params.update(size)
    params["ratios"] = [count / size["reference_units"] for count in size["output_units"]]
    params["order"] = interleave([("IREF", size["reference_units"])]
                                 + [(output, count) for output, count in zip(outputs, size["output_units"])])
    return params


def resistor_array_params(cell, size):
    if size["pattern"] == "ladder":
        ports = [f"T{tap}" for tap in range(size["segments"] + 1)] + ["VSS"]
    else:
        ports = ["A1", "A2", "B1", "B2", "VSS"]
    params = base(cell, "resistor_array", ports)
    params.update(size)
    return params


def capacitor_array_params(cell, size):
    params = base(cell, "capacitor_array", ["TA", "TB", "BOT", "VSS"])
    params.update(size)
    params["units_per_capacitor"] = size["active"] ** 2 // 2
    return params


def guard_ring_params(cell, size):
    params = base(cell, "guard_ring", ["VSS"])
    params.update(size)
    return params


def all_params():
    cells = {cell: pair_params(cell, size) for cell, size in PAIRS.items()}
    cells.update({cell: mirror_params(cell, size) for cell, size in MIRRORS.items()})
    cells.update({cell: resistor_array_params(cell, size) for cell, size in RESISTOR_ARRAYS.items()})
    cells.update({cell: capacitor_array_params(cell, size) for cell, size in CAPACITOR_ARRAYS.items()})
    cells.update({cell: guard_ring_params(cell, size) for cell, size in GUARD_RINGS.items()})
    return cells


def write(out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell, params in all_params().items():
        text = json.dumps(params, indent=2) + "\n"
        (out_dir / f"{cell}.json").write_text(text)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "cells/params")
