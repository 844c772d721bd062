# Clock bench

The clock bench runs the whole clock path on transistors: a 525 MHz clock at 44% duty from a kit inverter (sg13g2_inv_4) into the dcc, the div2 on the dcc's pair, the ckbuf chains and both PHY tree loads. It finds the duty trim the way the logic does and measures CK duty and the CK to DQS90 error at the far end of both trees, before and after trim. The reference and every code line come through 2 kOhm with 50 ps edges, and `dec` carries 100 um of wire to the logic.

## Search

The whole search runs as one transient, as in the running loop. A trial sets a code, holds it for three reference cycles and reads the decision of the third rising `ref` edge, as duty_trim does with HOLD = 3. The transient then stops, each code source and the chop source are altered to step from their present level to the next trial's 0.5 ns later, with the 50 ps edge behind 2 kOhm, and the transient resumes. Only the first trial starts from the operating point, with the filter at vdd/2. Three cycles are needed because cp - cn settles with a time constant of about 45 ns, so a quarter of a code step is still left at the second edge and a tenth at the third (doc/failures/clock-trial-cycles.md). In each chop state a bisection finds the flip code, which is the largest code at which `dec` is still low, and the trim is set to (flip0 + flip1 + 2) / 2 rounded down, as in duty_trim.

We use two forms of the search.

- The nominal search (`make clock-codes`) bisects all 128 codes in both chop states on nominal devices at each corner, 14 trials for each input duty, in the order duty_trim uses from its widest window. The large steps of the bisection leave a tenth of themselves at a decision, so each flip is then tested again and followed one code a trial until its own code reads low and the code above it high (at most 8 trials), and a flip left unbracketed stops `make clock-codes`. It writes `benches/clock_codes.csv`, a generated file that holds the midpoint of the two flips, the detector slope in mV a code (from the clkp and clkn duties 8 codes either side of the midpoint) and the difference of the clkp and clkn means at trim 0, measured as in the untrimmed run of a sample.
- Each mismatch sample first runs its untrimmed clock and measures its own comparator offset with the clock stopped (fp1 and fn1 held at vdd/2 ± dv/2 through 10 mOhm, 7 bisection steps over ±64 mV). It then searches a window of 4 codes in chop 0 and a window of 4 codes in chop 1, 4 trials in all unless a flip lies on an end of its window. The chop 0 window is centred on the nominal midpoint, moved down by the sample's own pair difference at trim 0 less the nominal one, and up by half the offset, both over the slope (`PAIR_SHARE`, `OFFSET_SHARE`). The chop 1 window is centred on the chop 0 flip less 0.67 of twice the offset over the slope (`SEPARATION_SHARE`).

The windows are centred per sample because a window around the nominal code alone must hold ±4σ of comparator offset and of the sample's own duty error. A flip found on an end of its window may lie outside it, so the search then follows it outward one code a trial, for at most 4 trials. A flip counts in `window_edges` unless its own code was seen low and the code above it high, and the row `clock_search_window` holds that count at 0. The bench also checks that the deck placed the chop 0 window where `window_start` in benches/clock.py puts it, and that each trial stopped where it should.

The running detector moves the flips by less than the stopped-clock offset predicts. In the first two samples at tt, with windows centred on the whole offset, the flips lay 1.5 and 2 codes either side of their midpoint for offsets of 13.5 and 16.5 mV, 0.48 and 0.53 of the prediction at 4.36 mV a code, and the chop 0 window is centred on one half of it since. A line through the flip separations of the 10 samples of the clean-clone run gives 0.67 at tt, 0.69 at ss and 0.66 at ff. The cause is not known yet. Both flips also move together with the sample's own duty error, so the chop 0 flip places the chop 1 window better than the nominal midpoint does.

With `CLOCK_SEARCH=full` a mismatch sample bisects all 128 codes in both chop states instead of its windows, in the same transient form as the nominal search, to check what the windows find.

With `CLOCK_SEARCH=logic` the bench instead closes duty_trim (through build/cosim/trim.inc) around the same deck, runs its full search from each input duty and measures the trimmed clock after `done`. This takes 2.54 us of simulation for each duty.

With `CLOCK_SEARCH=fixed CLOCK_TRIM="26 28"` the bench skips the search and measures the trimmed clock and its split at each code given, about 13 CPU seconds a code.

## Balance runs

Ten samples leave about ±0.45° of scatter in a mean ± 3σ figure, so the quadrature row is also judged on 100 samples at ss, at 125 °C and at −40 °C, in the bench `quadrature` (`CLOCK_SEARCH=balance`, rows `quadrature_outputs` and `quadrature_far`). These samples skip the search and take the trim where the chopped search lands once the detector has settled and the comparator offset cancels. Both flips then sit at the highest code whose settled pair means read low, and the logic's rounding sets the code above it.

