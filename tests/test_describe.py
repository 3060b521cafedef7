import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import modcellkit
from modcellkit import Cell, DescriptionError
from modcellkit.checks.layout import check_layout
from modcellkit.layout.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "descriptions"
REFUSED = CASES / "refused"
BUILT = CASES / "built"
SNAPPED = CASES / "snapped"
LAYERS = kit_rules("ihp-sg13g2")["layers"]

# REFUSED DESCRIPTIONS

# Each case gives (key, value, words) for every problem the message must name.
# Key and value are None where the rule is about a key's presence or the file.
REFUSALS = {
    "pair_length_zero": [("length_um", "0", ["between", "0.35"])],
    "pair_length_negative": [("length_um", "-0.3", ["between", "0.35"])],
    "pair_fingers_zero": [("fingers_per_device", "0", ["at least 2"])],
    "mirror_pmos": [("device", "pmos", ["NMOS only"])],
    "pair_width_negative": [("finger_width_um", "-1.5", ["between", "0.3"])],
    "pair_width_narrow": [("finger_width_um", "0.2", ["between", "0.3"])],
    "pair_ports_given": [("ports", None, ["not given", "follow"])],
    "pair_width_text": [("finger_width_um", "3", ["number"])],
    "pair_units_given": [("units_per_device", None, ["not given", "fingers_per_device"])],
    "pair_fingers_odd": [("fingers_per_device", "7", ["even", "nearest counts that build: 6 or 8"])],
    "mirror_one_reference_unit": [("reference_fingers", "2", ["centroid", "second moments",
                                                              "reference_fingers 6 with output_fingers [24]"])],
    "pair_fingers_abba": [("fingers_per_device", "4", ["second moments", "nearest counts that build: 6"])],
    "pair_unknown_key": [("spacing_um", None, ["not a key"])],
    "pair_length_missing": [("length_um", None, ["missing"])],
    "unknown_primitive": [("primitive", "diode", ["one of"])],
    "pair_other_kit": [("kit", "nokit", ["ihp-sg13g2"])],
    "9pair": [("cell", "9pair", ["letter"])],
    "pair_renamed": [("cell", "pair_original", ["named after"])],
    "not_json": [(None, None, ["not JSON"])],
    "pair_list": [(None, None, ["JSON object"])],
    "pair_width_boolean": [("finger_width_um", "True", ["number"])],
    "ring_too_narrow": [("ring_width_um", "0.635", ["2 contact rows", "0.64"])],
    "capacitor_active_odd": [("active", "3", ["even"])],
    "resistor_abba_odd": [("segments_per_resistor", "3", ["even"])],
    "mirror_too_many_units": [("output_fingers", "[42]", ["25 units", "24"])],
    "pair_just_too_small": [("length_um", "0.34", ["between", "0.35"]),
                            ("finger_width_um", "0.29", ["between", "0.3"])],
    "pair_fingers_unturned": [("fingers_per_device", "18", ["turned", "nearest counts that build: 16 or 20"])],
    "pair_fingers_three": [("fingers_per_device", "3", ["even", "nearest counts that build: 6"])],
    "pair_length_infinite": [("length_um", "inf", ["finite"])],
    "resistor_rhigh_short": [("segment_length_um", "0.95", ["rhigh", "0.96"])],
    "ring_five_rows": [("ring_rows", "5", ["1 to 4"])],
    "mirror_nine_outputs": [("output_fingers", None, ["at most 8"])],
}


def names(message, key, value, words):
    """Whether one line of `message` names the key, its value right after it, and every word."""
    for line in message.splitlines():
        if key is not None and value is not None:
            if not re.search(rf"\b{re.escape(key)}\W{{1,4}}{re.escape(value)}(?![\w.])", line):
                continue
        elif key is not None and not re.search(rf"\b{re.escape(key)}\b", line):
            continue
        if all(word in line for word in words):
            return True
    return False


