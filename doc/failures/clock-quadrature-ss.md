# Clock path: quadrature error at ss with mismatch

## Symptom

In the clock bench's 10 mismatch samples at ss of the clean-clone run, the CK to DQS90 error after trim had a mean of -0.34° and a sigma of 0.58°, so the mean minus 3 sigma was -2.07° against the specification's ±2°. tt (-1.18 to 1.17°) and ff (-1.42 to 1.40°) met it.

## Cause

The trim step is not the cause, although it was first taken to be. The bench now splits the trimmed error of every sample at the dcc pair, the div2 outputs and the ckbuf outputs (`quad_detector_deg` to `quad_tree_deg`, see benches/clock.md). The split below comes from `signoff sim signoff/pll.toml clock --corner ss -j 1` on the same 10 seeds, whose trim codes matched the clean-clone run and whose quadrature errors matched it within 0.015°.

| Part of the error at ss | Mean | Sigma |
|---|---|---|
| Detector view at the code found (trim step, flips, residual offset) | 0.00° | 0.17° |
| Skew between clkp and clkn that the detector cannot see | -0.97° | 0.12° |
| div2 | +0.58° | 0.26° |
| ckbuf chains | +0.03° | 0.39° |
| PHY tree loads | +0.02° | 0.33° |
| Everything after the detector | -0.34° | 0.50° |

Almost all of the spread and the whole mean come after the detector.

- **Mean.** The pass-gate branch of the dcc pair generator gives clkn slower edges than clkp (rise and fall of 58 and 57 ps against 42 and 35 ps at ss, nominal), and the pass-gate node yb rises in 144 ps. The detector balances the means of clkp and clkn, but clkn rises 12 ps before clkp falls at half supply, and that gap moves from -34 to +9 ps between 35% and 65% of the supply, so what the div2 latches see depends on their thresholds. Nominal runs at each corner (`CLOCK_SEARCH=fixed --samples 0`, code 28, 38 at ff) give a skew of -0.69, -1.00 and -0.49° and a div2 part of +0.44, +0.59 and +0.34° (tt, ss, ff), which leaves -0.17, -0.35 and -0.10° after the detector.
- **Spread.** Edge times stage by stage, from a fixed-code run of the same seeds at code 28 with the inner nodes of the div2 and ckbuf saved, give sigmas of the CK less DQS90 delay of 2.0 ps in the latch stage, 1.1 ps in the div2 output, 1.7, 1.8, 1.2 and 1.1 ps in the four ckbuf stages and 3.5 ps in the tree. The kit draws length and width mismatch (2 nm and 4 nm sigma) once an instance, whatever its width or m. In a scratch run of one inverter at FO3 on the kit's ss models, 2 nm more pmos length slowed the rise by 1.03 of 56 ps, while 2 nm more nmos length slowed the fall by only 0.09 ps and 5 mV of threshold moved either edge by about 1%. Each rising stage of the CK and DQS90 paths therefore carries about 1.7% of its own delay, and upsizing a stage only helps as far as it makes that stage faster.

## What was tried

- Skewing the chain for the rising far-end edge (nmos of c1 and c3 1.5 to 2 times wider, pmos of c2 and of the div2 outputs 1.5 times wider, data nmos of the latches twice as wide) cut the ckbuf part, but moved CK duty at the far end to 54.1% at ss in the first two samples. It was dropped.
- A c1 nmos of 2.25 um with a dummy on sb 7.5% narrower than the slave input pair moved the mean by +0.14, +0.19 and +0.11° (tt, ss, ff, nominal) and left the random part within 0.07° of the old one, sample by sample. The narrower dummy moves the div2 bench's own error (0.30° at ss) towards its 0.5° limit, because it corrects in the div2 what the dcc pair causes. It was not kept.

## Fix

The cross pair at the dcc outputs is now 1.5/1.0 um, a third of the output drivers, in place of 0.75/0.5 um. It was chosen from nominal runs in scratch copies of the dcc, with `CLOCK_SEARCH=fixed` at code 28 (38 at ff), which compared four changes against the old pair generator.

| dcc change | Skew plus div2, tt | ss | ff |
|---|---|---|---|
| none (cross pair 0.75/0.5 um) | -0.25° | -0.41° | -0.15° |
| cross pair 1.5/1.0 um | +0.05° | +0.02° | +0.06° |
| r2 and pass gate 4.5/3 um | -0.81° | -1.18° | -0.58° |
| a1 4.5/3 um | +0.54° | +0.71° | +0.46° |
| cross pair 1.5/1.0 um and a1 4.5/3 um | +0.58° | +0.78° | +0.47° |

The stronger cross pair pulls the clkn crossing onto the clkp crossing, and the div2 part falls as well.

## Result

The dcc bench still meets its rows at every corner (correction at 350 MHz on the weaker side 11.02, 14.53 and 8.07% at tt, ss and ff, against 11.07, 14.58 and 8.12% before), and the dcc draws 897.7 uA at 525 MHz and trim 0 at tt against 888.1 uA before. The 10 mismatch samples of the clock bench on the same seeds gave the following (mean, sigma, and mean minus and plus 3 sigma, in degrees).

