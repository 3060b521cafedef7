"""Hdl21 generator of the common-centroid pair, one instance per two-finger unit.

The order of the units in the row is the layout's concern, so it is not
written here. An odd unit count has a dummy unit in the middle of the row,
shorted to S like the end dummies.
"""

from ihp_hdl21 import primitives as kit

from .common import module_with_ports, row_devices

MOS = {"nmos": kit.LV_NMOS, "pmos": kit.LV_PMOS}


def pair(params):
    mos = MOS[params["device"]]
    unit, dummy = row_devices(params)
    module, ports = module_with_ports(params)
    body = ports["VSS"] if params["device"] == "nmos" else ports["VDD"]

    module.add(mos(dummy)(d=ports["S"], g=ports["S"], s=ports["S"], b=body), name="dummy_left")
    for letter in "AB":
        for index in range(params["units_per_device"]):
            device = mos(unit)(d=ports["D" + letter], g=ports["G" + letter], s=ports["S"], b=body)
            module.add(device, name=f"{letter.lower()}{index}")
    if "-" in params["order"]:
        module.add(mos(unit)(d=ports["S"], g=ports["S"], s=ports["S"], b=body), name="dummy_centre")
    module.add(mos(dummy)(d=ports["S"], g=ports["S"], s=ports["S"], b=body), name="dummy_right")
    return module
