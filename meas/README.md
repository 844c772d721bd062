# strobe-meas

The measurements behind the bench figures are a small C++17 library and one command-line tool, `strobe-meas`. Benches write their waveforms with ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`, and the tool reads that table directly. Every figure is computed from threshold crossings, so the same edge times serve period, duty, phase, counts and spur.

## Build and test

```
cmake -S meas -B build/meas -DCMAKE_BUILD_TYPE=Release
cmake --build build/meas -j4
ctest --test-dir build/meas --output-on-failure
```

Nothing beyond the compiler and CMake is used. The tool is placed at `build/meas/strobe-meas`.

## Waveform input

The first line holds the column names as ngspice writes them (`time v(ck) v(dqs90)`), and each further line holds one time point. If the scale is left unnamed it is called `time`. Column 0 is always taken as time. Columns are selected by their exact header name, for example `v(ck)`.

The reader stops with exit code 2 on an empty file, a missing header, a row with the wrong number of fields, a field that is not a finite number, time that does not strictly increase, or a repeated column name. The last one is what ngspice writes without `wr_singlescale`.

## Commands

Every command prints `name = number` lines, except `edges` and `steps`. The threshold is 0.6 V unless `--level` is given. A sample at or above the level is high, so a rising edge goes from below the level to at or above it, and the crossing time is interpolated linearly between the two samples. `--from` and `--to` select the half-open window [from, to) and default to the whole file. Times are in seconds and frequencies in Hz.

| Command | Prints | Definition |
|---|---|---|
| `edges FILE COL [--level V] [--falling] [--from T] [--to T]` | one crossing time a line | rising unless `--falling` is given, and no crossing in the window is an error |
| `period FILE COL [--from T] [--to T]` | `period_s`, `cycles` | (last - first) / (n - 1) over the n rising edges in the window |
| `steps FILE COL --t0 T --dwell D --count N [--skip K]` | rows `k period_s cycles` | window k is [t0 + kD, t0 + (k+1)D); the first K rising edges of each window are dropped (K = 1 by default), then as `period` |
| `duty FILE COL [--from T] [--to T]` | `duty_pct` | high time over whole cycles between rising edges in the window, each cycle holding exactly one falling edge |
| `phase FILE A B [--from T] [--to T]` | `delay_s`, `phase_deg` | mean delay from each rising edge of A in the window to the next rising edge of B, and 360 times that over the mean period of A, where every period [a_i, a_i+1) between rising edges of A in the window holds exactly one rising edge of B |
| `count FILE REF CLK [--from T] [--to T]` | `count_min`, `count_max`, `periods` | rising CLK edges in [ref_i, ref_i+1) for each pair of rising REF edges in the window |
| `spur FILE COL --fref F [--from T] [--to T]` | `spur_dbc`, `subspur_dbc`, `subspur_mhz`, `ref_periods` | phase modulation line at fref, and the largest line at m fref / M for m = 1 .. M-1 |
| `dco-figures TABLE.csv` | the dco figures below | from the dco code table |
| `dco-segments FILE COL SEGMENTS` | rows `k period_s duty_pct cycles` | one row a held code; SEGMENTS holds a `start stop` window a line, and crossings are found through a cubic in time |
| `dco-segments FILE COL SEGMENTS --every-edge` | rows `k period_s duty_pct intervals` | as above, from every edge in the window: the rising and the falling span are averaged, and at least two edges of each kind are needed |
| `ring-period WAVE --from T --to T` | `period_s`, `origin_s` | free-running period of the ring from a least-squares fit to its crossings |
| `isf WAVE KICKS.csv ISF.csv --from T --to T` | `period_s`, `isf_points`, `isf_peak_rad_per_c` | impulse sensitivity of each kicked node and phase from the edge shifts that the kicks leave, fitted by least squares; written to ISF.csv |
| `phase-noise ISF.csv NOISE.csv --carrier F --low F --high F` | `pn_white_dbc_hz2`, `pn_flicker_dbc_hz3`, `pn_1mhz_dbc`, `flicker_corner_hz`, `free_running_jitter_estimate_ps`, and the white and flicker parts by device type | phase noise of the free-running ring from the ISF and the device noise at the cycle's bias points, an estimate |
| `lock closed EDGES --kick-ps K --drift-ps D` | `locked`, `sign_changes`, `swing_ps`, `bound_ps`, `gain`, `fit_drift_ps`, `drift_last_ps`, `kick_last_ps`, `correction_last_ps`, `acting_edges`, `last_stage_edges` | closed transistor run, one edge a line of EDGES: phase error in ps, the decision there (1 early, 0 late) and the phase kick in ps of the frame after it. A least-squares fit of e(k+1) - e(k) = D - g kick(k) s(k-1) over the edges from 1 gives the gain g, and the last stage (the trailing edges with the last kick) its drift, the mean of e(k+1) - e(k) + g kick(k) s(k-1). locked is 1 when the error changes sign at least twice (with 2 ps of hysteresis), never leaves 2 (K + abs(D)), g lies within 0.5 to 2 and g times the last kick exceeds the last drift. Fewer than 4 fitted edges, fewer than 2 in the last stage, or kicks and decisions that never vary are errors |
| `lock frames WAVE [--from T] [--to T] [--vdd V]` | rows `ref_s early base kick` | closed transistor run, one row for every rising `v(ref)` edge in the window that has a next edge: `v(early)` 30 ns past the edge (1 above 0.8 V, 0 below 0.2 V at 1.2 V, an error between), and the fine-fine count `ffine_code` less the dither line `v(g63)` from 2 ns past the edge to the next. Counts held under 1 ns are transitions. The count held longest is the base, and a second count is the kick (signed, + for more lines). A third count is an error |
| `lock settle TRACE --cycles C --hold H` | `lock_cycle`, `held`, `cycles`, `complete`, `drops` | settling run: held is 1 only when every cycle up to C is traced one reference period apart and lock, once risen, holds at least H cycles and to the end |
| `lock compare DECK MODEL` | `step_error_pct`, `difference_ps`, `response_ps`, `window` | model agreement: both trajectories averaged over one limit-cycle period of the deck, each against its own settled value, largest difference as a share of the deck's response |

All options take plain numbers (`25e6`, not `25meg`). `phase` searches B over the whole file, so an edge of A near the end of the window still finds its B edge. An edge of A with no B edge after it in the file is left out.

## Spur estimate

The spur comes from the rising-edge times, not from an FFT of the voltage. The window is first cut down to M whole reference periods from its start. A least-squares line t_k = t0 + kT gives the mean period T, and the residual gives the phase error phi_k = 2 pi (t_k - t0 - kT) / T at time t_k. With its mean removed, the line at offset f is

A(f) = | (2/K) sum_k phi_k exp(-j 2 pi f t_k) |

over the K edges in the window, and narrow-band PM reads 20 log10(A/2) dBc. An ideal edge train is clamped at -300 dBc.

The line fit also takes up the part of a tone that correlates with a ramp. A tone of A rad at m cycles a window leaks up to about 6A / (pi^2 m n) rad into the line at n cycles. In a check run over 16 reference periods, a lone tone at m = 6 read 0.15 dB low, and a reference line leaked into the line at fref/16 about 28 dB below itself. Where a few tenths of a dB matter on the lowest sub-reference lines, a longer window should be used.

## dco table

The table has the header `tier,band,fine,ffine,period_ps,duty_pct` (columns in any order) and lines starting with `#` are comments. Tier `band` must hold every band 0 to 15 at both ends: fast (fine 0, ffine 64) and slow (fine 63, ffine 0). Tiers `fine` and `ffine` must each hold exactly two bands, with every fine code 0 to 63 at one ffine count, and every ffine count 0 to 64 at one fine code. A missing, repeated or extra row stops the tool with exit code 2. Tier `span` is optional: each code (band, fine) that it holds at fine-fine 0 and 64 also needs its own row and the rows of the fine codes either side (one side at fine 0 or 63) at fine-fine 32, and a missing or repeated row stops the tool the same way.

