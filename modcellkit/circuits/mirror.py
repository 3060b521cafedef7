"""Hdl21 generator of the mirror with dummies, one instance per two-finger unit."""

from ihp_hdl21 import primitives as kit

from .common import module_with_ports, row_devices


def mirror(params):
    unit, dummy = row_devices(params)
    module, ports = module_with_ports(params)
    vss, reference = ports["VSS"], ports["IREF"]

    devices = [("IREF", params["reference_units"])]
    devices += [(f"IOUT{index + 1}", count) for index, count in enumerate(params["output_units"])]
    for drain, count in devices:
        for index in range(count):
            device = kit.LV_NMOS(unit)(d=ports[drain], g=reference, s=vss, b=vss)
            module.add(device, name=f"{drain.lower()}_{index}")
    for side in ("left", "right"):
        module.add(kit.LV_NMOS(dummy)(d=vss, g=vss, s=vss, b=vss), name=f"dummy_{side}")
    return module
