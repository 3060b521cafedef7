import re
import sys
from pathlib import Path


def read(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"nqs.py: {path} is missing")
    values = [float(value) for value in re.findall(r"^resp_m40 = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE)]
    if len(values) != 4:
        sys.exit(f"nqs.py: {path} holds {len(values)} values of resp_m40, not 4")
    return values


def main(plain_log, nqs_log):
    plain, nqs = read(plain_log), read(nqs_log)
    print("| detector | rfmode=0 (V/W) | rfmode=1 (V/W) | ratio |")
    print("|---|---|---|---|")
    for index, (a, b) in enumerate(zip(plain, nqs), 1):
        print(f"| {index} | {a:.2f} | {b:.2f} | {b / a:.5f} |")


if __name__ == "__main__":
    main(*sys.argv[1:3])
