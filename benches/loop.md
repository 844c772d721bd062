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
| decision deck | bbpd with the loop deck's ref driver and loads and the prescaler's fb, 8 short runs | the bbpd's threshold with the deck's own edges |
| kick ends | whole deck at the closed run's base count ±16 | the deck's own period where the stage-2 kick takes the ring |
| model | the C++ loop model | `step_error_pct` |

The open pair is run a second time at the code that the shifted sweep gives only when the settled count falls more than 12 units from the pair or within 4 units of a window edge.

We take these precautions in the whole deck:

- Every deck holds the duty trim at its reset code (`trim_en` = 0). The search steps the dcc every three reference cycles in each acquisition stage, and within the closed run at tt it moved the ring's period by about 1.5 ps, more than the 3-unit step.
- A period is taken over an even number of ring cycles, because the divide-by-2 loads the ring differently in its two states and successive cycles alternate by about 13 ps at tt and ss. A frame of 21 cycles therefore alternates by about 0.3 ps of period, which is 6.5 ps of phase.
- Every deck carries 1 GΩ from each node to ground and is solved with KLU. Without the shunts the deck's operating point fails at tt, and a failed attempt cost 47 CPU seconds with KLU. With 1 TΩ the ff deck on the trimmed keepers failed its operating point with both solvers (`signoff sim` at ff, first open pair), and with 1 GΩ both found it in an `op` run of the same deck. The first deck whose operating point fails still sends every deck of that corner to the default solver.
- The model's fine-fine tier is the least-squares quadratic through the deck's four open runs (the pair and the kick ends), written as `deck` rows of its table, and the model starts from the closed run's own drift over its two frames without a decision.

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

The model runs the closed run's start and `step_error_pct` compares the two trajectories edge by edge, as the specification's row defines it. The model's figures come from the deck of the same corner. Besides the delays and latency of the open pair and the bbpd bench's aperture and clock-to-output delay, it takes three properties that only the whole deck shows:

| Figure | Measured on | tt | ss | ff |
|---|---|---|---|---|
| bbpd threshold, ps | decision deck | 15.85 | 24.35 | 11.20 |
| bbpd offset on the bbpd bench, for comparison, ps | both pins alike through 2 kΩ | 1.05 | 1.45 | 0.82 |
| slower kick, period change from the base to 16 units below, ps | quadratic through the four open runs | 6.92 | 9.22 | 6.78 |
| faster kick, period change from the base to 16 units above, ps | same | 5.48 | 8.60 | 5.97 |
| divider alternation, ps | open pair | 16.1 | 14.2 | 11.3 |
| CK rises at the ring edge that launches the first fb edge | every open run | no | no | no |

The bbpd's threshold is not its bench offset. The bbpd bench drives both pins alike, but in the deck ref comes from a kit inverter with a 25 ps edge (20 to 80%) and fb from the prescaler's flop with a 65 ps edge, and the slower input's buffers switch later. The decision deck keeps the loop deck's ref source, driver and loads (the bbpd, the dcc's comparator and the logic's buffer) and the prescaler's own fb output on its wire load, with the ring's output from a kit inverter at the ring's period. It leaves out the package, which moved the threshold at tt by under 0.1 ps, and divides by 14 to keep its runs short. Seven trials bisect the ref edge against the first fb edge after restart to within 0.6 ps. The saved closed runs bear it out: the deck decided late at 11.4 ps and early at 22.5 ps at tt, late at 21.3 ps and early at 33.7 ps at ss, and late at 7.5 ps and early at 37.9 ps at ff.

The stage-2 kick takes the ring 16 units from the base, twice the pair's span, so two more open runs of the whole deck sit at the base ±16. The model fits the least-squares quadratic through the four runs in place of its fine-fine sweep. The dco-alone fit had given 4.7 ps for the slower kick at tt, and the deck gives 6.9 ps.

The divide-by-2 makes the cycle launched by the ring edge that CK rises from longer than the next. A frame of 21 cycles therefore alternates in length by the whole alternation, and the phase error by half of it. The model steps its ring by the same rule and sets its divider at restart so that the first fb edge comes from the same ring edge as in the deck.

The model's step start also had a fault, found with the threshold in place. It took the first edge within 1 ps of the lead as the aligned edge, and a locked error near the lead met it before the override had landed. It now waits for the edge that the alignment placed.

With these figures the saved closed runs of the previous bench give 19.9% at tt, 16.1% at ss and 7.3% at ff (the bench's own comparison code on the saved folders, with the decision deck and the kick ends run on the same corner decks). Before, the same runs gave 45.8%, 80.1% and 65.9%. The tt figure is limited by the deck's own scatter. Against its codes and divider state each frame scatters by about 5 ps at tt and ss and about 8 ps at ff, and at tt the tenth frame ran 13 ps long, which moves the last window by about 15 ps against a response of 74 ps. Note also that the closed run's few cycles at the slower kick ran about 1.5 ps shorter than the open run at that count (1911.6 against 1913.1 ps at tt), so a kick of eight cycles does not reach the steady period fully.

## Cost

| Step | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| oscillator points | 336 | 180 | | 167 |
| open runs | 857 | 384 | | 357 |
| settling run | 34 | 32 | | 34 |
| closed run | 1526 | 1377 | 1733 | 1099 |
| whole bench | 2876 | 1998 | 2668 | 1681 |

Figures are CPU seconds from the bench's own process accounting. The tt before column is the run described under Lock at tt, and the ss before figures are those of the clean-clone run of `make check`. The tt after run shared the machine with about ten other ngspice processes, which slows each one, so its closed run cost 1377 s against 1099 s at ss. At ff the band run's first fine guess missed, so the points take a second run, and the decks use the default solver.
