# Planted faults

Each fault is a patch that signoff applies with `patch -p1` to a copy of the project, and each is named by a `[[fault]]` entry in signoff/pll.toml. A fault is caught when the row it names passes on the clean copy and fails on the patched one at some corner.

| Fault | Patch | Row | Slip |
|---|---|---|---|
| bbpd_latch_phase | bbpd_latch_phase.patch | bbpd_sign | The bbpd capture latch takes refd and refdn swapped, so it is transparent while ref is high. |

## Results

We checked bbpd_latch_phase with a scratch configuration that held only the corners of the specification, the bbpd bench, the bbpd_sign row and this fault, run as `signoff run CONFIG --only spec,faults -j 1`. The clean bbpd gave 0 wrong decisions at tt, ss and ff, and the patched one gave 4 of 8 at each, two with fb leading and two with fb lagging. The run took 581 CPU seconds for both copies.

A scratch configuration was used because `--only faults` on signoff/pll.toml also runs every row of the clean copy, the dco and loop benches among them.
