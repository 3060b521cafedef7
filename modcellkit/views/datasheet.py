"""Writes doc/primitives.md from the parameter files and one signoff run of signoff/primitives.toml."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from modcellkit.checks import pelgrom
from modcellkit.describe import DescriptionError, load_all

STRUCTURE = {
    "pair": "{device_upper} pair, units {order}, finger {finger_width_um:g} um, L {length_um:g} um, {fingers_per_device} fingers a device",
    "mirror": "NMOS mirror 1:{ratio_text}, finger {finger_width_um:g} um, L {length_um:g} um, {reference_fingers} reference fingers",
    "resistor_array": "{device}, {segment_width_um:g} um x {segment_length_um:g} um segments, {layout_text}",
    "capacitor_array": "cap_cmim {unit_um:g} um x {unit_um:g} um units, {active} x {active} checkerboard in a ring of dummies",
    "guard_ring": "ptap ring {ring_width_um:g} um wide with {rows_text} around a {inner_width_um:g} um x {inner_height_um:g} um hole",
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
    if params["primitive"] == "guard_ring":
        fields["rows_text"] = f"{params['ring_rows']} contact row" + ("s" if params["ring_rows"] != 1 else "")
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


def section(values, cells, title, text, columns, corners):
    """A table of the worst value of some rows for each cell, under its own heading."""
    if not cells:
        return []
    lines = ["", f"## {title}", "", text, "", "| Cell | " + " | ".join(columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for params in cells:
        size = params["cell"].split("_")[-1]
        entries = []
        for row in columns.values():
            value, unit, where = worst(values, row.format(size=size))
            entries.append(figure(value, unit) + (f" ({where})" if corners else ""))
        lines.append(f"| {params['cell']} | " + " | ".join(entries) + " |")
    return lines


def write(cells_dir, run_dir, commit, out):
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

    try:
        cells = [description.params() for description in load_all([cells_dir])]
    except DescriptionError as error:
        raise DatasheetError(str(error)) from None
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
    lines += section(values, [params for params in cells if params["primitive"] == "pair"],
                     "Wiring balance of the pairs",
                     "Extracted wiring capacitance of DA against DB and of GA against GB, each the sum of the net's "
                     "wiring capacitors to every other net. Both are binding rows, the drain within 0.05 % and the "
                     "gate within 2 %, because a comparator built on the pair turns drain imbalance into clocked "
                     "offset. The figures are the same at every corner.",
                     {"C_DA / C_DB - 1": "pair_drain_cap_{size}", "C_GA / C_GB - 1": "pair_gate_cap_{size}"}, False)
    lines += section(values, [params for params in cells if params["primitive"] == "capacitor_array"],
                     "Coupling of the capacitor arrays' top plates",
                     "Capacitance between TA and TB with the extracted wiring, largest over the six corners. Every "
                     "TopMetal2 line crosses the other capacitor's plates, so a circuit that drives TA and TB with "
                     "different signals sees this coupling, which the ratio rows cannot.",
                     {"C_TA_TB (corner)": "capacitor_coupling_{size}"}, True)
    lines += section(values, [params for params in cells if params["primitive"] == "mirror"],
                     "Mirror compliance",
                     "Largest ratio error with every output held at 0.3 V and at 0.6 V instead of the reference's "
                     "drain voltage, worst over the six corners. These rows are the datasheet's and gate nothing, "
                     "because a mirror's user judges its own drain voltages.",
                     {"At 0.3 V (corner)": "mirror_0v3_{size}", "At 0.6 V (corner)": "mirror_0v6_{size}"}, True)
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
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--run", default="build/signoff/primitives")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc/primitives.md")
    args = parser.parse_args(argv)
    try:
        write(args.cells, args.run, args.commit, args.out)
    except (DatasheetError, pelgrom.PelgromError, KeyError) as error:
        print(f"datasheet: {error}")
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
