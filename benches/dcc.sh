#!/bin/bash
set -euo pipefail

meas=build/meas/strobe-meas
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# duty of clkp, failing when the tool fails or does not print it
duty() {
    "$meas" duty "$SIGNOFF_DIR/$1" 'v(clkp)' --level "$level" --from 6e-9 | awk '$1 == "duty_pct" { print $3; found = 1 } END { exit !found }'
}

for f in 350 525; do
    low=$(duty "range${f}_-64")
    mid=$(duty "range${f}_0")
    high=$(duty "range${f}_63")
    echo "duty_${f}_m64_pct = $low"
    echo "duty_${f}_0_pct = $mid"
    echo "duty_${f}_p63_pct = $high"

    # correction left on the weaker side of 50 %
    awk -v f="$f" -v l="$low" -v h="$high" 'BEGIN { r = h - 50; if (50 - l < r) r = 50 - l; printf "range_%s_pct = %.3f\n", f, r }'
done
