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
grep -q '^\.param tstop = 290n$' benches/detector_quad/response.sp || { echo "settling.sh: response.sp no longer stops at 290n"; exit 1; }
grep -q '^\.param tlevel = 280n$' benches/detector_quad/power.sp || { echo "settling.sh: power.sp no longer steps every 280n"; exit 1; }
sed 's/^\.param tstop = 290n$/.param tstop = 405n/' benches/detector_quad/response.sp > "$work/response_long.sp"
sed 's/^\.param tlevel = 280n$/.param tlevel = 320n/' benches/detector_quad/power.sp > "$work/power_long.sp"

# RUNS
signoff sim "$study/settling.toml" response --corner "$corners" -j "${CORES:-3}" --out "$work/response_long" > "$work/response_long.txt" || true
signoff sim "$study/settling.toml" power --corner "$corners" -j "${CORES:-3}" --out "$work/power_long" > "$work/power_long.txt" || true
python3 "$study/settling.py" "$work/response_long/spec/response" "$work/power_long/spec/power" "$corners"
