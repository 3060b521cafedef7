import re
import sys
from pathlib import Path

# Each bench's figures at its own time step against 2.5 ps: name, limit, and whether it is relative
LIMITS = {"response": ("resp_m40", 1e-3, True), "mismatch": (r"dev_[a-d]_db", 0.01, False),
          "power": ("flat_db", 0.01, False)}


class StepError(Exception):
    pass


def figures(path, pattern):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path} is missing")
    found = re.findall(rf"^({pattern}) = (\S+)$", path.read_text(), re.MULTILINE)
    if not found:
        raise StepError(f"{path} holds no {pattern}")
    try:
        return [(name, float(value)) for name, value in found]
    except ValueError:
        raise StepError(f"{path} holds a figure that is not a number") from None


def difference(coarse, fine, relative):
    """Largest difference of the figures read at the bench's step from those at 2.5 ps."""
    if [name for name, _ in coarse] != [name for name, _ in fine]:
        raise StepError("the two runs print different figures")
    if relative:
        return max(abs(a / b - 1) for (_, a), (_, b) in zip(coarse, fine))
    return max(abs(a - b) for (_, a), (_, b) in zip(coarse, fine))


def runs(folder, corner):
    """The run folders of one bench at one corner: its samples where it has any, else the corner's own."""
    samples = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return samples or [Path(folder) / corner]


def main(work, corner):
    work = Path(work)
    failed = False
    print(f"{corner}: each bench at its own time step against 2.5 ps, the largest difference over its runs")
    print("| bench | figure | runs | largest difference | limit |")
    print("|---|---|---|---|---|")
    for bench, (pattern, limit, relative) in LIMITS.items():
        coarse_runs = runs(work / f"step_{bench}" / "spec" / bench, corner)
        fine_runs = runs(work / f"fine_{bench}" / "spec" / bench, corner)
        if [run.name for run in coarse_runs] != [run.name for run in fine_runs]:
            raise StepError(f"the {bench} runs at the two steps are not the same samples")
        found = max(difference(figures(coarse / "post.log", pattern), figures(fine / "post.log", pattern), relative)
                    for coarse, fine in zip(coarse_runs, fine_runs))
        failed |= found > limit
        shown = f"{100 * found:.4f} %" if relative else f"{found:.4f} dB"
        bound = f"{100 * limit:g} %" if relative else f"{limit:g} dB"
        print(f"| {bench} | {pattern} | {len(coarse_runs)} | {shown} | {bound} |")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:3]))
    except (StepError, TypeError) as error:
        sys.exit(f"steps.py: {error}")
