import re
import sys
from pathlib import Path


def read(path):
    values = [float(value) for value in re.findall(r"^resp_m40 = (\S+)$", Path(path).read_text(), re.MULTILINE)]
    if len(values) != 4:
        sys.exit(f"nqs.py: {path} holds {len(values)} values of resp_m40, not 4")
    return values


plain, nqs = read(sys.argv[1]), read(sys.argv[2])
print("| detector | rfmode=0 (V/W) | rfmode=1 (V/W) | ratio |")
print("|---|---|---|---|")
for index, (a, b) in enumerate(zip(plain, nqs), 1):
    print(f"| {index} | {a:.2f} | {b:.2f} | {b / a:.5f} |")
