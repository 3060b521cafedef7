import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "studies" / "detector_isolation" / "am.py"
SPEC = importlib.util.spec_from_file_location("detector_isolation_am", STUDY)
am = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(am)

# A stand-in quad. Each gate follows its own input plus a share of the other inputs, each
# replica gate and VB a share of all of them, and each OUT - REF is a square law of its own
# gate plus a share of the others' squares, so every pair's figure is known for any driven input.
GATE_SHARES = {1: 0.002, 2: 0.01, 3: 0.003, 4: 0.001}
REPLICA_SHARES = {1: 0.02, 2: 0.005, 3: 0.002, 4: 0.001}
BIAS_SHARE = 0.004
VIDEO_SHARES = {1: 0.5, 2: 1, 3: 0.1, 4: 0.03}


def standin():
    lines = ["* stand-in quad",
             ".subckt detector_quad rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd vss"]
    inputs = " + ".join(f"v(rfin{index})" for index in range(1, 5))
    for index in range(1, 5):
        others = [other for other in range(1, 5) if other != index]
        lines += [f"rt{index} rfin{index} vss 50",
                  f"bg{index} g{index} vss v = v(rfin{index}) + {GATE_SHARES[index]} * ("
                  + " + ".join(f"v(rfin{other})" for other in others) + ")",
                  f"bgr{index} gr{index} vss v = {REPLICA_SHARES[index]} * ({inputs})",
                  f"bout{index} out{index} vss v = 0.3 + 100 * v(g{index}) * v(g{index}) + {VIDEO_SHARES[index]} * ("
                  + " + ".join(f"v(g{other}) * v(g{other})" for other in others) + ")",
                  f"vref{index} ref{index} vss 0.3"]
    lines += [f"bvb vb vss v = 0.5 + {BIAS_SHARE} * ({inputs})", ".ends detector_quad"]
    return "\n".join(lines) + "\n"


def decibels(share):
    return round(20 * math.log10(share), 2)


def standin_pairs(driven):
    coupling = {"vb": decibels(BIAS_SHARE)}
    coupling.update({f"gr{index}": decibels(REPLICA_SHARES[index]) for index in range(1, 5)})
    coupling.update({f"g{index}": decibels(GATE_SHARES[index]) for index in range(1, 5) if index != driven})
    crosstalk = {index: decibels(VIDEO_SHARES[index] / 100) for index in range(1, 5) if index != driven}
    return coupling, crosstalk


def write_log(path, driven=1, coupling=None, crosstalk=None, extra=()):
    standin_coupling, standin_crosstalk = standin_pairs(driven)
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", ""]
    lines += [f"pair g{driven} to {victim}: {value} dB" for victim, value in (coupling or standin_coupling).items()]
    lines += [f"pair d{driven} to detector {index}: {value} dB"
              for index, value in (crosstalk or standin_crosstalk).items()]
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


def run_study(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(STUDY), str(tmp_path / "out"), *arguments], capture_output=True,
                          text=True, cwd=tmp_path)


# COHERENT DFT

def uneven_time(stop, step=5e-12):
    steps = step * (0.6 + 0.4 * numpy.random.default_rng(1).random(int(stop / step * 1.3)))
    time = numpy.cumsum(steps)
    return time[time < stop]


def test_line_reads_a_small_carrier_beside_bias_and_video():
    time = uneven_time(201e-9)
    values = (0.5 + 1e-3 * numpy.sin(2 * math.pi * 10e6 * time + 0.3)
              + 3e-6 * numpy.cos(2 * math.pi * 5e9 * time + 1.1))
    assert am.line_amplitude(time, values, 5e9, 200e-9, 1, 10e6) == pytest.approx(3e-6, rel=0.01)
    assert am.line_amplitude(time, values, 10e6, 200e-9, 1, 10e6) == pytest.approx(1e-3, rel=1e-4)


def test_line_ignores_another_frequency():
    time = uneven_time(201e-9)
    values = 0.3 + 1e-3 * numpy.sin(2 * math.pi * 20e6 * time) + 1e-3 * numpy.sin(2 * math.pi * 5.01e9 * time)
    assert am.line_amplitude(time, values, 10e6, 200e-9, 1, 10e6) < 1e-6
    assert am.line_amplitude(time, values, 5e9, 200e-9, 1, 10e6) < 1e-6


def test_line_refuses_a_window_without_whole_periods():
    time = uneven_time(201e-9)
    with pytest.raises(am.RecordError, match="hold"):
        am.line_amplitude(time, numpy.ones_like(time), 15e6, 200e-9, 1, 10e6)


# COMPARISON

@pytest.mark.parametrize("measured, agrees", [(-32.01, False), (-31.99, True), (-27.99, False), (-28.01, True)])
def test_figure_limit_either_side(measured, agrees):
    result = am.figure(am.compare({"vb": -30.0, "g2": -50.0}, {"vb": measured, "g2": -50.5}))
    assert (result.bench_pair, result.transient_pair) == ("vb", "vb")
    assert am.agrees(result.difference_db) is agrees


