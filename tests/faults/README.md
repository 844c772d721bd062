# Planted faults

Each fault is a patch that signoff applies with `patch -p1` to a copy of the project, and each is named by a `[[fault]]` entry in signoff/pll.toml. A fault is caught when the row it names passes on the clean copy and fails on the patched one at some corner.

| Fault | Patch | Row | Slip |
|---|---|---|---|
| bbpd_latch_phase | bbpd_latch_phase.patch | bbpd_sign | The bbpd capture latch takes refd and refdn swapped, so it is transparent while ref is high. |
| freq_monitor_abs | freq_monitor_abs.patch | filter_bench | The loss-of-lock frequency check takes the count error without its absolute value. |

## Results

We checked bbpd_latch_phase with a scratch configuration that held only the corners of the specification, the bbpd bench, the bbpd_sign row and this fault, run as `signoff run CONFIG --only spec,faults -j 1`. The clean bbpd gave 0 wrong decisions at tt, ss and ff, and the patched one gave 4 of 8 at each, two with fb leading and two with fb lagging. The run took 581 CPU seconds for both copies.

freq_monitor_abs was checked the same way with the logic bench and the filter_bench row (195 CPU seconds). The clean filter bench gave 0 failed checks. With the patch, `bash tb/run.sh` run by hand in a patched copy printed `filter_failures = 3` (settle_n21 lock held 200 cycles, search_n19 acquisition within 150 cycles, ramp lock held through the ramp), but the filter bench ends in `$fatal` when a check fails, so the logic bench exits with 1 and signoff counts the run as an error, not a catch. The fault is listed as pending until a failed check leaves the bench's exit status at 0. The logic bench around the model gave 8 failures of 35 cases both with and without the patch.

A scratch configuration was used because `--only faults` on signoff/pll.toml also runs every row of the clean copy, the dco and loop benches among them.
