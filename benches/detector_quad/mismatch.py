from detection import RecordError, available_power, deviations_db, finish, read_schedule, read_video, responsivity

PIN = -40
NAMES = ["dev_a_db", "dev_b_db", "dev_c_db", "dev_d_db"]


def measure(folder):
    schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin", "ton", "tstop", "periods"])
    if schedule["pin"] != PIN:
        raise RecordError(f"the deck drives {schedule['pin']:g} dBm, and the spread is read at {PIN} dBm")
    time, videos = read_video(folder / "video.txt", len(NAMES))
    power = available_power(schedule["pin"])
    level = (schedule["ton"], schedule["tstop"])
    responsivities = [responsivity(time, video, schedule["frequency"], power, schedule["ton"], level, schedule["periods"])
                      for video in videos]
    return list(zip(NAMES, deviations_db(responsivities)))


if __name__ == "__main__":
    finish(measure)
