import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "detector_quad"))
import compare  # noqa: E402
from compare import AGREE_DB, NAMES, StudyError, seed  # noqa: E402
from detection import RecordError, available_power, deviations_db, fitted_drop, read_schedule, read_video  # noqa: E402

SPAN = 14e-9  # the bench's fit, from fstart to tstop


def sample(folder, ends):
    """Deviations of one run at each end time and at its own end.

    A settled run holds the whole waveform, so the bench's reading at an earlier
    end is its fit over the SPAN that ends there.
    """
    schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin", "ton", "fstart", "tstop", "periods"])
    time, videos = read_video(folder / "video.txt", len(NAMES))
    power = available_power(schedule["pin"])
    readings = {}
    for end in list(ends) + [schedule["tstop"]]:
        start = schedule["fstart"] if end == schedule["tstop"] else end - SPAN
        values = [fitted_drop(time, video, schedule["frequency"], schedule["ton"], start, end, schedule["periods"]) / power
                  for video in videos]
        readings[end] = deviations_db(values)
    return readings, schedule["tstop"]


def bounds(values):
    mean = statistics.fmean(values)
    spread = 3 * statistics.stdev(values)
    return mean - spread, mean + spread, spread


def study(folder, corner, ends_ns):
    ends = [end * 1e-9 for end in ends_ns]
    by_run = []
    for number, run in enumerate(compare.runs(folder, corner), 1):
        if not (run / "video.txt").is_file():
            raise StudyError(f"{run} has no video.txt")
        if seed(run) != number:
            raise StudyError(f"{run} was not drawn with seed {number}")
        by_run.append(sample(run, ends))
    settled_end = by_run[0][1]
    if any(end != settled_end for _, end in by_run):
        raise StudyError("the settled runs do not share one end time")

    print("| End (ns) | Detector | Mean - 3 sigma (dB) | Mean + 3 sigma (dB) | 3 sigma (dB) | Largest bound difference (dB) |")
    print("|---|---|---|---|---|---|")
    worst_by_end = {}
    for end in ends + [settled_end]:
        worst = 0.0
        for index, name in enumerate(NAMES):
            low, high, spread = bounds([readings[end][index] for readings, _ in by_run])
            settled_low, settled_high, _ = bounds([readings[settled_end][index] for readings, _ in by_run])
            difference = max(abs(low - settled_low), abs(high - settled_high))
            worst = max(worst, difference)
            print(f"| {end * 1e9:.0f} | {name} | {low:+.4f} | {high:+.4f} | {spread:.4f} | {difference:.4f} |")
        worst_by_end[end] = worst
    for end in ends:
        state = "holds" if holds(worst_by_end[end]) else "fails"
        print(f"end {end * 1e9:.0f} ns: largest bound difference {worst_by_end[end]:.4f} dB, {state} (limit {AGREE_DB} dB)")
    return {end_ns: worst_by_end[end] for end_ns, end in zip(ends_ns, ends)}


def holds(difference):
    """Every detector's mean less and plus 3 sigma within AGREE_DB of the settled run's."""
    return difference <= AGREE_DB


def main(argv):
    if len(argv) < 4:
        print("usage: windows.py SETTLED_MISMATCH_FOLDER CORNER END_NS [END_NS ...]")
        return 2
    try:
        study(argv[1], argv[2], [float(value) for value in argv[3:]])
    except (StudyError, RecordError, OSError, ValueError) as error:
        print(f"windows: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
