import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.layout_cases import (draw_capacitor_array, draw_guard_ring, draw_mirror, draw_pair, draw_resistor_array,
                                mirror_order)
from cases.quad_cases import add_finger, build_patched, build_quad, cut_ring, drop_label, move_label, shift_gate
from modcellkit.checks.layout import SECOND_MOMENT_LIMIT, check_layout, check_moments, moments
from modcellkit.describe import load
from modcellkit.layout import detector_quad

ROOT = Path(__file__).resolve().parents[1]
CELL = "pair_case"
PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]
MIRROR = "mirror_case"
RING_CELL = "ring_case"
ARRAY = "resistor_case"
ARRAY_PORTS = ["A1", "A2", "B1", "B2", "VSS"]
CAPACITOR = "capacitor_case"
CAPACITOR_PORTS = ["TA", "TB", "BOT", "VSS"]
DESCRIPTIONS = sorted((ROOT / "cells").glob("*.json")) + sorted((ROOT / "examples").glob("*.json"))
QUAD = ROOT / "blocks" / "detector_quad.json"
QUAD_DEVICES = [f"{device}_{index}" for index in range(1, 5) for device in ("M1", "M1R")] + ["MB"]


def failures(tmp_path, **faults):
    return check_layout(draw_pair(tmp_path / f"{CELL}.gds", CELL, **faults), CELL, "pair")


def pmos_failures(tmp_path, **faults):
    path = draw_pair(tmp_path / f"{CELL}.gds", CELL, device="pmos", **faults)
    return check_layout(path, CELL, "pair", PORTS + ["VDD"])


def mirror_failures(tmp_path, outputs=(4,), **faults):
    path = draw_mirror(tmp_path / f"{MIRROR}.gds", MIRROR, outputs=outputs, **faults)
    ports = ["IREF"] + [f"IOUT{index + 1}" for index in range(len(outputs))] + ["VSS"]
    return check_layout(path, MIRROR, "mirror", ports)


def ring_failures(tmp_path, **faults):
    return check_layout(draw_guard_ring(tmp_path / f"{RING_CELL}.gds", RING_CELL, **faults), RING_CELL,
                        "guard_ring", ["VSS"])


def array_failures(tmp_path, ports=ARRAY_PORTS, **faults):
    path = draw_resistor_array(tmp_path / f"{ARRAY}.gds", ARRAY, **faults)
    return check_layout(path, ARRAY, "resistor_array", ports)


def ladder_failures(tmp_path, segments, **faults):
    ports = [f"T{tap}" for tap in range(segments + 1)] + ["VSS"]
    return array_failures(tmp_path, ports, ladder=segments, **faults)


def capacitor_failures(tmp_path, **faults):
    path = draw_capacitor_array(tmp_path / f"{CAPACITOR}.gds", CAPACITOR, **faults)
    return check_layout(path, CAPACITOR, "capacitor_array", CAPACITOR_PORTS)


def mentions(found, *words):
    return any(all(word in text for word in words) for text in found)


# GOOD LAYOUTS

def test_good_pair_passes(tmp_path):
    assert failures(tmp_path) == []


# BUILT CELLS

def test_cells_have_descriptions():
    assert DESCRIPTIONS, f"no descriptions in {ROOT / 'cells'}"


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=[path.stem for path in DESCRIPTIONS])
def test_built_cell_passes(description):
    params = load(description).params()
    path = ROOT / "build" / "gds" / f"{params['cell']}.gds"
    assert path.is_file(), f"{path} is missing, run make cells"
    assert check_layout(path, params["cell"], params["primitive"], params["ports"]) == []


# GUARD RING

@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_with_grid_gap_fails(tmp_path, layer):
    assert mentions(failures(tmp_path, ring_gap=layer), "no closed ptap ring")


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_in_touching_pieces_passes(tmp_path, layer):
    assert failures(tmp_path, ring_gap=layer, gap=0) == []


@pytest.mark.parametrize("ring_shift, closed", [(40000, False), (300, True)])
def test_ring_must_enclose_the_gates(tmp_path, ring_shift, closed):
    found = failures(tmp_path, ring_shift=ring_shift)
    assert mentions(found, "no closed ptap ring") is not closed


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
    ("ABBABAAB", {"A": 5}),
    ("ABBABAAB", {"A": -5}),
    ("ABBABAAB", {"B": 5}),
    ("BAABABBA", {"A": 5}),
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


