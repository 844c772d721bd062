# Planted faults

Each fault is a patch that signoff applies with `patch -p1` to a copy of the project, and each is named by a `[[fault]]` entry in signoff/pll.toml. A fault is caught when the row it names passes on the clean copy and fails on the patched one at some corner.

| Fault | Patch | Row | Slip |
|---|---|---|---|
| bbpd_latch_phase | bbpd_latch_phase.patch | bbpd_sign | The bbpd capture latch takes refd and refdn swapped, so it is transparent while ref is high. |
| freq_monitor_abs | freq_monitor_abs.patch | filter_bench | The loss-of-lock frequency check takes the count error without its absolute value. |
| logic_carry_sign | logic_carry_sign.patch | logic_drift | The end of a carry ramp moves the integral the wrong way, so each carry leaves the period about one and a half fine steps off. |

## Results

We checked bbpd_latch_phase with a scratch configuration that held only the corners of the specification, the bbpd bench, the bbpd_sign row and this fault, run as `signoff run CONFIG --only spec,faults -j 1`. The clean bbpd gave 0 wrong decisions at tt, ss and ff, and the patched one gave 4 of 8 at each, two with fb leading and two with fb lagging. The run took 581 CPU seconds for both copies.

freq_monitor_abs and logic_carry_sign were checked the same way on the logic after the kick cut, the q4 count in the frequency check and the 6-bit R, with a scratch configuration that held the logic bench, the filter_bench and logic_drift rows and these two faults (333 CPU seconds). The clean logic passed both rows. freq_monitor_abs gave `filter_failures = 1`, and logic_carry_sign gave 41 drift failures, so both were caught.

A scratch configuration was used because `--only faults` on signoff/pll.toml also runs every row of the clean copy, the dco and loop benches among them.
