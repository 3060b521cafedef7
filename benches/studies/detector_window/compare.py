import re
import statistics
import sys
from pathlib import Path

NAMES = ["dev_a_db", "dev_b_db", "dev_c_db", "dev_d_db"]
SAMPLES = 40
AGREE_DB = 0.05


def read(folder, corner):
    """Each sample's seed and deviations, from the run folders of one signoff sim."""
    samples = {}
    for number in range(1, SAMPLES + 1):
        run = Path(folder) / f"{corner}_sample_{number}"
        seed = re.search(r"^\.option seed=(\d+)", (run / "run.sp").read_text(), re.MULTILINE)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", (run / "post.log").read_text(), re.MULTILINE))
        missing = [name for name in NAMES if name not in figures]
        if not seed or missing:
            sys.exit(f"compare.py: {run} has no seed or no {', '.join(missing)}")
        samples[int(seed[1])] = [float(figures[name]) for name in NAMES]
    return samples


short, settled = read(sys.argv[1], sys.argv[3]), read(sys.argv[2], sys.argv[3])
if sorted(short) != sorted(settled):
    sys.exit("compare.py: the two sets were drawn with different seeds")
seeds = sorted(short)
print(f"{sys.argv[3]}, seeds {seeds[0]} to {seeds[-1]}")
print("| detector | short mean | short 3 sigma | settled mean | settled 3 sigma | difference of 3 sigma | largest sample difference |")
print("|---|---|---|---|---|---|---|")
worst = 0.0
for index, name in enumerate(NAMES):
    a = [short[seed][index] for seed in seeds]
    b = [settled[seed][index] for seed in seeds]
    difference = 3 * (statistics.stdev(a) - statistics.stdev(b))
    largest = max(abs(x - y) for x, y in zip(a, b))
    worst = max(worst, abs(difference))
    print(f"| {name} | {statistics.fmean(a):+.4f} | {3 * statistics.stdev(a):.4f} | {statistics.fmean(b):+.4f} | "
          f"{3 * statistics.stdev(b):.4f} | {difference:+.4f} | {largest:.4f} |")
verdict = "agree" if worst <= AGREE_DB else "do not agree"
print(f"largest difference of 3 sigma {worst:.4f} dB: the windows {verdict} within {AGREE_DB} dB")
sys.exit(0 if worst <= AGREE_DB else 1)