# SECOND MOMENTS

def test_spread_pair_passes_and_nested_pair_fails(tmp_path):
    assert failures(tmp_path, pattern="ABBABAAB") == []
    assert mentions(failures(tmp_path, pattern="ABBAABBA"), "second moments of GB (DB, S) and GA (DA, S)", "limit 5 %")


@pytest.mark.parametrize("outputs", [(4,), (4, 4, 4, 4)], ids=["1to1", "1to1to1to1to1"])
def test_nested_mirror_fails(tmp_path, outputs):
    found = mirror_failures(tmp_path, outputs, order=mirror_order(4, outputs))
    assert len(found) == 1 and mentions(found, "second moments of IREF (I", "limit 5 %")


def test_report_gives_centroid_and_rms_distance(tmp_path):
    report = []
    path = draw_mirror(tmp_path / "mirror_case.gds", "mirror_case")
    assert check_layout(path, "mirror_case", "mirror", ["IREF", "IOUT1", "VSS"], report) == []
    assert len(report) == 2
    assert mentions(report, "IREF (IOUT1, VSS): centroid off by (0.0, 0.0) nm", "rms distance", "+0.0 %")


def line(*xs):
    return [(x, 0) for x in xs]


def test_moments_hand_values():
    # A at 0 and 4, B at 1 and 3: the centre is 2, A's mean square 4, B's 1, the outermost gate 2 away
    figures = moments({"A": line(0, 4), "B": line(1, 3)}, "A")
    assert figures["A"] == ((0, 0), 2.0, 0.0)
    assert figures["B"] == ((0, 0), 1.0, -0.75)


@pytest.mark.parametrize("difference, fails", [(SECOND_MOMENT_LIMIT + 0.001, True),
                                               (SECOND_MOMENT_LIMIT - 0.001, False),
                                               (-SECOND_MOMENT_LIMIT - 0.001, True)])
def test_moment_limit(difference, fails):
    figures = {"R": ((0, 0), 1.0, 0.0), "O": ((0, 0), 1.0, difference)}
    assert bool(check_moments(figures)) is fails


def test_outputs_apart_from_each_other_fail():
    # each output within 3 % of the reference, but 6 % from the other
    figures = {"R": ((0, 0), 1.0, 0.0), "O1": ((0, 0), 1.0, 0.03), "O2": ((0, 0), 1.0, -0.03)}
    assert check_moments(figures) == [
        "second moments of O2 and O1 differ by 6.0 % of the squared half-length (limit 5 %)"]


@pytest.mark.parametrize("first, second, pair", [(0.06, -0.01, "O2 and O1"), (-0.01, 0.06, "O1 and O2")])
def test_moment_farthest_devices_are_reported(first, second, pair):
    figures = {"R": ((0, 0), 1.0, 0.0), "O1": ((0, 0), 1.0, first), "O2": ((0, 0), 1.0, second)}
    assert check_moments(figures) == [f"second moments of {pair} differ by 7.0 % of the squared half-length (limit 5 %)"]


# MIRRORS

@pytest.mark.parametrize("outputs", [(4,), (8,), (4, 4, 4, 4)], ids=["1to1", "1to2", "1to1to1to1to1"])
def test_good_mirror_passes(tmp_path, outputs):
    assert mirror_failures(tmp_path, outputs) == []


@pytest.mark.parametrize("kept, end", [(["right"], "left end"), (["left"], "right end")])
def test_mirror_missing_dummy_fails(tmp_path, kept, end):
    assert mentions(mirror_failures(tmp_path, dummies=kept), end, "not a dummy")


@pytest.mark.parametrize("order", [("IREF",) * 4 + ("IOUT1",) * 4, ("IOUT1",) * 4 + ("IREF",) * 4])
def test_mirror_reference_at_row_end_fails(tmp_path, order):
    assert mentions(mirror_failures(tmp_path, order=order), "centroid", "IREF (IREF, VSS)", "IREF (IOUT1, VSS)")


