"""A described cell that writes its schematic netlist and its layout."""

from pathlib import Path

from .describe import DescriptionError, validate


class Cell:
    """One primitive cell from a validated description.

    `params` holds every value derived from the description (ports, units,
    row order, ratios, gate area), and both writers read only these.
    """

    def __init__(self, description):
        self.description = description
        self.params = description.params()

    @property
    def name(self):
        return self.params["cell"]

    @property
    def ports(self):
        return list(self.params["ports"])

    def __repr__(self):
        return f"<{self.params['primitive']} {self.name}: {', '.join(self.ports)}>"

    def netlist(self):
        """The schematic as SPICE text."""
        try:
            from .circuits.build import netlist
        except ImportError as error:
            raise RuntimeError(f"the netlist is written by Hdl21, which this Python cannot import ({error}); "
                               f"write it from the project's venv") from None
        return netlist(self.params)

    def write_netlist(self, folder):
        text = self.netlist()
        path = Path(folder) / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    @property
    def has_layout(self):
        """Whether a layout generator exists; the detector quad's is not built yet."""
        from .layout.build import GENERATORS
        return self.params["primitive"] in GENERATORS

    def layout(self):
        """A klayout.db Layout holding the cell and the kit PCells it places."""
        from .layout.build import draw
        return draw(self.params)

    def write_gds(self, folder):
        layout = self.layout()
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return path

    def write(self, out="build"):
        """Netlist to OUT/netlist/CELL.spice and layout to OUT/gds/CELL.gds.

        Both are made before either is written, and a failure removes the
        cell's older files, so no netlist is left beside another size's layout.
        """
        netlist = Path(out) / "netlist" / f"{self.name}.spice"
        gds = Path(out) / "gds" / f"{self.name}.gds"
        try:
            text = self.netlist()
            layout = self.layout() if self.has_layout else None
            for path in (netlist, gds):
                path.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(text)
            if layout is None:
                gds.unlink(missing_ok=True)
                return netlist, None
            layout.write(str(gds))
        except BaseException:
            for path in (netlist, gds):
                path.unlink(missing_ok=True)
            raise
        return netlist, gds


def cell(primitive, name, /, **sizes):
    for key in ("primitive", "cell"):
        if key in sizes:
            raise DescriptionError(name, [f"{key} is given by the call, not as a size"])
    return Cell(validate({"primitive": primitive, "cell": name, **sizes}, name))


def pair(name, /, **sizes):
    """A common-centroid pair, for example pair("my_pair", finger_width_um=3, length_um=0.35, fingers_per_device=8)."""
    return cell("pair", name, **sizes)


def mirror(name, /, **sizes):
    """A current mirror, for example mirror("my_mirror", finger_width_um=3, length_um=0.35, reference_fingers=6, output_fingers=[24])."""
    return cell("mirror", name, **sizes)


def resistor_array(name, /, **sizes):
    return cell("resistor_array", name, **sizes)


def capacitor_array(name, /, **sizes):
    return cell("capacitor_array", name, **sizes)


def guard_ring(name, /, **sizes):
    return cell("guard_ring", name, **sizes)
