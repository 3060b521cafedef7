import math
import re

import pytest

from test_detector_small_signal import BENCHES, CASES, run_deck

DETECTORS = range(1, 5)
QUIET = 1e-3  # -60 dB on every pair a test leaves alone
DEAD = {"gate_gain2": "rf_coupling_db", "video_gain3": "if_crosstalk_db"}  # gain set to 0
PAIR = re.compile(r"^pair (\w+) to (.+): (\S*) dB$", re.MULTILINE)


# STAND-IN RUNS

def quiet_params():
    params = {}
    for driven in DETECTORS:
        params[f"gate_gain{driven}"] = 2
        params[f"video_gain{driven}"] = 0.5
        params[f"rf_g{driven}_vb"] = QUIET
        for other in DETECTORS:
            params[f"rf_g{driven}_gr{other}"] = QUIET
            params[f"if_d{driven}_ref{other}"] = 0
            if other != driven:
                params[f"rf_g{driven}_g{other}"] = QUIET
                params[f"if_d{driven}_out{other}"] = QUIET
    return params


def run_isolation(tmp_path, cells="isolation_standins.sp", **changes):
    """Run the bench on the stand-ins; return its figures, its pairs (driven, victim) -> dB, its log and the params."""
    params = {**quiet_params(), **changes}
    header = [".param vdd=1.2 " + " ".join(f"{name}={value!r}" for name, value in params.items()),
              f".include {CASES / cells}"]
    figures, log = run_deck(tmp_path, BENCHES / "isolation.sp", header)
    pairs = {(driven, victim): float(value) if value else None for driven, victim, value in PAIR.findall(log)}
    return figures, pairs, log, params


def amplitude(decibels):
    return 10 ** (decibels / 20)


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


# CLOSED FORMS

def rf_pairs(params):
    pairs = {}
    for driven in DETECTORS:
        victims = ["vb"] + [f"gr{other}" for other in DETECTORS] + [f"g{other}" for other in DETECTORS
                                                                    if other != driven]
        for victim in victims:
            pairs[f"g{driven}", victim] = decibels(params[f"rf_g{driven}_{victim}"])
    return pairs


def if_pairs(params):
    pairs = {}
    for driven in DETECTORS:
        own = 1 - params[f"if_d{driven}_ref{driven}"]
        for other in DETECTORS:
            if other != driven:
                victim = params[f"if_d{driven}_out{other}"] - params[f"if_d{driven}_ref{other}"]
                pairs[f"d{driven}", f"detector {other}"] = decibels(victim / own)
    return pairs


def check_figures(figures, params):
    assert sorted(figures) == ["if_crosstalk_db", "rf_coupling_db"]
    assert figures["rf_coupling_db"] == pytest.approx([max(rf_pairs(params).values())], abs=0.01)
    assert figures["if_crosstalk_db"] == pytest.approx([max(if_pairs(params).values())], abs=0.01)


# FIGURES NEAR THE LIMIT

@pytest.mark.parametrize("level", [-29.9, -30.1])
def test_rf_coupling_near_the_limit(tmp_path, level):
    figures, _, _, params = run_isolation(tmp_path, rf_g2_g3=amplitude(level))
    assert max(rf_pairs(params).values()) == pytest.approx(level)
    check_figures(figures, params)


@pytest.mark.parametrize("level", [-29.9, -30.1])
@pytest.mark.parametrize("coupling", ["out", "out_minus_ref", "own_ref"])
def test_if_crosstalk_near_the_limit(tmp_path, level, coupling):
    # A neighbour's REF moving with its OUT must cancel, and the driven detector's own REF scales the reference.
    changes = {"out": {"if_d3_out1": amplitude(level)},
               "out_minus_ref": {"if_d3_out1": 0.2, "if_d3_ref1": 0.2 - amplitude(level)},
               "own_ref": {"if_d3_out1": 0.6 * amplitude(level), "if_d3_ref3": 0.4}}[coupling]
    figures, _, _, params = run_isolation(tmp_path, **changes)
    assert max(if_pairs(params).values()) == pytest.approx(level)
    check_figures(figures, params)


