"""Layer numbers and drawing rules of the kits we draw on, in nm."""

KITS = {}

# IHP SG13G2
KITS["ihp-sg13g2"] = {
    "technology": "sg13g2",
    "pcell_library": "SG13_dev",
    "dbu": 0.001,
    "grid": 5,
    "layers": {
        "Activ": (1, 0),
        "GatPoly": (5, 0),
        "Cont": (6, 0),
        "nSD": (7, 0),
        "Metal1": (8, 0),
        "Metal1.text": (8, 25),
        "Metal2": (10, 0),
        "Metal2.text": (10, 25),
        "pSD": (14, 0),
        "Via1": (19, 0),
        "Via2": (29, 0),
        "Metal3": (30, 0),
        "Metal3.text": (30, 25),
        "Via3": (49, 0),
        "Metal4": (50, 0),
        "Metal4.text": (50, 25),
        "Via4": (66, 0),
        "Metal5": (67, 0),
        "Metal5.text": (67, 25),
        "NWell": (31, 0),
        "MIM": (36, 0),
        "PolyRes": (128, 0),
        "Vmim": (129, 0),
        "TopMetal1": (126, 0),
        "TopMetal1.text": (126, 25),
        "TopVia1": (125, 0),
        "Substrate": (40, 0),
    },
    "device_cells": {"nmos": "nmos", "pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cmim"},
    # Cont and its enclosures
    "cont_size": 160,
    "cont_space": 180,
    "activ_over_cont": 70,
    "poly_over_cont": 70,
    "cont_on_poly_to_activ": 140,
    "cont_on_activ_to_poly": 110,
    "metal1_over_cont_end": 50,
    # Activ, GatPoly
    "activ_space": 210,
    "poly_space": 180,
    "poly_endcap": 180,
    "psd_over_activ": 30,
    "psd_to_nactiv": 180,
    # metals and vias
    "metal1_width": 160,
    "metal1_space": 180,
    "metal2_width": 200,
    "metal2_space": 210,
    "via_size": 190,
    "via_space": 220,
    "metal1_over_via": 10,
    "metal_over_via": 5,
    "metal_over_via_end": 50,
    "min_pad": 390,
    "topvia1_size": 420,
    "metal5_over_topvia1": 100,
    "topmetal1_over_topvia1": 420,
    "topmetal1_width": 1640,
    "topmetal1_space": 1640,
    "mim_space": 600,
    "port_pad": (300, 150),
    # drawing choices
    "bus_width": 300,
    "bus_space": 250,
    "ring_width": 400,
    "ring_clearance": 400,
    "nwell_over_ntap": 310,
    "nwell_to_ptap": 710,
    "ring_cont_pitch": 360,
    "min_finger_width": 300,
    "segment_space": 1000,
    "jumper_width": 1000,
    "finger_grid": 10,
}


def kit_rules(kit):
    if kit not in KITS:
        raise KeyError(f"no drawing rules for kit {kit!r}")
    return KITS[kit]
