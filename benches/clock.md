# Clock bench

The clock bench runs the whole clock path on transistors: a 525 MHz clock at 44% duty from a kit inverter (sg13g2_inv_4) into the dcc, the div2 on the dcc's pair, the ckbuf chains and both PHY tree loads. It finds the duty trim the way the logic does and measures CK duty and the CK to DQS90 error at the far end of both trees, before and after trim. The reference and every code line come through 2 kOhm with 50 ps edges, and `dec` carries 100 um of wire to the logic.

## Search

A trial sets a code, holds it for three reference cycles and reads the decision of the third rising `ref` edge, because the detector's slow pole leaves 13% of a step after one cycle. The next trial starts from the filter voltages (fp1, fn1, cp, cn) that the last one ended with, as in the running loop. In each chop state a bisection finds the flip code, which is the largest code at which `dec` is still low, and the trim is set to (flip0 + flip1 + 2) / 2 rounded down, as in duty_trim.

We use two forms of the search.

- The nominal search (`make clock-codes`) bisects all 128 codes in both chop states on nominal devices at each corner, 14 trials for each input duty. It writes `benches/clock_codes.csv`, a generated file that holds the midpoint of the two flips and the detector slope in mV a code, the latter from the clkp and clkn duties 8 codes either side of the midpoint.
- Each mismatch sample first measures its own comparator offset with the clock stopped (fp1 and fn1 held at vdd/2 ± dv/2 through 10 mOhm, 7 bisection steps over ±64 mV). It then searches a window of 8 codes in chop 0 and a window of 4 codes in chop 1, 5 trials in all unless a flip lies on an end of its window. The chop 0 window is centred on the nominal midpoint shifted up by half the offset over the slope. The chop 1 window is centred on the chop 0 flip less 0.67 of twice the offset over the slope (`SEPARATION_SHARE`).

The windows are centred per sample because a window around the nominal code alone must hold ±4σ of comparator offset. With the clock stopped the offset of 10 samples at ff had σ = 8.5 mV, which is 2.5 codes at 3.36 mV a code, so that window would need 32 codes (10 trials, about 390 CPU seconds a sample at ff). A flip found on an end of its window may lie outside it, so the search then follows it outward one code a trial, for at most 4 trials. A flip counts in `window_edges` unless its own code was seen low and the code above it high, and the row `clock_search_window` holds that count at 0.

The running detector moves the flips by less than the stopped-clock offset predicts. In the first two samples at tt, with windows centred on the whole offset, the flips lay 1.5 and 2 codes either side of their midpoint for offsets of 13.5 and 16.5 mV, 0.48 and 0.53 of the prediction at 4.36 mV a code, and the chop 0 window is centred on one half of it since (`OFFSET_SHARE`). A line through the flip separations of the 10 samples of the clean-clone run gives 0.67 at tt, 0.69 at ss and 0.66 at ff. The cause is not known yet. Both flips also move together with the sample's own duty error, so the chop 0 flip places the chop 1 window better than the nominal midpoint does. In the 30 samples of the clean-clone run, the chop 1 flip lay within 1.2 codes of the chop 0 flip less the predicted separation, against 2.1 codes from the centre that the nominal midpoint gave, and every one of them would have fallen inside its 4-code window, 4 of them on its lowest code.

Each trial restarts the clock path from its operating point, which leaves about 1 mV on the detector at the third decision (doc/failures/clock-trial-start.md). The trials are therefore not shortened.

With `CLOCK_SEARCH=logic` the bench instead closes duty_trim (through build/cosim/trim.inc) around the same deck, runs its full search from each input duty and measures the trimmed clock after `done`. This takes 2.54 us of simulation for each duty.

With `CLOCK_SEARCH=fixed CLOCK_TRIM="26 28"` the bench skips the search and measures the trimmed clock and its split at each code given, about 13 CPU seconds a code.

## Figures

