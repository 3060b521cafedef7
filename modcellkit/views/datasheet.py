"""Writes doc/primitives.md from the parameter files and one signoff run of signoff/primitives.toml."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from modcellkit.checks import pelgrom

STRUCTURE = {
    "pair": "{device_upper} pair, units {order}, finger {finger_width_um:g} um, L {length_um:g} um, {fingers_per_device} fingers a device",
    "mirror": "NMOS mirror 1:{ratio_text}, finger {finger_width_um:g} um, L {length_um:g} um, {reference_fingers} reference fingers",
    "resistor_array": "{device}, {segment_width_um:g} um x {segment_length_um:g} um segments, {layout_text}",
    "capacitor_array": "cap_cmim {unit_um:g} um x {unit_um:g} um units, {active} x {active} checkerboard in a ring of dummies",
    "guard_ring": "ptap ring {ring_width_um:g} um wide with {ring_rows} contact rows around a {inner_width_um:g} um x {inner_height_um:g} um hole",
}

# row of each cell's systematic error and of its mismatch sigma, by primitive
ROWS = {
    "pair": ("pair_offset_{size}", "pair_sigma_{size}"),
    "mirror": ("mirror_ratio_{size}", "mirror_sigma_{size}"),
    "resistor_array": ("resistor_ratio_{size}", "resistor_sigma_{size}"),
    "capacitor_array": ("capacitor_ratio_{size}", "capacitor_sigma_{size}"),
}


class DatasheetError(Exception):
    pass


def read_values(path):
    """Values of signoff's values.csv as {row: [(where, value, unit)]}."""
    try:
        with open(path, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    values = {}
    for entry in entries:
        try:
            value = float(entry["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: row {entry.get('row')} has value {entry.get('value')!r}") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: row {entry['row']} has value {value}")
        values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def worst(values, row):
    """The value of a row with the largest magnitude over its corners, and where."""
    if row not in values:
        raise DatasheetError(f"no value of row {row}")
    where, value, unit = max(values[row], key=lambda entry: abs(entry[1]))
    return value, unit, where


def figure(value, unit):
    return f"{value:.0f} {unit}" if abs(value) >= 100 else f"{value:.3g} {unit}"


def structure(params):
    fields = dict(params)
    fields["device_upper"] = params.get("device", "").upper()
    if params["primitive"] == "mirror":
        fields["ratio_text"] = ":".join(f"{ratio:g}" for ratio in params["ratios"])
        fields["reference_fingers"] = 2 * params["reference_units"]
    if params["primitive"] == "resistor_array":
        fields["layout_text"] = (f"{params['segments']} in series, taps T0 to T{params['segments']}"
                                 if params["pattern"] == "ladder"
                                 else f"A B B A, {params['segments_per_resistor']} a resistor")
    return STRUCTURE[params["primitive"]].format(**fields)


def run_figure(figures, name):
    if name not in figures:
        raise DatasheetError(f"the run has no figure {name}")
    return figures[name]


def cell_line(params, values, values_path, figures, libraries):
    """The datasheet's table row for one cell."""
    cell = params["cell"]
    area = run_figure(figures, f"{cell}.area_um2")
    wiring = run_figure(figures, f"{cell}.wiring_fF")
    systematic = sigma = predicted = "none"
    if params["primitive"] in ROWS:
        size = cell.split("_")[-1]
        error_row, sigma_row = (row.format(size=size) for row in ROWS[params["primitive"]])
        value, unit, where = worst(values, error_row)
        systematic = f"{figure(value, unit)} ({where})"
        expected, sigma_row, unit = pelgrom.predict(params, values_path, libraries)
        measured = pelgrom.read_sigma(values_path, sigma_row)
        sigma = figure(measured, unit)
        predicted = figure(expected, unit)
    ports = ", ".join(params["ports"])
    return f"| {cell} | {structure(params)} | {area:.0f} | {wiring:.1f} | {ports} | {systematic} | {sigma} | {predicted} |"


def write(params_dir, run_dir, commit, out):
    run_dir = Path(run_dir)
    try:
        report = json.loads((run_dir / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {run_dir / 'report.json'}: {error}") from error
    if report.get("name") != "primitives" or "figures" not in report:
        raise DatasheetError(f"{run_dir / 'report.json'} is not a run of signoff/primitives.toml")
    values_path = run_dir / "spec" / "values.csv"
    values = read_values(values_path)
    libraries = pelgrom.kit_libraries()

    cells = [json.loads(path.read_text()) for path in sorted(Path(params_dir).glob("*.json"))]
    if not cells:
        raise DatasheetError(f"no parameter files in {params_dir}")
    order = list(STRUCTURE)
    cells.sort(key=lambda params: (order.index(params["primitive"]), params["cell"]))

    lines = [
        f"<!-- Written by modcellkit/views/datasheet.py (make datasheet) from `signoff run signoff/primitives.toml` at commit {commit}; do not edit. -->",
        "",
        "# Primitives",
        "",
        f"Every figure below comes from `signoff run signoff/primitives.toml` at commit {commit}, whose verdict was SIGNOFF {report['verdict']}. "
        "Areas are the bounding boxes of the layouts, and wiring is the total capacitance of the extracted wiring. "
        "The systematic error is the worst over the six corners of the run, "
        "after extraction with rc and without mismatch. The sigma comes from 40 mismatch samples at tt, and the last column "
        "is Pelgrom's law with the kit's own mismatch coefficients (`modcellkit/checks/pelgrom.py`).",
        "",
        "| Cell | Structure | Area (um2) | Wiring (fF) | Ports | Systematic error (corner) | Sigma, 40 samples | Pelgrom |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [cell_line(params, values, values_path, report["figures"], libraries) for params in cells]
    pairs = [params for params in cells if params["primitive"] == "pair"]
    if pairs:
        lines += ["", "## Wiring balance of the pairs", "",
                  "Extracted wiring capacitance of DA against DB and of GA against GB, each the sum of the net's "
                  "wiring capacitors to every other net. Both are binding rows within 2 %, because a comparator built "
                  "on the pair turns drain imbalance into clocked offset.", "",
                  "| Cell | C_DA / C_DB - 1 | C_GA / C_GB - 1 |", "|---|---|---|"]
        for params in pairs:
            size = params["cell"].split("_")[-1]
            drain = worst(values, f"pair_drain_cap_{size}")
            gate = worst(values, f"pair_gate_cap_{size}")
            lines.append(f"| {params['cell']} | {figure(drain[0], drain[1])} | {figure(gate[0], gate[1])} |")
    mirrors = [params for params in cells if params["primitive"] == "mirror"]
    if mirrors:
        lines += ["", "## Mirror compliance", "",
                  "Largest ratio error with every output held at 0.3 V and at 0.6 V instead of the reference's drain "
                  "voltage, worst over the six corners. These rows are the datasheet's and gate nothing, because a "
                  "mirror's user judges its own drain voltages.", "",
                  "| Cell | At 0.3 V (corner) | At 0.6 V (corner) |", "|---|---|---|"]
        for params in mirrors:
            size = params["cell"].split("_")[-1]
            low = worst(values, f"mirror_0v3_{size}")
            high = worst(values, f"mirror_0v6_{size}")
            lines.append(f"| {params['cell']} | {figure(low[0], low[1])} ({low[2]}) | {figure(high[0], high[1])} ({high[2]}) |")
    lines += [
        "",
        "## Definitions",
        "",
        "The errors are the offset V(GA) - V(GB) of a pair, I_OUT / (ratio x I_REF) - 1 of a mirror's worst output "
        "with the outputs at the reference's drain voltage, R_A / R_B - 1 of an array, the worst segment against "
        "the mean of the ladder, and C_A / C_B - 1 of a capacitor array. A ladder's sigma is that of its middle tap "
        "T8 against the endpoint line, in LSB.",
        "",
    ]
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="cells/params")
    parser.add_argument("--run", default="build/signoff/primitives")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc/primitives.md")
    args = parser.parse_args(argv)
    try:
        write(args.params, args.run, args.commit, args.out)
    except (DatasheetError, pelgrom.PelgromError, KeyError) as error:
        print(f"datasheet: {error}")
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
