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


def main(response_folder, power_folder, corners):
    print("Response at -40 dBm, detector 1, from the RF start")
    print("| corner | value 400 ns after the RF start (V/W) | settled to 0.1 % after (ns) | error at 145 ns (%) |")
    print("|---|---|---|---|")
    for corner in corners:
        folder = response_folder / corner
        schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin", "ton", "tstop", "periods"])
        time, videos = read_video(folder / "video.txt")
        level = (schedule["ton"], schedule["tstop"])
        settled, last, error = settle(time, videos[0], schedule, available_power(schedule["pin"]), level)
        first_end = schedule["periods"] / schedule["frequency"]
        error_145 = error[int(round((145e-9 - first_end) / STEP))]
        print(f"| {corner} | {last:.1f} | {settled * 1e9:.0f} | {100 * error_145:.3f} |")

    print()
    print("Power steps, detector 1, from each level's start: settled to 0.1 % after (ns) / error at 140 ns (%)")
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
            settled, last, error = settle(time, videos[0], schedule, available_power(pin), (start, start + schedule["tlevel"]))
            first_end = schedule["periods"] / schedule["frequency"]
            cells.append(f"{settled * 1e9:.0f} / {100 * error[int(round((140e-9 - first_end) / STEP))]:.3f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3].split(","))
    except RecordError as error:
        sys.exit(f"settling.py: {error}")
