import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "detector_quad"))
from detection import RecordError, available_power, read_schedule, read_video, responsivity  # noqa: E402

BAND = 1e-3
STEP = 1e-9


def settle(time, video, schedule, power, level):
    """Time from the level's start after which the average stays within BAND of its last value.

    Also the last value, and the error of the average that ends at each STEP.
    """
    start, end = level
    ends = numpy.arange(start + schedule["periods"] / schedule["frequency"], end + STEP / 2, STEP)
    values = numpy.array([responsivity(time, video, schedule["frequency"], power, schedule["ton"], (start, stop), schedule["periods"])
                          for stop in ends])
    error = numpy.abs(values / values[-1] - 1)
    outside = numpy.nonzero(error > BAND)[0]
    settled = ends[outside[-1] + 1] - start if len(outside) else ends[0] - start
    return settled, values[-1], error


def main(response_folder, power_folder, corners, response_end, level_length):
    """Settling of every detector in the long runs, and the error of the benches' readings against them.

    The response bench reads the average that ends at response_end (s), and the
    power bench holds each level for level_length (s).
    """
    print("Response at -40 dBm, from the RF start")
    print("| corner | settled to 0.1 % after (ns), detectors 1 to 4 | error at the bench's end, worst detector (%) "
          "| settled value, detectors 1 to 4 (V/W) |")
    print("|---|---|---|---|")
    for corner in corners:
        folder = response_folder / corner
        schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin", "ton", "tstop", "periods"])
        time, videos = read_video(folder / "video.txt")
        power = available_power(schedule["pin"])
        level = (schedule["ton"], schedule["tstop"])
        settled, finals, errors = [], [], []
        for video in videos:
            after, last, _ = settle(time, video, schedule, power, level)
            at_end = responsivity(time, video, schedule["frequency"], power, schedule["ton"],
                                  (schedule["ton"], response_end), schedule["periods"])
            settled.append(f"{after * 1e9:.0f}")
            finals.append(f"{last:.1f}")
            errors.append(abs(at_end / last - 1))
        print(f"| {corner} | {', '.join(settled)} | {100 * max(errors):.3f} | {', '.join(finals)} |")

    print()
    print("Power steps, from each level's start: settled to 0.1 % after (ns), worst detector / error at the "
          "bench's level length, worst detector (%)")
    print("| corner | " + " | ".join(f"{-60 + 5 * index} dBm" for index in range(8)) + " |")
    print("|---|" + "---|" * 8)
    for corner in corners:
        folder = power_folder / corner
        schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin_first", "pin_step", "levels", "ton", "tlevel", "periods"])
        time, videos = read_video(folder / "video.txt")
        cells = []
        for index in range(int(schedule["levels"])):
            pin = schedule["pin_first"] + index * schedule["pin_step"]
            start = schedule["ton"] + index * schedule["tlevel"]
            worst_after, worst_error = 0.0, 0.0
            for video in videos:
                after, last, _ = settle(time, video, schedule, available_power(pin), (start, start + schedule["tlevel"]))
                at_end = responsivity(time, video, schedule["frequency"], available_power(pin), schedule["ton"],
                                      (start, start + level_length), schedule["periods"])
                worst_after, worst_error = max(worst_after, after), max(worst_error, abs(at_end / last - 1))
            cells.append(f"{worst_after * 1e9:.0f} / {100 * worst_error:.3f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3].split(","), float(sys.argv[4]) * 1e-9,
             float(sys.argv[5]) * 1e-9)
    except (RecordError, IndexError, ValueError) as error:
        sys.exit(f"settling.py: {error}")
