# dco: bench cost

## Symptom

The dco bench cost 4281 to 4807 CPU seconds a corner and started six ngspice at once on top of the benches and corners that signoff already runs in parallel, so the loop's whole-deck runs got a third of a core.

## Cause

Each code was held 4.2 cycles and measured with linear crossings, which needed 80 steps a cycle in the fine tier. The tiers were cut into twelve transients to run side by side.

## Fix

The bench runs one transient a tier, one after the other: both ends of every band, then the fine codes of the bands for 350 and 525 MHz, then the fine-fine counts at the fine code nearest each target. A code is held three cycles, the edges of its first quarter cycle are dropped, and the crossings go through a cubic (strobe-meas dco-segments). On the first schematic at tt, with the fine tier at 50 steps a cycle, `signoff sim` of this bench took 2588 CPU seconds from process accounting.

The target of 900 CPU seconds a corner is not met. About 60% of the time is the fine-fine tier at 200 steps a cycle over 130 held codes, and the second design doubles the device count (complements of 127 enable lines and both halves of every keeper and unit), so each time step costs about twice as much.

## Run that showed it

`signoff sim signoff/pll.toml dco --corner tt` on the first schematic, and the tier runs of the second design at tt, outside the repository.

## Code changes at a fixed phase

### Symptom

After the split into `dco` and `dco350`, the bench `dco` still cost 2550, 2002 and 3127 CPU seconds at tt, ss and ff on a loaded machine. The band tier took about 24,700 time points a corner, and the fine and fine-fine tiers 48,800 at tt and 68,900 at ff, where the step follows band 15's edges while the 525 MHz period stays.

### Cause

A code change fell at any phase of the ring, so each code was held three guessed periods (5 to 15% over the period), and the edges of the first quarter cycle were dropped.

### Fix