@pytest.mark.parametrize("victim", ["rf_g1_gr1", "rf_g3_vb"])
def test_own_replica_gate_and_vb_are_counted(tmp_path, victim):
    figures, _, _, params = run_isolation(tmp_path, **{victim: amplitude(-29.9)})
    assert figures["rf_coupling_db"] == pytest.approx([-29.9], abs=0.01)
    check_figures(figures, params)


# WORST PAIR

@pytest.mark.parametrize("first, last", [(-25, -27), (-27, -25)])
def test_worst_pair_read_first_or_last(tmp_path, first, last):
    # The bench reads G1 to VB first and G4 to G3 last, and D1 to detector 2 first and D4 to detector 3 last.
    figures, _, _, params = run_isolation(tmp_path, rf_g1_vb=amplitude(first), rf_g4_g3=amplitude(last),
                                          if_d1_out2=amplitude(first), if_d4_out3=amplitude(last))
    assert figures["rf_coupling_db"] == pytest.approx([-25], abs=0.01)
    assert figures["if_crosstalk_db"] == pytest.approx([-25], abs=0.01)
    check_figures(figures, params)


@pytest.mark.parametrize("levels", [(-26, -28, -32), (-32, -26, -28), (-28, -32, -26)],
                         ids=["vb", "replica_gate", "gate"])
def test_worst_among_victim_kinds(tmp_path, levels):
    bias, replica, gate = levels
    figures, _, _, params = run_isolation(tmp_path, rf_g2_vb=amplitude(bias), rf_g2_gr3=amplitude(replica),
                                          rf_g2_g4=amplitude(gate))
    assert figures["rf_coupling_db"] == pytest.approx([-26], abs=0.01)
    check_figures(figures, params)


@pytest.mark.parametrize("worst", DETECTORS)
def test_worst_among_driven_inputs(tmp_path, worst):
    changes = {}
    for driven in DETECTORS:
        other = driven % 4 + 1
        level = -27 if driven == worst else -28
        changes[f"rf_g{driven}_g{other}"] = amplitude(level)
        changes[f"if_d{driven}_out{other}"] = amplitude(level)
    figures, _, _, params = run_isolation(tmp_path, **changes)
    assert figures["rf_coupling_db"] == pytest.approx([-27], abs=0.01)
    assert figures["if_crosstalk_db"] == pytest.approx([-27], abs=0.01)
    check_figures(figures, params)


def test_every_pair_reads_its_closed_form(tmp_path):
    # Each pair gets its own value, so a victim read twice, skipped or swapped shows.
    changes = {}
    for number, name in enumerate(name for name in quiet_params() if name.startswith("rf_")):
        changes[name] = amplitude(-31 - 0.5 * number)
    for driven in DETECTORS:
        changes[f"if_d{driven}_ref{driven}"] = 0.1 * driven
        for other in DETECTORS:
            if other != driven:
                changes[f"if_d{driven}_out{other}"] = 0.05 + 0.01 * other + 0.002 * driven
                changes[f"if_d{driven}_ref{other}"] = 0.02 * other
    _, pairs, _, params = run_isolation(tmp_path, **changes)
    expected = {**rf_pairs(params), **if_pairs(params)}
    assert sorted(pairs) == sorted(expected)
    for pair, value in expected.items():
        assert pairs[pair] == pytest.approx(value, abs=0.01), pair


# MISSING OR DEAD

def test_bench_without_the_cell_prints_nothing(tmp_path):
    figures, _, log, _ = run_isolation(tmp_path, cells="../pair_standins.sp")
    assert figures == {}
    assert "rror" in log


@pytest.mark.parametrize("dead", DEAD)
def test_dead_detector_logs_an_error(tmp_path, dead):
    _, pairs, log, _ = run_isolation(tmp_path, **{dead: 0})
    assert "rror" in log
    assert 1000 in pairs.values()


@pytest.mark.parametrize("dead", DEAD)
def test_dead_detector_prints_no_passing_figure(tmp_path, dead):
    figures, _, _, _ = run_isolation(tmp_path, **{dead: 0})
    figure = DEAD[dead]
    assert figure not in figures or figures[figure][0] > -30
