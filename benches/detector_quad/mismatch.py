from detection import RecordError, available_power, deviations_db, finish, fitted_drop, read_schedule, read_video

PIN = -40
NAMES = ["dev_a_db", "dev_b_db", "dev_c_db", "dev_d_db"]


def measure(folder):
    schedule = read_schedule(folder / "schedule.txt", ["frequency", "pin", "ton", "fstart", "tstop", "periods"])
    if schedule["pin"] != PIN:
        raise RecordError(f"the deck drives {schedule['pin']:g} dBm, and the spread is read at {PIN} dBm")
    if not schedule["ton"] < schedule["fstart"] < schedule["tstop"]:
        raise RecordError("the fit must start after the RF and before the end of the run")
    time, videos = read_video(folder / "video.txt", len(NAMES))
    power = available_power(schedule["pin"])
    responsivities = [fitted_drop(time, video, schedule["frequency"], schedule["ton"], schedule["fstart"],
                                  schedule["tstop"], schedule["periods"]) / power for video in videos]
    return list(zip(NAMES, deviations_db(responsivities)))


if __name__ == "__main__":
    finish(measure)
