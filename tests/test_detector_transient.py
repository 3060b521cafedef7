import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from cases.extracted_quad import extracted_netlist
from modcellkit import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "detector_quad"
CASES = Path(__file__).parent / "cases" / "detector"
NETLIST = ROOT / "build" / "netlist" / "detector_quad.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

sys.path.insert(0, str(BENCHES))
import detection  # noqa: E402
from detection import RecordError  # noqa: E402


def load(name, folder=BENCHES, prefix="detector"):
    spec = importlib.util.spec_from_file_location(f"{prefix}_{name}", folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


response = load("response")
power = load("power")
mismatch = load("mismatch")

FREQUENCY = 5e9
STEP = 5e-12


# SYNTHETIC RECORDS

def write_schedule(folder, **values):
    text = "".join(f"{name} = {value:.10e}\n" for name, value in values.items())
    (folder / "schedule.txt").write_text(text)


def write_video(folder, time, columns):
    lines = [" time " + " ".join(f"video{index}" for index in range(1, len(columns) + 1))]
    for row in zip(time, *columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    (folder / "video.txt").write_text("\n".join(lines) + "\n")


def settling(time, start, tau=1e-9):
    return numpy.where(time < start, 0.0, 1 - numpy.exp(-numpy.clip(time - start, 0, None) / tau))


def ripple(time, amplitude=2e-5):
    return amplitude * numpy.sin(2 * numpy.pi * 2 * FREQUENCY * time + 0.3)


def response_record(folder, responsivities, offsets=(3e-3, -2e-3, 1e-3, 0.0), tstop=150e-9, pin=-40, taus=None):
    """Four detectors that fall by responsivity times P from ton, with ripple at twice the RF.

    The schedule also names the start of a fit over the second half of the record.
    """
    ton = 5e-9
    power_watts = detection.available_power(pin)
    time = numpy.arange(0, round(tstop / STEP) + 1) * STEP
    taus = taus or [1e-9] * len(responsivities)
    columns = [offset - value * power_watts * settling(time, ton, tau) + ripple(time)
               for value, offset, tau in zip(responsivities, offsets, taus)]
    write_video(folder, time, columns)
    write_schedule(folder, frequency=FREQUENCY, pin=pin, ton=ton, fstart=(ton + tstop) / 2 + 2.5e-9, tstop=tstop,
                   periods=25)


def power_record(folder, table, tlevel=20e-9):
    """table[level][detector] responsivities for eight levels from -60 dBm in 5 dB steps."""
    ton = 5e-9
    time = numpy.arange(0, round((ton + len(table) * tlevel) / STEP) + 1) * STEP
    columns = []
    for detector in range(4):
        video = 0.2 + ripple(time)
        previous = 0.0
        for index, row in enumerate(table):
            drop = row[detector] * detection.available_power(-60 + 5 * index)
            video = video - (drop - previous) * settling(time, ton + index * tlevel)
            previous = drop
        columns.append(video)
    write_video(folder, time, columns)
    write_schedule(folder, frequency=FREQUENCY, pin_first=-60, pin_step=5, levels=len(table), pin_reference=-50,
                   ton=ton, tlevel=tlevel, periods=25, tstop=ton + len(table) * tlevel)


def post(script, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(result, name):
    return [float(value) for found, value in FIGURE.findall(result.stdout) if found == name]


def assert_deviations(folder, values, tolerance):
    """mismatch.py on a run folder prints each detector's value against the mean of the four, in dB."""
    result = post("mismatch.py", folder)
    assert result.returncode == 0, result.stderr
    mean = sum(values) / 4
    for name, value in zip(mismatch.NAMES, values):
        assert printed(result, name) == pytest.approx([20 * math.log10(value / mean)], abs=tolerance)


# SCHEDULE AND RECORD

def test_schedule_is_read():
    schedule = detection.read_schedule(CASES / "schedule_response.txt", ["frequency", "pin", "ton", "tstop", "periods"])
    assert schedule == {"frequency": 5e9, "pin": -40, "ton": 5e-9, "tstop": 150e-9, "periods": 25}


@pytest.mark.parametrize("case", [
    "schedule_garbled.txt", "schedule_not_a_number.txt", "schedule_without_ton.txt", "schedule_twice.txt",
    "schedule_nan.txt", "schedule_empty.txt", "no_such_schedule.txt",
])
def test_bad_schedule_fails(case):
    with pytest.raises(RecordError):
        detection.read_schedule(CASES / case, ["frequency", "pin", "ton", "tstop", "periods"])


@pytest.mark.parametrize("case", [
    "video_garbled.txt", "video_short_row.txt", "video_three_detectors.txt", "video_without_header.txt",
    "video_time_backwards.txt", "video_nan.txt", "video_header_only.txt", "video_empty.txt", "no_such_video.txt",
])
def test_bad_video_fails(case):
    with pytest.raises(RecordError):
        detection.read_video(CASES / case)


# COHERENT AVERAGE

@pytest.mark.parametrize("jitter", [0.0, 0.4])
def test_average_over_whole_periods_removes_the_carrier(jitter):
    generator = numpy.random.default_rng(7)
    time = numpy.arange(0, 4001) * STEP
    time[1:-1] += jitter * STEP * generator.uniform(-1, 1, len(time) - 2)
    values = 0.25 + 1e-3 * numpy.sin(2 * numpy.pi * FREQUENCY * time) + 2e-4 * numpy.cos(4 * numpy.pi * FREQUENCY * time)
    average = detection.coherent_average(time, values, 20e-9, 25, FREQUENCY)
    # On steps that wander by 40 %, the carrier leaves a ten-thousandth of its amplitude.
    assert average == pytest.approx(0.25, abs=1e-9 if jitter == 0 else 1e-7)


def test_average_of_a_ramp_is_its_middle():
    time = numpy.arange(0, 2001) * STEP
    average = detection.coherent_average(time, 3 * time, 10e-9, 10, FREQUENCY)
    assert average == pytest.approx(3 * 9e-9, rel=1e-12)


def test_window_ending_at_the_record_end_is_read():
    time = numpy.arange(0, 2001) * STEP
    assert detection.coherent_average(time, numpy.ones_like(time), time[-1], 25, FREQUENCY) == pytest.approx(1.0)


def test_window_one_step_past_the_record_end_fails():
    time = numpy.arange(0, 2001) * STEP
    with pytest.raises(RecordError, match="not inside the record"):
        detection.coherent_average(time, numpy.ones_like(time), time[-1] + STEP, 25, FREQUENCY)


def test_window_one_step_before_the_record_start_fails():
    time = numpy.arange(0, 2001) * STEP
    with pytest.raises(RecordError, match="not inside the record"):
        detection.coherent_average(time, numpy.ones_like(time), 25 / FREQUENCY - STEP, 25, FREQUENCY)


@pytest.mark.parametrize("periods", [24.5, 0, -3])
def test_average_over_part_of_a_period_fails(periods):
    time = numpy.arange(0, 2001) * STEP
    with pytest.raises(RecordError, match="whole number of periods"):
        detection.coherent_average(time, numpy.ones_like(time), 10e-9, periods, FREQUENCY)


# RESPONSIVITY

def test_responsivity_is_the_drop_over_the_power():
    time = numpy.arange(0, 30001) * STEP
    video = 0.01 - 6.75e-4 * settling(time, 5e-9) + ripple(time)
    value = detection.responsivity(time, video, FREQUENCY, 1e-7, 5e-9, (5e-9, 150e-9), 25)
    assert value == pytest.approx(6750, rel=1e-7)


def test_output_that_rises_reads_negative():
    time = numpy.arange(0, 30001) * STEP
    video = 6.75e-4 * settling(time, 5e-9)
    assert detection.responsivity(time, video, FREQUENCY, 1e-7, 5e-9, (5e-9, 150e-9), 25) == pytest.approx(-6750, rel=1e-7)


def test_reference_that_follows_the_output_reads_zero():
    # OUT and REF both fall by the detected voltage, so OUT - REF holds its offset.
    time = numpy.arange(0, 30001) * STEP
    out = 0.37 - 6.75e-4 * settling(time, 5e-9) + ripple(time)
    video = out - (out - 2e-3)
    assert detection.responsivity(time, video, FREQUENCY, 1e-7, 5e-9, (5e-9, 150e-9), 25) == pytest.approx(0, abs=1e-6)


def test_driven_window_reaching_before_its_level_fails():
    time = numpy.arange(0, 30001) * STEP
    with pytest.raises(RecordError, match="starts before its level"):
        detection.responsivity(time, numpy.zeros_like(time), FREQUENCY, 1e-7, 5e-9, (140e-9, 144.8e-9), 25)


def test_driven_window_filling_its_level_is_read():
    time = numpy.arange(0, 30001) * STEP
    video = -1e-7 * 1000 * settling(time, 140e-9, tau=1e-15)
    assert detection.responsivity(time, video, FREQUENCY, 1e-7, 5e-9, (140e-9, 145e-9), 25) == pytest.approx(1000, rel=1e-3)


# FLATNESS

def flat_table(deviations_db):
    """Eight levels of four detectors at 5000 V/W, with deviations_db[(level, detector)] applied."""
    table = {-60 + 5 * index: [5000.0] * 4 for index in range(8)}
    for (level, detector), deviation in deviations_db.items():
        table[level][detector] = 5000.0 * 10 ** (deviation / 20)
    return table


@pytest.mark.parametrize("deviation", [1.001, -1.001])
def test_flatness_just_past_one_db(deviation):
    assert detection.flatness_db(flat_table({(-25, 2): deviation}), -50) == pytest.approx(1.001, abs=1e-9)


@pytest.mark.parametrize("deviation", [0.999, -0.999])
def test_flatness_just_inside_one_db(deviation):
    assert detection.flatness_db(flat_table({(-60, 1): deviation}), -50) == pytest.approx(0.999, abs=1e-9)


@pytest.mark.parametrize("deviations", [
    {(-25, 0): -1.2, (-60, 3): 0.8},
    {(-25, 3): -1.2, (-60, 0): 0.8},
    {(-60, 0): 1.2, (-25, 3): -0.8},
    {(-60, 3): 1.2, (-25, 0): -0.8},
])
def test_flatness_picks_the_worst_level_and_detector(deviations):
    assert detection.flatness_db(flat_table(deviations), -50) == pytest.approx(1.2, abs=1e-9)


def test_flatness_is_taken_against_each_detectors_own_reference():
    # Detector 2 sits 3 dB above the others at every level, which is no deviation.
    table = flat_table({})
    for level in table:
        table[level][1] *= 10 ** (3 / 20)
    assert detection.flatness_db(table, -50) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("value", [0.0, -4000.0])
def test_flatness_of_a_dead_detector_fails(value):
    table = flat_table({})
    table[-35][3] = value
    with pytest.raises(RecordError, match="detector 4"):
        detection.flatness_db(table, -50)


def test_flatness_without_its_reference_level_fails():
    with pytest.raises(RecordError, match="reference"):
        detection.flatness_db(flat_table({}), -52)


# DEVIATION FROM THE QUAD MEAN

def test_deviations_against_the_mean_in_both_orders():
    values = [5200.0, 4800.0, 5100.0, 4500.0]
    mean = sum(values) / 4
    expected = [20 * math.log10(value / mean) for value in values]
    assert detection.deviations_db(values) == pytest.approx(expected, abs=1e-12)
    assert detection.deviations_db(values[::-1]) == pytest.approx(expected[::-1], abs=1e-12)


@pytest.mark.parametrize("target", [1.001, 0.999, -1.001, -0.999])
def test_deviation_near_one_db(target):
    # One detector at ratio g to the mean of all four: x / ((x + 3) / 4) = g.
    ratio = 10 ** (target / 20)
    odd = 3 * ratio / (4 - ratio)
    for position in (0, 3):
        values = [1.0] * 4
        values[position] = odd
        assert detection.deviations_db(values)[position] == pytest.approx(target, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -10.0])
def test_deviation_of_a_dead_detector_fails(value):
    with pytest.raises(RecordError, match="detector 3"):
        detection.deviations_db([5000.0, 5000.0, value, 5000.0])


# POST SCRIPTS ON WRITTEN RECORDS

@pytest.mark.parametrize("values", [(999.0, 1001.0, 6750.0, 3850.0), (3850.0, 6750.0, 1001.0, 999.0)])
def test_response_prints_each_detector_in_order(tmp_path, values):
    response_record(tmp_path, values)
    result = post("response.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "resp_m40") == pytest.approx(values, rel=1e-6)
    assert response.measure(tmp_path) == [("resp_m40", pytest.approx(value, rel=1e-6)) for value in values]


@pytest.mark.parametrize("values", [(5200.0, 4800.0, 5100.0, 4500.0), (4500.0, 5100.0, 4800.0, 5200.0)])
def test_mismatch_prints_each_deviation(tmp_path, values):
    response_record(tmp_path, values)
    assert_deviations(tmp_path, values, 1e-6)


@pytest.mark.parametrize("taus", [(20e-9, 10e-9, 5e-9, 3e-9), (3e-9, 5e-9, 10e-9, 20e-9)])
def test_mismatch_fits_detectors_that_have_not_settled(tmp_path, taus):
    # The fit starts at 80 ns, where a 20 ns detector is still 3 % short of its final drop.
    values = (5200.0, 4800.0, 5100.0, 4500.0)
    response_record(tmp_path, values, taus=list(taus))
    assert_deviations(tmp_path, values, 1e-4)


def test_mismatch_with_the_fit_before_the_rf_fails(tmp_path):
    response_record(tmp_path, (5000.0,) * 4)
    write_schedule(tmp_path, frequency=FREQUENCY, pin=-40, ton=5e-9, fstart=5e-9, tstop=150e-9, periods=25)
    result = post("mismatch.py", tmp_path)
    assert result.returncode != 0
    assert "fit must start after the RF" in result.stderr


# FITTED FINAL VALUE

def fit_record(tau, final=1e-3, tstop=26e-9, ton=1e-9, bump=None):
    """One detector's record: a drop of `final` settling with tau from ton, at 5 ps steps."""
    time = numpy.arange(0, round(tstop / STEP) + 1) * STEP
    video = 0.4 - final * settling(time, ton, tau) + ripple(time)
    if bump is not None:
        video = video + bump(time)
    return time, video


def fitted(time, video, start=12e-9, end=26e-9):
    return detection.fitted_drop(time, video, FREQUENCY, 1e-9, start, end, 5)


@pytest.mark.parametrize("tau", [3e-9, 8e-9])
def test_fit_finds_the_final_drop(tau):
    assert fitted(*fit_record(tau)) == pytest.approx(1e-3, rel=1e-5)


def averaged_reach(tau, start=12e-9, end=26e-9, ton=1e-9):
    # What is left of the settling at the last window's centre, on the window averages
    window = 5 / FREQUENCY
    last = end - window / 2
    return 2 * tau / window * math.sinh(window / (2 * tau)) * math.exp(-(last - ton) / tau)


@pytest.mark.parametrize("reach, accepted", [(0.099, True), (0.101, False)])
def test_fit_reach_just_inside_and_past_its_limit(reach, accepted):
    tau = next(tau for tau in numpy.geomspace(1e-9, 1e-7, 200001) if averaged_reach(tau) > reach)
    record = fit_record(tau)
    if accepted:
        assert fitted(*record) == pytest.approx(1e-3, rel=1e-4)
    else:
        with pytest.raises(RecordError, match="past the record"):
            fitted(*record)


def zigzag(amplitude, start=12e-9):
    # +amplitude and -amplitude on alternate five-period windows from start: no exponential follows it
    window = 5 / FREQUENCY

    def bump(time):
        index = numpy.floor((time - start) / window)
        return numpy.where(time < start, 0.0, amplitude * numpy.where(index % 2 == 0, 1.0, -1.0))
    return bump


@pytest.mark.parametrize("scale, accepted", [(0.97, True), (1.03, False)])
def test_fit_residual_just_inside_and_past_its_limit(scale, accepted):
    # Calibrate the zigzag against the residual it leaves, then scale it about the limit.
    time, video = fit_record(5e-9, bump=zigzag(1e-7))
    undriven = detection.coherent_average(time, video, 1e-9, 5, FREQUENCY)
    centres, averages = detection.window_averages(time, video, 12e-9, 26e-9, 5, FREQUENCY)
    *_, residual = detection.exponential_fit(centres, -(averages - undriven))
    amplitude = 1e-7 * scale * detection.FIT_RESIDUAL * 1e-3 / residual
    record = fit_record(5e-9, bump=zigzag(amplitude))
    if accepted:
        fitted(*record)
    else:
        with pytest.raises(RecordError, match="rms residual"):
            fitted(*record)


def test_fit_over_too_few_windows_fails():
    with pytest.raises(RecordError, match="at least 4 windows"):
        fitted(*fit_record(3e-9), start=23e-9, end=26e-9)


def test_fit_over_part_of_a_window_fails():
    with pytest.raises(RecordError, match="whole number"):
        fitted(*fit_record(3e-9), start=12.5e-9, end=26e-9)


def test_fit_of_an_output_that_rises_fails():
    time, video = fit_record(3e-9, final=-1e-3)
    with pytest.raises(RecordError, match="not a fall"):
        fitted(time, video)


def test_power_prints_the_worst_deviation(tmp_path):
    table = [[5000.0] * 4 for _ in range(8)]
    table[7][2] = 5000.0 * 10 ** (-1.001 / 20)
    table[0][0] = 5000.0 * 10 ** (0.6 / 20)
    power_record(tmp_path, table)
    result = post("power.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "flat_db") == pytest.approx([1.001], abs=1e-5)


def test_power_reads_every_level(tmp_path):
    table = [[1000.0 * (index + 1) + detector for detector in range(4)] for index in range(8)]
    power_record(tmp_path, table)
    levels, reference = power.level_responsivities(tmp_path)
    assert reference == -50
    assert list(levels) == [-60 + 5 * index for index in range(8)]
    for row, values in zip(table, levels.values()):
        assert values == pytest.approx(row, rel=1e-6)


@pytest.mark.parametrize("script", ["response.py", "mismatch.py", "power.py"])
@pytest.mark.parametrize("damage", ["no video", "no schedule", "garbled video", "garbled schedule", "no folder"])
def test_post_on_a_damaged_run_fails(tmp_path, script, damage):
    if script == "power.py":
        power_record(tmp_path, [[5000.0] * 4 for _ in range(8)])
    else:
        response_record(tmp_path, (5000.0,) * 4)
    folder = tmp_path
    if damage == "no video":
        (tmp_path / "video.txt").unlink()
    elif damage == "no schedule":
        (tmp_path / "schedule.txt").unlink()
    elif damage == "garbled video":
        (tmp_path / "video.txt").write_text((CASES / "video_garbled.txt").read_text())
    elif damage == "garbled schedule":
        (tmp_path / "schedule.txt").write_text((CASES / "schedule_garbled.txt").read_text())
    else:
        folder = None
    result = post(script, folder)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not FIGURE.findall(result.stdout)


@pytest.mark.parametrize("script", ["response.py", "mismatch.py"])
def test_record_that_stops_before_the_end_fails(tmp_path, script):
    response_record(tmp_path, (5000.0,) * 4)
    lines = (tmp_path / "video.txt").read_text().splitlines()
    (tmp_path / "video.txt").write_text("\n".join(lines[:-100]) + "\n")
    result = post(script, tmp_path)
    assert result.returncode != 0
    assert "not inside the record" in result.stderr


@pytest.mark.parametrize("script", ["response.py", "mismatch.py"])
def test_record_at_another_level_fails(tmp_path, script):
    response_record(tmp_path, (5000.0,) * 4, pin=-30)
    result = post(script, tmp_path)
    assert result.returncode != 0
    assert "-30 dBm" in result.stderr


@pytest.mark.parametrize("name, value, reason", [
    ("levels", 7.5, "not a whole number"),
    ("levels", 0, "not a whole number"),
    ("pin_step", 0, "comes twice"),
    ("pin_reference", -52, "reference"),
])
def test_power_with_a_bad_schedule_fails(tmp_path, name, value, reason):
    power_record(tmp_path, [[5000.0] * 4 for _ in range(8)])
    schedule = (tmp_path / "schedule.txt").read_text()
    schedule = re.sub(rf"^{name} = .*$", f"{name} = {value:.10e}", schedule, flags=re.MULTILINE)
    (tmp_path / "schedule.txt").write_text(schedule)
    result = post("power.py", tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not FIGURE.findall(result.stdout)


def test_power_with_an_output_that_rises_fails(tmp_path):
    table = [[5000.0] * 4 for _ in range(8)]
    table[1][1] = -500.0
    power_record(tmp_path, table)
    result = post("power.py", tmp_path)
    assert result.returncode != 0
    assert "detector 2" in result.stderr
    assert not FIGURE.findall(result.stdout)


def test_power_with_a_dead_level_prints_a_large_deviation(tmp_path):
    # The record's last digits leave a dead level a few mV/W either side of zero, so it reads
    # far past the limit or, below zero, fails.
    table = [[5000.0] * 4 for _ in range(8)]
    table[1][1] = 0.0
    power_record(tmp_path, table)
    result = post("power.py", tmp_path)
    if result.returncode == 0:
        assert printed(result, "flat_db")[0] > 60
    else:
        assert "detector 2" in result.stderr


# DECKS ON STAND-IN QUADS

def run_deck(folder, deck, header, osdi=False, edits=()):
    """Run a bench deck as signoff does: its title, the models and cells, then the rest of the deck."""
    lines = (BENCHES / deck).read_text().splitlines()
    for pattern, replacement in edits:
        found = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line)]
        assert len(found) == 1, f"{deck} holds {len(found)} lines {pattern}"
        lines[found[0]] = replacement
    result = spice.run(folder, "\n".join([lines[0], *header, *lines[1:]]) + "\n", osdi=osdi, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"^Error|error:", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE), result.stdout[-2000:]
    return folder


def standin(gains, compressions=(0, 0, 0, 0), quad="square_law_quad.sp"):
    values = {f"gain{index}": gain for index, gain in enumerate(gains, 1)}
    values |= {f"compression{index}": compression for index, compression in enumerate(compressions, 1)}
    return [".param vdd=1.2 " + " ".join(f"{name}={value}" for name, value in values.items()), f".include {CASES / quad}"]


@pytest.mark.parametrize("gains", [(19.98, 20.02, 135, 77), (77, 135, 20.02, 19.98)])
def test_response_deck_reads_fifty_times_the_gain(tmp_path, gains):
    run_deck(tmp_path, "response.sp", standin(gains))
    result = post("response.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "resp_m40") == pytest.approx([50 * gain for gain in gains], rel=1e-5)


def test_response_deck_with_reference_shorted_to_output_reads_zero(tmp_path):
    run_deck(tmp_path, "response.sp", [".param vdd=1.2", f".include {CASES / 'replica_follows_quad.sp'}"])
    result = post("response.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result, "resp_m40")
    assert len(values) == 4
    assert values == pytest.approx([0] * 4, abs=1e-3)


@pytest.mark.parametrize("gains", [(104, 96, 100, 100), (100, 100, 96, 104)])
def test_mismatch_deck_reads_deviations_from_the_mean(tmp_path, gains):
    run_deck(tmp_path, "mismatch.sp", standin(gains))
    assert_deviations(tmp_path, gains, 2e-4)


def test_power_deck_steps_every_level(tmp_path):
    # Detector 3 compresses to 1.01 dB below its -50 dBm value at -25 dBm.
    compression = (1 - 10 ** (-1.01 / 20)) / (75 * detection.available_power(-25))
    run_deck(tmp_path, "power.sp", standin((100, 100, 100, 100), (0, 0, compression, 0)))
    levels, reference = power.level_responsivities(tmp_path)
    for level, values in levels.items():
        drop = 1 - 75 * compression * detection.available_power(level)
        assert values == pytest.approx([5000, 5000, 5000 * drop, 5000], rel=2e-4), level
    expected = -20 * math.log10((1 - 75 * compression * detection.available_power(-25))
                                / (1 - 75 * compression * detection.available_power(-50)))
    result = post("power.py", tmp_path)
    assert printed(result, "flat_db") == pytest.approx([expected], abs=1e-3)
    assert expected > 1


# SOLVER TOLERANCE AT -60 DBM ON THE SCHEMATIC

@pytest.mark.parametrize("netlist, loose", [
    ("schematic", "reltol=1e-6 vntol=1e-12"),
    ("extracted", "reltol=1e-7 vntol=1e-9"),
])
def test_first_power_level_holds_at_a_tighter_tolerance(tmp_path, netlist, loose):
    # The loose run shows that 1 % can tell a tolerance that is too coarse: reltol 1e-6 on the
    # schematic, and on the extracted quad vntol 1e-9.
    path = NETLIST if netlist == "schematic" else extracted_netlist()
    assert path.is_file(), f"{path} is missing; build the cells first"
    typical = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    header = spice.corner_header(typical, PDK_ROOT) + [f".include {path}"]
    one_level = [(r"\.param levels = \d+", ".param levels = 1"), (r"\.param pin_reference = \S+", ".param pin_reference = -60")]
    bench = ".options reltol=1e-7 vntol=1e-12 klu rshunt=1e12"

    def first_level(options):
        folder = tmp_path / options.replace(" ", "_")
        edits = one_level + [(re.escape(bench), f".options {options} klu rshunt=1e12")]
        run_deck(folder, "power.sp", header, osdi=True, edits=edits)
        levels, _ = power.level_responsivities(folder)
        return levels[-60]

    with ThreadPoolExecutor(3) as pool:
        coarse, default, tight = pool.map(first_level, [loose, bench[len(".options "):-len(" klu rshunt=1e12")],
                                                        "reltol=1e-9 vntol=1e-12"])
    assert all(value > 1000 for value in default), default
    assert default == pytest.approx(tight, rel=0.01)
    assert coarse != pytest.approx(tight, rel=0.01)


# LOADS

@pytest.mark.parametrize("netlist", [
    pytest.param("schematic", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: on the schematic the load node carries more RF ripple than after extraction, and with "
        "OUT held by 0.5 pF the follower rectifies it, so the loaded reading is 0.16 % lower at tt"))),
    "extracted",
])
def test_loads_change_no_settled_value(tmp_path, netlist):
    # With 0.5 pF on OUT and REF the follower's pole, about 14 ns at tt, is the slowest; both
    # runs end 150 ns after the RF starts, past ten of its time constants.
    path = NETLIST if netlist == "schematic" else extracted_netlist()
    assert path.is_file(), f"{path} is missing; build the cells first"
    typical = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    header = spice.corner_header(typical, PDK_ROOT) + [f".include {path}"]
    long = [(r"\.param tstop = \S+", ".param tstop = 151n")]
    loads = "\n".join(f"c{kind}{index} {kind}{index} 0 0.5p" for index in range(1, 5) for kind in ("out", "ref"))

    def run(loaded):
        folder = tmp_path / ("loaded" if loaded else "bare")
        edits = long + ([(r"vdd vdd 0 \{vdd\}", "vdd vdd 0 {vdd}\n" + loads)] if loaded else [])
        run_deck(folder, "response.sp", header, osdi=True, edits=edits)
        time, videos = detection.read_video(folder / "video.txt")
        ends = (141e-9, 151e-9)
        return [[detection.responsivity(time, video, FREQUENCY, 1e-7, 1e-9, (1e-9, end), 5) for end in ends]
                for video in videos]

    with ThreadPoolExecutor(2) as pool:
        bare, loaded = pool.map(run, [False, True])
    for (bare_early, bare_late), (loaded_early, loaded_late) in zip(bare, loaded):
        assert loaded_early == pytest.approx(loaded_late, rel=1e-4)
        assert bare_early == pytest.approx(bare_late, rel=1e-4)
        assert loaded_late == pytest.approx(bare_late, rel=1e-3)


# STUDIES

STUDY = ROOT / "benches" / "studies" / "detector_window"


compare = load("compare", STUDY, "detector_window")
windows = load("windows", STUDY, "detector_window")
nqs = load("nqs", STUDY, "detector_window")
settling_study = load("settling", STUDY, "detector_window")


def sample_runs(folder, deviations, seeds=None):
    """Run folders as signoff sim leaves them, deviations[sample] holding four values."""
    for number, values in enumerate(deviations, 1):
        run = folder / f"ss_hot_low_sample_{number}"
        run.mkdir(parents=True)
        seed = number if seeds is None else seeds[number - 1]
        (run / "run.sp").write_text(f"* run at ss_hot_low\n.option seed={seed} \n.temp 125\n")
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in zip(compare.NAMES, values)))
    return folder


def spread(scale, worst=0):
    """40 samples whose detector `worst` has its deviations scaled by `scale`."""
    generator = numpy.random.default_rng(11)
    table = generator.normal(0, 0.05, (40, 4))
    table[:, worst] *= scale
    return table


def study_main(tmp_path, short, settled):
    folders = sample_runs(tmp_path / "short", short), sample_runs(tmp_path / "settled", settled)
    return compare.main(*folders, "ss_hot_low")


@pytest.mark.parametrize("worst", [0, 3])
@pytest.mark.parametrize("excess, status", [(0.051, 1), (0.049, 0), (-0.051, 1), (-0.049, 0)])
def test_window_comparison_just_past_and_inside_its_bound(tmp_path, worst, excess, status):
    settled = spread(1.0)
    sigma = statistics.stdev(settled[:, worst])
    short = settled.copy()
    short[:, worst] *= 1 + excess / (3 * sigma)
    assert study_main(tmp_path, short, settled) == status
    _, worst_difference = compare.compare(compare.read(tmp_path / "short", "ss_hot_low"),
                                          compare.read(tmp_path / "settled", "ss_hot_low"))
    assert worst_difference == pytest.approx(abs(excess), abs=2e-6)


def test_window_comparison_refuses_other_seeds(tmp_path):
    settled = spread(1.0)
    with pytest.raises(SystemExit, match="different seeds"):
        compare.main(sample_runs(tmp_path / "short", settled, seeds=[number + 1 for number in range(1, 41)]),
                     sample_runs(tmp_path / "settled", settled), "ss_hot_low")


@pytest.mark.parametrize("damage", ["no post.log", "no dev_c_db", "garbled value", "39 samples"])
def test_window_comparison_on_damaged_runs_fails(tmp_path, damage):
    table = spread(1.0)
    short = sample_runs(tmp_path / "short", table)
    settled = sample_runs(tmp_path / "settled", table)
    run = short / "ss_hot_low_sample_17"
    if damage == "no post.log":
        (run / "post.log").unlink()
    elif damage == "no dev_c_db":
        (run / "post.log").write_text("dev_a_db = 0.01\ndev_b_db = 0.02\ndev_d_db = 0.03\n")
    elif damage == "garbled value":
        (run / "post.log").write_text("dev_a_db = 0.01\ndev_b_db = 0.02\ndev_c_db = 0.0x3\ndev_d_db = 0.03\n")
    else:
        shutil.rmtree(short / "ss_hot_low_sample_40")
    with pytest.raises(SystemExit, match="compare.py"):
        compare.main(short, settled, "ss_hot_low")


def test_rf_model_ratio(tmp_path, capsys):
    (tmp_path / "plain.log").write_text("resp_m40 = 6000\nresp_m40 = 6100\nresp_m40 = 5900\nresp_m40 = 6050\n")
    (tmp_path / "nqs.log").write_text("resp_m40 = 6300\nresp_m40 = 6100\nresp_m40 = 6490\nresp_m40 = 6050\n")
    nqs.main(tmp_path / "plain.log", tmp_path / "nqs.log")
    rows = [line.split("|")[1:-1] for line in capsys.readouterr().out.splitlines()[2:]]
    assert [float(row[3]) for row in rows] == pytest.approx([1.05, 1.0, 1.1, 1.0], abs=1e-5)


@pytest.mark.parametrize("text", ["resp_m40 = 6000\nresp_m40 = 6100\nresp_m40 = 5900\n", "resp_m40 = 6000\nresp_m40 = 6x00\n"
                                  "resp_m40 = 5900\nresp_m40 = 6050\n", None])
def test_rf_model_ratio_on_damaged_logs_fails(tmp_path, text):
    (tmp_path / "plain.log").write_text("resp_m40 = 6000\nresp_m40 = 6100\nresp_m40 = 5900\nresp_m40 = 6050\n")
    if text is not None:
        (tmp_path / "nqs.log").write_text(text)
    with pytest.raises(SystemExit, match="nqs.py"):
        nqs.main(tmp_path / "plain.log", tmp_path / "nqs.log")


@pytest.mark.parametrize("tau", [10e-9, 15e-9])
def test_settling_time_of_one_pole(tau):
    # The 25-period average of 1 - exp(-t / tau) is within 0.1 % once exp(-t / tau) times
    # the window's gain, tau (exp(5 ns / tau) - 1) / 5 ns, falls to 1e-3.
    time = numpy.arange(0, 100001) * STEP
    video = -1e-3 * settling(time, 5e-9, tau)
    schedule = {"frequency": FREQUENCY, "ton": 5e-9, "periods": 25}
    settled, last, _ = settling_study.settle(time, video, schedule, 1e-7, (5e-9, time[-1]))
    window = 25 / FREQUENCY
    expected = tau * math.log(1e3 * tau * (math.exp(window / tau) - 1) / window)
    assert last == pytest.approx(1e4, rel=1e-9)
    assert expected - 1e-9 < settled <= expected + 1e-9


# WINDOWS READ FROM SETTLED RUNS

def settled_runs(folder, taus, samples=4, seeds=None, tails=(0, 0, 0, 0)):
    """Runs whose four detectors settle with time constants `taus`, each sample 1 % apart.

    A detector with a tail settles that fraction of its drop with a time constant four times longer.
    """
    step, ton, tstop = 20e-12, 1e-9, 100e-9
    time = numpy.arange(0, round(tstop / step) + 1) * step
    for number in range(1, samples + 1):
        run = folder / f"ss_hot_low_sample_{number}"
        run.mkdir(parents=True)
        seed = number if seeds is None else seeds[number - 1]
        (run / "run.sp").write_text(f"* run at ss_hot_low\n.option seed={seed} \n.temp 125\n")
        finals = [1e-3 * (1 + 0.01 * ((number + index) % 3)) for index in range(4)]
        columns = []
        for final, tau, tail in zip(finals, taus, tails):
            shape = (1 - tail) * (1 - numpy.exp(-(time - ton) / tau)) + tail * (1 - numpy.exp(-(time - ton) / (4 * tau)))
            columns.append(0.5 - final * numpy.where(time < ton, 0.0, shape))
        write_video(run, time, columns)
        write_schedule(run, frequency=FREQUENCY, pin=-40, ton=ton, fstart=60e-9, tstop=tstop, periods=5)
    return folder


@pytest.fixture
def four_samples(monkeypatch):
    monkeypatch.setattr(windows.compare, "SAMPLES", 4)


@pytest.mark.parametrize("taus", [(5e-9, 5e-9, 5e-9, 5e-9), (4e-9, 5e-9, 6e-9, 7e-9), (7e-9, 6e-9, 5e-9, 4e-9)])
def test_window_of_detectors_of_one_time_constant_each_holds_early(tmp_path, four_samples, taus):
    worst = windows.study(settled_runs(tmp_path, list(taus)), "ss_hot_low", [20])
    assert worst[20] < 1e-4


@pytest.mark.parametrize("slow", [0, 3])
def test_window_of_one_detector_with_a_tail_fails_early_and_holds_late(tmp_path, four_samples, slow):
    # The fit takes each detector's own time constant, so only a second, slower part can fool it.
    tails = [0.0] * 4
    tails[slow] = 0.05
    worst = windows.study(settled_runs(tmp_path, [5e-9] * 4, tails=tails), "ss_hot_low", [20, 90])
    assert not windows.holds(worst[20])
    assert windows.holds(worst[90])
    assert worst[20] > worst[90]


@pytest.mark.parametrize("difference, verdict", [(0.0501, False), (0.0499, True)])
def test_window_bound_just_past_and_inside(difference, verdict):
    assert windows.holds(difference) is verdict


@pytest.mark.parametrize("damage", ["no video.txt", "other seed", "garbled video"])
def test_window_study_on_damaged_runs_fails(tmp_path, four_samples, damage):
    folder = settled_runs(tmp_path, [10e-9] * 4, seeds=[1, 2, 5, 4] if damage == "other seed" else None)
    run = folder / "ss_hot_low_sample_2"
    if damage == "no video.txt":
        (run / "video.txt").unlink()
    elif damage == "garbled video":
        (run / "video.txt").write_text(" time video1\n 0 x\n")
    assert windows.main(["windows.py", str(folder), "ss_hot_low", "20"]) == 1


# TIME STEP AGAINST 2.5 PS

steps = load("steps", STUDY, "detector_window")


def step_runs(folder, coarse, fine, corner="ss_hot_low"):
    """post.log of each bench at its own step and at 2.5 ps, as signoff sim leaves them."""
    for kind, table in (("step", coarse), ("fine", fine)):
        for bench, text in table.items():
            run = folder / f"{kind}_{bench}" / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "post.log").write_text(text)
    return folder


