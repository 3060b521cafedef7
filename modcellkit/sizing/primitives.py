"""Sizes of the signed-off primitive cells, written to cells/params/CELL.json."""

import json
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

PAIRS = {
    "pair_small": {"device": "nmos", "finger_width_um": 1.0, "length_um": 0.5, "units_per_device": 2},
    "pair_medium": {"device": "nmos", "finger_width_um": 2.0, "length_um": 1.0, "units_per_device": 4},
}


def pair_params(cell, size):
    params = {
        "generator": "modcellkit/sizing/primitives.py (make params); do not edit",
        "cell": cell,
        "kit": KIT,
        "primitive": "pair",
        "pattern": "ABBA",
        "ports": ["DA", "DB", "GA", "GB", "S", "VSS"],
    }
    params.update(size)
    params["fingers_per_device"] = 2 * size["units_per_device"]
    return params


def all_params():
    return {cell: pair_params(cell, size) for cell, size in PAIRS.items()}


def write(out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell, params in all_params().items():
        text = json.dumps(params, indent=2) + "\n"
        (out_dir / f"{cell}.json").write_text(text)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "cells/params")