@pytest.mark.parametrize("output, offset", [("IOUT1", -5), ("IOUT3", 5)])
def test_mirror_output_one_grid_off_centre_fails(tmp_path, output, offset):
    found = mirror_failures(tmp_path, (4, 4, 4, 4), shift={output: offset})
    assert len(found) == 1
    assert mentions(found, "centroid", f"IREF ({output}, VSS)", "5.0 nm apart")


@pytest.mark.parametrize("output, offset", [("IOUT1", -4), ("IOUT3", 4)])
def test_mirror_output_inside_grid_passes(tmp_path, output, offset):
    assert mirror_failures(tmp_path, (4, 4, 4, 4), shift={output: offset}) == []


def test_mirror_output_gate_off_iref_fails(tmp_path):
    assert mentions(mirror_failures(tmp_path, gates={"IOUT1": "GA"}), "GA")


def test_mirror_source_off_vss_fails(tmp_path):
    assert mentions(mirror_failures(tmp_path, source="S"), "VSS")


# PMOS PAIRS

def test_good_pmos_pair_passes(tmp_path):
    assert pmos_failures(tmp_path) == []


@pytest.mark.parametrize("kept, missing", [(("ntap",), "ptap"), (("ptap",), "ntap")])
def test_pmos_pair_missing_ring_fails(tmp_path, kept, missing):
    assert mentions(pmos_failures(tmp_path, rings=kept), f"no closed {missing} ring")


@pytest.mark.parametrize("layer", ["Activ", "NWell"])
def test_pmos_ntap_ring_with_grid_gap_fails(tmp_path, layer):
    assert pmos_failures(tmp_path, ntap_gap=layer) == ["no closed ntap ring around the 18 gates"]


@pytest.mark.parametrize("layer", ["Activ", "NWell"])
def test_pmos_ntap_ring_in_touching_pieces_passes(tmp_path, layer):
    assert pmos_failures(tmp_path, ntap_gap=layer, gap=0) == []


# GUARD RING CELLS

def test_good_ring_cell_passes(tmp_path):
    assert ring_failures(tmp_path) == []


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_cell_with_grid_gap_fails(tmp_path, layer):
    assert ring_failures(tmp_path, ring_gap=layer) == ["no closed ptap ring around the 0 gates"]


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_cell_in_touching_pieces_passes(tmp_path, layer):
    assert ring_failures(tmp_path, ring_gap=layer, gap=0) == []


@pytest.mark.parametrize("overlap", [1250, 5])
def test_ring_cell_with_gate_fails(tmp_path, overlap):
    assert mentions(ring_failures(tmp_path, gate_overlap=overlap), "holds no gate", "has 1")


def test_ring_cell_with_poly_touching_activ_passes(tmp_path):
    assert ring_failures(tmp_path, gate_overlap=0) == []


# RESISTOR ARRAYS

def test_good_resistor_array_passes(tmp_path):
    assert array_failures(tmp_path) == []


@pytest.mark.parametrize("segments", [4, 16])
def test_good_ladder_passes(tmp_path, segments):
    assert ladder_failures(tmp_path, segments) == []


@pytest.mark.parametrize("pattern, shift", [
    ("ABBA", {"A": 5}),
    ("ABBA", {"A": -5}),
    ("ABBA", {"B": 5}),
    ("BAAB", {"A": 5}),
])
def test_resistor_centroids_one_grid_apart_fail(tmp_path, pattern, shift):
    found = array_failures(tmp_path, pattern=pattern, shift=shift)
    assert found == ["centroids of A and B are 5.0 nm apart (dx 5.0 nm, dy 0.0 nm, grid 5 nm)"]


@pytest.mark.parametrize("shift", [{"A": 4}, {"A": -4}, {"B": 4}])
def test_resistor_centroids_inside_grid_pass(tmp_path, shift):
    assert array_failures(tmp_path, shift=shift) == []


def test_resistors_side_by_side_fail(tmp_path):
    assert mentions(array_failures(tmp_path, pattern="AABB"), "centroids of A and B")


@pytest.mark.parametrize("kept, end", [(["right"], "left end"), (["left"], "right end")])
def test_resistor_array_missing_dummy_fails(tmp_path, kept, end):
    assert mentions(array_failures(tmp_path, dummies=kept), end, "not a dummy on VSS")


