import importlib.util
import math
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "studies" / "detector_cost"
CASES = Path(__file__).parent / "cases" / "detector_cost"
FREQUENCY = 5e9
STEP = 5e-12


def load(name):
    spec = importlib.util.spec_from_file_location(f"detector_cost_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cost = load("cost")
StudyError = cost.StudyError
from detection import RecordError, coherent_average  # noqa: E402


def write_run(folder, taus, ton=5e-9, tstop=300e-9, ripple=2e-5):
    """A response-like run folder: V(OUT) - V(REF) steps with each tau from ton, under a 5 GHz ripple."""
    folder.mkdir(parents=True, exist_ok=True)
    time = numpy.arange(0, round(tstop / STEP) + 1) * STEP
    after = numpy.clip(time - ton, 0, None)
    columns = [-1e-4 * (index + 1) * numpy.where(time < ton, 0.0, 1 - numpy.exp(-after / tau))
               + ripple * numpy.where(time < ton, 0.0, numpy.cos(2 * math.pi * FREQUENCY * after)) for index, tau in enumerate(taus)]
    lines = [" time video1 video2 video3 video4"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *columns)]
    (folder / "video.txt").write_text("\n".join(lines) + "\n")
    (folder / "schedule.txt").write_text(f"frequency = {FREQUENCY:g}\npin = -40\nton = {ton:g}\ntstop = {tstop:g}\nperiods = 25\n")
    return folder


# EXPONENTIAL FIT

@pytest.mark.parametrize("tau", [2e-9, 30e-9])
def test_fit_finds_the_time_constant_of_a_synthetic_exponential(tau):
    time = numpy.linspace(0, 10 * tau, 500)
    _, _, fitted, residual = cost.fit_exponential(time, 0.3 - 2e-4 * numpy.exp(-time / tau))
    assert fitted == pytest.approx(tau, rel=0.01)
    assert residual < 1e-6


def test_fit_of_windowed_run_with_ripple_finds_each_detector(tmp_path):
    taus = [25e-9, 31e-9, 28e-9, 35e-9]
    fits, span = cost.settling(write_run(tmp_path, taus), 1)
    assert span == pytest.approx(295e-9)
    assert [tau for tau, _ in fits] == pytest.approx(taus, rel=0.01)
    assert cost.slowest([tau for tau, _ in fits])[0] == 3


def test_window_means_agree_with_the_benches_average():
    generator = numpy.random.default_rng(5)
    time = numpy.cumsum(generator.uniform(1e-12, 9e-12, 4000))
    values = generator.normal(0, 1e-3, 4000)
    start, width = time[100], 1 / FREQUENCY
    middles, means = cost.window_means(time, values, start, width)
    for index in (0, 7, len(means) - 1):
        end = start + (index + 1) * width
        assert middles[index] == pytest.approx((index + 0.5) * width)
        assert means[index] == pytest.approx(coherent_average(time, values, end, 1, FREQUENCY), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("taus, expected", [([20e-9, 30e-9], (1, 30e-9)), ([30e-9, 20e-9], (0, 30e-9))])
def test_slowest_picks_the_longest_in_either_order(taus, expected):
    assert cost.slowest(taus) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(StudyError):
        cost.slowest([])


def test_fit_past_its_limit_fails():
    time = numpy.linspace(0, 300e-9, 300)
    with pytest.raises(StudyError, match="limit"):
        cost.fit_exponential(time, 1 - numpy.exp(-time / 300e-9))
    with pytest.raises(StudyError, match="limit"):
        cost.fit_exponential(time, 1 - numpy.exp(-time / 30e-9), limit=20e-9)


@pytest.mark.parametrize("values", [[1.0, 0.5, 0.3, 0.2], [1.0] * 50])
def test_fit_of_a_record_too_short_or_flat_fails(values):
    with pytest.raises(StudyError):
        cost.fit_exponential(numpy.arange(len(values)) * 1e-9, values)


def test_settling_of_a_run_too_short_to_fit_fails(tmp_path):
    with pytest.raises(StudyError):
        cost.settling(write_run(tmp_path, [30e-9] * 4, tstop=6e-9), 1)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_settling_of_a_damaged_record_fails(tmp_path, damage):
    folder = write_run(tmp_path, [30e-9] * 4, tstop=60e-9)
    video = folder / "video.txt"
    if damage == "missing":
        video.unlink()
    elif damage == "empty":
        video.write_text("")
    else:
        lines = video.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        video.write_text("\n".join(lines) + "\n")
    with pytest.raises((RecordError, StudyError)):
        cost.settling(folder, 1)


# TIME AND LOGS

def test_cpu_file_reads_user_system_and_elapsed(tmp_path):
    (tmp_path / "cpu.txt").write_text("27.31 0.12 27.50\n")
    assert cost.read_cpu(tmp_path / "cpu.txt") == (27.31, 0.12, 27.5)


@pytest.mark.parametrize("text", [None, "", "27.31 0.12\n", "27.31 O.12 27.50\n", "27.31 -0.12 27.50\n",
                                  "Command exited with non-zero status 1\n27.31 0.12 27.50\n"])
def test_damaged_cpu_file_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "cpu.txt").write_text(text)
    with pytest.raises(StudyError):
        cost.read_cpu(tmp_path / "cpu.txt")


