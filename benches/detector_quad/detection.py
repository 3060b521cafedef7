import math
import os
import re
import sys
from pathlib import Path

import numpy

DETECTORS = 4
LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class RecordError(Exception):
    pass


def available_power(dbm):
    return 1e-3 * 10 ** (dbm / 10)


# READING

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def finite_number(text, place):
    """The value of `text`, which must be a finite number; `place` names it in the error."""
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{place} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{place} is {text}")
    return value


def read_schedule(path, names):
    """The deck's timing and levels, written by print as name = number."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise RecordError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        name, text = match.groups()
        value = finite_number(text, f"{path}:{number}: {name}")
        if name in values:
            raise RecordError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return values


def read_record(path, columns):
    """Time and every other named column, from wrdata with one time column and names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        found = lines[0].split() if lines else "nothing"
        raise RecordError(f"{path}: the header is {found}, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise RecordError(f"{path}:{number}: {len(words)} columns, not {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path}: holds nan or inf")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise at every row")
    return time, dict(zip(columns[1:], table[:, 1:].T))


def read_video(path, detectors=DETECTORS):
    """Time and V(OUTk) - V(REFk) of each detector."""
    names = [f"video{index}" for index in range(1, detectors + 1)]
    time, vectors = read_record(path, ["time"] + names)
    return time, [vectors[name] for name in names]


# AVERAGES

def coherent_average(time, values, end, periods, frequency):
    """Mean of the piecewise-linear waveform over the whole periods that end at end."""
    if periods != int(periods) or periods < 1:
        raise RecordError(f"the average needs a whole number of periods, not {periods}")
    start = end - periods / frequency
    # Times are compared with a slack of a thousandth of a period, because the schedule and the
    # time column are both printed to 11 digits.
    slack = 1e-3 / frequency
    if start < time[0] - slack or end > time[-1] + slack:
        raise RecordError(f"the window {start:.6g} to {end:.6g} s is not inside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < end)
    points = numpy.concatenate([[start], time[inside], [end]])
    samples = numpy.interp(points, time, values)
    return float(numpy.trapezoid(samples, points) / (end - start))


def responsivity(time, video, frequency, power, ton, level, periods):
    """-(driven - undriven) / power, each an average over whole periods.

    The undriven average ends at ton, where the RF starts, and the driven one at the end of
    level, the span (start, end) in which this power is applied.
    """
    start, end = level
    if end - periods / frequency < start - 1e-3 / frequency:
        raise RecordError(f"the driven window, {periods:g} periods to {end:.6g} s, starts before its level at {start:.6g} s")
    undriven = coherent_average(time, video, ton, periods, frequency)
    driven = coherent_average(time, video, end, periods, frequency)
    return -(driven - undriven) / power


# FITTED FINAL VALUE
# The mismatch bench stops before its outputs settle. Each detector's drop is averaged over
# consecutive windows of whole periods from fstart on, and a + b exp(-t / tau) is fitted to
# those averages; a is the final drop. A fit that would extrapolate far past the record, or
# that leaves residuals no single time constant explains, is refused rather than trusted.
FIT_WINDOWS = 4  # at least
FIT_REACH = 0.1  # largest |b exp(-t_last / tau)| over |a|
FIT_RESIDUAL = 1e-3  # largest rms residual over |a|
TAU_STEPS = 400


def window_averages(time, values, start, end, periods, frequency):
    """Coherent averages over consecutive windows of `periods` periods from start to end, and their centres."""
    span = periods / frequency
    count = int(round((end - start) / span))
    if count < 1 or abs(start + count * span - end) > 1e-3 / frequency:
        raise RecordError(f"{start:.6g} to {end:.6g} s is not a whole number of {periods:g}-period windows")
    ends = [start + (index + 1) * span for index in range(count)]
    return (numpy.array([end_time - span / 2 for end_time in ends]),
            numpy.array([coherent_average(time, values, end_time, periods, frequency) for end_time in ends]))


def exponential_fit(centres, values):
    """(a, b, tau) of a + b exp(-(t - centres[0]) / tau) fitted to the points by least squares."""
    if len(centres) < FIT_WINDOWS:
        raise RecordError(f"a fit needs at least {FIT_WINDOWS} windows, the record holds {len(centres)}")
    elapsed = centres - centres[0]
    span = elapsed[-1]
    best = None
    # tau on a geometric grid from a tenth of a window to ten times the span, then refined around the best
    low, high = span / (10 * (len(centres) - 1)), 10 * span
    for _ in range(3):
        for tau in numpy.geomspace(low, high, TAU_STEPS):
            basis = numpy.column_stack([numpy.ones_like(elapsed), numpy.exp(-elapsed / tau)])
            coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
            residual = float(numpy.sum((basis @ coefficients - values) ** 2))
            if best is None or residual < best[0]:
                best = (residual, float(coefficients[0]), float(coefficients[1]), float(tau))
        ratio = (high / low) ** (1 / (TAU_STEPS - 1))
        low, high = best[3] / ratio ** 2, best[3] * ratio ** 2
    residual, final, amplitude, tau = best
    return final, amplitude, tau, math.sqrt(residual / len(centres))


def fitted_drop(time, video, frequency, ton, start, end, periods):
    """Final value of -(V(t) - V before ton), fitted to the averages of whole windows from start to end."""
    undriven = coherent_average(time, video, ton, periods, frequency)
    centres, averages = window_averages(time, video, start, end, periods, frequency)
    final, amplitude, tau, residual = exponential_fit(centres, -(averages - undriven))
    if not final > 0:
        raise RecordError(f"the fitted final drop is {final:.6g} V, not a fall")
    reach = abs(amplitude) * math.exp(-(centres[-1] - centres[0]) / tau) / final
    if reach > FIT_REACH:
        raise RecordError(f"the fit reaches {100 * reach:.3g} % past the record (tau {tau * 1e9:.3g} ns), "
                          f"more than {100 * FIT_REACH:g} %")
    if residual / final > FIT_RESIDUAL:
        raise RecordError(f"the fit leaves an rms residual of {100 * residual / final:.3g} % of the drop, "
                          f"more than {100 * FIT_RESIDUAL:g} %")
    return final


# FIGURES

def positive(responsivities, level=None):
    where = "" if level is None else f" at {level:g} dBm"
    for index, value in enumerate(responsivities, 1):
        if not value > 0:
            raise RecordError(f"detector {index} reads {value:.6g} V/W{where}, so no ratio in dB can be formed")


def flatness_db(levels, reference):
    """Largest |20 log10(r / r at the reference level)| over every level and detector.

    levels maps each input level in dBm to the detectors' responsivities.
    """
    if reference not in levels:
        raise RecordError(f"no level at the reference, {reference:g} dBm")
    for level, responsivities in levels.items():
        positive(responsivities, level)
    worst = 0.0
    for responsivities in levels.values():
        for value, base in zip(responsivities, levels[reference], strict=True):
            worst = max(worst, abs(20 * math.log10(value / base)))
    return worst


def deviations_db(responsivities):
    """20 log10 of each detector's responsivity over the mean of them all."""
    positive(responsivities)
    mean = sum(responsivities) / len(responsivities)
    return [20 * math.log10(value / mean) for value in responsivities]


def finish(measure):
    """Print what measure returns as name = value lines, or exit non-zero with the reason."""
    try:
        figures = measure(run_folder())
    except RecordError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    for name, value in figures:
        print(f"{name} = {value + 0.0:.9g}")
