import math
from pathlib import Path

import pytest

from modcellkit.checks import pelgrom

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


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
    lines, passed = pelgrom.compare_cells(ROOT / "cells", values, pelgrom.kit_libraries())
    print("\n".join(lines))
    assert passed, "\n".join(lines)


# MIRRORS

def test_mirror_sigma_hand_value():
    # 4 um2 a side at gm/I_D 10 /V: threshold 10 x 3.9 mV x 0.707 = 2.758 %, gain 0.5 % x 0.707
    assert pelgrom.mirror_ratio_sigma_pct(3.9, 0.5, 4.0, 4.0, 10.0) == pytest.approx(2.7803, abs=1e-4)


def test_mirror_without_gm_fails():
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.mirror_ratio_sigma_pct(3.9, 0.5, 4.0, 4.0, 0.0)


# RESISTORS

def test_resistor_coefficients_read_from_model():
    assert pelgrom.resistor_coefficients("rppd", CASES / "resistor_models.lib") == (1.5, 0.01, 0.01)


@pytest.mark.parametrize("device", ["rhigh", "nokit_rppd"])
def test_garbled_or_unknown_resistor_model_fails(device):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.resistor_coefficients(device, CASES / "resistor_models.lib")


def test_resistor_segment_hand_value():
    # 2 um x 10 um: 1.5 / sqrt(20), 1 / (sqrt(10) x 2), 1 / (sqrt(2) x 10), in per cent
    assert pelgrom.resistor_segment_sigma_pct((1.5, 0.01, 0.01), 2.0, 10.0) == pytest.approx(0.37749, abs=1e-5)


def test_ratio_of_units_hand_value():
    assert pelgrom.ratio_sigma_pct(0.2, 2) == pytest.approx(0.2)
    assert pelgrom.ratio_sigma_pct(0.2, 8) == pytest.approx(0.1)
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.ratio_sigma_pct(0.2, 0)


# CAPACITORS

def test_capacitor_coefficient_read_from_library():
    assert pelgrom.capacitor_coefficient_pct_um(CASES / "capacitor_models.lib") == pytest.approx(1.0)


def test_capacitor_coefficient_given_twice_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.capacitor_coefficient_pct_um(CASES / "capacitor_models_garbled.lib")
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.capacitor_coefficient_pct_um(tmp_path / "none.lib")