def test_log_values_and_errors():
    log = "Circuit: * run\ncost_stop = 2.9E-07\ncost_end = 1E-09\nNo. of Data Rows : 210\n"
    assert cost.log_values(log, ["cost_stop", "cost_end"]) == {"cost_stop": 2.9e-7, "cost_end": 1e-9}
    assert cost.log_errors(log) == []
    assert cost.log_errors(log + "Error: Timestep too small at t = 1.2e-08\n") == ["Error: Timestep too small at t = 1.2e-08"]


@pytest.mark.parametrize("log", ["cost_stop = 2.9E-07\n", "cost_end = 1E-09\ncost_end = 2E-09\n", "cost_end = 1E-O9\n",
                                 "cost_end = nan\n"])
def test_log_without_one_clean_value_fails(log):
    with pytest.raises(StudyError):
        cost.log_values(log, ["cost_end"])


# STEP COST

def test_step_cost_and_estimate():
    short, long = (1, 4.5), (40, 31.8)
    step = cost.step_cost(short, long)
    assert step == pytest.approx(0.7)
    assert cost.estimate(short, step, 2245) == pytest.approx(4.5 + 0.7 * 2244)
    assert cost.median([3.0, 1.0, 2.0]) == 2.0


@pytest.mark.parametrize("short, long", [((40, 30.0), (1, 4.0)), ((1, 4.0), (40, 3.9)), ((1, 4.0), (40, 4.0))])
def test_step_cost_without_a_positive_difference_fails(short, long):
    with pytest.raises(StudyError):
        cost.step_cost(short, long)


def test_estimate_shorter_than_its_run_and_median_of_nothing_fail():
    with pytest.raises(StudyError):
        cost.estimate((40, 30.0), 0.7, 10)
    with pytest.raises(StudyError):
        cost.median([])


# NETLISTS

def test_elements_of_an_extracted_netlist():
    counts = cost.count_elements((CASES / "extracted.spice").read_text())
    assert counts == {"mos": 2, "fingers": 2, "resistors": 7, "ground_resistors": 3, "capacitors": 3, "kit_resistors": 1,
                      "kit_capacitors": 1, "nodes": 10}


def test_elements_of_a_schematic_with_continuations():
    counts = cost.count_elements((CASES / "schematic.spice").read_text())
    assert (counts["mos"], counts["fingers"], counts["resistors"], counts["kit_resistors"], counts["nodes"]) == (2, 18, 0, 1, 5)


def test_joined_pieces_and_dropped_capacitors():
    text = (CASES / "extracted.spice").read_text()
    ground = cost.count_elements(cost.join_pieces(text, {"VSS"}))
    assert (ground["resistors"], ground["ground_resistors"], ground["capacitors"], ground["nodes"]) == (4, 0, 3, 8)
    every = cost.join_pieces(text)
    counts = cost.count_elements(every)
    assert (counts["resistors"], counts["capacitors"], counts["nodes"]) == (1, 3, 5)
    assert "X0 VDD g OUT1 VSS sg13_lv_nmos ad=0.38p" in every
    assert cost.count_elements(cost.drop_capacitors(text))["capacitors"] == 0