The transient stops once a held code has given four output edges (`stop when time`), and the next change is placed a tenth of a period after the last of them. The changed lines are altered to the same 50 ps ramp through their 2 kOhm (`alter` of the source's pwl) and the run resumes. A code is then held two periods and is measured over a rising and a falling cycle (`strobe-meas dco-segments --every-edge`). The band tier does the same between the two ends of a band and keeps the en restart across a band change, with the first edge after en rises left out. The points mode, which serves the loop, model and osc_noise benches, keeps the fixed schedule, and its decks are unchanged.

The change falls where the code-sensitive stages rest. A scratch run at tt in band 13, with the ring's nodes written, showed n4 settling 35 to 41 ps after an output edge and n0 moving again 550 ps after it. The old code's window ends at the edge before the change and the lines settle before n2 moves, so every interval of the new code's window sees the new code alone.

The steps also scatter less. The ramp's breakpoints set the time grid again at each change, at the same phase of the ring for every code, and we take it that the grid's share of a period's error is then common to neighbouring codes and falls out of their step. At ff the fine-fine steps lay within 0.007 ps rms of a smooth curve, against 0.022 ps before.

### Runs that showed it

The runs before the change are `signoff sim signoff/pll.toml dco --corner tt` and the bench script in the same environment at ff. After the change, the bench script ran at ff and `signoff sim signoff/pll.toml dco --corner ss` ran, both before the stop was fixed (dco-bench-stop-passed.md). At tt the three tiers ran apart with the fixed stop, at the band and fine code that both sweeps picked (band 13, fine 38). One loaded machine served all of them, and it read 3568 CPU seconds for the tt run before the change against the 2550 quoted above. The tt tiers after the change ran three at once on a less loaded machine, so their CPU seconds compare less well than their time points.

| Corner | Time points before (band, fine, fine-fine) | Time points after | CPU s before | CPU s after |
|---|---|---|---|---|
| tt | 24,699, 21,063, 27,768 | 16,616, 13,057, 18,020 | 3568 | 2172 |
| ff | 24,734, 29,254, 39,629 | 17,224, 18,009, 25,539 | 4487 | 2779 |
| ss | not run | 15,821, 8,272, 12,041 | not run | 1762 |

The time points fell by 35% at tt and ff. Newton iterations were not written before the change. After it they were 163,622 at tt, 207,061 at ff and 124,259 at ss, about 3.4 a point.

Code by code, the periods after the change differ from those before by at most 0.75 ps in the band tier (0.03%), 0.42 ps in the fine tier and 0.135 ps in the fine-fine tier at tt, and by 0.32, 0.20 and 0.077 ps at ff. The largest change of a step is 0.29 ps of an 8.6 ps fine step and 0.13 ps of a 0.53 ps fine-fine step at tt, and 0.26 ps of a 6.4 ps fine step and 0.06 ps of a 0.47 ps fine-fine step at ff. These are the scatter of the steps before the change, which lay within 0.047 ps rms (0.130 ps at most) of a smooth curve at tt, where the steps after the change lie within 0.012 ps rms (0.032 ps at most). Duty moved by 0.024% at most, and a duty step by 0.009%.

| Figure | tt before | tt after | ff before | ff after | ss after |
|---|---|---|---|---|---|
| fmin_mhz | 160.44 | 160.44 | 219.88 | 219.89 | 113.13 |
| fmax_mhz | 1020.12 | 1020.47 | 1405.26 | 1405.44 | 715.33 |
| overlap_min_mhz | 7.029 | 7.029 | 10.451 | 10.441 | 3.933 |
| coarse_step_ps | 314.82 | 315.07 | 228.89 | 229.10 | 450.74 |
| fine_reversals | 0 | 0 | 0 | 0 | 0 |
| finefine_reversals | 0 | 0 | 0 | 0 | 0 |
| fine_span_steps | 1.652 | 1.652 | 1.703 | 1.702 | 1.501 |
| finefine_span_steps | 2.803 | 2.811 | 3.775 | 3.712 | 3.040 |
| fine_step_ps | 9.558 | 9.525 | 7.354 | 7.489 | 12.117 |
| finefine_step_ps | 0.5348 | 0.5219 | 0.5332 | 0.5099 | 0.6469 |
| fine_step_ratio | 1.346 | 1.330 | 1.341 | 1.361 | 1.278 |
| finefine_step_spread | 1.533 | 1.247 | 1.229 | 1.175 | 1.147 |
| duty_pct | 46.973 | 46.972 | 46.449 | 46.449 | 45.105 |
| duty_min_pct | 46.848 | 46.847 | 46.349 | 46.346 | 45.078 |
| duty_max_pct | 47.166 | 47.170 | 46.601 | 46.603 | 45.143 |
| duty_code_step_pct | 0.042 | 0.043 | 0.030 | 0.031 | 0.036 |

## Holds of one cycle, and KLU

### Symptom

In the clean-clone check the bench `dco` cost 2125, 1602 and 2662 CPU seconds at tt, ss and ff. At ff the band, fine and fine-fine tiers took 17,225, 18,009 and 25,540 time points, with every fine and fine-fine code held two periods.

### Shorter holds

We tried two shorter holds in the fine and fine-fine tiers. Both keep the change at a tenth of a period after an output edge, the 52 and 70 steps a band-15 cycle and every code of the sweep.

- One period, or 1.1 periods counted from the edge before the change. A code waits for two edges, and its cycle runs from the last edge of the code before to the second edge after the change.
- One and a half periods. A code waits for three edges and is measured over the cycle from the first to the third. `dco-segments --every-edge` needs four edges, so these runs were measured with a scratch build that takes three.

Neither holds, and the bench keeps two periods.

The interval that spans the change still sees the old code. Cut from the two-period runs, the cycle that starts at the edge before a fine change read on average 1.9 ps (ff) and 2.7 ps (tt) shorter than the same code's later cycle, and up to 5.7 ps, which is about a third of the step on average. In the one-period run at ff the fine steps spread from 2.97 to 10.03 ps against 5.50 to 7.49 ps, and the duty change a code reached 0.104%, above its 0.07% limit. The fine-fine steps of the same run looked clean (0.3705 to 0.5064 ps against 0.3697 to 0.5070 ps), because the error follows the step and these steps are smooth.

With three edges the changes fall after edges of both directions, so neighbouring codes are measured over a rising and a falling cycle in turn. One cycle of a held code differs from its two-cycle mean by 0.042 ps (ff) and 0.045 ps (tt) rms in the fine tier and by 0.015 and 0.021 ps rms in the fine-fine tier, and that alternation goes into every step. The fine-fine steps then lay 0.029 ps rms from a cubic fit over the count at ff and 0.066 ps at tt, against 0.007 and 0.012 ps with two periods. Four rows lost more margin than that scatter (tt, then ff): finefine_step_ps by 0.019 and 0.042 ps, finefine_step_spread by 0.387 and 0.092, fine_step_ratio by 0.058 and 0.037, and finefine_span_steps by 0.020 and 0.018.

| Figure | tt, 2 periods | tt, 1.5 periods | ff, 2 periods | ff, 1.5 periods | ff, 1.1 periods |
|---|---|---|---|---|---|
| fine_step_ps | 9.5249 | 9.6059 | 7.4889 | 7.5123 | 10.0268 |
| smallest fine step, ps | 7.163 | 6.923 | 5.503 | 5.373 | 2.974 |
| fine_step_ratio | 1.3297 | 1.3875 | 1.3608 | 1.3982 | 3.3714 |
| fine_span_steps | 1.6517 | 1.6522 | 1.7017 | 1.7019 | 1.7012 |
| finefine_step_ps | 0.5219 | 0.5413 | 0.5070 | 0.5489 | 0.5064 |
| smallest fine-fine step, ps | 0.3602 | 0.2563 | 0.3697 | 0.3423 | 0.3705 |
| finefine_step_spread | 1.2475 | 1.6345 | 1.1749 | 1.2667 | 1.1724 |
| finefine_span_steps | 2.8111 | 2.7910 | 3.7121 | 3.6939 | 2.7725 |
| fine-fine steps from a cubic, rms, ps | 0.012 | 0.066 | 0.007 | 0.029 | 0.005 |
| fine and fine-fine reversals | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| duty_min_pct, duty_max_pct | 46.847, 47.170 | 46.847, 47.169 | 46.346, 46.603 | 46.347, 46.600 | 46.271, 46.601 |
| duty_code_step_pct | 0.043 | 0.044 | 0.031 | 0.034 | 0.104 |
| time points, fine and fine-fine tiers | 13,057, 18,020 | 9,973, 13,702 | 18,009, 25,540 | 13,674, 19,345 | 9,420, 13,236 |
| Newton iterations, fine and fine-fine tiers | 47,183, 59,629 | 35,975, 45,329 | 64,911, 83,333 | 49,199, 63,046 | 33,741, 43,034 |

Code by code, the one-and-a-half-period hold moved a fine step by up to 0.257 ps (tt) and 0.289 ps (ff), and a fine-fine step by up to 0.146 and 0.070 ps. Duty alternates little. One cycle's duty differed from the two-cycle mean by 0.005% at most in the fine tier and 0.0014% in the fine-fine tier, and the duty rows moved by 0.003% at most.

The hold would have saved about a quarter of the sweep points (1.5 periods) or half of them (1.1 periods). A same-direction cycle from the edge after the change needs four edges, which is the present hold.

### KLU

We also ran the stepped decks (band, fine and fine-fine tiers) on KLU (`.options ... klu`), and the bench stays on the default solver. KLU gave the same time points and Newton iterations in every tier at tt and ff, and the same periods and duties to the table's last digit (0.0001 ps, 0.001%). Factoring and solving fell by about half (53.3 to 28.5 s in the fine tier at ff), but loading the devices takes about 90% of a run, so KLU saves about 3.5% of a dco transient, against 9.5% in the clock deck. At tt the whole bench on KLU read 1902.6 CPU seconds against 1921.5 s on the default solver.

At ff the fine-fine tier's operating point on KLU (band 11, fine 47, every fine-fine line low) printed "Warning: singular matrix: check node xdco.xunit63.foot" during gmin stepping. The bench fails any run whose log holds "singular matrix", so `signoff sim` at ff failed, although the transient that followed gave the same periods as the default solver. The foot of a unit whose lines are all low is left to leakage. In an operating point of that deck alone, a shunt from every node as the loop deck has (`rshunt=1e9`) cleared the warning and moved v(out) by 3 µV. It loads every node of the ring, and no transient was run with it.

The points mode was not touched in either case, because osc_noise cuts its `.noise` deck from that deck and KLU breaks `.noise`.

### Runs that showed it

All ran on a loaded machine with 8 cores, one thread a run and at most three of them at once:

- `signoff sim signoff/pll.toml dco --corner tt` on the bench as it stands, which reproduced the clean-clone figures and time points exactly.
- The fine and fine-fine tiers at ff (band 11, fine 47), with the bench's own decks from a scratch driver in the signoff environment at ff: two periods, 1.1 periods, 1.5 periods, and two periods on KLU (fine tier only). The band tier at ff on the default solver.
- The fine and fine-fine tiers at tt (band 13, fine 38) with 1.5 periods, from the same driver.
- The whole bench on KLU at tt, from the bench script in the signoff environment, and `signoff sim signoff/pll.toml dco --corner ff` on KLU, which failed in its fine-fine tier.
- `signoff sim signoff/pll.toml dco --corner ff` on the bench as it stands.

The tt run printed the same figures as the clean-clone check. At ff the three tiers of the scratch driver, on the same decks, did the same. The `signoff sim` run at ff gave the same band and fine tiers as the driver, period for period, with the same time points, and picked band 11 and fine 47. It printed the same figures as the driver's tiers and read 2554.8 CPU seconds.

| Figure | tt, clean clone | tt, this run | ff, clean clone | ff, tiers on the driver |
|---|---|---|---|---|
| fmin_mhz | 160.4 | 160.44 | 219.9 | 219.89 |
| fmax_mhz | 1020.5 | 1020.47 | 1405.4 | 1405.44 |
| overlap_min_mhz | 7.03 | 7.029 | 10.44 | 10.441 |
| fine_span_steps | 1.652 | 1.652 | 1.702 | 1.702 |
| finefine_span_steps | 2.811 | 2.811 | 3.712 | 3.712 |
| finefine_step_ps | 0.522 | 0.5219 | 0.507 | 0.5070 |
| fine_step_ratio | 1.330 | 1.3297 | 1.361 | 1.3608 |
| finefine_step_spread | 1.247 | 1.2475 | 1.175 | 1.1749 |
| duty_min_pct, duty_max_pct | 46.85, 47.17 | 46.847, 47.170 | 46.35, 46.60 | 46.346, 46.603 |
| duty_code_step_pct | 0.043 | 0.043 | 0.031 | 0.031 |
| reversals, fine and fine-fine | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| band, fine | 13 | 13, 38 | 11 | 11, 47 |
| time points, band, fine, fine-fine | | 16,616, 13,057, 18,020 | | 17,225, 18,009, 25,540 |
| Newton iterations, band, fine, fine-fine | | 56,810, 47,183, 59,629 | | 58,808, 64,911, 83,333 |
| cpu_s | 2125 | 1921.5 | 2662 | 2397.8, summed over the three tiers |
