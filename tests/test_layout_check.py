import json
import subprocess
import sys
from pathlib import Path

import pytest

from cases.layout_cases import draw_pair
from modcellkit.checks.layout import check_layout

ROOT = Path(__file__).resolve().parents[1]
CELL = "pair_case"
PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]


def failures(tmp_path, **faults):
    return check_layout(draw_pair(tmp_path / f"{CELL}.gds", CELL, **faults), CELL, "pair")


def mentions(found, *words):
    return any(all(word in text for word in words) for text in found)


# GOOD LAYOUTS

def test_good_pair_passes(tmp_path):
    assert failures(tmp_path) == []


@pytest.mark.parametrize("cell", ["pair_small", "pair_medium"])
def test_built_pair_passes(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layouts"
    params = json.loads((ROOT / "cells" / "params" / f"{cell}.json").read_text())
    assert check_layout(path, cell, params["primitive"], params["ports"]) == []


# GUARD RING

@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_with_grid_gap_fails(tmp_path, layer):
    assert mentions(failures(tmp_path, ring_gap=layer), "no closed ptap ring")


def test_ring_without_vss_fails(tmp_path):
    found = failures(tmp_path, missing_labels=["VSS"])
    assert mentions(found, "no net labelled VSS") and mentions(found, "not VSS")


# DUMMIES

@pytest.mark.parametrize("kept, end", [(["right"], "left end"), (["left"], "right end")])
def test_missing_dummy_fails(tmp_path, kept, end):
    assert mentions(failures(tmp_path, dummies=kept), end, "not a dummy")


def test_dummy_on_drain_diffusion_fails(tmp_path):
    assert mentions(failures(tmp_path, left_outer="DA"), "left end", "outer diffusion DA")


def test_row_ending_in_drain_fails(tmp_path):
    found = failures(tmp_path, left_gate="DA", left_outer="DA", left_inner="DA")
    assert mentions(found, "left end", "dummy sits on DA")


def test_dummy_gate_on_drain_fails(tmp_path):
    assert mentions(failures(tmp_path, left_gate="DA"), "left end", "dummy gate on DA")


# CENTROIDS

@pytest.mark.parametrize("pattern, shift", [
    ("ABBA", {"A": 5}),
    ("ABBA", {"A": -5}),
    ("ABBA", {"B": 5}),
    ("BAAB", {"A": 5}),
])
def test_centroids_one_grid_apart_fail(tmp_path, pattern, shift):
    found = failures(tmp_path, pattern=pattern, shift=shift)
    assert len(found) == 1
    assert mentions(found, "centroid", "GA (DA, S)", "GB (DB, S)", "5.0 nm apart")


@pytest.mark.parametrize("pattern", ["ABCCBA", "CBAABC", "BCAACB"])
def test_worst_centroid_pair_is_reported(tmp_path, pattern):
    found = failures(tmp_path, pattern=pattern, shift={"A": 5, "C": 10})
    assert mentions(found, "centroids of GB (DB, S) and GC (DC, S) are 10.0 nm apart")


@pytest.mark.parametrize("offset", [1, 4])
def test_centroids_inside_grid_pass(tmp_path, offset):
    assert failures(tmp_path, shift={"A": offset}) == []


# UNREADABLE INPUT

def test_missing_cell_fails(tmp_path):
    path = draw_pair(tmp_path / "other.gds", "other")
    assert check_layout(path, CELL, "pair") == [f"no cell {CELL} in {path}"]


def test_truncated_gds_fails(tmp_path):
    path = draw_pair(tmp_path / f"{CELL}.gds", CELL)
    path.write_bytes(path.read_bytes()[:-100])
    assert mentions(check_layout(path, CELL, "pair"), "cannot read")


def test_missing_file_fails(tmp_path):
    assert mentions(check_layout(tmp_path / "absent.gds", CELL, "pair"), "no GDS file")


def test_cell_without_gates_fails(tmp_path):
    assert failures(tmp_path, pattern="", dummies=[]) == ["no gates in the cell"]


def test_unknown_primitive_fails(tmp_path):
    path = draw_pair(tmp_path / f"{CELL}.gds", CELL)
    assert check_layout(path, CELL, "resistor_array") == ["no layout check for primitive resistor_array"]


# COMMAND LINE

def run_check(tmp_path, gds_dir):
    params = tmp_path / "params"
    params.mkdir()
    (params / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "primitive": "pair", "ports": PORTS}))
    command = [sys.executable, "-m", "modcellkit.checks.layout", "--params", str(params), "--gds", str(gds_dir)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_command_line_fails_without_gds(tmp_path):
    result = run_check(tmp_path, tmp_path / "gds")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "layout check: 1 of 1 cells failed"


def test_command_line_passes_good_pair(tmp_path):
    draw_pair(tmp_path / f"{CELL}.gds", CELL)
    result = run_check(tmp_path, tmp_path)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "layout check: 1 cells passed"