Each run holds one code for 13 ns at a 10 ps step, with the first filter sections held at half supply through 10 mOhm. Left free from the operating point, they settle over about 60 ns and load the pair meanwhile, and the pair means at 5 ns read 1.2 mV above the settled ones at ss. Held, the pair reads its settled means from 5 ns. The means come from an integral of clkp less clkn in the deck over 4 dco cycles from 5 ns, because meas avg read them 0.9 to 1.4 mV from the converged figure at a 10 ps step, while the integral held within 0.2 mV from 10 ps down to 1.25 ps. At a 5 ps step the errors at a given code moved by at most 0.02°. The first code is the nominal trim, and each further code comes from the line through the last two runs, until a code reading low lies just below one reading high. The error is read at the ckbuf outputs (`quad_outputs_deg`) and at the far end of the trees (`quad_error_deg`) over the CK cycles from 5 ns.

## Figures

| Figure | Meaning |
|---|---|
| duty_raw_pct, quad_error_raw_deg | CK duty and CK to DQS90 error minus 90°, trim 0 |
| duty_pct, quad_error_deg | the same with the trim found |
| trim_code, flip_chop0, flip_chop1 | the codes found |
| start_chop0, start_chop1 | the lowest code of each window, which the bisection never tests |
| cmp_offset_mv | comparator offset with the clock stopped, chop 0 |
| pair_raw_mv | mean of clkp less the mean of clkn at trim 0, which places the chop 0 window |
| window_edges | flips not bracketed by a low decision at their code and a high one above it |
| trials | search trials of the sample |
| quad_detector_deg | 90° times the difference of the clkp and clkn means over vdd, the error that the detector sees |
| quad_skew_deg | half the clkp to clkn phase less 90°, less quad_detector_deg: skew between the pair that the detector cannot see |
| quad_div2_deg, quad_ckbuf_deg, quad_tree_deg | what the div2, the ckbuf chains and the PHY tree loads add to the CK to DQS90 error |
| time_points, newton_iterations | transient time points and iterations of every ngspice run of the sample, from `rusage` |
| cpu_s | CPU time of the sample, from process accounting |

Duty and phase are measured over whole CK cycles from 7 ns to 22 ns, with a 10 ps maximum step. The means of clkp and clkn are taken over 7 dco cycles from 7 ns. The five parts of the split add up to quad_error_deg.

The decks solve with KLU and find each operating point by gmin stepping (`.options klu noopiter`). KLU saves about a tenth of a sample's CPU against Sparse 1.3, and two samples at tt gave the same figures to every printed digit (doc/failures/clock-klu-singular.md).

## Results

Schematic with junction areas and estimated wire loads, with the cross pair of 1.5/1.0 um at the dcc outputs and 15 fF of wire on each trim code line (doc/failures/clock-code-line-wire.md). The nominal search ran as `make clock-codes` runs it (`python3 benches/clock_codes.py C` at each corner, which runs `signoff sim signoff/pll.toml clock --samples 0 -j 1` with `CLOCK_SEARCH=nominal CLOCK_DUTIES=44`), and the table was written from those logs with `python3 benches/clock_codes.py --collect`, three corners at once on a machine loaded to about 12 runnable processes.

| Corner | Flips by bisection | Flips tested again | Midpoint | Slope | Pair means at trim 0 | Trimmed duty | Quadrature error | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27, 27 | 27, 27 | 27.5 | 4.621 mV | -164.06 mV | 49.906% | 0.427° | 121,358 | 921 s |
| ss | 31, 31 | 27, 27 | 27.5 | 6.941 mV | -232.68 mV | 49.706% | 0.288° | 130,907 | 956 s |
| ff | 37, 37 | 37, 37 | 37.5 | 3.557 mV | -143.59 mV | 49.914% | 0.470° | 140,085 | 1,105 s |

Without the wire on the code lines the same search had found the flips one code lower at every corner (26, 26 and 36 after the tests again) with pair means at trim 0 of -157.33, -226.39 and -136.43 mV. At ss the bisection's second trial, code 31 straight after code -1, still read low, because a tenth of the 32-code step is left at its decision, and the bisection closed on 31. Tested again from 32, code 31 read high and the flip was followed down to 27. duty_trim's own search from its widest window takes the same path, so a running part would be trimmed near 32 at ss unless its window is narrower. At tt the bisection's flips held. At ff the search found the upper of the two crossings that the backward step at the carry from 31 to 32 leaves (near 30.4 and 36.7, doc/failures/clock-trim-carry.md), where the restarted trials of the old bench had found the lower one (30, 30).

