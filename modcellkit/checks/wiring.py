import argparse
import math
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?$", re.IGNORECASE)

# nets compared, as (figure, side A, side B)
SIDES = (("drain_pct", "DA", "DB"), ("gate_pct", "GA", "GB"))


class WiringError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_of(node):
    """The net a node belongs to: an rc piece NET__something is part of NET."""
    return node.upper().split("__", 1)[0]


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def capacitors(text, cell):
    """Every capacitor of the .subckt `cell`, as (node, node, farads)."""
    found = []
    inside = False
    seen = False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue

        # Only the plain form C<name> node node value is read. A model or an
        # instance parameter would give a capacitance this sum cannot see.
        if len(words) != 4:
            raise WiringError(f"line {number}: cannot read capacitor {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise WiringError(f"line {number}: cannot read the value of capacitor {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"line {number}: capacitor {words[0]} has value {value}")
        found.append((words[1], words[2], value))
    if not seen:
        raise WiringError(f"no .subckt {cell}")
    return found


def wiring_capacitance(elements, net):
    """Sum of the capacitors with one node on `net` and the other on another net, in farads."""
    net = net_of(net)
    total = 0.0
    touched = False
    for first, second, value in elements:
        nets = (net_of(first), net_of(second))
        if nets.count(net) == 1:
            total += value
            touched = True
    if not touched:
        raise WiringError(f"net {net} has no capacitance to another net")
    return total


def imbalance_pct(capacitance_a, capacitance_b, net_b):
    if capacitance_b == 0:
        raise WiringError(f"net {net_b} has zero capacitance, so the ratio is undefined")
    return (capacitance_a / capacitance_b - 1) * 100


def read_netlist(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read netlist {path}: {error}") from error


def figures(text, cell):
    """The printed figures of one pair, as (name, value) in order."""
    elements = capacitors(text, cell)
    results = []
    femtofarads = []
    for name, side_a, side_b in SIDES:
        capacitance_a = wiring_capacitance(elements, side_a)
        capacitance_b = wiring_capacitance(elements, side_b)
        results.append((name, imbalance_pct(capacitance_a, capacitance_b, side_b)))
        femtofarads += [(f"wiring_{side_a.lower()}_ff", capacitance_a * 1e15),
                        (f"wiring_{side_b.lower()}_ff", capacitance_b * 1e15)]
    return results + femtofarads


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance of DA, DB, GA and GB of an extracted pair, and the A to B imbalance.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True, help="the .subckt to read")
    args = parser.parse_args(argv)
    try:
        results = figures(read_netlist(args.netlist), args.cell)
    except WiringError as error:
        print(f"wiring: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