def test_resistor_dummy_on_port_fails(tmp_path):
    found = array_failures(tmp_path, left_dummy=("A1", "VSS"))
    assert found == ["left end segment joins A1 and VSS and is not a dummy on VSS"]


def test_third_resistor_in_row_fails(tmp_path):
    found = array_failures(tmp_path, pattern="ABCBA")
    assert found == ["segment joining C1 and C2 belongs to neither A nor B"]


# Each extra segment lies on no path from A1 to A2 or from B1 to B2. The stubs hang off A1 and A2
# with their far heads floating or on VSS, and the bridge runs from B1 to the joint of A.
@pytest.mark.parametrize("extra", [
    [(0, "A1", "stub_left"), (4, "A2", "stub_right")],
    [(0, "A1", "VSS"), (4, "A2", "VSS")],
    [(2, "B1", "a1")],
], ids=["floating_stubs", "stubs_to_vss", "bridge"])
def test_segment_off_the_chain_fails(tmp_path, extra):
    assert mentions(array_failures(tmp_path, extra=extra), "not joined by one unbranched chain")


@pytest.mark.parametrize("resistor", ["A", "B"])
def test_open_joint_fails(tmp_path, resistor):
    found = array_failures(tmp_path, broken=resistor)
    assert mentions(found, f"{resistor}1 and {resistor}2 are not joined")


@pytest.mark.parametrize("segments, swap", [(4, (1, 2)), (4, (0, 4)), (16, (7, 8))])
def test_ladder_with_swapped_taps_fails(tmp_path, segments, swap):
    found = ladder_failures(tmp_path, segments, swap=swap)
    assert mentions(found, "ladder segments do not join consecutive taps")


@pytest.mark.parametrize("gap", [1, 5])
def test_body_touching_one_head_fails(tmp_path, gap):
    assert array_failures(tmp_path, head_gap=gap) == ["resistor body at (2.000, 0.000) um touches 1 heads"]


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_resistor_ring_with_grid_gap_fails(tmp_path, layer):
    assert array_failures(tmp_path, ring_gap=layer) == ["no closed ptap ring around the 6 resistor bodies"]


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_resistor_ring_in_touching_pieces_passes(tmp_path, layer):
    assert array_failures(tmp_path, ring_gap=layer, gap=0) == []


@pytest.mark.parametrize("ring_shift, closed", [(20000, False), (300, True)])
def test_resistor_ring_must_enclose_the_bodies(tmp_path, ring_shift, closed):
    found = array_failures(tmp_path, ring_shift=ring_shift)
    assert mentions(found, "no closed ptap ring around the 6 resistor bodies") is not closed


# CAPACITOR ARRAYS

@pytest.mark.parametrize("active", [2, 4])
def test_good_capacitor_array_passes(tmp_path, active):
    assert capacitor_failures(tmp_path, active=active) == []


@pytest.mark.parametrize("active", [2, 4])
def test_capacitor_array_on_topmetal2_passes(tmp_path, active):
    assert capacitor_failures(tmp_path, active=active, wiring="TopMetal2") == []


# Both B units of a 2 x 2 array, one in each row, so each row's TA line is tried.
@pytest.mark.parametrize("site", [(2, 1), (1, 2)])
def test_topmetal2_line_joining_b_unit_to_ta_fails(tmp_path, site):
    found = capacitor_failures(tmp_path, wiring="TopMetal2", joined=[site])
    assert mentions(found, "ports TA and TB are shorted")


def test_capacitor_array_in_halves_fails(tmp_path):
    found = capacitor_failures(tmp_path, active=4, pattern="halves")
    assert found == ["centroids of TA and TB are 10000.0 nm apart (dx 10000.0 nm, dy 0.0 nm, grid 5 nm)"]


# Unit (1, 1) is one of the two TA units of a 2 x 2 array, so moving it by 10 nm moves the TA centroid by 5 nm.
@pytest.mark.parametrize("offset", [(10, 0), (-10, 0), (0, 10), (0, -10)], ids=["right", "left", "up", "down"])
def test_capacitor_centroids_one_grid_apart_fail(tmp_path, offset):
    found = capacitor_failures(tmp_path, shift={(1, 1): offset})
    assert len(found) == 1 and mentions(found, "centroids of TA and TB are 5.0 nm apart")