The mismatch samples ran through `signoff sim signoff/pll.toml clock --corner C -j 1` (10 samples, seeds 1 to 10) with the one-transient search, beside other benches on the same loaded machine. The ss column comes from the clean-clone check at the end of the following round (commit 8226d91), with the decks on KLU, whose duty, quadrature and trim figures at tt and ff repeat the columns beside it to the printed digit. They are given as mean, sigma and the mean minus and plus 3 sigma.

| Figure | tt | ss | ff |
|---|---|---|---|
| CK duty before trim (%) | 49.949, 0.086, 49.69 to 50.21 | 49.750, 0.120, 49.39 to 50.11 | 49.949, 0.064, 49.76 to 50.14 |
| CK duty after trim (%) | 49.946, 0.086, 49.69 to 50.20 | 49.749, 0.119, 49.39 to 50.11 | 49.947, 0.064, 49.76 to 50.14 |
| quadrature error before trim (°) | -12.10, 0.476, -13.52 to -10.67 | -18.41, 0.629, -20.30 to -16.53 | -9.94, 0.36, -11.03 to -8.84 |
| quadrature error after trim (°) | 0.184, 0.504, -1.33 to 1.70 | 0.396, 0.602, -1.41 to 2.20 | 0.185, 0.324, -0.79 to 1.16 |
| trim codes found | 25 to 28 | 27 to 29 | 36 to 39 |
| comparator offset, clock stopped (mV) | 6.0, 8.8 | 6.0, 8.7 | 5.9, 8.7 |
| flips not bracketed | 0 | 0 | 0 |
| trials a sample | 4.1 (4 to 5) | 5.1 (4 to 6) | 4.1 (4 to 5) |
| time points a sample | 32,324 (31,215 to 37,760) | 32,890 (26,609 to 38,184) | 36,381 (35,258 to 42,805) |
| Newton iterations a sample | 125,625 (121,350 to 148,003) | 123,730 (99,401 to 144,341) | 140,913 (136,489 to 166,325) |
| CPU a sample (s) | 280 (264 to 331) | 242 (186 to 275), KLU | 338 (298 to 409) |

The limits are 48.5 to 51.5% for the trimmed duty and ±2° for the quadrature error. Both are met at tt and ff. At ss the 10 samples missed at 2.20° here and met at 1.85° in the clean-clone run of commit d4aab54 (README), and the balance runs below show that the quadrature row fails at ss with mismatch. At ff every chop 0 window was placed above the backward step at code 32, and every flip was bracketed inside its window or one code past its lowest code. The step itself is not fixed. A sample whose chop 0 window reaches across code 32 can still find the lower crossing, and the sample with the most negative offset (seed 7, -12.5 mV) came closest with a window from 31 to 34, in which it flipped at 33. In the old bench the same seed was trimmed to 32 and read -1.93°. The stretch of ±1° is missed at both corners. At tt the trimmed error's sigma came out at 0.50° against 0.39° in the old bench's run of the same seeds, with trim codes 25 to 28 against 26 to 28, and seed 7 (offset -12.5 mV) was trimmed to 25 and read -0.95°. We have not looked into the cause, and with 10 samples a sigma is only known to about a quarter of itself.

The split of the trimmed error in the runs above shows where it comes from (mean and sigma, in degrees). The parts add up to the quadrature error after trim.

| Part of the trimmed error (°), mean and sigma | tt | ss | ff |
|---|---|---|---|
| detector view | +0.11, 0.25 | +0.32, 0.41 | +0.11, 0.15 |
| pair skew | -0.28, 0.09 | -0.41, 0.11 | -0.20, 0.06 |
| div2 | +0.30, 0.18 | +0.43, 0.25 | +0.25, 0.14 |
| ckbuf | +0.04, 0.29 | +0.05, 0.39 | +0.01, 0.22 |
| PHY tree | +0.00, 0.28 | +0.01, 0.33 | +0.02, 0.22 |

The pair skew and the div2 part cancel within 0.05° at both corners. The ckbuf and tree parts are random. The split of the old bench's runs at tt, ss and ff is in doc/failures/clock-quadrature-ss.md.

### Balance runs at ss

`signoff sim signoff/pll.toml quadrature --corner ss --samples 100 -j 8` on the clock path of commit ff1ea83 (seeds 1 to 100, mean, sigma and mean ± 3σ in degrees):