| Figure | Meaning |
|---|---|
| duty_raw_pct, quad_error_raw_deg | CK duty and CK to DQS90 error minus 90°, trim 0 |
| duty_pct, quad_error_deg | the same with the trim found |
| trim_code, flip_chop0, flip_chop1 | the codes found |
| cmp_offset_mv | comparator offset with the clock stopped, chop 0 |
| window_edges | flips not bracketed by a low decision at their code and a high one above it |
| quad_detector_deg | 90° times the difference of the clkp and clkn means over vdd, the error that the detector sees |
| quad_skew_deg | half the clkp to clkn phase less 90°, less quad_detector_deg: skew between the pair that the detector cannot see |
| quad_div2_deg, quad_ckbuf_deg, quad_tree_deg | what the div2, the ckbuf chains and the PHY tree loads add to the CK to DQS90 error |
| cpu_s | CPU time of the sample, from process accounting |

Duty and phase are measured over whole CK cycles from 7 ns to 22 ns, with a 10 ps maximum step. The means of clkp and clkn are taken over 7 dco cycles from 7 ns. The five parts of the split add up to quad_error_deg.

## Results

Schematic with junction areas and estimated wire loads, with the cross pair of 1.5/1.0 um at the dcc outputs. The nominal search ran through `make clock-codes` (`signoff sim signoff/pll.toml clock --samples 0` with `CLOCK_SEARCH=nominal CLOCK_DUTIES=44` at each corner).

| Corner | Nominal flips | Midpoint | Slope | Trimmed duty | Quadrature error | CPU |
|---|---|---|---|---|---|---|
| tt | 26, 26 | 26.5 | 4.341 mV | 49.905% | 0.335° | 450 s |
| ss | 27, 27 | 27.5 | 6.647 mV | 49.703% | 0.718° | 369 s |
| ff | 30, 30 | 30.5 | 3.170 mV | 49.916% | 0.341° | 489 s |

Against the old cross pair the midpoint moved by one code at tt and not at ss. At ff it moved from 37.5 to 30.5, although the pair means at codes 30 and 38 moved by under 0.03°. The trim steps back by about 5 codes at the carry from 31 to 32, so at ff the pair balances near 30.4 and again near 36.7, and the old search had found the upper crossing (doc/failures/clock-trim-carry.md).

The mismatch samples ran through `signoff sim signoff/pll.toml clock --corner C` (10 samples, seeds 1 to 10) with the 5-trial search and the split, with `-j 2` at ss and tt and `-j 1` at ff, the ff run beside the other two. They are given as mean, sigma and the mean minus and plus 3 sigma.

| Figure | tt | ss | ff |
|---|---|---|---|
| CK duty before trim (%) | 49.949, 0.086, 49.69 to 50.21 | 49.750, 0.120, 49.39 to 50.11 | 49.949, 0.064, 49.76 to 50.14 |
| CK duty after trim (%) | 49.945, 0.086, 49.69 to 50.20 | 49.747, 0.119, 49.39 to 50.11 | 49.946, 0.064, 49.75 to 50.14 |
| quadrature error before trim (°) | -12.10, 0.48, -13.53 to -10.67 | -18.41, 0.63, -20.30 to -16.53 | -9.94, 0.36, -11.03 to -8.84 |
| quadrature error after trim (°) | 0.225, 0.385, -0.93 to 1.38 | -0.014, 0.435, -1.32 to 1.29 | 0.004, 0.724, -2.17 to 2.18 |
| trim codes found | 26 to 28 | 26 to 28 | 30 to 38 |
| comparator offset, clock stopped (mV) | 6.0, 8.8 | 6.0, 8.7 | 5.9, 8.7 |
| flips not bracketed | 0 | 0 | 5 samples of 10 |
| trials a sample | 5.0 (5 to 5) | 5.4 (5 to 6) | 8.7 (5 to 10) |
| CPU a sample (s) | 169 (142 to 201) | 155 (123 to 189) | 336 (225 to 405) |