@pytest.mark.parametrize("offset", [(8, 0), (-8, 0), (0, 8), (5, 0)], ids=["right", "left", "up", "right_5nm"])
def test_capacitor_centroids_inside_grid_pass(tmp_path, offset):
    assert capacitor_failures(tmp_path, shift={(1, 1): offset}) == []


@pytest.mark.parametrize("site", [(1, 0), (0, 1), (3, 2), (0, 0)], ids=["bottom", "left", "right", "corner"])
def test_capacitor_border_unit_on_ta_fails(tmp_path, site):
    column, row = site
    assert capacitor_failures(tmp_path, roles={site: "A"}) == [
        f"border unit at ({column * 5:.3f}, {row * 5:.3f}) um has its top plate on TA and is not a shorted dummy"]


@pytest.mark.parametrize("site", [(0, 0), (2, 3)])
def test_capacitor_grid_with_missing_unit_fails(tmp_path, site):
    found = capacitor_failures(tmp_path, roles={site: "."})
    assert found == ["15 MIM units do not fill a grid of 4 x 4 with a dummy ring"]


def test_capacitor_floating_top_plate_fails(tmp_path):
    found = capacitor_failures(tmp_path, roles={(1, 1): "F"})
    assert mentions(found, "inner unit at (5.000, 5.000) um has its top plate on", "neither TA nor TB")


@pytest.mark.parametrize("site", [(1, 1), (2, 1)], ids=["TA", "TB"])
def test_capacitor_bottom_plate_off_bot_fails(tmp_path, site):
    column, row = site
    found = capacitor_failures(tmp_path, islands=[site])
    assert len(found) == 1
    assert mentions(found, f"unit at ({column * 5:.3f}, {row * 5:.3f}) um has its bottom plate on", "not BOT")


@pytest.mark.parametrize("active, counts", [(2, "TA has 3 units and TB 1"), (4, "TA has 9 units and TB 7")])
def test_capacitor_unequal_counts_fail(tmp_path, active, counts):
    assert capacitor_failures(tmp_path, active=active, roles={(2, 1): "A"}) == [counts]


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_capacitor_ring_with_grid_gap_fails(tmp_path, layer):
    assert capacitor_failures(tmp_path, ring_gap=layer) == ["no closed ptap ring around the 16 MIM units"]


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_capacitor_ring_in_touching_pieces_passes(tmp_path, layer):
    assert capacitor_failures(tmp_path, ring_gap=layer, gap=0) == []


def test_capacitor_array_without_mim_fails(tmp_path):
    assert capacitor_failures(tmp_path, mim=False) == ["no MIM units in the cell"]


def test_ring_cell_judged_as_capacitor_array_fails(tmp_path):
    path = draw_guard_ring(tmp_path / f"{RING_CELL}.gds", RING_CELL)
    assert check_layout(path, RING_CELL, "capacitor_array", CAPACITOR_PORTS) == ["no MIM units in the cell"]


# DETECTOR QUAD

def quad_failures(path, report=None):
    params = load(QUAD).params()
    return check_layout(path, params["cell"], "detector_quad", params["ports"], report)


@pytest.fixture(scope="module")
def built_quad(tmp_path_factory):
    return build_quad(QUAD, tmp_path_factory.mktemp("quad"))


@pytest.fixture
def quad(built_quad, tmp_path):
    return Path(shutil.copy(built_quad, tmp_path / built_quad.name))


def test_built_quad_passes(quad):
    report = []
    assert quad_failures(quad, report) == []
    assert [line.split()[0] for line in report] == QUAD_DEVICES
    assert all("off the array's centre by (0.0, 0.0) nm" in line for line in report)


def test_quad_with_detector_on_one_side_fails(tmp_path, monkeypatch):
    # Detector 1 keeps place 1 in both rows and its replica place -1, so every row still holds one unit a place.
    monkeypatch.setitem(detector_quad.DETECTOR_PLACES, 1, (1, 1))
    found = quad_failures(build_quad(QUAD, tmp_path))
    assert len(found) == 2
    assert mentions(found, "centroids of M1_1 ") and mentions(found, "centroids of M1R_1 ")