@pytest.mark.parametrize("bench, measured, bench_pair, transient_pair", [
    ((-40.0, -45.0), (-41.0, -46.0), "g2", "g2"),
    ((-45.0, -40.0), (-46.0, -41.0), "g3", "g3"),
    ((-40.0, -45.0), (-47.0, -41.0), "g2", "g3"),
    ((-45.0, -40.0), (-41.0, -47.0), "g3", "g2"),
])
def test_figure_is_the_worst_pair_on_each_side(bench, measured, bench_pair, transient_pair):
    result = am.figure(am.compare(dict(zip(["g2", "g3"], bench)), dict(zip(["g2", "g3"], measured))))
    assert (result.bench_pair, result.transient_pair) == (bench_pair, transient_pair)
    assert (result.bench_db, result.transient_db) == (-40.0, -41.0)
    assert result.difference_db == pytest.approx(-1.0)


@pytest.mark.parametrize("first, second, expected", [(-41.0, -37.5, "g3"), (-37.5, -41.0, "g2")])
def test_largest_disagreement_of_the_pairs(first, second, expected):
    rows = am.compare({"g2": -40.0, "g3": -40.0}, {"g2": first, "g3": second})
    assert am.largest_disagreement(rows)[0] == expected


def test_comparison_refuses_unmatched_pairs():
    with pytest.raises(am.RecordError, match="pairs"):
        am.compare({"g2": -40.0, "g3": -40.0}, {"g2": -40.0})


def report_for(coupling_onto_gr2, crosstalk_bench, crosstalk_measured):
    coupling = {"g2": -50.0, "g3": -50.0, "g4": -50.0, "gr1": -40.0, "gr2": coupling_onto_gr2, "gr3": -50.0,
                "gr4": -50.0, "vb": -45.0}
    lines = {"video_v": {1: 1e-3}, "gate_10mhz_v": 1e-6, "vb_10mhz_v": 1e-6}
    return am.report(1, am.compare(coupling, coupling), am.compare(crosstalk_bench, crosstalk_measured), lines)


def notes(text):
    return [line for line in text.splitlines() if line.startswith("Detector ")]


def test_rf_reach_of_an_equal_and_a_weaker_path():
    assert am.rf_reach_db(-40, -40) == pytest.approx(20 * math.log10(2))
    assert am.rf_reach_db(-40, -40 + 20 * math.log10(10 ** (2 / 20) - 1)) == pytest.approx(2)


@pytest.mark.parametrize("coupling_onto_gr2, note", [(-18.0, "cannot agree"), (-30.0, "does not drive")])
def test_failed_crosstalk_names_the_rf_path_only_where_it_reaches(coupling_onto_gr2, note):
    text = report_for(coupling_onto_gr2, {2: -40.0, 3: -60.0, 4: -60.0}, {2: -35.0, 3: -60.0, 4: -60.0})
    assert ("if_crosstalk: -40.00 dB on the bench, -35.00 dB in the transient, difference +5.00 dB, beyond 2 dB"
            in text)
    assert "pairs: largest disagreement +5.00 dB (d1 to detector 2), beyond 2 dB" in text
    assert len(notes(text)) == 1 and note in notes(text)[0]


@pytest.mark.parametrize("measured, difference, failing", [
    ({2: -41.0, 3: -37.5, 4: -60.0}, "+2.50", "Detector 3 "),
    ({2: -46.0, 3: -43.0, 4: -60.0}, "-3.00", "Detector 2 "),
])
def test_failed_crosstalk_notes_the_row_that_carries_it(measured, difference, failing):
    text = report_for(-30.0, {2: -40.0, 3: -44.0, 4: -60.0}, measured)
    assert f"difference {difference} dB, beyond 2 dB" in text
    assert [note[:11] for note in notes(text)] == [failing]


def test_pairs_beyond_while_the_figures_agree():
    text = report_for(-30.0, {2: -40.0, 3: -60.0, 4: -60.0}, {2: -40.5, 3: -61.0, 4: -56.2})
    assert "if_crosstalk: -40.00 dB on the bench, -40.50 dB in the transient, difference -0.50 dB, within 2 dB" in text
    assert ("pairs: largest disagreement +3.80 dB (d1 to detector 4), beyond 2 dB; the figure's pairs are "
            "d1 to detector 2 on the bench and d1 to detector 2 in the transient") in text
    assert len(notes(text)) == 1 and "does not drive" in notes(text)[0]


def test_agreeing_crosstalk_carries_no_note():
    text = report_for(-18.0, {2: -40.0, 3: -60.0, 4: -60.0}, {2: -39.0, 3: -60.0, 4: -60.0})
    assert "difference +1.00 dB, within 2 dB" in text
    assert "pairs: largest disagreement +1.00 dB (d1 to detector 2), within 2 dB" in text
    assert not notes(text)


