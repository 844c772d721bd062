#!/bin/bash
set -euo pipefail

meas=build/meas/strobe-meas
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# value of one printed figure, failing when the tool fails or does not print it
pick() {
    local name=$1
    shift
    "$meas" "$@" --level "$level" --from 12e-9 | awk -v n="$name" '$1 == n { print $3; found = 1 } END { exit !found }'
}

raw="$SIGNOFF_DIR/clock_raw"
trimmed="$SIGNOFF_DIR/clock_trim"

duty=$(pick duty_pct duty "$raw" 'v(xtree_ck.far)')
phase=$(pick phase_deg phase "$raw" 'v(xtree_ck.far)' 'v(xtree_dqs.far)')
echo "duty_raw_pct = $duty"
awk -v p="$phase" 'BEGIN { printf "quad_error_raw_deg = %.4f\n", p - 90 }'

duty=$(pick duty_pct duty "$trimmed" 'v(xtree_ck.far)')
phase=$(pick phase_deg phase "$trimmed" 'v(xtree_ck.far)' 'v(xtree_dqs.far)')
echo "duty_pct = $duty"
awk -v p="$phase" 'BEGIN { printf "quad_error_deg = %.4f\n", p - 90 }'
