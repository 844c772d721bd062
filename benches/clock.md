# Clock bench

The clock bench runs the whole clock path on transistors: a 525 MHz clock at 44% duty from a kit inverter (sg13g2_inv_4) into the dcc, the div2 on the dcc's pair, the ckbuf chains and both PHY tree loads. It finds the duty trim the way the logic does and measures CK duty and the CK to DQS90 error at the far end of both trees, before and after trim. The reference and every code line come through 2 kOhm with 50 ps edges, and `dec` carries 100 um of wire to the logic.

## Search

The whole search runs as one transient, as in the running loop. A trial sets a code, holds it for three reference cycles and reads the decision of the third rising `ref` edge, as duty_trim does with HOLD = 3. The transient then stops, each code source and the chop source are altered to step from their present level to the next trial's 0.5 ns later, with the 50 ps edge behind 2 kOhm, and the transient resumes. Only the first trial starts from the operating point, with the filter at vdd/2. Three cycles are needed because cp - cn settles with a time constant of about 45 ns, so a quarter of a code step is still left at the second edge and a tenth at the third (doc/failures/clock-trial-cycles.md). In each chop state a bisection finds the flip code, which is the largest code at which `dec` is still low, and the trim is set to (flip0 + flip1 + 1) / 2, in half codes as in duty_trim. The deck drives the half leg's line `th` for the half.

We use two forms of the search.

- The nominal search (`make clock-codes`) bisects all 128 codes in both chop states on nominal devices at each corner, 14 trials for each input duty, in the order duty_trim uses from its widest window. The large steps of the bisection leave a tenth of themselves at a decision, so each flip is then tested again and followed one code a trial until its own code reads low and the code above it high (at most 8 trials), and a flip left unbracketed stops `make clock-codes`. It writes `benches/clock_codes.csv`, a generated file that holds the midpoint of the two flips, the detector slope in mV a code (from the clkp and clkn duties 8 codes either side of the midpoint) and the difference of the clkp and clkn means at trim 0, measured as in the untrimmed run of a sample.
- Each mismatch sample first runs its untrimmed clock and measures its own comparator offset with the clock stopped (fp1 and fn1 held at vdd/2 ± dv/2 through 10 mOhm, 7 bisection steps over ±64 mV). It then searches a window of 4 codes in chop 0 and a window of 4 codes in chop 1, 4 trials in all unless a flip lies on an end of its window. The chop 0 window is centred on the nominal midpoint, moved down by the sample's own pair difference at trim 0 less the nominal one, and up by half the offset, both over the slope (`PAIR_SHARE`, `OFFSET_SHARE`). The chop 1 window is centred on the chop 0 flip less 0.67 of twice the offset over the slope (`SEPARATION_SHARE`).

The windows are centred per sample because a window around the nominal code alone must hold ±4σ of comparator offset and of the sample's own duty error. A flip found on an end of its window may lie outside it, so the search then follows it outward one code a trial, for at most 4 trials. A flip counts in `window_edges` unless its own code was seen low and the code above it high, and the row `clock_search_window` holds that count at 0. The bench also checks that the deck placed the chop 0 window where `window_start` in benches/clock.py puts it, and that each trial stopped where it should.

The running detector moves the flips by less than the stopped-clock offset predicts. In the first two samples at tt, with windows centred on the whole offset, the flips lay 1.5 and 2 codes either side of their midpoint for offsets of 13.5 and 16.5 mV, 0.48 and 0.53 of the prediction at 4.36 mV a code, and the chop 0 window is centred on one half of it since. A line through the flip separations of the 10 samples of the clean-clone run gives 0.67 at tt, 0.69 at ss and 0.66 at ff. The cause is not known yet. Both flips also move together with the sample's own duty error, so the chop 0 flip places the chop 1 window better than the nominal midpoint does.

With `CLOCK_SEARCH=full` a mismatch sample bisects all 128 codes in both chop states instead of its windows, in the same transient form as the nominal search, to check what the windows find.

With `CLOCK_SEARCH=logic` the bench instead closes duty_trim (through build/cosim/trim.inc) around the same deck, runs its full search from each input duty and measures the trimmed clock after `done`. This takes 2.54 us of simulation for each duty.

With `CLOCK_SEARCH=fixed CLOCK_TRIM="26 28"` the bench skips the search and measures the trimmed clock and its split at each code given, about 13 CPU seconds a code.

## Balance runs