# READING THE BENCH'S LOG

def test_log_gives_the_driven_pairs(tmp_path):
    coupling, crosstalk = am.read_pairs(write_log(tmp_path / "run.log", extra=["pair g2 to g1: -36.6 dB"]), "tt", 1)
    assert (coupling, crosstalk) == standin_pairs(1)
    assert coupling["gr2"] == -46.02 and crosstalk[4] == -70.46


@pytest.mark.parametrize("extra, message", [
    (["pair g1 to gr2 -18.8 dB"], "not 'pair"),
    (["pair g1 to gr9: -18.8 dB"], "not 'pair"),
    (["pair d1 to detector 2: -44.6.1 dB"], "not a number"),
    (["pair g1 to gr2: nan dB"], "nan"),
    (["pair g1 to gr2: -18.8 dB"], "twice"),
])
def test_garbled_log_line_fails(tmp_path, extra, message):
    with pytest.raises(am.RecordError, match=message):
        am.read_pairs(write_log(tmp_path / "run.log", extra=extra), "tt", 1)


def test_missing_log_line_fails(tmp_path):
    crosstalk = {index: value for index, value in standin_pairs(1)[1].items() if index != 3}
    with pytest.raises(am.RecordError, match="no line for d1 to detector 3"):
        am.read_pairs(write_log(tmp_path / "run.log", crosstalk=crosstalk), "tt", 1)


def test_log_of_another_corner_fails(tmp_path):
    with pytest.raises(am.RecordError, match="not a run at ff"):
        am.read_pairs(write_log(tmp_path / "run.log"), "ff", 1)


@pytest.mark.parametrize("header, row, message", [
    ("time video1", "0 0", "the header"),
    (" ".join(am.COLUMNS), " ".join(["1e-9"] + ["0.3"] * 12 + ["nan"]), "nan or inf"),
    (" ".join(am.COLUMNS), " ".join(["1e-9"] + ["0.3"] * 12), "columns|rows"),
])
def test_garbled_record_fails(tmp_path, header, row, message):
    path = tmp_path / "am.txt"
    path.write_text(f"{header}\n{row}\n{row}\n")
    with pytest.raises(am.RecordError, match=message):
        am.read_record(path)


# THE SCRIPT

def test_missing_netlist_fails(tmp_path):
    result = run_study(tmp_path, "--netlist", str(tmp_path / "detector_quad.spice"),
                       "--log", str(write_log(tmp_path / "run.log")))
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_missing_log_fails(tmp_path):
    netlist = tmp_path / "detector_quad.spice"
    netlist.write_text(standin())
    result = run_study(tmp_path, "--netlist", str(netlist), "--log", str(tmp_path / "run.log"))
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


def test_netlist_without_the_quad_fails(tmp_path):
    netlist = tmp_path / "detector_quad.spice"
    netlist.write_text("* no subcircuit here\n")
    result = run_study(tmp_path, "--netlist", str(netlist), "--log", str(write_log(tmp_path / "run.log")))
    assert result.returncode != 0
    assert "unknown subckt" in result.stderr


@pytest.mark.parametrize("driven, name, victim, shift, passes", [
    (1, "if_crosstalk", 2, 0, True),
    (3, "if_crosstalk", 2, 0, True),
    (3, "if_crosstalk", 2, 2.2, False),
    (3, "if_crosstalk", 2, -2.2, False),
    (3, "if_crosstalk", 4, 2.2, True),
    (3, "rf_coupling", "gr1", 2.2, False),
])
def test_study_on_a_standin_quad(tmp_path, driven, name, victim, shift, passes):
    netlist = tmp_path / "detector_quad.spice"
    netlist.write_text(standin())
    coupling, crosstalk = standin_pairs(driven)
    (crosstalk if name == "if_crosstalk" else coupling)[victim] += shift
    log = write_log(tmp_path / "run.log", driven, coupling=coupling, crosstalk=crosstalk)
    result = run_study(tmp_path, "--input", str(driven), "--netlist", str(netlist), "--log", str(log))
    assert (result.returncode == 0) is passes, result.stdout + result.stderr

    verdict = "within" if passes else "beyond"
    assert re.search(rf"^{name}: [-.\d]+ dB on the bench, [-.\d]+ dB in the transient, difference [-+][.\d]+ dB, "
                     rf"{verdict} 2 dB$", result.stdout, re.MULTILINE), result.stdout
    if shift:
        pair = am.pair_name(driven, victim)
        pairs = rf"^  pairs: largest disagreement [-+][.\d]+ dB \({pair}\), beyond 2 dB; the figure's pairs are "
        assert re.search(pairs, result.stdout, re.MULTILINE), result.stdout
    assert ("verdict: both figures within 2 dB" in result.stdout) is passes
    record = json.loads((tmp_path / "out" / f"isolation_tt_input{driven}.json").read_text())
    assert record["figures_db"]["if_crosstalk"]["bench_pair"] == f"d{driven} to detector 2"
