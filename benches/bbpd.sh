#!/usr/bin/env bash
set -euo pipefail
TIMEFORMAT='%U %S'

for need in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [[ -e $need ]] || { echo "bbpd bench: missing $need" >&2; exit 1; }
done
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
cycles=8

write_deck() {
    local title=$1 ref_high=$2 fb_source=$3
    cat <<EOF
$title
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param delay=0
vdd vdd 0 {vdd}

* INPUTS
* Both pins are driven alike, with 50 ps edges through 2 kOhm. delay is how far fb leads ref.
vref ref_src 0 pulse(0 {vdd} {2n-25p} 50p 50p {$ref_high-50p} 40n)
rref ref_src ref 2k
$fb_source
rfb fb_src fb 2k

xdut ref fb early vdd 0 bbpd

* LOAD
* early goes to a logic input: 1.55 fF of sg13g2_dfrbp_1 D pin (kit Liberty, typical) and about 50 um of wire.
cearly early 0 9f
EOF
}

# SIGN RUN
# fb leads by 5 ps on even cycles and lags by 5 ps on odd ones. Its high time alternates between
# 16 ns and 24 ns, so fb falls both inside and after the high half of ref, which are the two cases
# where the arbiter changes state before the falling ref edge.
fb_pwl=$(awk -v vdd="$vdd" -v cycles="$cycles" 'BEGIN {
    s = "0 0"
    for (k = 0; k < cycles; k++) {
        edge = 2e-9 + k * 40e-9 + ((k % 2) ? 5e-12 : -5e-12)
        high = (int(k / 2) % 2) ? 24e-9 : 16e-9
        s = s sprintf(" %.6e 0 %.6e %g %.6e %g %.6e 0", edge - 25e-12, edge + 25e-12, vdd,
                      edge + high - 25e-12, vdd, edge + high + 25e-12)
    }
    print s
}')
{
    write_deck "bbpd bench, sign run" 20n "vfb fb_src 0 pwl($fb_pwl)"
    cat <<EOF

.control
set num_threads=1
let half = $vdd / 2
tran 1p $(awk -v c="$cycles" 'BEGIN { printf "%.6g", c * 40e-9 + 2e-9 }') 0 5p
let k = 0
while k < $cycles
  * decision of edge k, read 1 ns before edge k + 1
  let at = 2e-9 + k * 40e-9 + 39e-9
  let value = -1
  meas tran value find v(early) at=\$&at
  echo decision \$&k \$&value
  let fall = k + 1
  let tfall = -1
  let tout = -1
  meas tran tfall when v(ref)=\$&half fall=\$&fall
  meas tran tout when v(early)=\$&half cross=1 td=\$&tfall
  echo clock_to_early \$&k \$&tfall \$&tout
  let k = k + 1
end
.endc
.end
EOF
} > "$dir/sign.sp"

# FLIP SEARCH
# One short cycle a trial, with ref high for 2 ns. The offset is the delay at which early flips,
# found by bisection. The aperture is the delay window in which the arbiter is still undecided when
# the capture latch shuts.
{
    write_deck "bbpd bench, flip search" 2n "vfb fb_src 0 pulse(0 {vdd} {2n-25p-delay} 50p 50p {3n-50p} 40n)"
    cat <<EOF

.control
set num_threads=1
* Loop state is kept in control variables, because each tran makes a new current plot.
set half = $(awk -v v="$vdd" 'BEGIN { print v / 2 }')

* ends of the range
foreach end -20e-12 20e-12
  alterparam delay=\$end
  reset
  tran 1p 5.6n 0 5p
  let value = -1
  meas tran value find v(early) at=5.5n
  echo end \$end \$&value
end

* offset
set low = -20e-12
set high = 20e-12
repeat 14
  let mid = (\$low + \$high) / 2
  set mid = "\$&mid"
  alterparam delay=\$mid
  reset
  tran 1p 5.6n 0 5p
  let value = -1
  meas tran value find v(early) at=5.5n
  if value < -0.5
    echo trial failed
    quit 1
  end
  if value > \$half
    set high = \$mid
  else
    set low = \$mid
  end
end
let offset = (\$low + \$high) / 2
set offset = "\$&offset"
echo offset \$offset

* aperture, each side of the offset
foreach side -1 1
  set near = \$offset
  let far = \$offset + \$side * 20e-12
  set far = "\$&far"
  repeat 10
    let mid = (\$near + \$far) / 2
    set mid = "\$&mid"
    alterparam delay=\$mid
    reset
    tran 1p 3n 0 5p
    let tshut = -1
    let vref = -1
    let vfb = -1
    meas tran tshut when v(xdut.refd)=\$half rise=1
    meas tran vref find v(xdut.reffirst) at=\$&tshut
    meas tran vfb find v(xdut.fbfirst) at=\$&tshut
    if tshut < 0 | vref < -0.5 | vfb < -0.5
      echo trial failed
      quit 1
    end
    if abs(vref - vfb) > \$half
      set far = \$mid
    else
      set near = \$mid
    end
  end
  echo resolved \$side \$far
end
.endc
.end
EOF
} > "$dir/flip.sp"

