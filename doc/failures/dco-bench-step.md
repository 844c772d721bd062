# dco bench: a larger time step in the 350 MHz band

## Symptom

In the clean-clone run of `make check`, the fine-fine sweep of the 350 MHz band showed 25 reversals at tt (band 10, steps from -3.5 to +3.9 ps) and 20 at ff (band 6), and the fine sweep of that band at ff spread from 2.4 to 9.1 ps. The rows finefine_monotonic, finefine_span, fine_step_ratio, finefine_span_window, finefine_step_spread and dco_duty_code_step missed at ff, and the first of them also at tt. The 525 MHz band of the same run was clean (no reversals, fine-fine steps of 0.25 to 0.59 ps at tt).

## Cause

To bring the bench under CI's time limit, each band's fine and fine-fine sweep was given its own time step, a set share of that band's period, and the fine-fine tier was cut from 200 to 100 steps a cycle. In the 350 MHz band the step became 25 to 27 ps, about the ring's edge time, so the cubic crossings no longer followed the edges and a held code's period scattered by several ps. The same share of a cycle is a shorter step in the faster band, which stayed accurate.

## Fix

Not made yet. Both bands of a tier should share the step of the faster band, as the first version of the bench did (about 11 CPU-minutes more a corner), and the fine-fine tier should return to 200 steps a cycle once the bench's cost allows it. The misses are listed in signoff/pending until then.