| Figure | ss, 125 °C | ss, −40 °C |
|---|---|---|
| error at the ckbuf outputs | +0.573, 0.576, −1.16 to **2.30** | +0.652, 0.513, −0.89 to **2.19** |
| error at the far end | +0.582, 0.721, −1.58 to **2.74** | +0.665, 0.648, −1.28 to **2.61** |
| detector view | +0.360, 0.226 | +0.344, 0.178 |
| pair skew | −0.260, 0.124 | −0.142, 0.133 |
| div2 | +0.406, 0.266 | +0.378, 0.277 |
| ckbuf | +0.066, 0.397 | +0.072, 0.385 |
| PHY tree | +0.009, 0.372 | +0.013, 0.348 |
| CK duty at the far end (%) | 49.72, 0.16 | 50.03, 0.16 |
| trim codes | 27 to 35 | 29 to 38 |
| runs and CPU a sample | 2.4, 9.5 s | 3.7, 16.5 s |

Both rows miss at both temperatures. The detector view holds half a trim step of mean, because the code above the crossing is taken, and the spread comes after the detector, from the ckbuf chains, the div2 and the trees. At −40 °C the first code lies about 8 codes below the balance, and the second often falls into the backward step at the carry to 32, which takes the extra runs.

### Windows against the full search

We checked the windows at ff against the full search of the same samples (`CLOCK_SEARCH=full signoff sim signoff/pll.toml clock --corner ff --samples 2 -j 1`, seeds 1 and 2), which bisects all 128 codes in each chop state in the same transient and then tests each flip again.

| ff | Windows: flips, trim, quadrature error | Full search: flips by bisection, flips tested again, trim, quadrature error | Trials, windows and full |
|---|---|---|---|
| seed 1 | 39, 34, trim 37, +0.09° | 38 and 28, 39 and 28, trim 34, -1.07° | 4 and 19 |
| seed 2 | 41, 35, trim 39, +0.36° | 41 and 29, 41 and 29, trim 36, -0.85° | 4 and 18 |

In chop 0 both searches found the same flip once it was tested again. The bisection of seed 1 had stopped at 38, because code 39, tried straight after 47, still read high with a tenth of the 8-code step on the detector. In chop 1 the full search's trial at code 31 read high in both seeds, so the bisection went down and found the lower crossing (28 and 29), while the windows (33 to 36 in both, placed from the chop 0 flip) held only the upper one (34 and 35). Every flip was bracketed, because the backward step at the carry to 32 gives chop 1 two crossings. The full search then mixes the upper crossing of chop 0 with the lower one of chop 1 and trims near the step, as the old bench did for seed 7 the other way round. The windows keep both chop states near the crossing that the nominal search found. duty_trim searches the same window in both chop states, so which crossings a part finds depends on how wide its window is set, and the bench's figures at ff hold for a window that stays above code 32.

### Cost

Trials are most of a sample's cost. The old search restarted the deck for every trial (122 ns from the operating point) and ran 5 trials a sample at tt and 8.7 at ff, where most chop 0 flips lay above a window centred on the lower crossing. The present search runs 4 trials a sample when both flips fall inside their windows, and one more for each flip on an end. A trial in the one transient costs about as many time points as a restarted one (7,490 against 7,400 to 7,680 at ff), so the saving comes from the trial count, and the transient's gain is that no trial after the first carries the restart disturbance (doc/failures/clock-trial-start.md). Two reference cycles a trial would have cut a third of the search's points, but they leave a quarter of the last code step at the decision (doc/failures/clock-trial-cycles.md).

| ff, seed 1, on the same loaded machine | Trials | Time points | Newton iterations | CPU |
|---|---|---|---|---|
| old search (its deck run again with `rusage` after every run) | 9 | 73,434 | 289,191 | 716 s in `signoff sim`, 649 s for the deck alone |
| one-transient search | 4 | 35,873 | 139,052 | 343 s |

A sample's other runs (trim 0 and trimmed clocks at 10 ps, 7 offset steps) take 5,900 points. The whole bench took 3,383 CPU seconds at ff and 2,797 at tt for 10 samples, with about 9 runnable processes on 8 cores. The old bench took 1,697 at tt, 1,554 at ss and 3,367 at ff on a less loaded machine, and CPU a sample moved by more than a factor of 1.5 with the load, so the time points are the firmer comparison: 363,813 for the 10 samples at ff, against an estimated 710,000 for the old search (5,900 points and 8.7 trials of 7,480 points a sample). The 10 samples at tt took 323,242 points.

Before the cross pair change, duty_trim itself, closed through d_cosim around the same deck on nominal devices at tt from 44% (`CLOCK_SEARCH=logic CLOCK_DUTIES=44`, 606 CPU seconds), found flips 27 and 27 and set trim 28, the same codes as the nominal search in the deck. Its trimmed clock read -0.07° against 0.50° in the nominal run. That run measures with a 40 ps maximum step and `xtrtol=7`, where the measurement runs use 10 ps, and the difference has not been looked into.
