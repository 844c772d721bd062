# logic: settling run does not hold lock for 24 cycles within 100 reference cycles

The split loop bench's settling run starts in acquisition with the integral 1% off and the reference stepped by 200 ps, and needs lock held for 24 cycles within 100 reference cycles, so lock must rise by cycle 76.

- **Cause.** Acquisition pulls in the 1% step at 4 units a decision (54 units at N = 21), so its first turning point comes about 20 cycles after restart, and three short runs follow before the first gain step at cycle 46 to 50. The four steps to tracking end at cycle 65 to 78, and lock is judged over a whole 32-cycle window under tracking gains. The plan's BB budget (70 cycles of acquisition and 32 of lock detection) predates the staged gains and does not hold either.
- **Fix.** None within the bench's 100 cycles. A faster ramp needs an acquisition integral gain above the plan's 2 to 4 units, and a shorter lock window would judge lock on fewer decisions. The lock check of the filter bench uses the specification's 20 µs less the 240 cycles planned for start-up and the searches, and every N passes it.
- **Run.** Reference cycle of lock rise from reset release:

| N | Filter bench (Icarus) | Settling deck (ngspice, linear table) |
|---|---|---|
| 21 | 127 | 97 |
| 20 | 107 | 99 |
| 19 | 113 | 155 |
| 18 | 120 | 126 |
| 17 | 134 | 116 |
| 16 | 136 | 139 |
| 15 | 194 | 177 |
| 14 | 177 | 230 |

The two start from different fb phases after restart (the deck measures −370 to −1620 ps against the stepped reference), so their lock cycles differ by up to 40 cycles. At N = 21 the deck's lock rises at cycle 97 and holds, so `held` is 1 in a run of 170 cycles and 0 in the bench's run of 100.
