# dco: cell 15 instanced with a multiplier

## Symptom

Cell 15 was instanced with m = 1.5. Half a device cannot be drawn, so no layout of the cell could pass LVS against the schematic.

## Cause

The wider cell 15 of dco-band15-speed was made by scaling the instance. A multiplier also scales each junction perimeter as a whole, ends included, so the netlist did not describe a drawable device either.

## Fix

The coarse cell takes a width scale ws, which multiplies every width and junction area of the cell. The perimeters are those of the wider diffusion (2 ws W + 0.68 um). Cell 15 has ws = 1.5, which keeps its prev inverter and output NAND at L 0.13 and its entry NAND at L 0.26. In the same change the dco bench's out gained the dcc's own input inverter (3/2 um, as in circuits/dcc.sp) in place of a 1/0.5 um one.

Every band got slightly faster. Cell 15 is in every band's loop and its drawn perimeters are smaller than the multiplied ones, but the widths and the new load were not run apart. Every dco row still holds at every corner.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_mhz | 160.44 | 160.55 | 113.13 | 113.20 | 219.89 | 220.02 |
| fmax_mhz | 1020.47 | 1023.70 | 715.33 | 718.46 | 1405.44 | 1408.70 |
| overlap_min_mhz | 7.029 | 7.045 | 3.933 | 3.948 | 10.441 | 10.471 |
| coarse_step_ps | 315.07 | 314.73 | 450.74 | 450.56 | 229.10 | 229.08 |
| step from band 14 to 15, ps | | 307.1 | | 440.6 | | 222.6 |
| fine_span_steps | 1.652 | 1.653 | 1.501 | 1.502 | 1.702 | 1.702 |
| fine_step_ps | 9.525 | 9.692 | 12.117 | 12.266 | 7.489 | 7.318 |
| fine_step_ratio | 1.330 | 1.332 | 1.278 | 1.323 | 1.361 | 1.354 |
| finefine_span_steps | 2.811 | 2.757 | 3.040 | 3.025 | 3.712 | 3.833 |
| finefine_step_ps | 0.522 | 0.484 | 0.647 | 0.665 | 0.507 | 0.540 |
| finefine_step_spread | 1.247 | 1.160 | 1.147 | 1.630 | 1.175 | 1.231 |
| duty_min_pct, duty_max_pct | 46.847, 47.170 | 46.878, 47.209 | 45.078, 45.143 | 45.066, 45.134 | 46.346, 46.603 | 46.379, 46.638 |
| duty_code_step_pct | 0.043 | 0.047 | 0.036 | 0.037 | 0.031 | 0.036 |
| reversals, fine and fine-fine | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| band, fine | 13, 38 | 13, 38 | 15 | 15, 48 | 11, 47 | 11, 48 |

The fine-fine rows at ss and ff moved more than the circuit change explains. Their first step was a measurement error of the bench, which dco-bench-first-code describes.

## Runs that showed it

`signoff sim signoff/pll.toml dco --corner C` at tt, ss and ff on the widths (the columns "after"), three at once on a loaded machine. The columns "before" are the clean-clone figures of the README and the runs in dco-bench-cost, on the multiplier. The steps between bands come from the band tier of each run.
