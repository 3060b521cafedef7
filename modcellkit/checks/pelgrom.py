"""Measured mismatch sigma of each pair and mirror against Pelgrom's law with the kit's coefficients."""

import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
THRESHOLD_PARAMETER = {"nmos": "sg13g2_lv_nmos_delvto_mm", "pmos": "sg13g2_lv_pmos_delvto_mm"}
GAIN_PARAMETER = {"nmos": "sg13g2_lv_nmos_factuo_mm", "pmos": "sg13g2_lv_pmos_factuo_mm"}
TOLERANCE = 0.30


class PelgromError(Exception):
    pass


def kit_coefficient(name, library):
    """One positive .param of the kit's mismatch library."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise PelgromError(f"cannot read the mismatch library: {error}") from error
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise PelgromError(f"{library}: expected one .param {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise PelgromError(f"{library}: {name} = {found[0]!r} is not a number") from error
    if not value > 0:
        raise PelgromError(f"{library}: {name} = {value} is not positive")
    return value


def threshold_coefficient_mv_um(device, library):
    """Threshold sigma of one device of 1 um2, in mV um."""
    if device not in THRESHOLD_PARAMETER:
        raise PelgromError(f"no threshold coefficient known for device {device!r}")
    return kit_coefficient(THRESHOLD_PARAMETER[device], library) * 1000


def gain_coefficient_pct_um(device, library):
    """Current-factor sigma of one device of 1 um2, in % um."""
    if device not in GAIN_PARAMETER:
        raise PelgromError(f"no current-factor coefficient known for device {device!r}")
    return kit_coefficient(GAIN_PARAMETER[device], library) * 100


def pair_offset_sigma_uv(coefficient_mv_um, width_um, length_um):
    """Input offset sigma of two matched devices, each W x L, threshold term only."""
    if width_um <= 0 or length_um <= 0:
        raise PelgromError(f"device of {width_um} um x {length_um} um has no area")
    return math.sqrt(2) * coefficient_mv_um / math.sqrt(width_um * length_um) * 1000


def mirror_ratio_sigma_pct(threshold_mv_um, gain_pct_um, reference_um2, output_um2, gm_id):
    """Sigma of I_OUT / I_REF - 1 in per cent, threshold and current-factor terms."""
    if reference_um2 <= 0 or output_um2 <= 0 or not gm_id > 0:
        raise PelgromError(f"mirror of {reference_um2} um2 and {output_um2} um2 at gm/I_D {gm_id} /V")
    spread = math.sqrt(1 / reference_um2 + 1 / output_um2)
    threshold = gm_id * threshold_mv_um / 1000 * spread * 100
    gain = gain_pct_um * spread
    return math.hypot(threshold, gain)


def agrees(measured, predicted, tolerance=TOLERANCE):
    if not predicted > 0 or not math.isfinite(measured):
        raise PelgromError(f"cannot compare measured {measured} with predicted {predicted}")
    return abs(measured / predicted - 1) <= tolerance


def read_value(values_csv, row, where):
    """The value of one row from signoff's values.csv whose place contains `where`."""
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PelgromError(f"cannot read {values_csv}: {error}") from error
    matches = [entry for entry in rows if entry.get("row") == row and where in (entry.get("where") or "")]
    if len(matches) != 1:
        raise PelgromError(f"{values_csv}: expected one value of row {row} at {where}, found {len(matches)}")
    try:
        value = float(matches[0]["value"])
    except (TypeError, ValueError) as error:
        raise PelgromError(f"{values_csv}: row {row} has value {matches[0]['value']!r}") from error
    if not math.isfinite(value):
        raise PelgromError(f"{values_csv}: row {row} has value {value}")
    return value


def read_sigma(values_csv, row):
    return read_value(values_csv, row, "sigma")


def predict(params, values_csv, library):
    """Predicted sigma, its row and unit for one pair or mirror cell."""
    device = params["device"]
    size = params["cell"].split("_", 1)[1]
    unit_area = 2 * params["finger_width_um"] * params["length_um"]
    if params["primitive"] == "pair":
        width = params["fingers_per_device"] * params["finger_width_um"]
        sigma = pair_offset_sigma_uv(threshold_coefficient_mv_um(device, library), width, params["length_um"])
        return sigma, f"pair_sigma_{size}", "uV"
    if params["primitive"] == "mirror":
        gm_id = read_value(values_csv, f"mirror_gm_id_{size}", "tt")
        sigma = mirror_ratio_sigma_pct(threshold_coefficient_mv_um(device, library),
                                       gain_coefficient_pct_um(device, library),
                                       params["reference_units"] * unit_area,
                                       params["output_units"][0] * unit_area, gm_id)
        return sigma, f"mirror_sigma_{size}", "%"
    raise PelgromError(f"no Pelgrom prediction for primitive {params['primitive']}")


def compare_cells(params_dir, values_csv, library):
    """One result line for each pair and mirror cell, and whether all of them agree."""
    lines = []
    passed = True
    cells = [json.loads(path.read_text()) for path in sorted(Path(params_dir).glob("*.json"))]
    cells = [params for params in cells if params.get("primitive") in ("pair", "mirror")]
    if not cells:
        raise PelgromError(f"no pair or mirror parameter files in {params_dir}")
    for params in cells:
        predicted, row, unit = predict(params, values_csv, library)
        measured = read_sigma(values_csv, row)
        good = agrees(measured, predicted)
        passed &= good
        verdict = "agrees" if good else "differs by more than 30 %"
        lines.append(f"{params['cell']}: measured {measured:.4g} {unit}, Pelgrom {predicted:.4g} {unit} "
                     f"(ratio {measured / predicted:.3f}), {verdict}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="cells/params")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv")
    parser.add_argument("--library", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), MISMATCH_LIBRARY))
    args = parser.parse_args(argv)
    try:
        lines, passed = compare_cells(args.params, args.values, args.library)
    except (PelgromError, KeyError, OSError, ValueError) as error:
        print(f"pelgrom: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
