"""The modcellkit command: modcellkit build CELL.json|FOLDER ... [--out build]."""

import argparse
import sys

from .cell import Cell
from .describe import DescriptionError, load_all


def build(paths, out):
    """Netlist and GDS of every description, or nothing at all when one is refused."""
    try:
        descriptions = load_all(paths)
    except DescriptionError as error:
        print(error, file=sys.stderr)
        print(f"build: nothing written, {len(error.problems)} problems", file=sys.stderr)
        return 1
    cells = [Cell(description) for description in descriptions]
    failed = 0
    for cell in cells:
        try:
            netlist, gds = cell.write(out)
        except Exception as error:  # report every cell, then fail
            print(f"build: {cell.name}: {type(error).__name__}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"build: {cell.name} ({cell.params['primitive']}, ports {' '.join(cell.ports)}): {netlist}, "
              + (str(gds) if gds else "no layout generator yet"))
    if failed:
        print(f"build: {failed} of {len(cells)} cells failed", file=sys.stderr)
        return 1
    return 0


def show(paths):
    """The derived parameters of every description, as the writers see them."""
    try:
        descriptions = load_all(paths)
    except DescriptionError as error:
        print(error, file=sys.stderr)
        return 1
    for description in descriptions:
        params = Cell(description).params
        print(params["cell"])
        for key, value in params.items():
            if key != "cell":
                print(f"  {key}: {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modcellkit", description="Build primitive cells from their descriptions.")
    commands = parser.add_subparsers(dest="command", required=True)
    building = commands.add_parser("build", help="write build/netlist/CELL.spice and build/gds/CELL.gds")
    building.add_argument("paths", nargs="+", help="description files (CELL.json) or folders of them")
    building.add_argument("--out", default="build", help="output folder (default build)")
    showing = commands.add_parser("show", help="print the parameters derived from each description")
    showing.add_argument("paths", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "build":
        return build(args.paths, args.out)
    return show(args.paths)


if __name__ == "__main__":
    sys.exit(main())