| Run | Quadrature error after trim | Pair skew | div2 |
|---|---|---|---|
| ss, before | -0.35, 0.57, -2.06 to 1.37 | -0.97, 0.12 | +0.58, 0.26 |
| ss, `signoff sim signoff/pll.toml clock --corner ss -j 2` | -0.01, 0.43, -1.32 to 1.29 | -0.39, 0.11 | +0.42, 0.25 |
| tt, `signoff sim signoff/pll.toml clock --corner tt -j 2` | +0.23, 0.38, -0.93 to 1.38 | -0.25, 0.09 | +0.30, 0.18 |
| ff, `signoff sim signoff/pll.toml clock --corner ff -j 1` | 0.00, 0.72, -2.17 to 2.18 | -0.20, 0.07 | +0.25, 0.15 |

The row is met at ss and tt. At ff it is missed by 0.18°, because the duty trim steps back at the carry from code 31 to 32 and one sample was trimmed inside the step (doc/failures/clock-trim-carry.md). That step is in the circuit before the change as well. Its ff samples all flipped above the step, which is why it did not show there.

The tree's own mismatch (0.33° sigma at ss) remains, and the ckbuf part (0.39° at ss) comes from pmos length mismatch in the rising stages. Making those stages faster would add margin at ss.

## One hundred samples

The fix above was judged on 10 samples, whose mean ± 3σ figure scatters by about ±0.45°. The bench `quadrature` takes 100 samples at ss, at 125 °C and −40 °C, at the code where the settled pair means balance (benches/clock.md, Balance runs). On the clock path with the 1.5/1.0 um cross pair it gave 2.30° and 2.19° at the ckbuf outputs and 2.74° and 2.61° at the far end, so the row still fails at ss. The sigma after the detector is 0.40° in the ckbuf chains, 0.27° in the div2 and 0.12° in the pair skew, and the code above the crossing leaves half a trim step (0.36°) of mean.

## Cause of the spread

One-at-a-time runs moved each device of the pair generator, the div2 and the ckbuf by one kit sigma in length, width, threshold or mobility, at ss at a fixed code on nominal devices (scratch runs outside the check, 170 runs a design). Their root sum gave 0.49° at the ckbuf outputs and 0.58° at the far end, close to the 100 samples. The largest terms were the length of the output pmos of the ckbuf (0.21° each chain at the far end, through its resistance into the tree), the length of the second stage's pmos (0.18°), the threshold of the latch's clocked nmos and of the first ckbuf nmos (0.15° each) and the length of the div2's output pmos (0.12°). The kit draws one length error of 2 nm sigma a device whatever its width, and at L 0.13 um that moves a pmos current by 1.9% at ss (tables/length_ss.csv), so widening a stage helps only as far as it makes the stage faster. The trees' own mismatch (0.32° at ss) comes almost all from their 2 x 0.5 um rppd sections. Half a trim step of mean (0.36° at ss) came from the logic's rounding of the flips' midpoint up to a whole code.

## Second repair

- **Half code.** Each trim stage has a half leg (L 1.2 um, 0.46 to 0.56 of a code step in nominal balance runs) on a new line `th`, and duty_trim sets the trim to (flip0 + flip1 + 1) / 2 in half codes through `dhalf`. The mean of the detector view fell from +0.36° to +0.03° at ss.
- **Sizes.** The div2's latch stacks are four times their unit and its output pmos L 0.2 um at 1.6 times the width. The ckbuf chains are 4, 9, 18 and 81 units, the second stage's pmos at L 0.2 um. The dcc's pair generator is three times its unit so that it drives the larger latch clocks.
- **Duty and mean.** Strengthening the rising path moved CK duty up to 51.4% at ss, -40 °C, so the nmos of the div2 output and of the second ckbuf stage are a third larger and the output stage's nmos half larger. The cross pair of 2.25/1.5 um sets the mean after the detector to -0.05° at ss and +0.21° at ss, -40 °C (1.5/1.0 um gave -0.25° and 4.5/3.0 um +0.32° at ss).

The one-sigma runs gave 0.35° at the far end and 0.33° at the ckbuf outputs on the repaired path. Designs between were tried on the same runs: every size doubled 0.44°, tripled 0.38°, the latch nmos alone four times 0.37° (CK duty 51.5% at ss), and L 0.2 um on the second stage's pmos alone 0.42°, because the first stage then drove a larger load.

The div2 bench now drives its pair from kit inverters with m = 3, as strong as the dcc's output drivers. With one kit inverter each, the four times larger latch clocks slowed the pair's edges and the div2 error read -0.71° at ss.

## Result

The 100 balance samples meet both rows at every corner and crossing (benches/clock.md, Balance runs), at ss -1.30 to 1.30° at the ckbuf outputs and -1.72 to 1.71° at the far end, and at ss, -40 °C -0.86 to 1.37° and -1.24 to 1.75°. The clock bench's 10 samples with the search give -1.38 to 1.47°, -1.46 to 1.38° and -0.99 to 0.99° at tt, ss and ff. The dcc bench keeps its rows (correction at 350 MHz on the weaker side 11.40, 15.00 and 8.42% at tt, ss and ff) and draws 1056 uA at tt against 898 uA, and the div2 bench reads 0.18, 0.29 and 0.12°.