def logs(response_values=(5000.0,) * 4, deviations=(0.1, -0.1, 0.05, -0.05), flat=0.2):
    return {"response": "".join(f"resp_m40 = {value!r}\n" for value in response_values),
            "mismatch": "".join(f"{name} = {value!r}\n" for name, value in zip(mismatch.NAMES, deviations)),
            "power": f"flat_db = {flat!r}\n"}


@pytest.mark.parametrize("worst", [0, 3])
@pytest.mark.parametrize("excess, status", [(0.99e-3, 0), (1.01e-3, 1)])
def test_response_step_just_inside_and_past_its_limit(tmp_path, worst, excess, status):
    coarse = [5000.0] * 4
    coarse[worst] *= 1 + excess
    assert steps.main(step_runs(tmp_path, logs(coarse), logs()), "ss_hot_low") == status


@pytest.mark.parametrize("worst", [0, 3])
@pytest.mark.parametrize("excess, status", [(0.0099, 0), (0.0101, 1)])
def test_spread_step_just_inside_and_past_its_limit(tmp_path, worst, excess, status):
    deviations = [0.1, -0.1, 0.05, -0.05]
    shifted = list(deviations)
    shifted[worst] -= excess
    assert steps.main(step_runs(tmp_path, logs(deviations=shifted), logs(deviations=deviations)), "ss_hot_low") == status


