#!/bin/bash
set -euo pipefail

meas=build/meas/strobe-meas
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# value of one printed figure, failing when the tool fails or does not print it
pick() {
    local name=$1
    shift
    "$meas" "$@" --level "$level" --from 10e-9 | awk -v n="$name" '$1 == n { print $3; found = 1 } END { exit !found }'
}

for d in 44 50 56; do
    wave="$SIGNOFF_DIR/div2_$d"
    ck_duty=$(pick duty_pct duty "$wave" 'v(xtree_ck.far)')
    phase=$(pick phase_deg phase "$wave" 'v(xtree_ck.far)' 'v(xtree_dqs.far)')
    echo "ck_duty_${d}_pct = $ck_duty"
    echo "phase_${d}_deg = $phase"
done

wave="$SIGNOFF_DIR/div2_50"
dqs_duty=$(pick duty_pct duty "$wave" 'v(xtree_dqs.far)')
phase=$(pick phase_deg phase "$wave" 'v(xtree_ck.far)' 'v(xtree_dqs.far)')
echo "dqs_duty_50_pct = $dqs_duty"
awk -v p="$phase" 'BEGIN { printf "quad_error_deg = %.4f\n", p - 90 }'