Ten samples leave about ±0.45° of scatter in a mean ± 3σ figure, so the quadrature row is also judged on 100 samples at ss, at 125 °C and at −40 °C, in the bench `quadrature` (`CLOCK_SEARCH=balance`, rows `quadrature_outputs` and `quadrature_far`). These samples skip the search and take the trim where the chopped search lands once the detector has settled and the comparator offset cancels. Both flips then sit at the highest code whose settled pair means read low, and the logic sets the trim half a code above it.

Each run holds one code for 13 ns at a 10 ps step, with the first filter sections held at half supply through 10 mOhm. Left free from the operating point, they settle over about 60 ns and load the pair meanwhile, and the pair means at 5 ns read 1.2 mV above the settled ones at ss. Held, the pair reads its settled means from 5 ns. The means come from an integral of clkp less clkn in the deck over 4 dco cycles from 5 ns, because meas avg read them 0.9 to 1.4 mV from the converged figure at a 10 ps step, while the integral held within 0.2 mV from 10 ps down to 1.25 ps. At a 5 ps step the errors at a given code moved by at most 0.02°. The first code is the whole code above the nominal midpoint of benches/clock_codes.csv (that of the process corner at a crossing), and each further code comes from the line through the last two runs, until a code reading low lies just below one reading high. One more run at the half code between them gives the trimmed clock. The error is read at the ckbuf outputs (`quad_outputs_deg`) and at the far end of the trees (`quad_error_deg`) over the CK cycles from 5 ns.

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

Schematic with junction areas and estimated wire loads, on the clock path of this round: a half leg in each trim stage, the dcc's pair generator three times its unit with a cross pair of 2.25/1.5 um, the div2's latch stacks four times and its output pmos at L 0.2 um, and the ckbuf chains of 4, 9, 18 and 81 units with the second stage's pmos at L 0.2 um (doc/failures/clock-quadrature-ss.md). The nominal search ran as `make clock-codes` runs it (`python3 benches/clock_codes.py C` at each corner, which runs `signoff sim signoff/pll.toml clock --samples 0 -j 1` with `CLOCK_SEARCH=nominal CLOCK_DUTIES=44`), three corners at once, and the table was written from those logs with `python3 benches/clock_codes.py --collect`.

| Corner | Flips by bisection | Flips tested again | Trim | Slope | Pair means at trim 0 | Trimmed duty | Quadrature error | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27, 27 | 26, 26 | 26.5 | 4.669 mV | -164.28 mV | 49.924% | -0.132° | 149,448 | 479 s |
| ss | 31, 31 | 27, 27 | 27.5 | 7.052 mV | -236.38 mV | 49.820% | 0.073° | 149,591 | 472 s |
| ff | 36, 36 | 36, 36 | 36.5 | 3.556 mV | -142.67 mV | 49.692% | 0.051° | 170,905 | 538 s |

At ss the bisection's second trial, code 31 straight after code -1, still read low, because a tenth of the 32-code step is left at its decision, and the bisection closed on 31. Tested again from 32, code 31 read high and the flip was followed down to 27. duty_trim's own search from its widest window takes the same path, so a running part would be trimmed near 32 at ss unless its window is narrower.

The mismatch samples ran through `signoff sim signoff/pll.toml clock -j 5` (10 samples, seeds 1 to 10, every corner at once) with the one-transient search. They are given as mean, sigma and the mean minus and plus 3 sigma.

| Figure | tt | ss | ff |
|---|---|---|---|
| CK duty before trim (%) | 49.90, 0.091, 49.63 to 50.17 | 49.79, 0.112, 49.46 to 50.13 | 49.67, 0.070, 49.46 to 49.88 |
| CK duty after trim (%) | 49.90, 0.091, 49.62 to 50.17 | 49.79, 0.111, 49.46 to 50.12 | 49.67, 0.070, 49.46 to 49.88 |
| quadrature error before trim (°) | -12.36, 0.53, -13.95 to -10.77 | -18.80, 0.64, -20.73 to -16.87 | -10.21, 0.42, -11.48 to -8.95 |
| quadrature error after trim (°) | 0.048, 0.475, -1.38 to 1.47 | -0.042, 0.473, -1.46 to 1.38 | 0.002, 0.330, -0.99 to 0.99 |
| trim codes found | 25 to 27.5 | 26 to 28 | 34.5 to 37.5 |
| comparator offset, clock stopped (mV) | 2.9, 8.8 | 2.8, 9.1 | 2.7, 8.8 |
| flips not bracketed | 0 | 0 | 0 |
| trials a sample | 4.4 (4 to 5) | 4.7 (4 to 6) | 4.1 (4 to 5) |
| time points a sample | 41,300 (37,800 to 46,000) | 33,600 (29,200 to 41,300) | 43,300 (41,800 to 52,000) |
| CPU a sample (s) | 147 (126 to 173) | 108 (90 to 136) | 132 (126 to 157) |