def test_netlist_that_opens_with_a_continuation_fails():
    with pytest.raises(StudyError, match="line 2: continuation"):
        cost.count_elements("* extracted\n+ w=1u l=1u\nX0 a b c d sg13_lv_nmos\n")


def test_netlist_that_cannot_be_counted_fails():
    with pytest.raises(StudyError, match="R, C, M and X"):
        cost.count_elements("X0 a b c d sg13_lv_nmos w=1u l=1u\nD1 a b dantenna\n")
    with pytest.raises(StudyError, match="no sg13_lv"):
        cost.count_elements("R1 a b 10\n")
    with pytest.raises(StudyError, match="no wire resistor"):
        cost.join_pieces((CASES / "extracted.spice").read_text(), {"REF1"})


# DECKS

LOADS = [f"{kind}{index}" for index in range(1, 5) for kind in ("out", "ref")]


def test_response_deck_is_probed_and_stopped():
    deck = (CASES / "response.sp").read_text()
    probed = cost.probed(deck, 1, "v(out1)")
    assert "let cost_stop = $&tstop\n" in probed
    assert "\ntran 1p 1n 0 5p\n" in probed
    assert 'echo "cost_probe = $&cost_probe"' in probed
    assert "\ntran 1p 300n 0 5p\n" in cost.stopped(probed, 300)


def test_loads_are_dropped_or_added_once():
    deck = (CASES / "response.sp").read_text()
    unloaded = cost.without_loads(deck, LOADS)
    assert "0.5p" not in unloaded
    assert len(deck.splitlines()) - len(unloaded.splitlines()) == 8
    assert cost.without_loads(unloaded, LOADS) == unloaded
    assert cost.with_loads(deck, LOADS, "0.5p") == deck
    loaded = cost.with_loads(unloaded, LOADS, "0.5p")
    assert loaded.count(" 0 0.5p\n") == 8
    assert loaded.index("cload_ref4 ref4 0 0.5p") < loaded.index(".control")
    assert cost.without_loads(loaded, LOADS) == unloaded


def test_deck_without_one_tran_or_with_odd_loads_fails():
    deck = (CASES / "response.sp").read_text()
    with pytest.raises(StudyError, match="2 tran lines"):
        cost.probed(deck + "\ntran 1p 2n\n", 1, "v(out1)")
    with pytest.raises(StudyError, match="no tran line"):
        cost.stopped((ROOT / "benches" / "detector_quad" / "op.sp").read_text(), 40)
    with pytest.raises(StudyError, match="not one on each"):
        cost.without_loads(deck.replace("cref3 ref3 0 0.5p\n", ""), LOADS)
    with pytest.raises(StudyError, match="not 1p"):
        cost.with_loads(deck, LOADS, "1p")
    with pytest.raises(StudyError, match=".control"):
        cost.with_loads(cost.without_loads(deck, LOADS).replace(".control", ".ctrl"), LOADS, "0.5p")


def test_deck_with_a_tran_card_fails():
    with pytest.raises(StudyError, match=r"\.tran card"):
        cost.transient("title\nv1 a 0 1\n.tran 1p 10n\n.end\n")


def test_every_quad_bench_can_be_timed():
    config = cost.read_config("signoff/detector_quad.toml", ROOT)
    assert config["bench"]
    for bench in config["bench"]:
        deck = (ROOT / bench["deck"]).read_text()
        if cost.transient(deck):
            assert "tran 1p 1n" in cost.probed(deck, 1, "v(out1)")


# RUNS IN CI

def test_runs_follow_rows_samples_sweeps_and_faults():
    config = cost.read_config("tests/cases/detector_cost/config.toml", ROOT)
    counted, unbenched, silent = cost.bench_runs(config)
    assert counted == {"transient": {"rows": 13, "faults": {"open_load": 3}}, "match": {"rows": 12, "faults": {}}}
    assert unbenched == ["imbalance"]
    assert silent == ["open_load_lvs"]
    assert cost.sampled(config, "transient") == 5
    assert cost.sampled(config, "match") == 0


def test_row_with_an_unknown_corner_fails():
    with pytest.raises(StudyError, match="corners"):
        cost.row_runs({"name": "level", "corners": ["tt", "sf"]}, ["tt", "ss"])
