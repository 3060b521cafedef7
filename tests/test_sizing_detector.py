import csv
import json
import math
from pathlib import Path

import pytest

from modcellkit.sizing import detector

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VALUES = ROOT / "build/signoff/detector_quad/spec/values.csv"


# FORMULAS

def test_responsivity_is_the_square_law_with_a_matched_source():
    # Weak inversion: gm' = I / (n V_T)^2. A matched source and no coupling loss put half
    # the EMF on the gate, so the plan's formula I RL RS / (2 (n V_T)^2) must come out.
    current, n_vt, rl = 2e-6, 0.034, 250e3
    expected = current * rl * 50 / (2 * n_vt ** 2)
    found = detector.responsivity(current / n_vt ** 2, 1e15, rl, 1.0, 0.5)
    assert found == pytest.approx(expected, rel=1e-9)


def test_responsivity_sees_rl_parallel_the_output_resistance():
    alone = detector.responsivity(1e-3, 1e15, 200e3, 1.0, 0.5)
    assert detector.responsivity(1e-3, 200e3, 200e3, 1.0, 0.5) == pytest.approx(alone / 2)


def test_input_network_of_a_bare_termination():
    zin, transfer = detector.input_network(50.0, 1e-18, 1e-18, 1e12)
    assert abs(zin - 50) < 1e-3
    assert detector.s11_db(zin) < -60


def test_s11_of_100_ohm_is_minus_9_5_db():
    assert detector.s11_db(100.0) == pytest.approx(20 * math.log10(1 / 3))


def test_video_of_two_equal_poles():
    # Two equal poles p meet -3 dB at p sqrt(sqrt(2) - 1)
    pole_hz = 10e6
    load_tau = 1 / (2 * math.pi * pole_hz)
    conductance = 2 * math.pi * detector.LOAD_F * pole_hz
    assert detector.video_mhz(load_tau, conductance) == pytest.approx(10 * math.sqrt(math.sqrt(2) - 1))


@pytest.mark.parametrize("load_tau, conductance", [(1e-9, 2e-5), (2e-8, 2e-4)])
def test_video_follows_the_slower_pole_in_both_orders(load_tau, conductance):
    slower = min(1 / (2 * math.pi * load_tau), conductance / (2 * math.pi * detector.LOAD_F)) / 1e6
    found = detector.video_mhz(load_tau, conductance)
    assert 0.9 * slower < found < slower


def test_flatness_grows_with_drive():
    assert detector.flatness_db(0.5, 0.03) > detector.flatness_db(0.5, 0.05) > 0


# CURVES

def test_gate_voltage_interpolates_a_rising_curve():
    pairs = [(0.0, 1e-9), (0.1, 1e-8), (0.2, 1e-7)]
    assert detector.gate_voltage(pairs, 5.5e-8) == pytest.approx(0.15)


def test_gate_voltage_off_the_curve_fails():
    with pytest.raises(detector.SizingError):
        detector.gate_voltage([(0.0, 1e-9), (0.1, 1e-8)], 1e-6)


def test_drain_current_interpolates_a_curve():
    pairs = [(0.0, 1e-9), (0.1, 1e-8), (0.2, 1e-7)]
    assert detector.drain_current(pairs, 0.15) == pytest.approx(5.5e-8)


@pytest.mark.parametrize("vgs", [-0.001, 0.201])
def test_drain_current_off_the_curve_fails(vgs):
    with pytest.raises(detector.SizingError):
        detector.drain_current([(0.0, 1e-9), (0.1, 1e-8), (0.2, 1e-7)], vgs)


def test_solve_without_a_sign_change_fails():
    with pytest.raises(detector.SizingError):
        detector.solve(lambda value: value + 1, 0, 1, "case")


def test_derivatives_of_an_exponential():
    n_vt = 0.035
    pairs = [(index * 0.001, 1e-9 * math.exp(index * 0.001 / n_vt)) for index in range(601)]
    current, gm, gm_slope = detector.derivatives(pairs, 0.3)
    assert gm == pytest.approx(current / n_vt, rel=1e-3)
    assert gm_slope == pytest.approx(current / n_vt ** 2, rel=1e-3)


# ROWS

FIGURES = {"resp_m40": 3000, "flat_db": 0.5, "spread_3sigma_db": 0.5, "s11_db": -15, "video_bw_mhz": 12,
           "current_per_detector_ua": 20, "load_tau_ns": 4}


def test_figures_inside_every_row_and_aim_pass():
    assert detector.misses(FIGURES) == []


@pytest.mark.parametrize("name, value", [("flat_db", 1.01), ("spread_3sigma_db", 1.01), ("s11_db", -9.9)])
def test_figure_just_past_its_row_misses(name, value):
    found = detector.misses(dict(FIGURES, **{name: value}))
    assert len(found) == 1 and found[0].startswith(name) and "(row:" in found[0]


@pytest.mark.parametrize("name, value", [("resp_m40", 999.9), ("video_bw_mhz", 1.99),
                                         ("current_per_detector_ua", 25.1)])
def test_figure_past_its_row_misses_the_row_and_the_aim(name, value):
    found = detector.misses(dict(FIGURES, **{name: value}))
    assert sorted(kind for kind in ("(row:", "(aim:") if any(kind in miss for miss in found)) == ["(aim:", "(row:"]


@pytest.mark.parametrize("name, inside, past", [("resp_m40", 2500.1, 2499.9), ("video_bw_mhz", 10.01, 9.99),
                                                ("current_per_detector_ua", 22.99, 23.01),
                                                ("load_tau_ns", 5.99, 6.01)])
def test_figure_at_its_aim(name, inside, past):
    assert detector.misses(dict(FIGURES, **{name: inside})) == []
    found = detector.misses(dict(FIGURES, **{name: past}))
    assert len(found) == 1 and found[0].startswith(name) and "(aim:" in found[0]


# INPUTS

def test_missing_limits_fail(tmp_path):
    with pytest.raises(detector.SizingError):
        detector.corners(tmp_path / "none.toml")


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(detector.SizingError):
        detector.corners(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(detector.SizingError):
        detector.corners(path)


def test_ngspice_figure_missing_fails():
    deck = "* case\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(detector.SizingError):
        detector.simulate(deck, "/opt/pdk", ["never_printed"])


# AGAINST THE BENCHES

def bench_value(row, corner="tt"):
    assert VALUES.exists(), "run `make signoff` first: the benches' figures come from its run"
    with open(VALUES) as handle:
        found = [float(line[2]) for line in csv.reader(handle) if line[:2] == [row, corner]]
    assert found, f"{VALUES} holds no {row} at {corner}"
    return found


def test_sizing_agrees_with_the_benches_at_tt():
    predicted = json.loads((ROOT / "blocks/detector_quad.json").read_text())["predicted"]["tt"]
    responses = bench_value("resp_m40")
    current = bench_value("current")[0]
    for response in responses:
        assert response / predicted["resp_m40"] == pytest.approx(1, abs=0.25)
    assert current / predicted["current_per_detector_ua"] == pytest.approx(1, abs=0.25)
