#!/usr/bin/env bash
set -euo pipefail
TIMEFORMAT='%U %S'

meas=build/meas/strobe-meas
for need in "$meas" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [[ -e $need ]] || { echo "prescaler bench: missing $need" >&2; exit 1; }
done
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# CLOCK RATES
# The fast clock runs at least 20% above the fastest dco code of the corner, band 15 at 1020.5 MHz (tt),
# 715.3 MHz (ss) and 1405.4 MHz (ff) in the dco bench of the README's last clean-clone run. 1.24 and
# 0.87 GHz keep 20% should the band move by 1%. ff stays at 1.8 GHz, 28% above.
# The slow run at ss sits below the slowest code, band 0 at 113.1 MHz in the same run, because the
# dynamic nodes of the 4/5 stage hold longest there, at 125 C.
# The crossing corners scale the fast clock by their FO4 inverter delay (99.6 ps at ss and -40 C,
# 66.7 ps at ff, 1.14 V and 125 C, against 52.8 ps at ff). ff at 125 C leaks most, so its slow run
# goes down to 100 MHz, below the lowest code of any corner.
case $SIGNOFF_CORNER in
    tt) runs="fast:1.24e9" ;;
    ss | ss_bcs) runs="fast:0.87e9 slow:0.11e9" ;;
    ff | ff_wcs) runs="fast:1.8e9" ;;
    ss_cold) runs="fast:0.95e9" ;;
    ff_hot_low) runs="fast:1.45e9 slow:0.1e9" ;;
    *) echo "prescaler bench: no clock rate for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac

# STIMULUS
# Times are in clk periods. restart falls at a different phase of clk in every segment.
# Each segment: restart high, P and S set, restart low, then three fb edges.
write_stimulus() {
    local list=$1
    awk -v list="$list" -v T="$2" -v vdd="$vdd" -v hold0="$3" '
    function pwl(name, n, times, values,    k, s) {
        s = "v" name " " name "_src 0 pwl(0 " values[0]
        for (k = 1; k <= n; k++)
            s = s " " times[k] * T " " values[k - 1] " " (times[k] * T + 50e-12) " " values[k]
        print s ")"
        print "r" name " " name "_src " name " 2k"
    }
    BEGIN {
        count = split(list, nlist, " ")
        split("0.13 0.29 0.41 0.57 0.71 0.83 0.93 0.05", phase, " ")

        # cal phase: restart falls, then q4 runs at clk/4 for 56 clk cycles
        t = 3.37
        rt[1] = t; rv[0] = vdd; rv[1] = 0; nr = 1
        t += 56
        printf "* window q4 %.6g %.6g\n", (rt[1] + 8) * T, t * T
        cv[0] = vdd; np = 0
        n = nlist[1]; P = int(n / 4); S = n % 4
        pv[0] = P % 2 ? vdd : 0; p1[0] = int(P / 2) % 2 ? vdd : 0; p2[0] = int(P / 4) % 2 ? vdd : 0
        s0[0] = S % 2 ? vdd : 0; s1[0] = int(S / 2) % 2 ? vdd : 0

        for (k = 1; k <= count; k++) {
            n = nlist[k]; P = int(n / 4); S = n % 4
            # restart rises, then the code and cal change while it is high
            nr++; rt[nr] = t; rv[nr] = vdd
            np++; pt[np] = t + 2
            pv[np] = P % 2 ? vdd : 0; p1[np] = int(P / 2) % 2 ? vdd : 0; p2[np] = int(P / 4) % 2 ? vdd : 0
            s0[np] = S % 2 ? vdd : 0; s1[np] = int(S / 2) % 2 ? vdd : 0
            hold = (k == 1) ? hold0 : 8
            fall = int(t + hold) + phase[(k - 1) % 8 + 1]
            nr++; rt[nr] = fall; rv[nr] = 0
            t = fall + 3 * n + 3
            printf "* segment %d %.6g %.6g\n", n, fall * T, t * T
        }
        ct[1] = pt[1]; cv[1] = 0
        printf "* stop %.6g\n", t * T

        pwl("restart", nr, rt, rv)
        pwl("cal", 1, ct, cv)
        pwl("p0", np, pt, pv)
        pwl("p1", np, pt, p1)
        pwl("p2", np, pt, p2)
        pwl("s0", np, pt, s0)
        pwl("s1", np, pt, s1)
    }'
}

