# dco bench: the first steps of a sweep

## Symptom

After cell 15 was drawn with widths (dco-cell15-multiplier), `signoff sim` of the dco bench at ss read a fine-fine step spread of 1.630 against 1.147 before. Only the first step had moved. It read 0.356 ps, while the steps next to it read 0.665, 0.659 and 0.656 ps. At ff the first fine-fine step read 0.540 ps against 0.509 and 0.493 ps next to it, and it set the largest fine-fine step. The first fine step read 11.71 ps at ss and 8.67 ps at tt, against 11.8 to 12.1 ps and 8.4 to 8.6 ps for the next steps of the same parity.

The rows still hold, and in these runs the error made them read worse, not better.

## Cause

Not found. The first code of a stepped sweep is held from the start of the ring, and every later code from a code change at a tenth of a period after an output edge. Scratch runs of the first seven fine-fine codes at ss showed that the first code carries the error. Leaving more edges out after the start moved the first code by 0.32 ps (3 edges) and 0.17 ps (5 edges) against the bench's 1, while codes 1 to 6 stayed within 0.01 ps, so more edges left out do not cure it.

## Tried: a lead-in code

The fine and fine-fine sweeps started on their second code and changed to the first at the fixed phase, and the lead-in's row was dropped. The lead-in's own row, in the first code's old place, read 0.31, 0.03 and 0.14 ps shorter than the same code later in the sweep (fine-fine at ss, fine at ss and tt) and 0.01 ps longer (fine-fine at tt). At ss the first fine-fine steps became 0.653 and 0.674 ps, against 0.657 ps next, and the spread fell back to 1.153. At tt and ff, however, the error moved to the next step. The first fine-fine steps read 0.509 and 0.440 ps at tt (0.444 and 0.471 ps without the lead-in, about 0.48 ps further on) and 0.483 and 0.539 ps at ff. The fine steps at ff read 6.19 and 5.30 ps against 6.27 and 5.40 ps, so the fine step ratio at ff rose. The bench therefore keeps its sweeps as they were.

| Figure | tt without | tt with | ss without | ss with | ff without | ff with |
|---|---|---|---|---|---|---|
| fine_step_ps | 9.6918 | 9.6941 | 12.266 | 12.315 | 7.3182 | 7.3209 |
| fine_step_ratio | 1.3317 | 1.3321 | 1.3234 | 1.3289 | 1.3542 | 1.3809 |
| finefine_span_steps | 2.7568 | 2.7598 | 3.0246 | 3.0378 | 3.8330 | 3.8309 |
| finefine_step_ps | 0.4843 | 0.5093 | 0.665 | 0.6742 | 0.5395 | 0.5388 |
| finefine_step_spread | 1.1601 | 1.2183 | 1.6302 | 1.1534 | 1.2309 | 1.2295 |
| duty_max_pct | 47.209 | 47.209 | 45.134 | 45.134 | 46.638 | 46.644 |

The lead-in added about 1.5% to the time points of the two sweeps (13,199 and 18,264 at tt against 13,028 and 17,982).

A sweep that starts a few codes earlier, or holds its first code for several periods before the first change, is the next thing to try. Either must be judged on all three corners, because the error at tt and ff is about 0.03 ps and sits in the second step once the first is cleared.

## Fix, in part

The ring's first cycles from rest run short, and on the dco of this round (units on the loop stage) the error grew: at band 15, ss the first fine step read 14.6 ps against 12.7 ps beside it, and its duty change 0.076% against the limit of 0.07%. Scratch runs of fine 0 to 3 at ss gave fine 0 at 1427.46 ps with 1 edge left out, and 1429.15, 1429.31 and 1429.03 ps with 3, 5 and 9, against 1428.94 ps with a lead-in code; the later codes stayed within 0.01 ps. The first fine-fine step at band 15, fine 44 read 0.40 ps with 1 edge and 0.77 ps with 5, against 0.78 ps beside it. The stepped runs now leave 3 edges out after each start (START_EDGES in benches/dco.py), at the first code and after every restart.

In signoff sim of the dco bench at each corner after the change, the first steps at ss read in line. At tt the first fine-fine step reads 0.606 against 0.676 ps next, and at ff 0.596 against 0.577 ps, where it sets the largest fine-fine step, so a residue of up to 0.07 ps stays.

## Runs that showed it

`signoff sim signoff/pll.toml dco --corner C` at tt, ss and ff (dco-cell15-multiplier). A scratch driver that calls the bench's own sweep in the signoff environment of the same corner ran the first seven fine-fine codes at ss with 1, 3 and 5 edges left out and with the lead-in, and at tt with 3 edges left out and with the lead-in. With 1 edge left out it gave the periods of the `signoff sim` run to the table's last digit. The same driver ran the fine and fine-fine tiers with the lead-in at tt, ss and ff on the band tier of the `signoff sim` runs (1245, 813 and 1783 CPU seconds).
