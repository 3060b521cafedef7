#!/usr/bin/env bash
# Mismatch window against settled runs (D17), shorter and longer fits read from the settled runs,
# each bench's time step against 2.5 ps, and M1 with rfmode=1 against rfmode=0.
set -euo pipefail
cd "$(dirname "$0")/../../.."
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
study=benches/studies/detector_window
work=build/studies/detector_window
corners=${1:-ss_hot_low}
cores=${CORES:-3}
mkdir -p "$work/netlist"

# SETTLED MISMATCH DECK
# The bench's own deck, its fit moved from 12-26 ns to 60-81 ns after the settling is over
grep -q '^\.param fstart = 12n$' benches/detector_quad/mismatch.sp || { echo "run.sh: mismatch.sp no longer fits from 12n"; exit 1; }
grep -q '^\.param tstop = 26n$' benches/detector_quad/mismatch.sp || { echo "run.sh: mismatch.sp no longer stops at 26n"; exit 1; }
sed -e 's/^\.param fstart = 12n$/.param fstart = 60n/' -e 's/^\.param tstop = 26n$/.param tstop = 81n/' \
    benches/detector_quad/mismatch.sp > "$work/mismatch_settled.sp"

# DECKS AT 2.5 PS, TRTOL AT NGSPICE'S DEFAULT
for bench in response mismatch power; do
    sed -e 's/^tran 1p \$&tstop 0 [0-9.]*p$/tran 1p $\&tstop 0 2.5p/' -e '/^\.options /s/ trtol=[0-9.]*//' \
        "benches/detector_quad/$bench.sp" > "$work/${bench}_fine.sp"
    grep -q '^tran 1p \$&tstop 0 2.5p$' "$work/${bench}_fine.sp" || { echo "run.sh: no tran line in $bench.sp"; exit 1; }
    ! grep -v '^\*' "$work/${bench}_fine.sp" | grep -q 'trtol' || { echo "run.sh: $bench.sp sets trtol outside its options line"; exit 1; }
done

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

# MISMATCH WINDOW
for corner in ${corners//,/ }; do
    signoff sim signoff/detector_quad.toml mismatch --corner "$corner" --samples 40 -j "$cores" --out "$work/short_$corner" > "$work/short_$corner.txt"
    signoff sim "$study/settled.toml" mismatch --corner "$corner" --samples 40 -j "$cores" --out "$work/settled_$corner" > "$work/settled_$corner.txt"
    python3 "$study/compare.py" "$work/short_$corner/spec/mismatch" "$work/settled_$corner/spec/mismatch" "$corner" || true
    python3 "$study/windows.py" "$work/settled_$corner/spec/mismatch" "$corner" 21 26 31 36
done

# TIME STEP AT THE SLOWEST CORNER
slowest=${corners%%,*}
for bench in response mismatch power; do
    signoff sim signoff/detector_quad.toml "$bench" --corner "$slowest" -j "$cores" --out "$work/step_$bench" > "$work/step_$bench.txt"
    signoff sim "$study/fine.toml" "$bench" --corner "$slowest" -j "$cores" --out "$work/fine_$bench" > "$work/fine_$bench.txt"
done
python3 "$study/steps.py" "$work" "$slowest"

# RF MODEL
# Both on the schematic, with the RF switched on at 6 ns: the NQS model does not start a
# transient at its operating point, and its drain current needs about 4 ns to get there.
sed -e 's/^\.param ton = 1n$/.param ton = 6n/' -e 's/^\.param tstop = 56n$/.param tstop = 61n/' \
    benches/detector_quad/response.sp > "$work/response_late.sp"
grep -q '^\.param ton = 6n$' "$work/response_late.sp" || { echo "run.sh: response.sp no longer starts the RF at 1n"; exit 1; }
signoff sim "$study/qs.toml" response --corner tt -j "$cores" --out "$work/qs" > "$work/qs.txt" || true
signoff sim "$study/nqs.toml" response --corner tt -j "$cores" --out "$work/nqs" > "$work/nqs.txt" || true
python3 "$study/nqs.py" "$work/qs/spec/response/tt/post.log" "$work/nqs/spec/response/tt/post.log"
