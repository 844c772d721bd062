# dco bench: a larger time step in the 350 MHz band

## Symptom

In the clean-clone run of `make check`, the fine-fine sweep of the 350 MHz band showed 25 reversals at tt (band 10, steps from -3.5 to +3.9 ps) and 20 at ff (band 6), and the fine sweep of that band at ff spread from 2.4 to 9.1 ps. The rows finefine_monotonic, finefine_span, fine_step_ratio, finefine_span_window, finefine_step_spread and dco_duty_code_step missed at ff, and the first of them also at tt. The 525 MHz band of the same run was clean (no reversals, fine-fine steps of 0.25 to 0.59 ps at tt).

## Cause

To bring the bench under CI's time limit, each band's fine and fine-fine sweep was given its own time step, a set share of that band's period, and the fine-fine tier was cut from 200 to 100 steps a cycle. In the 350 MHz band the step became 25 to 27 ps, about the ring's edge time, so the cubic crossings no longer followed the edges and a held code's period scattered by several ps. The same share of a cycle is a shorter step in the faster band, which stayed accurate.

## Fix

We measured how a held period's error follows the step, in scratch runs of ten codes with the bench's own deck at tt (fine-fine counts 26 to 35 in band 13 at fine 32, and 26 to 37 in band 10):

| Step | Band 13, fine-fine steps | Band 10, fine-fine steps | CPU for ten codes, band 13 |
|---|---|---|---|
| 7 ps | | 0.369 to 0.389 ps | |
| 9.5 ps | 0.367 to 0.386 ps | | 200 s |
| 14 ps | 0.341 to 0.410 ps | 0.316 to 0.430 ps | 152 s |
| 19 ps | 0.281 to 0.420 ps | | 128 s |
| 28 ps | | -1.34 to +2.96 ps | |

The fine steps of band 10 (fine 28 to 37) read 6.67 to 8.57 ps at 9.5 ps and 6.74 to 8.40 ps at 19 ps, which alternate with the keeper's node, so 19 ps is close enough for the fine tier. The error belongs to the step, not to the band's period, because it comes from the ring's edges. Holds of two cycles in place of three cost less but scattered twice as much at 14 ps.

- Every tier now takes a share of band 15's period at the corner, which follows the edge rate: 50 steps for the band tier, 52 for the fine tier and 70 for the fine-fine tier (about 20, 19 and 14 ps at tt).
- To keep the check's time, the bench is split in two, so the bands run side by side. The bench `dco` runs the band tier and the band for 525 MHz, and the bench `dco350` finds the band for 350 MHz from three neighbouring bands and sweeps it. The rows of the 350 MHz band are held to the same limits under dco350.
- The decks use `abstol=1e-10 vntol=1e-5`, which saved a tenth of the Newton iterations and moved a fine-fine step by 0.02 ps at most.

## Band tier step

The band tier stays at 50 steps a band-15 cycle. At 25 steps its periods moved by up to 1.1% (fmax at tt 1008.5 MHz against 1020.1 MHz at 50 steps, so band 15 read 1.1% long), for a third fewer band-tier points, which is about 9% of the bench's points at ff.

- If the slow bands read long as band 15 does, fmin reads low, which flatters the row fmin <= 332 MHz.
- The smallest overlap is 7.03, 3.94 and 10.45 MHz at tt, ss and ff. At tt and ff it lies between the fast end of band 0 and the slow end of band 1, where 7.03 MHz is 4.0% of 176 MHz. The two ends carry different stages (16 cells and no keeper on, against 15 cells and every keeper on), so an error of 1.1% need not cancel between them, and part of it is of the order of the 3.94 MHz at ss.
- The fine span in coarse steps divides by the largest coarse step, so a coarse-step error enters it directly.

No band tier at 25 steps was run at ss, where the overlap is smallest. The cut is therefore not backed by a measurement, and the rule of 50 steps a cycle for frequency applies.
