from detection import RecordError, available_power, finish, flatness_db, read_schedule, read_video, responsivity

SCHEDULE = ["frequency", "pin_first", "pin_step", "levels", "pin_reference", "ton", "tlevel", "periods"]


def level_responsivities(folder):
    """The detectors' responsivities at each level, keyed by the level in dBm."""
    schedule = read_schedule(folder / "schedule.txt", SCHEDULE)
    count = schedule["levels"]
    if count != int(count) or count < 1:
        raise RecordError(f"levels is {count:g}, not a whole number of at least 1")
    time, videos = read_video(folder / "video.txt")
    ton, tlevel = schedule["ton"], schedule["tlevel"]
    levels = {}
    for index in range(int(count)):
        pin = schedule["pin_first"] + index * schedule["pin_step"]
        if pin in levels:
            raise RecordError(f"{pin:g} dBm comes twice in the schedule")
        level = (ton + index * tlevel, ton + (index + 1) * tlevel)
        levels[pin] = [responsivity(time, video, schedule["frequency"], available_power(pin), ton, level, schedule["periods"])
                       for video in videos]
    return levels, schedule["pin_reference"]


def measure(folder):
    levels, reference = level_responsivities(folder)
    return [("flat_db", flatness_db(levels, reference))]


if __name__ == "__main__":
    finish(measure)
