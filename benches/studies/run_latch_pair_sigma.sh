#!/usr/bin/env bash
# Offset sigma of the latch pair over 40 fixed seeds, one ngspice thread a run.
set -euo pipefail
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1
deck=$(cd "$(dirname "$0")" && pwd)/latch_pair_sigma.sp
work=${1:-build/studies/latch_pair_sigma}
mkdir -p "$work"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"
: > offsets.txt
for seed in $(seq 1 40); do
    sed "s/^\.temp 27/.temp 27\n.option seed=$seed/" "$deck" > run.sp
    ngspice -b run.sp 2>&1 | tee "run_$seed.out" | sed -n 's/^offset_mv = //p' >> offsets.txt
done
[ "$(wc -l < offsets.txt)" -eq 40 ] || { echo "latch_pair_sigma: $(wc -l < offsets.txt) of 40 runs gave a value"; exit 1; }
python3 -c "
import statistics, sys
values = [float(line) for line in open('offsets.txt')]
print(f'latch pair offset: mean {statistics.mean(values):.2f} mV, sigma {statistics.stdev(values):.2f} mV over {len(values)} seeds')
"