# One of M1_1's four gates moved by d shifts its centroid by d / 4 and the
# array's centre by d / 36, so 23 nm leaves them 5.11 nm apart and 22 nm 4.89 nm.
@pytest.mark.parametrize("row, shift, fails", [(0, 23, True), (0, -23, True), (0, 22, False), (0, -22, False),
                                               (1, 23, True), (1, -22, False)])
def test_quad_gate_moved_past_one_grid(quad, row, shift, fails):
    gate = 1 + 2 * (detector_quad.DETECTOR_PLACES[1][row] + 4)
    found = quad_failures(shift_gate(quad, "detector_quad", row, gate, shift))
    if fails:
        assert len(found) == 1 and mentions(found, "centroids of M1_1 ", "5.1 nm apart (dx 5.1 nm, dy 0.0 nm")
    else:
        assert found == []


def test_quad_end_dummy_made_a_device_fails(tmp_path):
    found = quad_failures(build_patched(QUAD, "tests/faults/quad_dummy_device.patch", tmp_path))
    assert mentions(found, "left end: gate on D4 joins inner diffusion VSS and outer diffusion D4 and is not a dummy")


def test_quad_device_with_unit_moved_fails(tmp_path):
    found = quad_failures(build_patched(QUAD, "tests/faults/quad_unit_moved.patch", tmp_path))
    assert mentions(found, "M1_1 ", "has 2 gates, not 4") and mentions(found, "M1_2 ", "has 6 gates, not 4")


# Row 0 is the lower row of the matched array, the last row is MS in the output block.
@pytest.mark.parametrize("row, text", [
    (0, "no closed ptap ring around the 40 gates of the matched array"),
    (-1, "no closed ptap ring around the gates of 28 of the 28 rows outside the matched array"),
], ids=["array", "output_block"])
def test_quad_ring_with_grid_gap_fails(quad, row, text):
    found = quad_failures(cut_ring(quad, "detector_quad", row))
    assert len(found) == 1 and mentions(found, text)


# The next to last row is the follower on OUT4, its drain VDD on the left and its source OUT4 on the right.
def test_quad_island_of_two_gates_without_dummies_fails(quad):
    found = quad_failures(add_finger(quad, "detector_quad", -2))
    assert len(found) == 2
    assert mentions(found, "left end: gate on L4 joins inner diffusion OUT4 and outer diffusion VDD", "not a dummy")
    assert mentions(found, "right end: gate on $", "joins inner diffusion OUT4", "not a dummy")


@pytest.mark.parametrize("label, onto", [("D1", "DR1"), ("DR1", "D1")])
def test_quad_drain_label_on_other_drain_fails(quad, label, onto):
    found = quad_failures(move_label(quad, "detector_quad", label, onto))
    assert len(found) == 1
    assert mentions(found, f"{label} found through the devices is net $", f"label {label} is on D1,DR1")


def test_quad_without_out1_label_fails(quad):
    found = quad_failures(drop_label(quad, "detector_quad", "OUT1"))
    assert mentions(found, "no net labelled OUT1")
    assert mentions(found, "0 devices join VDD and OUT1, so M1_1 cannot be named")


def test_quad_without_rfin1_label_fails(quad):
    found = quad_failures(drop_label(quad, "detector_quad", "RFIN1"))
    assert found == ["no net labelled RFIN1"]


def test_missing_quad_gds_fails(tmp_path):
    path = tmp_path / "detector_quad.gds"
    assert quad_failures(path) == [f"no GDS file {path}"]


def test_truncated_quad_gds_fails(quad):
    quad.write_bytes(quad.read_bytes()[:-100])
    assert mentions(quad_failures(quad), "cannot read")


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
    assert check_layout(path, CELL, "bandgap") == ["no layout check for primitive bandgap"]


# COMMAND LINE

def run_check(tmp_path, gds_dir):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{CELL}.json").write_text(json.dumps({"primitive": "pair", "cell": CELL, "finger_width_um": 0.5,
                                                    "length_um": 0.5, "fingers_per_device": 8}))
    command = [sys.executable, "-m", "modcellkit.checks.layout", "--gds", str(gds_dir), str(cells)]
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