The limits are 48.5 to 51.5% for the trimmed duty and ±2° for the quadrature error, and both are met at every corner. The stretch of ±1° is met at ff alone.

The split of the trimmed error in these runs (mean and sigma, in degrees) adds up to the quadrature error after trim:

| Part of the trimmed error (°), mean and sigma | tt | ss | ff |
|---|---|---|---|
| detector view | +0.08, 0.13 | +0.07, 0.13 | +0.01, 0.10 |
| pair skew | -0.55, 0.13 | -0.76, 0.16 | -0.42, 0.10 |
| div2 | +0.44, 0.10 | +0.56, 0.15 | +0.35, 0.07 |
| ckbuf | +0.00, 0.20 | +0.00, 0.28 | +0.01, 0.16 |
| PHY tree | +0.08, 0.29 | +0.09, 0.35 | +0.06, 0.25 |

The detector view and the pair skew are taken from the pair means of meas avg at a 10 ps step, which read up to 1.4 mV (0.1°) off, so the split between those two parts carries that much. Their sum is a phase measurement.

### Balance runs

`signoff sim signoff/pll.toml quadrature --corner C --samples 100 -j 8` at ss (125 and -40 °C as the rows run), and with `--at temp=27` at tt and `--at temp=-40` at ff, and `signoff sim benches/crossings.toml quadrature --corner C --samples 100 -j 8` at the other crossings (seeds 1 to 100). The figures are mean, sigma and mean ± 3σ in degrees, and the CK duty at the far end in percent.

| Corner | Error at the ckbuf outputs | Error at the far end | CK duty | Trims | Runs and CPU a sample |
|---|---|---|---|---|---|
| tt | +0.014, 0.294, -0.87 to 0.90 | +0.016, 0.384, -1.14 to 1.17 | 49.92, 0.094 | 24.5 to 28.5 | 3.5, 16.1 s |
| ss | +0.000, 0.434, -1.30 to 1.30 | -0.003, 0.573, -1.72 to 1.71 | 49.81, 0.111 | 25.5 to 28.5 | 3.7, 17.5 s |
| ss, -40 °C (ss_cold) | +0.258, 0.372, -0.86 to 1.37 | +0.256, 0.499, -1.24 to 1.75 | 50.54, 0.110 | 26.5 to 35.5 | 4.1, 20.8 s |
| ss_bcs | -0.004, 0.435, -1.31 to 1.30 | -0.005, 0.516, -1.55 to 1.54 | 49.88, 0.110 | 25.5 to 28.5 | 3.7, 16.1 s |
| ff | +0.058, 0.253, -0.70 to 0.82 | +0.057, 0.336, -0.95 to 1.06 | 49.69, 0.073 | 34.5 to 38.5 | 3.8, 17.2 s |
| ff_hot_low | +0.015, 0.332, -0.98 to 1.01 | +0.016, 0.404, -1.20 to 1.23 | 49.05, 0.100 | 23.5 to 28.5 | 5.1, 22.8 s |
| ff_wcs | +0.063, 0.250, -0.69 to 0.81 | +0.060, 0.405, -1.16 to 1.28 | 49.66, 0.074 | 34.5 to 38.5 | 3.8, 18.1 s |

The ss runs were made before the nominal codes of this table were written. The codes only place a sample's first run. Both rows are met at every corner and crossing, with the least room at ss at the far end (0.28°). The trees' own rppd mismatch takes 0.33 to 0.35° of sigma at the far end there, and the trim step 0.22°. At ss_cold the mean sits 0.26° above the other corners, because the pair skew changes with temperature. At ff_hot_low the CK duty at the far end is the lowest, 48.75% at 3 sigma against the 48.5% of the duty rows.

### Windows against the full search

These runs, and the costs below, were made on the clock path before this round's repair. We checked the windows at ff against the full search of the same samples (`CLOCK_SEARCH=full signoff sim signoff/pll.toml clock --corner ff --samples 2 -j 1`, seeds 1 and 2), which bisects all 128 codes in each chop state in the same transient and then tests each flip again.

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