write_deck() {
    local name=$1 fclk=$2 list=$3
    local period step hold0
    period=$(awk -v f="$fclk" 'BEGIN { printf "%.6g", 1 / f }')
    step=$(awk -v f="$fclk" 'BEGIN { printf "%.6g", 1 / f / 32 }')
    # the first restart lasts one 25 MHz reference cycle, the others are shortened to 8 clk cycles
    hold0=$(awk -v f="$fclk" 'BEGIN { printf "%d", 40e-9 * f + 1 }')
    {
        echo "prescaler bench, $name clock at $fclk Hz"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        cat <<EOF

.subckt bench_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends bench_inv

vdd vdd 0 {vdd}

* CLOCK
* A stand-in for the dco output buffer drives clk, with the 15 fF of wire that the top level puts on
* the dco output and the dcc input inverter beside the prescaler.
vclk clk_src 0 pulse(0 {vdd} 0.1n 50p 50p {$period/2-50p} $period)
rclk clk_src clk_drive 2k
xdrive1 clk_drive clk_mid vdd 0 bench_inv
xdrive2 clk_mid clk vdd 0 bench_inv wn=1u wp=2u
cclk_wire clk 0 15f
xdcc_in clk dcc_in vdd 0 bench_inv
cdcc_in dcc_in 0 1f

* CONTROL LINES
EOF
        write_stimulus "$list" "$period" "$hold0"
        cat <<EOF

xdut clk p0 p1 p2 s0 s1 cal restart q4 fb vdd 0 prescaler

* LOADS
* fb runs about 50 um (7.5 fF) to the bbpd input inverter.
cfb_wire fb 0 7.5f
xbbpd_in fb bbpd_in vdd 0 bench_inv
cbbpd_in bbpd_in 0 1f
* q4 clocks the logic: 2.8 fF of sg13g2_dfrbp_1 CLK pin (kit Liberty, typical) and about 50 um of wire.
cq4 q4 0 10.3f

.options klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step STOP 0 $step
wrdata $dir/$name.txt v(clk) v(fb) v(q4) v(restart)
.endc
.end
EOF
    } > "$dir/$name.sp"
    local stop
    stop=$(awk '$2 == "stop" { print $3 }' "$dir/$name.sp")
    sed -i "s/^tran \(.*\) STOP /tran \1 $stop /" "$dir/$name.sp"
}

# MEASUREMENT
count_errors=0
restart_errors=0
q4_errors=0
cpu=0
latency21=-1

edge_list() {
    # An empty window is a valid answer here, so only that error is passed over.
    local out
    if out=$("$meas" edges "$@" --level "$level" 2>&1); then
        echo "$out"
    elif [[ $out == *"no crossing"* ]]; then
        :
    else
        echo "prescaler bench: $out" >&2
        return 1
    fi
}

period_count() {
    local file=$1 ref=$2 from=$3 to=$4 out
    out=$("$meas" count "$file" "$ref" "v(clk)" --level "$level" --from "$from" --to "$to")
    local low high
    low=$(awk '$1 == "count_min" { print $3 }' <<< "$out")
    high=$(awk '$1 == "count_max" { print $3 }' <<< "$out")
    [[ -n $low && -n $high ]] || { echo "prescaler bench: count gave '$out'" >&2; return 1; }
    [[ $low == "$high" ]] || { echo "prescaler bench: one window held two counts" >&2; return 1; }
    echo "$low"
}

