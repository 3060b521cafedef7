"""Measured mismatch sigma of every matched primitive against Pelgrom's law with the kit's coefficients."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
RESISTOR_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib"
CAPACITOR_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
RESISTOR_MODEL = {"rppd": "res_rppd", "rhigh": "rmod_rhigh"}
THRESHOLD_PARAMETER = {"nmos": "sg13g2_lv_nmos_delvto_mm", "pmos": "sg13g2_lv_pmos_delvto_mm"}
GAIN_PARAMETER = {"nmos": "sg13g2_lv_nmos_factuo_mm", "pmos": "sg13g2_lv_pmos_factuo_mm"}
TOLERANCE = 0.30


class PelgromError(Exception):
    pass


def library_text(library):
    try:
        return Path(library).read_text()
    except OSError as error:
        raise PelgromError(f"cannot read the mismatch library: {error}") from error


def positive(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise PelgromError(f"{what} = {text!r} is not a number") from error
    if not value > 0:
        raise PelgromError(f"{what} = {value} is not positive")
    return value


def kit_coefficient(name, library):
    """One positive .param of the kit's mismatch library."""
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(library_text(library))
    if len(found) != 1:
        raise PelgromError(f"{library}: expected one .param {name}, found {len(found)}")
    return positive(found[0], f"{library}: {name}")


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


def model_parameters(library, model):
    """Parameters of one .model card of a kit library, as name: text."""
    match = re.search(rf"^\.model\s+{model}\s+\S+\s*\n((?:\+.*\n?)*)", library_text(library),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise PelgromError(f"{library}: no .model {model}")
    parameters = {}
    for line in match.group(1).splitlines():
        found = re.match(r"^\+\s*(\w+)\s*=\s*([^\s;]+)", line)
        if found:
            parameters[found.group(1).lower()] = found.group(2)
    return parameters


def resistor_coefficients(device, library):
    """smm_rsh in % um and smm_w, smm_l in um^1.5 of the kit's R3 model of `device`."""
    if device not in RESISTOR_MODEL:
        raise PelgromError(f"no resistor model known for device {device!r}")
    parameters = model_parameters(library, RESISTOR_MODEL[device])
    return tuple(positive(parameters.get(name), f"{library}: {RESISTOR_MODEL[device]} {name}")
                 for name in ("smm_rsh", "smm_w", "smm_l"))


def resistor_segment_sigma_pct(coefficients, width_um, length_um):
    """Sigma of one segment's resistance: sheet resistance over the area, width over
    the root of the length and length over the root of the width, as the R3 model has them."""
    sheet, width_term, length_term = coefficients
    if width_um <= 0 or length_um <= 0:
        raise PelgromError(f"segment of {width_um} um x {length_um} um has no area")
    return math.sqrt((sheet / math.sqrt(width_um * length_um)) ** 2
                     + (100 * width_term / (math.sqrt(length_um) * width_um)) ** 2
                     + (100 * length_term / (math.sqrt(width_um) * length_um)) ** 2)


def capacitor_coefficient_pct_um(library):
    """Area sigma of one cap_cmim of 1 um2, in % um."""
    found = re.findall(r"\.param\s+cap_carea_mm\s*=\s*'agauss\(1,\s*([^,\s]+)", library_text(library))
    if len(set(found)) != 1:
        raise PelgromError(f"{library}: expected one agauss sigma of cap_carea_mm, found {sorted(set(found))}")
    return positive(found[0], f"{library}: cap_carea_mm sigma") * 100


def ratio_sigma_pct(unit_sigma_pct, units):
    """Sigma of X_A / X_B - 1 when A and B each add up `units` equal, independent units."""
    if units < 1:
        raise PelgromError(f"a ratio of {units} units a side")
    return unit_sigma_pct * math.sqrt(2 / units)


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


def predict(params, values_csv, libraries):
    """Predicted sigma, its row and unit for one matched cell."""
    size = params["cell"].split("_")[-1]
    primitive = params["primitive"]
    if primitive == "pair":
        device = params["device"]
        width = params["fingers_per_device"] * params["finger_width_um"]
        sigma = pair_offset_sigma_uv(threshold_coefficient_mv_um(device, libraries["mos"]), width, params["length_um"])
        return sigma, f"pair_sigma_{size}", "uV"
    if primitive == "mirror":
        device = params["device"]
        unit_area = 2 * params["finger_width_um"] * params["length_um"]
        gm_id = read_value(values_csv, f"mirror_gm_id_{size}", "tt")
        sigma = mirror_ratio_sigma_pct(threshold_coefficient_mv_um(device, libraries["mos"]),
                                       gain_coefficient_pct_um(device, libraries["mos"]),
                                       params["reference_units"] * unit_area,
                                       params["output_units"][0] * unit_area, gm_id)
        return sigma, f"mirror_sigma_{size}", "%"
    if primitive == "resistor_array":
        segment = resistor_segment_sigma_pct(resistor_coefficients(params["device"], libraries["res"]),
                                             params["segment_width_um"], params["segment_length_um"])
        if params["pattern"] == "ladder":
            count = params["segments"]
            middle = count // 2
            return segment / 100 * math.sqrt(middle * (count - middle) / count), "ladder_sigma_middle", "LSB"
        return ratio_sigma_pct(segment, params["segments_per_resistor"]), f"resistor_sigma_{size}", "%"
    if primitive == "capacitor_array":
        unit = capacitor_coefficient_pct_um(libraries["cap"]) / params["unit_um"]
        return ratio_sigma_pct(unit, params["units_per_capacitor"]), f"capacitor_sigma_{size}", "%"
    raise PelgromError(f"no Pelgrom prediction for primitive {primitive}")


MATCHED = ("pair", "mirror", "resistor_array", "capacitor_array")


def compare_cells(cells_dir, values_csv, libraries):
    """One result line for each matched cell, and whether all of them agree."""
    from modcellkit.describe import DescriptionError, load_all
    lines = []
    passed = True
    try:
        cells = [description.params() for description in load_all([cells_dir])]
    except DescriptionError as error:
        raise PelgromError(str(error)) from None
    cells = [params for params in cells if params["primitive"] in MATCHED]
    if not cells:
        raise PelgromError(f"no matched cells among the descriptions in {cells_dir}")
    for params in cells:
        predicted, row, unit = predict(params, values_csv, libraries)
        measured = read_sigma(values_csv, row)
        good = agrees(measured, predicted)
        passed &= good
        verdict = "agrees" if good else "differs by more than 30 %"
        lines.append(f"{params['cell']}: measured {measured:.4g} {unit}, Pelgrom {predicted:.4g} {unit} "
                     f"(ratio {measured / predicted:.3f}), {verdict}")
    return lines, passed


def kit_libraries(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return {"mos": root / MISMATCH_LIBRARY, "res": root / RESISTOR_LIBRARY, "cap": root / CAPACITOR_LIBRARY}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv")
    args = parser.parse_args(argv)
    try:
        lines, passed = compare_cells(args.cells, args.values, kit_libraries())
    except (PelgromError, KeyError, OSError, ValueError) as error:
        print(f"pelgrom: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