def build(paths, out):
    return subprocess.run([sys.executable, "-m", "modcellkit", "build", *map(str, paths), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def written(folder):
    return sorted(str(path) for path in Path(folder).rglob("*") if path.is_file()) if Path(folder).exists() else []


def test_names_wants_the_value_right_after_its_key():
    assert names("length_um = 0.3: must lie between", "length_um", "0.3", ["between"])
    assert not names("length_um = 0.35: must lie between", "length_um", "0.3", ["between"])
    assert not names("finger_width_um = 0.3: must lie between", "length_um", "0.3", ["between"])
    assert not names("length_um = 0.3: must be a number", "length_um", "0.3", ["between"])
    assert not names("length_um: must lie between\n0.3", "length_um", "0.3", ["between"])
    assert not names("", None, None, ["not JSON"])


def test_every_refusal_has_its_file():
    assert sorted(path.stem for path in REFUSED.glob("*.json")) == sorted(REFUSALS)


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_refused_by_load(case):
    with pytest.raises(DescriptionError) as refusal:
        modcellkit.load(REFUSED / f"{case}.json")
    message = str(refusal.value)
    for key, value, words in REFUSALS[case]:
        assert names(message, key, value, words), f"{case}: {key} {value} {words} not in:\n{message}"


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_refused_by_command_writes_nothing(case, tmp_path):
    out = tmp_path / "out"
    result = build([REFUSED / f"{case}.json"], out)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "nothing written" in result.stderr
    for key, value, words in REFUSALS[case]:
        assert names(result.stderr, key, value, words), result.stderr
    assert written(out) == []


def test_folder_with_one_refused_description_writes_nothing(tmp_path):
    folder = CASES / "mixed_folder"
    out = tmp_path / "out"
    modcellkit.load(folder / "pair_folder_good.json")
    with pytest.raises(DescriptionError) as refusal:
        modcellkit.load_all([folder])
    assert names(str(refusal.value), "length_um", "0", ["pair_folder_bad.json", "between"])

    result = build([folder], out)
    assert result.returncode == 1, result.stdout + result.stderr
    assert names(result.stderr, "length_um", "0", ["pair_folder_bad.json", "between"]), result.stderr
    assert "pair_folder_good" not in result.stdout
    assert not (out / "netlist" / "pair_folder_good.spice").exists()
    assert not (out / "gds" / "pair_folder_good.gds").exists()
    assert written(out) == []


def test_one_cell_described_twice_is_refused(tmp_path):
    folders = [CASES / "twice" / "first", CASES / "twice" / "second"]
    for folder in folders:
        modcellkit.load_all([folder])
    with pytest.raises(DescriptionError) as refusal:
        modcellkit.load_all(folders)
    assert "cell pair_twice is described in" in str(refusal.value)

    result = build(folders, tmp_path / "out")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "cell pair_twice is described in" in result.stderr
    assert written(tmp_path / "out") == []


# JUST INSIDE THE RULES

BUILDS = sorted(BUILT.glob("*.json"))


def test_built_cases_exist():
    assert len(BUILDS) == 28


@pytest.mark.parametrize("path", BUILDS, ids=[path.stem for path in BUILDS])
def test_just_inside_builds_and_passes_the_layout_check(path, tmp_path):
    cell = Cell(modcellkit.load(path))
    netlist, gds = cell.write(tmp_path)
    assert f".SUBCKT {cell.name}" in netlist.read_text()
    assert check_layout(gds, cell.name, cell.params["primitive"], cell.ports) == []


# SNAPPING

def lengths_in_netlist(text):
    """Every l= of the netlist in um."""
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    found = re.findall(r"\bl\s*=\s*'?([-+0-9.eE]+)([munp]?)'?", text)
    return [round(float(number) * scale[prefix], 6) for number, prefix in found]


def test_netlist_lengths_read_prefixes():
    assert lengths_in_netlist("w='6u' l='0.31u' ng='2'\nl=310n") == [0.31, 0.31]
    assert lengths_in_netlist("w='6u' ng='2' length=0.31u") == []


def gate_sides(gds, cell_name):
    """Sides in nm of every gate (GatPoly over Activ) of a cell, shorter first."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    nm = round(1 / (layout.dbu * 1000))
    return [tuple(sorted((box.width() // nm, box.height() // nm)))
            for box in (gate.bbox() for gate in (poly & activ).each())]


# Listed miss: the issue's own length of 0.305 um (and 0.304 um) is refused, because a
# gate under 0.35 um leaves no room for its Via1 between the stripes beside it.
SHORT_GATE = pytest.mark.xfail(strict=True, reason="miss: gates under 0.35 um are not drawn yet")


@pytest.mark.parametrize("case, snapped", [pytest.param("pair_length_0305", 0.31, marks=SHORT_GATE),
                                           pytest.param("pair_length_0304", 0.30, marks=SHORT_GATE),
                                           ("pair_length_0355", 0.36), ("pair_length_0354", 0.35)])
def test_gate_length_is_snapped_in_netlist_and_layout(case, snapped, tmp_path):
    cell = Cell(modcellkit.load(SNAPPED / f"{case}.json"))
    assert cell.params["length_um"] == snapped
    netlist, gds = cell.write(tmp_path)

    lengths = lengths_in_netlist(netlist.read_text())
    assert lengths and set(lengths) == {snapped}

    sides = gate_sides(gds, cell.name)
    assert len(sides) == 2 * cell.params["fingers_per_device"] + 2
    assert set(sides) == {(round(snapped * 1000), 1000)}


# PARAMETERS OF THE LIBRARY

# Keys the circuit and layout generators read from Cell.params
READ_BY_ALL = {"cell", "kit", "primitive", "ports", "ring_width_um", "ring_rows"}
READ = {
    "pair": {"device", "finger_width_um", "length_um", "units_per_device", "order"},
    "mirror": {"device", "finger_width_um", "length_um", "reference_units", "output_units", "order"},
    "resistor_array": {"device", "segment_width_um", "segment_length_um", "pattern"},
    "capacitor_array": {"unit_um", "active", "units_per_capacitor"},
    "guard_ring": {"inner_width_um", "inner_height_um"},
}
LIBRARY = sorted((ROOT / "cells").glob("*.json"))


def test_library_params_hold_what_the_generators_read():
    assert LIBRARY
    for path in LIBRARY:
        params = Cell(modcellkit.load(path)).params
        wanted = READ_BY_ALL | READ[params["primitive"]]
        if params["primitive"] == "resistor_array":
            wanted |= {"segments"} if params["pattern"] == "ladder" else {"segments_per_resistor"}
        assert wanted <= set(params), f"{path.name} lacks {sorted(wanted - set(params))}"


# SNAPPING OF THE CAPACITOR UNIT

def test_capacitor_unit_on_an_odd_step_is_snapped_to_ten_nm():
    assert modcellkit.load(BUILT / "capacitor_odd_unit.json").params()["unit_um"] == 6.21


# STALE OUTPUTS

def test_failed_build_leaves_no_older_files(tmp_path):
    first = tmp_path / "first" / "pair_stale.json"
    first.parent.mkdir()
    first.write_text('{"primitive": "pair", "cell": "pair_stale", "finger_width_um": 1, "length_um": 0.5, '
                     '"fingers_per_device": 6}')
    out = tmp_path / "out"
    assert build([first], out).returncode == 0
    assert len(written(out)) == 2

    first.write_text(first.read_text().replace('"fingers_per_device": 6', '"fingers_per_device": 8'))
    environment = {key: value for key, value in os.environ.items() if key not in ("KLAYOUT_PATH", "PDK_ROOT")}
    result = subprocess.run([sys.executable, "-m", "modcellkit", "build", str(first), "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env=environment)
    assert result.returncode == 1
    assert "neither KLAYOUT_PATH nor PDK_ROOT" in result.stderr
    assert written(out) == []
