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


# BIAS NODE AT 5 GHZ

OMEGA = 2 * math.pi * detector.FREQUENCY
FLOATING = detector.gate_impedance(1e-30)  # a gate that draws nothing


def test_gate_impedances_by_hand():
    # 100 ohm of Cgg alone, and a large CC that leaves RT || 50 ohm on a small Cgg
    assert detector.gate_impedance(1 / (OMEGA * 100)) == pytest.approx(-100j)
    assert detector.gate_impedance(1e-18, 1e-6, 50.0) == pytest.approx(25, abs=1e-3)


def test_vb_without_gates_is_the_rg_and_capacitance_divider():
    rg, cvb, cmb = 1000.0, 0.75e-12, 0.25e-12
    held = 1 / (1j * OMEGA * (cvb + cmb))
    transfer, share = detector.bias_node(rg, cvb, cmb, {"G1": FLOATING}, "G1")
    assert transfer == {"VB": pytest.approx(held / (rg + held), rel=1e-9)}
    assert share == pytest.approx(0.75, rel=1e-9)


def test_bias_node_meets_kirchhoff_at_vb_and_at_the_other_gate():
    rg, cvb, cmb = 2000.0, 0.5e-12, 0.1e-12
    other = detector.gate_impedance(0.2e-12)
    transfer, share = detector.bias_node(rg, cvb, cmb, {"G1": other, "GR1": other}, "G1")
    vb, gate = transfer["VB"], transfer["GR1"]
    assert (1 - vb) / rg == pytest.approx(vb * 1j * OMEGA * (cvb + cmb) + (vb - gate) / rg, rel=1e-9)
    assert (vb - gate) / rg == pytest.approx(gate / other, rel=1e-9)
    total = 1j * OMEGA * (cvb + cmb) + 2 / (rg + other)
    assert share == pytest.approx(OMEGA * cvb / abs(total), rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.01, 0.002), (0.002, 0.01)])
def test_worst_gate_is_the_larger_in_both_orders(first, second):
    transfer = {"VB": 0.5, "G2": first, "GR1": -1j * second}
    assert detector.worst_gate_db(transfer) == pytest.approx(-40)


def test_quad_coupling_sees_more_at_vb_than_at_any_gate():
    vb, gate, share = detector.coupling(50.0, 1e-12, 80e-15, 3500.0, 0.7e-12)
    assert gate < vb < -30
    assert 0 < share < 1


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
           "current_per_detector_ua": 20, "load_tau_ns": 4, "vb_coupling_db": -40, "replica_coupling_db": -55,
           "decoupling_share": 0.9}


def test_figures_inside_every_row_and_aim_pass():
    assert detector.misses(FIGURES) == []


@pytest.mark.parametrize("name, value", [("flat_db", 1.01), ("spread_3sigma_db", 1.01), ("s11_db", -9.9),
                                         ("replica_coupling_db", -29.9)])
def test_figure_just_past_its_row_misses(name, value):
    found = detector.misses(dict(FIGURES, **{name: value}))
    assert len(found) == 1 and found[0].startswith(name) and "(row:" in found[0]


@pytest.mark.parametrize("name, value", [("resp_m40", 999.9), ("video_bw_mhz", 1.99),
                                         ("current_per_detector_ua", 25.1), ("vb_coupling_db", -29.9)])
def test_figure_past_its_row_misses_the_row_and_the_aim(name, value):
    found = detector.misses(dict(FIGURES, **{name: value}))
    assert sorted(kind for kind in ("(row:", "(aim:") if any(kind in miss for miss in found)) == ["(aim:", "(row:"]


@pytest.mark.parametrize("name, inside, past", [("resp_m40", 2500.1, 2499.9), ("video_bw_mhz", 10.01, 9.99),
                                                ("current_per_detector_ua", 22.99, 23.01),
                                                ("load_tau_ns", 5.99, 6.01), ("vb_coupling_db", -36.1, -35.9),
                                                ("decoupling_share", 0.81, 0.79)])
def test_figure_at_its_aim(name, inside, past):
    assert detector.misses(dict(FIGURES, **{name: inside})) == []
    found = detector.misses(dict(FIGURES, **{name: past}))
    assert len(found) == 1 and found[0].startswith(name) and "(aim:" in found[0]


def test_figure_missing_from_a_prediction_fails():
    figures = dict(FIGURES)
    del figures["decoupling_share"]
    with pytest.raises(KeyError):
        detector.misses(figures)


# INPUTS

@pytest.mark.parametrize("change", [{"cvb": 0.0}, {"cmb": -1e-15}, {"rg": float("nan")}, {"driven": "G5"}])
def test_garbled_bias_node_fails(change):
    inputs = dict(rg=3500.0, cvb=0.7e-12, cmb=80e-15, gates={"G1": FLOATING, "GR1": FLOATING}, driven="G1")
    with pytest.raises(detector.SizingError):
        detector.bias_node(**dict(inputs, **change))


@pytest.mark.parametrize("cg, cc, rt", [(0.0, None, None), (80e-15, 1e-12, None), (80e-15, -1e-12, 50.0),
                                        (80e-15, 1e-12, "50")])
def test_garbled_gate_fails(cg, cc, rt):
    with pytest.raises(detector.SizingError):
        detector.gate_impedance(cg, cc, rt)


def test_no_other_gate_fails():
    with pytest.raises(detector.SizingError):
        detector.worst_gate_db({"VB": 0.01})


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
