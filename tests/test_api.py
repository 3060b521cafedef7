import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import modcellkit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT = os.environ.get("PDK_ROOT", "/opt/pdk")
SIZES = {"finger_width_um": 1, "length_um": 0.5, "fingers_per_device": 8}


def environment(**changes):
    env = {key: value for key, value in os.environ.items() if key not in ("KLAYOUT_PATH", "PDK_ROOT")}
    env.update({key: value for key, value in changes.items() if value is not None})
    return env


def shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index))
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def same_geometry(first, second):
    one, other = shapes(first), shapes(second)
    return one.keys() == other.keys() and all((one[key] ^ other[key]).is_empty() for key in one)


def test_cell_reports_its_ports():
    cell = modcellkit.pair("api_pair", **SIZES)
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    assert cell.params["order"] == "ABBABAAB"


def test_klayout_writes_the_gds_the_venv_writes(tmp_path):
    venv = modcellkit.pair("klayout_pair", **SIZES).write_gds(tmp_path / "venv")
    result = subprocess.run(["klayout", "-zz", "-r", str(CASES / "klayout_api.py"), "-rd", f"root={ROOT}",
                             "-rd", f"out={tmp_path / 'klayout'}"], capture_output=True, text=True, timeout=300,
                            env=environment(PDK_ROOT=KIT))
    assert result.returncode == 0, result.stderr
    assert "netlist: the netlist is written by Hdl21" in result.stdout
    assert "bad: finger_width_um = '1' must be a number" in result.stdout
    assert same_geometry(venv, tmp_path / "klayout" / "klayout_pair.gds")


def test_pcells_register_from_pdk_root_alone(tmp_path):
    code = f"import modcellkit; print(modcellkit.pair('alone', **{SIZES!r}).write_gds({str(tmp_path)!r}))"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=300,
                            env=environment(PDK_ROOT=KIT), cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(tmp_path / "alone.gds")


def test_no_kit_path_fails_and_writes_nothing(tmp_path):
    code = f"import modcellkit; modcellkit.pair('nokit_pair', **{SIZES!r}).write_gds({str(tmp_path)!r})"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=300,
                            env=environment(), cwd=ROOT)
    assert result.returncode == 1
    assert "neither KLAYOUT_PATH nor PDK_ROOT is set" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_wrong_kit_folder_fails(tmp_path):
    code = f"import modcellkit; modcellkit.pair('nokit_pair', **{SIZES!r}).write_gds({str(tmp_path)!r})"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=300,
                            env=environment(PDK_ROOT=str(tmp_path / "nokit")), cwd=ROOT)
    assert result.returncode == 1
    assert "no SG13_dev PCell library" in result.stderr


def test_refused_cell_raises_before_anything_is_drawn():
    with pytest.raises(modcellkit.DescriptionError, match="fingers_per_device = 7"):
        modcellkit.pair("odd", finger_width_um=1, length_um=0.5, fingers_per_device=7)


def test_show_prints_the_derived_order():
    result = subprocess.run([sys.executable, "-m", "modcellkit", "show", "examples/example_pair.json"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "  order: ABB-AAB" in result.stdout.splitlines()


def test_show_refuses_a_garbled_description(tmp_path):
    (tmp_path / "garbled.json").write_text("{\"primitive\": \"pair\",")
    result = subprocess.run([sys.executable, "-m", "modcellkit", "show", str(tmp_path / "garbled.json")], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "is not JSON" in result.stderr


def test_pcells_found_in_the_second_entry_of_klayout_path(tmp_path):
    code = f"import modcellkit; print(modcellkit.pair('second', **{SIZES!r}).write_gds({str(tmp_path)!r}))"
    search = os.pathsep.join([str(tmp_path / "nokit"), os.path.join(KIT, "ihp-sg13g2", "libs.tech", "klayout")])
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=300,
                            env=environment(KLAYOUT_PATH=search), cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "second.gds").is_file()
