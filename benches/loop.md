# Loop bench

The loop bench judges the closed loop in split form at one corner and N = 21. Oscillator points on the dco alone give the band and the fine and fine-fine sweeps around the 525 MHz code, two open runs of the whole transistor deck give its own period and unit, a behavioural settling run closes `pll_ctrl` around the fitted sweeps, and a closed transistor run from the second acquisition stage with a 3-unit step is judged against its kick bound. The loop model then runs the same start.

## Runs of one corner

| Step | Decks | What it gives |
|---|---|---|
| band points | dco alone, bands 10 to 15 at fine 32 | the band nearest 525 MHz |
| sweep points | dco alone, 7 fine codes and 7 fine-fine counts | least-squares quadratics of both tiers |
| open pair | whole deck at the fit's code, 4 units either side of its count | the deck's own unit, its settled count, the first `fb` edge, latency and delays |
| settling run | behavioural, 200 cycles | lock held from its rise to the end |
| closed run | whole deck, 12 reference edges | sign changes, swing against the bound, spur, power |
| model | the C++ loop model | `step_error_pct` |

The open pair is run a second time at the code that the shifted sweep gives only when the settled count falls more than 12 units from the pair or within 4 units of a window edge.

We take these precautions in the whole deck:

- Every deck holds the duty trim at its reset code (`trim_en` = 0). The search steps the dcc every three reference cycles in each acquisition stage, and within the closed run at tt it moved the ring's period by about 1.5 ps, more than the 3-unit step.
- A period is taken over an even number of ring cycles, because the divide-by-2 loads the ring differently in its two states and successive cycles alternate by about 13 ps at tt and ss. A frame of 21 cycles therefore alternates by about 0.3 ps of period, which is 6.5 ps of phase.
- Every deck carries 1 GΩ from each node to ground and is solved with KLU. Without the shunts the deck's operating point fails at tt, and a failed attempt cost 47 CPU seconds with KLU. With 1 TΩ the ff deck on the trimmed keepers failed its operating point with both solvers (`signoff sim` at ff, first open pair), and with 1 GΩ both found it in an `op` run of the same deck. The first deck whose operating point fails still sends every deck of that corner to the default solver.
- The model's table is the bench's own fit with the fine-fine tier scaled to the deck's unit at the settled count, and the model starts from the closed run's own drift over its two frames without a decision.

## Lock at tt

The third attempt at `lock_typical` on the redesigned dco was the run by `signoff sim signoff/pll.toml loop --corner tt` on the bench before these changes. It gave the errors 26.6 to −41.0 ps over seven edges and then ran to 298.4 ps against a bound of 152.2 ps, so `locked` was 0 (see doc/failures/loop-closed-tt-drift.md).

With the trim held and the periods taken over cycle pairs, the same command gave locked = 1. Its errors were 16.4, 49.3, 60.5, 47.9, 13.7, −7.5, 40.9, 112.6, 119.3, 136.8, 140.3 and 150.4 ps, with 2 sign changes and a swing of 150.4 ps against a bound of 173.1 ps. Note that the error still rose at the last edge. After the step to stage 3 the integral still holds about 2.5 units of the step, and the stage-3 kick of 4 units does not outrun it (see doc/failures/loop-stage-step-residue.md).

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | |
| sign changes | 2 | 3 | |
| swing against bound, ps | 150.4 of 173.1 | 112.4 of 247.9 | |
| bound margin, ps | 22.6 | 135.4 | |
| settling run: lock at cycle, held to 200 | 108, yes | 96, yes | |
| reference spur on CK, dBc | −50.9 | −44.9 | |
| largest sub-reference spur on CK, dBc | −32.3 | −27.7 | |
| supply power, mW | 4.24 | 3.89 | |
| step_error_pct, model started from the open pair | 42.3 | 89.1 | |
| step_error_pct, model started from the closed run's own drift | 73.1 | 43.8 | |
| CPU seconds | 1998 | 1681 | |

The tt and ss columns come from `signoff sim signoff/pll.toml loop --corner tt` and `--corner ss` on the bench with the trim held and the open pair. The model's hand-over from the closed run's own drift came after these two runs. At tt the bench was run again with it and repeated every other figure (its CPU time is given). At ss the second `step_error_pct` was computed from the saved closed run with the same hand-over. The ff run on this bench was stopped in its closed run. Up to there it gave band 11, a first pair at fine 43 whose settled count (13.1) lay outside the window, a second pair at fine 44 with a unit of 0.420 ps and a settled count of 23.50 (the deck ran 12.1 ps faster than the dco alone), and a settling run that held lock from cycle 167, for 1347 CPU seconds.

## Model agreement

The model and the deck now start from the same drift, and they agree to within about 20 ps through the first six edges at tt and ss. They part where the error first crosses zero. Two differences remain, and both come from the deck's tuning, which the model does not have:

- The kick spans 16 fine-fine units, while the deck's unit is measured over 8. Over the kick the model takes the curvature of the dco-alone fit, whose points scatter by 2 to 4 ps, and its kick came out about 15% smaller than the deck's at tt and 15% larger at ss.
- The deck's frames alternate by about 6.5 ps of phase, which the model does not carry.

A one-cycle shift in the decision where the error first crosses zero then moves the rest of the trajectory, and the comparison of twelve edges gives 40 to 90%. The model needs the deck's own period over the kick span (two more open runs at 16 units either side of the base would give it).

## Cost

| Step | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| oscillator points | 336 | 180 | | 167 |
| open runs | 857 | 384 | | 357 |
| settling run | 34 | 32 | | 34 |
| closed run | 1526 | 1377 | 1733 | 1099 |
| whole bench | 2876 | 1998 | 2668 | 1681 |

Figures are CPU seconds from the bench's own process accounting. The tt before column is the run described under Lock at tt, and the ss before figures are those of the clean-clone run of `make check`. The tt after run shared the machine with about ten other ngspice processes, which slows each one, so its closed run cost 1377 s against 1099 s at ss. At ff the band run's first fine guess missed, so the points take a second run, and the decks use the default solver.
