#!/usr/bin/env bash
set -euo pipefail
study=$(cd "$(dirname "$0")" && pwd)
work=${1:-$(cd "$study/../../.." && pwd)/build/studies/converter_review}
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1
mkdir -p "$work"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
cp "$study/sink.sp" "$work/"
cd "$work"

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

header() {
    printf '\n== %s\n' "$1"
}

# ngspice may end a failed analysis with status 0, so a run also counts as failed when its
# output is missing. The old output is removed first so that it cannot stand in.
simulate() {
    local deck=$1 output=$2
    rm -f "$output"
    ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || fail "ngspice failed on $deck, see $PWD/${deck%.sp}.log"
    [ -s "$output" ] || fail "$deck wrote no $output, see $PWD/${deck%.sp}.log"
}

# DEVICES
header square_law.py
python3 "$study/square_law.py"

header ladder_segment.py
python3 "$study/ladder_segment.py"

header sink.sp
ngspice -b sink.sp > sink.log 2>&1 || fail "ngspice failed on sink.sp, see $PWD/sink.log"
grep -q '^i300 ' sink.log || fail "sink.sp measured no i300, see $PWD/sink.log"
grep -E '^(v\(gref\)|i[0-9]+) +=' sink.log

# COMPARATOR THRESHOLD SIGMA
# 40 instances, seed 7, and 96 cycles over the 24 mV ramp, which is 0.25 mV a cycle
header "make_comparator.py, threshold.py"
for corner in "mos_tt_mismatch 27 1.2 0.10" "mos_tt_mismatch 27 1.2 0.45" "mos_ss_mismatch 125 1.08 0.10" "mos_ss_mismatch 125 1.08 0.45"; do
    read -r library temperature supply common_mode <<< "$corner"
    python3 "$study/make_comparator.py" 40 96 7 "$library" "$temperature" "$supply" "$common_mode"
    simulate comparator.sp comparator_out.txt
    mv comparator.log "comparator_${library}_$common_mode.log"
    python3 "$study/threshold.py" 96 > "threshold_${library}_$common_mode.txt"
    echo "$corner : $(tail -1 "threshold_${library}_$common_mode.txt")"
done

# ARITHMETIC
header sample_sigma.py
python3 "$study/sample_sigma.py"

header bubble_correction.py
python3 "$study/bubble_correction.py"

header gain_window.py
python3 "$study/gain_window.py"