# RUNS
run() {
    local name=$1
    if ! { time ngspice -b "$dir/$name.sp" > "$dir/$name.log" 2>&1; } 2> "$dir/$name.time"; then
        echo "bbpd bench: ngspice failed on $name, see $dir/$name.log" >&2
        exit 1
    fi
    # The tout measure fails when early keeps its level across a falling ref edge: at the first edge
    # if it powered up at the new decision, and later only after a wrong decision, because the sign
    # run alternates them. Its -1 is left out below, so that error alone is let through.
    if grep -i "error" "$dir/$name.log" | grep -qv "measure  tout  when(WHEN) : out of interval"; then
        echo "bbpd bench: $name.log reports an error" >&2
        exit 1
    fi
}
run sign
run flip

# FIGURES
awk -v vdd="$vdd" -v cycles="$cycles" '
FILENAME ~ /sign.log$/ && $1 == "decision" {
    k = $2; value = $3
    if (value < -0.5) { print "bbpd bench: no decision read at edge " k > "/dev/stderr"; bad = 1; next }
    expected = (k % 2) ? 0 : 1
    if ((value > vdd / 2) != expected) errors++
    decisions++
}
FILENAME ~ /sign.log$/ && $1 == "clock_to_early" {
    # early holds its power-up value before the first falling edge, so edge 0 is left out
    if ($2 >= 1 && $3 > 0 && $4 > $3 && $4 - $3 > worst) worst = $4 - $3
}
FILENAME ~ /flip.log$/ && $1 == "end" {
    if ($3 < -0.5 || ($2 < 0) != ($3 < vdd / 2)) { print "bbpd bench: wrong decision at the end of the range, " $2 " s" > "/dev/stderr"; bad = 1 }
    ends++
}
FILENAME ~ /flip.log$/ && $1 == "offset" { offset = $2; found = 1 }
FILENAME ~ /flip.log$/ && $1 == "resolved" { edge[$2] = $3; sides++ }
END {
    if (decisions != cycles) { print "bbpd bench: " decisions + 0 " of " cycles " decisions read" > "/dev/stderr"; bad = 1 }
    if (worst <= 0) { print "bbpd bench: early never followed a falling ref edge" > "/dev/stderr"; bad = 1 }
    if (ends != 2 || !found || sides != 2) { print "bbpd bench: flip search incomplete" > "/dev/stderr"; bad = 1 }
    if (bad) exit 1
    printf "sign_errors = %d\n", errors
    printf "offset_ps = %.3f\n", offset * 1e12
    printf "aperture_ps = %.4f\n", (edge[1] - edge[-1]) * 1e12
    printf "clk_to_early_ns = %.4f\n", worst * 1e9
}' "$dir/sign.log" "$dir/flip.log"

awk '{ cpu += $1 + $2 } END { printf "cpu_s = %.2f\n", cpu }' "$dir/sign.time" "$dir/flip.time"