| Figure | Definition |
|---|---|
| `fmin_mhz`, `fmax_mhz` | 1e6 over the longest and the shortest period of all rows |
| `overlap_min_mhz` | least of 1e6/T_fast(b) - 1e6/T_slow(b+1) over b = 0 .. 14 |
| `coarse_step_ps` | largest of T_fast(b) - T_fast(b+1) and T_slow(b) - T_slow(b+1) |
| `fine_reversals` | fine steps that shorten the period, both bands |
| `fine_step_ps` | largest absolute fine step, both bands |
| `fine_span_steps` | least of (T(63) - T(0)) / coarse step over the two bands |
| `finefine_reversals` | fine-fine steps that lengthen the period, both bands |
| `finefine_span_steps` | least of (T(0) - T(64)) / fine step over the two bands |
| `finefine_step_ps` | largest absolute fine-fine step of the faster band |
| `duty_pct` | duty of the faster band at ffine 32 |
| `finefine_span_bB_fF` | span tier only: (T(F, 0) - T(F, 64)) over the larger of abs(T(F ± 1, 32) - T(F, 32)) at band B |
| `finefine_span_settled`, `_band`, `_fine` | span tier only: the least of those, and its band and fine code |

The faster band is the one with the shorter period at ffine 32, which is the band near 525 MHz.

## Exit codes

| Code | Meaning |
|---|---|
| 0 | figures printed |
| 1 | bad command line (unknown command or option, missing or non-numeric value) |
| 2 | bad or missing input, or a figure that cannot be measured (no whole cycle, no crossing, too few reference periods) |

## Tests

The ctest suite builds its signals in the test code: piecewise-linear clocks whose crossings fall exactly on known times, a sampled sine, and phase-modulated clocks with known tone amplitudes. The inputs in tests/cases/meas/ were written for these tests. `clock.txt` is a pair of piecewise-linear clocks computed from their corner points (clk rises at 1.1 + 4k ns with 1 ns high, ref rises at 0.6 + 8k ns), and each other file holds one kind of broken input. The spur and dco tests also write `pm.txt` and `dco_table.csv` into the build folder, and the command test runs the tool on them.
