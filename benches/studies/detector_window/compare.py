import re
import statistics
import sys
from pathlib import Path

NAMES = ["dev_a_db", "dev_b_db", "dev_c_db", "dev_d_db"]
SAMPLES = 40
AGREE_DB = 0.05


class StudyError(Exception):
    pass


def runs(folder, corner):
    """The run folders of one signoff sim's samples, in sample order."""
    return [Path(folder) / f"{corner}_sample_{number}" for number in range(1, SAMPLES + 1)]


def seed(run):
    """The seed a run was drawn with, from its deck."""
    if not (run / "run.sp").is_file():
        raise StudyError(f"{run} has no run.sp")
    found = re.search(r"^\.option seed=(\d+)", (run / "run.sp").read_text(), re.MULTILINE)
    if not found:
        raise StudyError(f"{run} has no seed")
    return int(found[1])


def read(folder, corner):
    """Each sample's deviations keyed by its seed, from the run folders of one signoff sim."""
    samples = {}
    for run in runs(folder, corner):
        if not (run / "post.log").is_file():
            raise StudyError(f"{run} has no post.log")
        figures = dict(re.findall(r"^(\w+) = (\S+)$", (run / "post.log").read_text(), re.MULTILINE))
        missing = [name for name in NAMES if name not in figures]
        if missing:
            raise StudyError(f"{run} has no {', '.join(missing)}")
        try:
            samples[seed(run)] = [float(figures[name]) for name in NAMES]
        except ValueError:
            raise StudyError(f"{run}/post.log holds a figure that is not a number") from None
    return samples


def compare(short, settled):
    """Rows of mean and 3 sigma for both sets, and the largest difference of 3 sigma."""
    if sorted(short) != sorted(settled):
        raise StudyError("the two sets were drawn with different seeds")
    seeds = sorted(short)
    rows, worst = [], 0.0
    for index, name in enumerate(NAMES):
        a = [short[seed][index] for seed in seeds]
        b = [settled[seed][index] for seed in seeds]
        difference = 3 * (statistics.stdev(a) - statistics.stdev(b))
        largest = max(abs(x - y) for x, y in zip(a, b))
        worst = max(worst, abs(difference))
        rows.append((name, statistics.fmean(a), 3 * statistics.stdev(a), statistics.fmean(b), 3 * statistics.stdev(b),
                     difference, largest))
    return rows, worst


def main(short_folder, settled_folder, corner):
    try:
        short, settled = read(short_folder, corner), read(settled_folder, corner)
        rows, worst = compare(short, settled)
    except StudyError as error:
        sys.exit(f"compare.py: {error}")
    print(f"{corner}, seeds {min(short)} to {max(short)}")
    print("| detector | short mean | short 3 sigma | settled mean | settled 3 sigma | difference of 3 sigma | largest sample difference |")
    print("|---|---|---|---|---|---|---|")
    for name, mean_a, sigma_a, mean_b, sigma_b, difference, largest in rows:
        print(f"| {name} | {mean_a:+.4f} | {sigma_a:.4f} | {mean_b:+.4f} | {sigma_b:.4f} | {difference:+.4f} | {largest:.4f} |")
    verdict = "agree" if worst <= AGREE_DB else "do not agree"
    print(f"largest difference of 3 sigma {worst:.4f} dB: the windows {verdict} within {AGREE_DB} dB")
    return 0 if worst <= AGREE_DB else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
