# loop: the dco points of the 350 MHz bands read tens of ps slow

## Symptom

With the restart fixed, `signoff sim signoff/pll.toml loop --corner C` at N = 14 stopped in its sweep at tt and ff:

- tt: "band 10: fine-fine count 64.00 at fine 34 leaves the sweep". The band run gave 2806.63 ps for band 10 at fine 32, and the second sweep of the same band gave 2871.52 ps for the same code. The target of 2857.14 ps then lay below every sweep point (2871.5 to 2902.6 ps at fine 32 to 38).
- ff: "band 6: the fit to the fine-fine sweep is not monotonic". The band run gave 2960.09 ps for band 6 at fine 32, while the sweep gave 2962.9 to 3010.1 ps at fine 11 to 17, which the band's own slope puts about 150 ps lower. The fine-fine points at fine 14 (2983.1 to 2996.2 ps) showed no trend, and the ring's single cycles in that deck scattered from 2949 to 3018 ps.

## Cause

`benches/dco.py --points` takes its time step as a fiftieth of the shortest period guessed for its held codes, over the guess margin of 1.15. A band run holds band 15, so its step is short. A sweep holds one band only, so in the 350 MHz bands its step grew to 57.0 ps at tt, 62.1 ps at ss and 54.8 ps at ff, about twice the ring's edge time. This is the error of doc/failures/dco-bench-step.md, which moved every tier of the dco bench to a share of band 15's period but left the points command on the old rule. At N = 21 the sweep bands are faster and the step is 38.4 ps at tt and 36.4 ps at ff, where the points wander by up to 3 ps at ff (doc/failures/loop-sweep-noise.md).

## Fix

Not made, because the points command also serves the model bench at every N and the noise bench. A scratch run of the same 13 sweep points at ff (band 6, fine 11 to 17, and fine-fine 8 to 56 at fine 14) with the tiers' step, a share of band 15's period (13.9 ps), gave 2828.44 to 2864.20 ps for the fine codes, 5.6 to 6.3 ps a code, and 2851.17 down to 2841.26 ps for the fine-fine counts, both monotonic. The target falls at fine 16, as the dco350 bench found. That run took 420.6 CPU s. The step of band 15 (20.0 ps at tt, 30.4 ps at ss, 13.9 ps at ff) takes about 3.9 times the time points of a sweep in the 350 MHz band at ff, 2.9 times at tt and 2.0 times at ss, and it also shortens the sweeps' step at N = 21 at tt and ff by 1.9 and 2.6 times.

The settling, closed and model runs start from the deck's own open pair, so at ss, where the sweep survived, the bias went into the deck shift (−21.1 ps at N = 14 against +4.2 ps at N = 21) and into the fitted slopes.

We ran the whole bench at tt and ff with that one change, from a scratch copy of commit 1ee282d. Both sweeps then held the target (band 10 at fine 39 at tt, band 6 at fine 15 at ff), and both benches stopped at the second pair. The first pair ran 23.7 ps (tt, 2880.88 ps at fine 38 and count 24) and 46.0 ps (ff, 2903.16 ps at fine 16 and count 32) slower than the target, more than the three fine codes either side of the sweep can take up, so the code for the second pair left the sweep ("fine-fine count 62.94 at fine 38" at tt, "64.00 at fine 14" at ff). At ff the pair's unit was 0.05 ps, a quarter of the sweep's. A recorded deck shift would aim the sweep, as it does at N = 21, but the generator needs a search run that gets past its pairs.

## Runs that showed it

`signoff sim signoff/pll.toml loop --corner tt --out build/signoff/loop-n14-tt` and the same at ff, with N = 14, on commit 1ee282d. The scratch points run of `benches/dco.py --points` with the changed step, on the ff run's own header and cells, and the scratch bench runs in /tmp/n14/runs/tt and /tmp/n14/runs/ff.
