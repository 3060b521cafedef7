"""Hdl21 generator of a capacitor array, one kit cap_cmim per unit, dummies shorted to the bottom plate."""

from ihp_hdl21 import primitives as kit

from .common import micro, module_with_ports


def capacitor_array(params):
    side = micro(params["unit_um"])
    unit = kit.IhpCapParams(w=side, l=side)
    module, ports = module_with_ports(params)
    bottom = ports["BOT"]

    total = (params["active"] + 2) ** 2
    dummies = total - 2 * params["units_per_capacitor"]
    for name in ("TA", "TB"):
        for index in range(params["units_per_capacitor"]):
            module.add(kit.CAP_CMIM(unit)(p=ports[name], n=bottom), name=f"{name.lower()}_{index}")
    for index in range(dummies):
        module.add(kit.CAP_CMIM(unit)(p=bottom, n=bottom), name=f"dummy_{index}")
    return module