@pytest.mark.parametrize("flat, status", [(0.2099, 0), (0.2101, 1)])
def test_flatness_step_just_inside_and_past_its_limit(tmp_path, flat, status):
    assert steps.main(step_runs(tmp_path, logs(flat=flat), logs()), "ss_hot_low") == status


def test_step_comparison_takes_the_worst_sample_in_either_order(tmp_path):
    for order, name in ((0, "first"), (1, "second")):
        folder = tmp_path / name
        for kind in ("step", "fine"):
            for bench, text in logs().items():
                if bench != "mismatch":
                    run = folder / f"{kind}_{bench}" / "spec" / bench / "ss_hot_low"
                    run.mkdir(parents=True)
                    (run / "post.log").write_text(text)
            for sample in (1, 2):
                shifted = [0.1, -0.1, 0.05, -0.05]
                if kind == "step" and sample == 1 + order:
                    shifted[2] += 0.0101
                run = folder / f"{kind}_mismatch" / "spec" / "mismatch" / f"ss_hot_low_sample_{sample}"
                run.mkdir(parents=True)
                (run / "post.log").write_text(logs(deviations=shifted)["mismatch"])
        assert steps.main(folder, "ss_hot_low") == 1


def test_step_comparison_of_other_samples_fails(tmp_path):
    folder = step_runs(tmp_path, logs(), logs())
    for kind, sample in (("step", 1), ("fine", 2)):
        run = folder / f"{kind}_mismatch" / "spec" / "mismatch" / f"ss_hot_low_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(logs()["mismatch"])
    with pytest.raises(steps.StepError, match="not the same samples"):
        steps.main(folder, "ss_hot_low")


@pytest.mark.parametrize("damage", ["missing", "garbled", "other figure"])
def test_step_comparison_on_damaged_logs_fails(tmp_path, damage):
    broken = logs()
    if damage == "garbled":
        broken["power"] = "flat_db = 0.2x\n"
    elif damage == "other figure":
        broken["mismatch"] = "dev_a_db = 0.1\n"
    folder = step_runs(tmp_path, broken, logs())
    if damage == "missing":
        (folder / "step_response" / "spec" / "response" / "ss_hot_low" / "post.log").unlink()
    with pytest.raises(steps.StepError):
        steps.main(folder, "ss_hot_low")