measure() {
    local name=$1 period=$2 file=$dir/$1.txt

    # q4 with cal high
    local from to
    read -r from to < <(awk '$2 == "window" && $3 == "q4" { print $4, $5 }' "$dir/$name.sp")
    edge_list "$file" "v(q4)" --from "$from" --to "$to" > "$dir/edges.txt"
    mapfile -t q4edges < "$dir/edges.txt"
    # the window spans 48 clk cycles, so 11 whole q4 periods at least
    local expected=11 k
    if (( ${#q4edges[@]} < expected + 1 )); then
        q4_errors=$(( q4_errors + expected + 1 - ${#q4edges[@]} ))
    fi
    for (( k = 0; k + 1 < ${#q4edges[@]}; k++ )); do
        local c
        c=$(period_count "$file" "v(q4)" \
            "$(awk -v a="${q4edges[k]}" -v t="$period" 'BEGIN { print a - t / 4 }')" \
            "$(awk -v b="${q4edges[k+1]}" -v t="$period" 'BEGIN { print b + t / 4 }')")
        (( c == 4 )) || { q4_errors=$(( q4_errors + 1 )); echo "$name: q4 period $k counts $c"; }
    done

    # one segment a divide ratio
    local n fall stop
    while read -r n fall stop; do
        edge_list "$file" "v(fb)" --from "$fall" --to "$stop" > "$dir/edges.txt"
        mapfile -t fbedges < "$dir/edges.txt"
        if (( ${#fbedges[@]} < 3 )); then
            echo "$name: N = $n gave ${#fbedges[@]} fb edges after restart"
            count_errors=$(( count_errors + 2 ))
            restart_errors=$(( restart_errors + 1 ))
            continue
        fi

        # latency: clk rising edges after restart falls at the pin, up to the first fb edge
        local latency released
        released=$("$meas" edges "$file" "v(restart)" --falling --level "$level" --from \
            "$(awk -v a="$fall" -v t="$period" 'BEGIN { print a - t / 2 }')" --to \
            "$(awk -v a="$fall" -v t="$period" 'BEGIN { print a + t / 2 }')")
        [[ $(grep -c . <<< "$released") == 1 ]] || { echo "prescaler bench: restart edge not found" >&2; exit 1; }
        edge_list "$file" "v(clk)" --from "$released" --to "${fbedges[0]}" > "$dir/edges.txt"
        latency=$(grep -c . "$dir/edges.txt" || true)
        if (( latency < n - 1 || latency > n + 1 )); then
            restart_errors=$(( restart_errors + 1 ))
        fi
        (( n == 21 )) && [[ $name == fast ]] && latency21=$latency

        for k in 0 1; do
            local c
            c=$(period_count "$file" "v(fb)" \
                "$(awk -v a="${fbedges[k]}" -v t="$period" 'BEGIN { print a - t / 4 }')" \
                "$(awk -v b="${fbedges[k+1]}" -v t="$period" 'BEGIN { print b + t / 4 }')")
            (( c == n )) || count_errors=$(( count_errors + 1 ))
            echo "$name: N = $n latency $latency period $k counts $c"
        done
    done < <(awk '$2 == "segment" { print $3, $4, $5 }' "$dir/$name.sp")
}

# RUNS
for run in $runs; do
    name=${run%%:*}
    fclk=${run#*:}
    if [[ $name == fast ]]; then
        list="14 15 16 17 18 19 20 21"
    else
        list="14 21"
    fi
    write_deck "$name" "$fclk" "$list"
    if ! { time ngspice -b "$dir/$name.sp" > "$dir/$name.log" 2>&1; } 2> "$dir/$name.time"; then
        echo "prescaler bench: ngspice failed on $name, see $dir/$name.log" >&2
        exit 1
    fi
    grep -q "No. of Data Rows" "$dir/$name.log" || { echo "prescaler bench: $name wrote no data" >&2; exit 1; }
    cpu=$(awk -v c="$cpu" '{ print c + $1 + $2 }' "$dir/$name.time")
    measure "$name" "$(awk -v f="$fclk" 'BEGIN { printf "%.6g", 1 / f }')"
done

echo "count_errors = $count_errors"
echo "restart_errors = $restart_errors"
echo "q4_errors = $q4_errors"
# A divider that lost its fb edges at N = 21 has no latency to print, and its errors are counted above.
if (( latency21 >= 0 )); then
    echo "restart_latency_cycles = $latency21"
else
    echo "prescaler bench: no latency measured at N = 21" >&2
fi
echo "cpu_s = $cpu"