The limits are 48.5 to 51.5% for the trimmed duty and ±2° for the quadrature error. The duty is met at every corner. The quadrature error is met at tt and ss and missed at ff, where its mean plus 3 sigma is 2.18°. At ff the chop 0 flips lay on either side of the step at code 32, most windows missed their flip, and one sample (offset -12.5 mV) found the lower crossing in chop 0 and the upper one in chop 1, was trimmed to code 32 and read -1.93° (doc/failures/clock-trim-carry.md). The other nine read -0.12 to +0.72°. The stretch of ±1° is missed at every corner.

The split of the trimmed error shows where it comes from (mean and sigma, in degrees). The parts add up to the quadrature error after trim.

| Part of the trimmed error (°), mean and sigma | tt | ss | ff |
|---|---|---|---|
| detector view | +0.14, 0.23 | -0.10, 0.22 | -0.08, 0.47 |
| pair skew | -0.25, 0.09 | -0.39, 0.11 | -0.20, 0.07 |
| div2 | +0.30, 0.18 | +0.42, 0.25 | +0.25, 0.15 |
| ckbuf | +0.04, 0.29 | +0.04, 0.39 | 0.00, 0.23 |
| PHY tree | +0.01, 0.27 | +0.02, 0.33 | +0.03, 0.21 |

The pair skew and the div2 part now cancel within 0.06° at every corner, where the old cross pair left -0.24, -0.39 and -0.15° (doc/failures/clock-quadrature-ss.md). The ckbuf and tree parts are random. The detector view at ff carries the sample trimmed inside the step (-1.32°).

### Cost

The first search ran 6 trials a sample, 3 in each chop state. The present one runs 5, or 6 when a flip lies on the lowest code of its window, which the bisection never tests. At ss that happened in 5 of the 10 samples, because the chop 1 flips came out lower than the window's centre assumed. At ss the same seeds found the same trim codes and the same quadrature error within 0.015° as in the clean-clone run, and 4 of the 10 chop 1 flips came out one code lower, because the trials before them differ and each trial starts from the filter state that the last one left.

| ss, seeds 1 to 10 | Trials a sample | CPU a sample |
|---|---|---|
| clean-clone run, first search | 6 | 209 s (198 to 218) |
| this search | 5.5 (5 to 6) | 157 s (120 to 215) |

CPU a trial moved by more than a factor of 1.5 with the machine's load during the run (the 6-trial samples took 133 to 215 s), so the trial count is the firmer measure of the saving. Trials are about 85% of a sample, and each must hold three reference cycles, as the logic does, because the restart disturbance (doc/failures/clock-trial-start.md) is too large at the first decision. A sample therefore stays well above 120 CPU seconds. A larger measurement step than 10 ps was not tried. Two changes would bring it further down: one continuous transient for the whole search, which removes the restart and the reset before each trial, and a chop 0 window placed from the untrimmed run's pair means, which needs the nominal pair means at trim 0 in benches/clock_codes.csv and could leave 4 trials if it places the window within a code.

With the cross pair of 1.5/1.0 um the whole bench took 1,697 CPU seconds at tt, 1,554 at ss and 3,367 at ff (process accounting of each `signoff sim` run, 10 samples). At ff most chop 0 flips lay above their window and were followed one code a trial, which nearly doubled the trials (doc/failures/clock-trim-carry.md).

Before the cross pair change, duty_trim itself, closed through d_cosim around the same deck on nominal devices at tt from 44% (`CLOCK_SEARCH=logic CLOCK_DUTIES=44`, 606 CPU seconds), found flips 27 and 27 and set trim 28, the same codes as the nominal search in the deck. Its trimmed clock read -0.07° against 0.50° in the nominal run. That run measures with a 40 ps maximum step and `xtrtol=7`, where the measurement runs use 10 ps, and the difference has not been looked into.
