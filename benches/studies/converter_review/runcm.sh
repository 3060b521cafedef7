#!/bin/bash
# threshold sigma of the 2.4 um2 PMOS-input StrongARM vs input common mode and corner, 40 instances, seed 7, 96 cycles (0.25 mV/cycle)
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "${1:-build/studies/converter_review}" && cd "${1:-build/studies/converter_review}"
export OMP_NUM_THREADS=1 PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .
for c in "mos_tt_mismatch 27 1.2 0.10" "mos_tt_mismatch 27 1.2 0.45" "mos_ss_mismatch 125 1.08 0.10" "mos_ss_mismatch 125 1.08 0.45"; do
  set -- $c
  python3 "$here/mkcmp.py" 40 96 7 $1 $2 $3 $4
  ngspice -b cmp.cir > /dev/null 2>&1
  echo "$c : $(python3 "$here/thr.py" 96 40 2>/dev/null | tail -1)"
done
