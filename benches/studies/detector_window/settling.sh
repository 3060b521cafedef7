#!/usr/bin/env bash
# Settling of the response and power benches at every corner, from runs that last far longer.
set -euo pipefail
cd "$(dirname "$0")/../../.."
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
study=benches/studies/detector_window
work=build/studies/detector_window
corners=tt,ss_hot_low,ff_cold_high,ss_cold_low,ff_hot_low,ff_hot_high
mkdir -p "$work"

# LONG DECKS
# The response bench to 161 ns, and the power bench with 100 ns levels at the response's time step
response_end=$(sed -n 's/^\.param tstop = \([0-9.]*\)n$/\1/p' benches/detector_quad/response.sp)
level=$(sed -n 's/^\.param tlevel = \([0-9.]*\)n$/\1/p' benches/detector_quad/power.sp)
[ -n "$response_end" ] && [ -n "$level" ] || { echo "settling.sh: no tstop in response.sp or no tlevel in power.sp"; exit 1; }
sed "s/^\.param tstop = ${response_end}n$/.param tstop = 161n/" benches/detector_quad/response.sp > "$work/response_long.sp"
sed -e "s/^\.param tlevel = ${level}n$/.param tlevel = 100n/" -e 's/^tran 1p \$&tstop 0 [0-9.]*p$/tran 1p $\&tstop 0 5p/' \
    benches/detector_quad/power.sp > "$work/power_long.sp"
grep -q '^\.param tstop = 161n$' "$work/response_long.sp" || { echo "settling.sh: the long response deck was not made"; exit 1; }
grep -q '^tran 1p \$&tstop 0 5p$' "$work/power_long.sp" || { echo "settling.sh: the long power deck was not made"; exit 1; }

# RUNS
signoff sim "$study/settling.toml" response --corner "$corners" -j "${CORES:-3}" --out "$work/response_long" > "$work/response_long.txt" || true
signoff sim "$study/settling.toml" power --corner "$corners" -j "${CORES:-3}" --out "$work/power_long" > "$work/power_long.txt" || true
python3 "$study/settling.py" "$work/response_long/spec/response" "$work/power_long/spec/power" "$corners" "$response_end" "$level"
