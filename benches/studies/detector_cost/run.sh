#!/usr/bin/env bash
set -euo pipefail
out=$(realpath -m "${1:-$(dirname "$0")/../../../build/studies/detector_cost}")
cd "$(dirname "$0")/../../.."
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p "$out"

# EXTRACTION
signoff extract signoff/detector_quad.toml detector_quad > "$out/extract.txt" 2>&1 || {
    echo "run.sh: signoff extract failed, see $out/extract.txt" >&2
    exit 1
}

# RUNS AND TABLE
python3 benches/studies/detector_cost/study.py "$out" "${SETTLE_NS:-300}" "${REPEATS:-3}"
