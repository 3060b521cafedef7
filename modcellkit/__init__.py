"""Analog layout primitives on IHP SG13G2, each a cell that writes its netlist and its GDS."""

import importlib

# The checks import this package under signoff's Python too, so the API (and
# pydantic with it) loads only when it is asked for.
API = {
    "Cell": "cell", "pair": "cell", "mirror": "cell", "resistor_array": "cell", "capacitor_array": "cell",
    "guard_ring": "cell", "DescriptionError": "describe", "load": "describe", "load_all": "describe",
}

__all__ = sorted(API)


def __getattr__(name):
    if name not in API:
        raise AttributeError(f"module modcellkit has no attribute {name}")
    return getattr(importlib.import_module(f".{API[name]}", __name__), name)
