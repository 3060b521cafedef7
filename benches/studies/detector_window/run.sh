#!/usr/bin/env bash
# Mismatch window against settled runs (D17), shorter windows read from the settled runs, and M1
# with rfmode=1 against rfmode=0.
set -euo pipefail
cd "$(dirname "$0")/../../.."
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
study=benches/studies/detector_window
work=build/studies/detector_window
corners=${1:-ss_hot_low}
cores=${CORES:-3}
mkdir -p "$work/netlist"

# SETTLED MISMATCH DECK
# The bench's own deck, run 250 ns past the RF start instead of 55 ns
grep -q '^\.param tstop = 161n$' benches/detector_quad/mismatch.sp || { echo "run.sh: mismatch.sp no longer stops at 161n"; exit 1; }
sed 's/^\.param tstop = 161n$/.param tstop = 251n/' benches/detector_quad/mismatch.sp > "$work/mismatch_settled.sp"

# NQS NETLIST
# rfmode=1 on the four RF transistors only; replica, bias and followers keep the plain model
python3 - build/netlist/detector_quad.spice "$work/netlist/detector_quad.spice" <<'PY'
import re, sys
lines = open(sys.argv[1]).read().splitlines()
changed = 0
for index, line in enumerate(lines):
    if re.fullmatch(r"xm1_[1-4]", line.strip()):
        sizes = index + 3
        assert lines[sizes].startswith("+ w='30u'"), lines[sizes]
        lines[sizes] += " rfmode=1"
        changed += 1
if changed != 4:
    sys.exit(f"run.sh: found {changed} M1 instances, not 4")
open(sys.argv[2], "w").write("\n".join(lines) + "\n")
PY

# RUNS
for corner in ${corners//,/ }; do
    signoff sim signoff/detector_quad.toml mismatch --corner "$corner" --samples 40 -j "$cores" --out "$work/short_$corner" > "$work/short_$corner.txt"
    signoff sim "$study/settled.toml" mismatch --corner "$corner" --samples 40 -j "$cores" --out "$work/settled_$corner" > "$work/settled_$corner.txt"
    python3 "$study/compare.py" "$work/short_$corner/spec/mismatch" "$work/settled_$corner/spec/mismatch" "$corner"
    python3 "$study/windows.py" "$work/settled_$corner/spec/mismatch" "$corner" 56 100 120 140 160 180
done
signoff sim signoff/detector_quad.toml response --corner tt -j "$cores" --out "$work/qs" > "$work/qs.txt"
signoff sim "$study/nqs.toml" response --corner tt -j "$cores" --out "$work/nqs" > "$work/nqs.txt"
python3 "$study/nqs.py" "$work/qs/spec/response/tt/post.log" "$work/nqs/spec/response/tt/post.log"
