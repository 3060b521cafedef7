"""Measured offset sigma of each pair against Pelgrom's law with the kit's threshold coefficient."""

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
TOLERANCE = 0.30


class PelgromError(Exception):
    pass


def threshold_coefficient_mv_um(device, library):
    """Threshold sigma of one device of 1 um2, in mV um, read from the kit's mismatch library."""
    if device not in THRESHOLD_PARAMETER:
        raise PelgromError(f"no threshold coefficient known for device {device!r}")
    name = THRESHOLD_PARAMETER[device]
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise PelgromError(f"cannot read the mismatch library: {error}") from error
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise PelgromError(f"{library}: expected one .param {name}, found {len(found)}")
    try:
        volts_um = float(found[0])
    except ValueError as error:
        raise PelgromError(f"{library}: {name} = {found[0]!r} is not a number") from error
    if not volts_um > 0:
        raise PelgromError(f"{library}: {name} = {volts_um} is not positive")
    return volts_um * 1000


def pair_offset_sigma_uv(coefficient_mv_um, width_um, length_um):
    """Input offset sigma of two matched devices, each W x L, threshold term only."""
    if width_um <= 0 or length_um <= 0:
        raise PelgromError(f"device of {width_um} um x {length_um} um has no area")
    return math.sqrt(2) * coefficient_mv_um / math.sqrt(width_um * length_um) * 1000


def agrees(measured, predicted, tolerance=TOLERANCE):
    if not predicted > 0 or not math.isfinite(measured):
        raise PelgromError(f"cannot compare measured {measured} with predicted {predicted}")
    return abs(measured / predicted - 1) <= tolerance


def read_sigma(values_csv, row):
    """The sampled figure of one row from signoff's values.csv."""
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PelgromError(f"cannot read {values_csv}: {error}") from error
    matches = [entry for entry in rows if entry.get("row") == row and "sigma" in (entry.get("where") or "")]
    if len(matches) != 1:
        raise PelgromError(f"{values_csv}: expected one sigma value of row {row}, found {len(matches)}")
    try:
        value = float(matches[0]["value"])
    except (TypeError, ValueError) as error:
        raise PelgromError(f"{values_csv}: row {row} has value {matches[0]['value']!r}") from error
    if not math.isfinite(value):
        raise PelgromError(f"{values_csv}: row {row} has value {value}")
    return value


def compare_pairs(params_dir, values_csv, library):
    """One result line for each pair cell, and whether all of them agree."""
    lines = []
    passed = True
    cells = sorted(Path(params_dir).glob("pair_*.json"))
    if not cells:
        raise PelgromError(f"no pair parameter files in {params_dir}")
    for path in cells:
        params = json.loads(path.read_text())
        width = params["fingers_per_device"] * params["finger_width_um"]
        predicted = pair_offset_sigma_uv(threshold_coefficient_mv_um(params["device"], library), width, params["length_um"])
        row = "pair_sigma_" + params["cell"].removeprefix("pair_")
        measured = read_sigma(values_csv, row)
        good = agrees(measured, predicted)
        passed &= good
        verdict = "agrees" if good else "differs by more than 30 %"
        lines.append(f"{params['cell']}: measured {measured:.0f} uV, Pelgrom {predicted:.0f} uV "
                     f"(ratio {measured / predicted:.3f}), {verdict}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="cells/params")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv")
    parser.add_argument("--library", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), MISMATCH_LIBRARY))
    args = parser.parse_args(argv)
    try:
        lines, passed = compare_pairs(args.params, args.values, args.library)
    except (PelgromError, KeyError, OSError, ValueError) as error:
        print(f"pelgrom: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
