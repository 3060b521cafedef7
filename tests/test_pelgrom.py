import json
import math
import os
from pathlib import Path

import pytest

from modcellkit.checks import pelgrom

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pelgrom.MISMATCH_LIBRARY


def test_coefficients_read_from_library():
    assert pelgrom.threshold_coefficient_mv_um("nmos", CASES / "mismatch.lib") == pytest.approx(3.9)
    assert pelgrom.threshold_coefficient_mv_um("pmos", CASES / "mismatch.lib") == pytest.approx(2.2)


@pytest.mark.parametrize("device", ["nmos", "pmos", "nokit_nmos"])
def test_garbled_or_unknown_coefficient_fails(device):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.threshold_coefficient_mv_um(device, CASES / "mismatch_garbled.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.threshold_coefficient_mv_um("nmos", tmp_path / "none.lib")


def test_pair_sigma_hand_value():
    # two devices of 2 um2 at 3.9 mV um: each 2.76 mV, the difference 3.9 mV
    assert pelgrom.pair_offset_sigma_uv(3.9, 4.0, 0.5) == pytest.approx(3900.0)
    assert pelgrom.pair_offset_sigma_uv(3.9, 16.0, 1.0) == pytest.approx(3900 * math.sqrt(2) / 4)


def test_zero_area_fails():
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.pair_offset_sigma_uv(3.9, 0.0, 0.5)


@pytest.mark.parametrize("ratio, expected", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_tolerance_edges(ratio, expected):
    assert pelgrom.agrees(1000 * ratio, 1000) is expected


def test_sigma_read_and_garbled_value_fails():
    assert pelgrom.read_sigma(CASES / "values_pairs.csv", "pair_sigma_small") == 4200
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.read_sigma(CASES / "values_pairs.csv", "pair_sigma_medium")
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.read_sigma(CASES / "values_pairs.csv", "pair_sigma_large")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.read_sigma(tmp_path / "values.csv", "pair_sigma_small")


def test_signed_off_cells_agree_with_pelgrom():
    values = ROOT / "build/signoff/primitives/spec/values.csv"
    assert values.exists(), "run `make signoff` first: the sampled sigma comes from its run"
    lines, passed = pelgrom.compare_cells(ROOT / "cells/params", values, KIT_LIBRARY)
    print("\n".join(lines))
    assert passed, "\n".join(lines)
