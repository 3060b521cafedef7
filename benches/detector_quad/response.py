from detection import RecordError, available_power, finish, read_schedule, read_video, responsivity

PIN = -40


def measure(folder):
    schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin", "ton", "tstop", "periods"])
    if schedule["pin"] != PIN:
        raise RecordError(f"the deck drives {schedule['pin']:g} dBm, and resp_m40 is read at {PIN} dBm")
    time, videos = read_video(folder / "video.txt")
    power = available_power(schedule["pin"])
    level = (schedule["ton"], schedule["tstop"])
    return [("resp_m40", responsivity(time, video, schedule["frequency"], power, schedule["ton"], level, schedule["periods"]))
            for video in videos]


if __name__ == "__main__":
    finish(measure)
