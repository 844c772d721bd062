# dco bench: the first step of a sweep

## Symptom

After cell 15 was drawn with widths (dco-cell15-multiplier), `signoff sim` of the dco bench at ss read a fine-fine step spread of 1.630 against 1.147 before. Only the first step had moved. It read 0.356 ps, while the steps next to it read 0.665, 0.659 and 0.656 ps. At ff the first fine-fine step read 0.540 ps against 0.509 and 0.493 ps next to it, and it set the largest fine-fine step. The first fine step read 11.71 ps at ss and 8.67 ps at tt, against 11.8 to 12.1 ps and 8.4 to 8.6 ps for the next steps of the same parity.

## Cause

The first code of a stepped sweep is held from the start of the ring, and every later code from a code change at a tenth of a period after an output edge. We take it that the first code's window therefore sits on another time grid than the rest, so its error does not fall out of the first step. Scratch runs of the first seven fine-fine codes at ss showed it. Leaving more edges out after the start moved the first code by 0.32 ps (3 edges) and 0.17 ps (5 edges) against the bench's 1, while codes 1 to 6 stayed within 0.01 ps. More edges left out do not cure it, because the first code moved back by 0.15 ps from 3 to 5 edges.

## Fix

The fine and fine-fine sweeps start on their second code and change to the first at the fixed phase, and the lead-in's row is dropped. Every code of the sweep is then reached by a change. The band tier keeps its order, because every band end there follows an en restart or a change at the fixed phase, and its steps are 300 ps.

In the scratch runs the first fine-fine steps became 0.653 and 0.674 ps at ss, against 0.657 ps next. At tt they read 0.509 and 0.440 ps with the lead-in and 0.444 and 0.471 ps without it, against about 0.48 ps further on, so a scatter of about 0.035 ps stays there. The lead-in's own row, in the first code's old place, read 0.31, 0.03 and 0.14 ps shorter than the same code later in the sweep (fine-fine at ss, fine at ss and tt) and 0.01 ps longer (fine-fine at tt), which is the error that the first step used to carry. The whole fine tier with the lead-in at ss and tt gave the periods of the `signoff sim` runs within 0.044 ps from code 2 on, and a first fine step of 12.32 ps at ss and 8.27 ps at tt.

The lead-in adds one held code to each sweep. The fine and fine-fine tiers took 13,199 and 18,264 time points at tt against 13,028 and 17,982 (48,099 and 60,844 Newton iterations against 47,469 and 59,894), and 8,348 and 12,249 at ss against 8,248 and 12,073 (31,148 and 40,895 against 30,762 and 40,310), about 1.5% more.

| Figure | tt without | tt with | ss without | ss with |
|---|---|---|---|---|
| fine_span_steps | 1.6528 | 1.6520 | 1.5020 | 1.5027 |
| fine_step_ps | 9.6918 | 9.6941 | 12.266 | 12.315 |
| fine_step_ratio | 1.3317 | 1.3321 | 1.3234 | 1.3289 |
| finefine_span_steps | 2.7568 | 2.7598 | 3.0246 | 3.0378 |
| finefine_step_ps | 0.4843 | 0.5093 | 0.665 | 0.6742 |
| finefine_step_spread | 1.1601 | 1.2183 | 1.6302 | 1.1534 |
| duty_min_pct, duty_max_pct | 46.878, 47.209 | 46.878, 47.209 | 45.066, 45.134 | 45.079, 45.134 |
| duty_code_step_pct | 0.047 | 0.047 | 0.037 | 0.037 |
| reversals, fine and fine-fine | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

At tt the largest fine-fine step is now the first one, so the remaining scatter of about 0.035 ps sets finefine_step_ps and finefine_step_spread there.

## Runs that showed it

`signoff sim signoff/pll.toml dco --corner C` at tt, ss and ff (dco-cell15-multiplier). A scratch driver that calls the bench's own sweep in the signoff environment of the same corner ran the first seven fine-fine codes at ss with 1, 3 and 5 edges left out and with the lead-in, and at tt with 3 edges left out and with the lead-in. With 1 edge left out it gave the periods of the `signoff sim` run to the table's last digit. The same driver ran the fine and fine-fine tiers with the lead-in at tt, ss and ff, on the band tier of the `signoff sim` runs.
