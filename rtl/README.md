# pll_ctrl

pll_ctrl closes the abbey-strobe loop. It starts the oscillator from preset codes, aligns the prescaler to the reference, runs the bang-bang proportional-integral filter on the fine and fine-fine codes and reports lock. The main logic runs on `ref`. The proportional kick, the integral dither and the frequency counter run on `q4` and meet the `ref` domain through two-flop synchronisers and held values. Every flop has an asynchronous reset on `rstb`, released through a synchroniser in each domain.

This step holds the override start-up only. The coarse search, the fine FLL, `cal_fail`, the duty-cycle trim search and the serial registers are not built yet. Until they are, the register fields are input ports, `cal_fail`, `dtrim` and `dchop` are held at 0, and without `ovr_en` the logic holds its reset codes.

The port `ref` is called `ref_clk` in the RTL because `ref` is a SystemVerilog keyword.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 25 MHz reference |
| q4 | in | 1 | prescaler 4/5 stage output, clock of the kick, dither and frequency counter |
| rstb | in | 1 | asynchronous reset, low active |
| early | in | 1 | retimed bbpd decision, 1 when fb leads |
| dcc_dec | in | 1 | comparator decision of the dcc, not read yet |
| ck_mon | in | 1 | CK (fdco/2), counted by the frequency check |
| band | out | 16 | one-hot band, band 15 fastest |
| fine | out | 63 | thermometer keeper count, more is slower |
| ffine | out | 64 | fine-fine enables, n of 64, more is faster |
| dco_en | out | 1 | ring enable |
| p, s | out | 3, 2 | prescaler program and swallow values, N = 4P + S |
| cal | out | 1 | prescaler modulus held at 4 |
| restart | out | 1 | prescaler reload, one ref cycle |
| lock | out | 1 | lock flag |
| cal_fail | out | 1 | calibration failed, 0 until the searches exist |
| dtrim, dchop | out | 7, 1 | duty trim and detector chop, 0 until the trim search exists |

Every output is a flop output, except `fine` and `ffine`, which gate registered ref-domain masks with the q4-domain kick and dither flops, and `lock`, which is the registered lock flag gated by the q4-domain reference timeout.

## Register fields

These become serial registers. The reset value is what the register block will load.

| Field | Bits | Reset | Meaning |
|---|---|---|---|
| n | 5 | 21 | divide ratio, P = n >> 2, S = n & 3 |
| ovr_en | 1 | 0 | start from the override codes |
| ovr_track | 1 | 0 | start in tracking, skipping acquisition |
| ovr_band | 4 | 8 | override band |
| ovr_fine | 6 | 32 | override fine count |
| ovr_ffine | 7 | 32 | override fine-fine count (integral integer part), 16 to 48 |
| ovr_frac | 6 | 0 | integral fraction in 64ths, with ovr_track |
| r_carry | 5 | 17 | R, the fine step in fine-fine units |
| kp | 3 | 1 | tracking kick, fine-fine units |
| m_len | 3 | 2 | tracking kick length, q4 cycles |
| ki_shift | 3 | 4 | tracking integral gain, 2^-ki_shift units a decision |
| kp_acq | 2 | 2 | acquisition kick, fine codes |
| m_acq | 3 | 4 | acquisition kick length, q4 cycles |
| ki_acq | 3 | 4 | acquisition integral gain, units a decision |
| open_cycles | 4 | 4 | ref cycles run open before restart |
| settle_run | 3 | 6 | longest run of equal decisions that counts as settled |
| lock_window | 6 | 32 | lock window, ref cycles |
| lock_toggles | 6 | 6 | decision changes in the window needed for lock |
| lol_run | 6 | 16 | run of equal decisions that drops lock |
| freq_tol | 3 | 2 | allowed error of the fdco/8 count over 64 ref cycles (1.2% at N = 21, 1.8% at N = 14) |
| ovr_stage | 3 | 0 | gain stage that RUN starts in under override (0 acquisition to 4 tracking), loading the integral with ovr_ffine and ovr_frac when not 0; ovr_track overrides it with 4 |

The acquisition kick must end before the next decision arrives, so m_acq should be at most P − 1 (4 for N ≥ 20, 3 for N = 16 to 19, 2 for N = 14 and 15). The benches set it that way.

## Start-up under override

With `ovr_en` high the sequencer runs as below. It is how the loop bench starts and it stays as a bring-up feature.

| State | Ref cycles | Action |
|---|---|---|
| IDLE | | reset codes (band 8, fine 32, ffine 32), `dco_en` low, `cal` high |
| LOAD | 1 | override codes loaded with `dco_en` low, `cal` falls |
| OPEN | open_cycles | `dco_en` high, divide by N, filter frozen |
| RESTART | 1 | `restart` high |
| BLANK | 2 | decisions ignored, as they compare ref with the held prescaler |
| RUN | | acquisition, staged gains, tracking and lock detection |

With `ovr_track` the integral is loaded with `ovr_ffine` and `ovr_frac` and RUN starts under tracking gains. `ovr_stage` starts RUN in any other stage the same way. The closed transistor run starts in stage 2 (a kick of 16 fine-fine units for m_len q4 cycles, about 45 ps) with `ovr_ffine` set about 3 units off its settled count.

## Filter

Fine-fine is the tracking tier. The integral is a signed word with 6 bits below one fine-fine unit (u, about 0.35 ps). Its integer part is the ffine base, held in 16 to 48. When a step takes the base outside that window, fine moves one code toward the same period change and the base moves back by R, so a carry never moves the period the wrong way as long as R·u does not exceed the true fine step. `early` = 1 means the ring is fast, so the integral falls and the kick removes fine-fine enables (or adds keepers in acquisition).

The fraction is dithered onto ffine line 63 by a first-order sigma-delta at the q4 rate. Without it the tracking loop cannot hold a period that lies between two fine-fine codes (see doc/failures/logic-ffine-quantisation.md).

Each decision is read on the rising `ref` edge after its retiming, updates the integral and toggles a kick request. The q4 domain synchronises the request and drives the kick for the stage's length. The gains fall in stages:

| Stage | Kick | Length, q4 cycles | θp (u = 0.35 ps) | Integral gain, units a decision |
|---|---|---|---|---|
| 0, acquisition | kp_acq fine codes | m_acq | 192 ps | ki_acq (4) |
| 1 | 16 fine-fine | m_acq | 90 ps | 1/2 |
| 2 | 16 fine-fine | m_len | 45 ps | 1/4 |
| 3 | 4 fine-fine | m_len | 11 ps | 1/8 |
| 4, tracking | kp fine-fine | m_len | 2.8 ps | 1/16 |

Acquisition steps to stage 1 after three runs in a row no longer than settle_run. Later stages step after one such run. A step waits until the phase should cross zero, which is the last run length less two cycles of loop latency after the turning point, and it then loads the integral with the mean of the last peak and trough, which is the average over one whole limit cycle.

## Lock

Lock is judged under tracking gains only. At the end of each lock_window, lock rises if the decisions changed at least lock_toggles times and the last frequency count was right. Once locked, lock falls and the loop restarts from acquisition when any of these hold:

- a run of equal decisions exceeds lol_run;
- the count of fdco/8 over 64 ref cycles differs from 8N by more than freq_tol, or no count has arrived for 80 ref cycles;
- `ref` has stopped, seen as 31 q4 cycles without a ref edge. The `lock` output falls at once, because the ref domain cannot act until `ref` returns.

The frequency check (rtl/freq_monitor.sv) divides `ck_mon` by four in a 2-bit ripple and counts the result in its own clock domain. `q4` and `fb` would see neither S nor P, so a divider that runs at the wrong N with `fb` on time keeps its decisions alternating, and only a count of a fixed division of the oscillator catches it. The ripple is reset straight from `rstb`.

Of the second-review cases, the staged gains (1) and the loss of lock on a stopped `ref` or a wrong frequency (4) are built. The gradual carry (2) and the pinned margin (5) belong to the searches and are not built yet.

## Duty trim search

`duty_trim` (rtl/duty_trim.sv) runs on `ref` and finds the trim code at which `dcc_dec` flips in each chop state, then sets `dtrim` to the midpoint of the two flips, which cancels the comparator offset to one code. A positive `dtrim` raises the duty of `outp`. The dcc undoes its own chop at the comparator output, so `dcc_dec` = 1 means the duty of `outp` is above 50% in both chop states, and the search reads it the same way in both.

A rising edge of `run` starts a search in chop state 0. Inside the window it bisects for the largest code at which `dcc_dec` is still low (the flip code). Each trial code is held for three reference cycles, and the decision of the third rising edge is read at the fourth, which also sets the next trial, so a trial takes four cycles. The same search is then made with `dchop` high. `dtrim` is set to (flip0 + flip1 + 2) >> 1, because each flip lies half a code above its found code, `dchop` returns low and `done` rises. If `run` falls during a search, `dtrim` returns to the last result and `dchop` to 0.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk, rstb | in | 1 | reference and asynchronous reset |
| run | in | 1 | a rising edge starts a search, low aborts it |
| dcc_dec | in | 1 | comparator decision, read at the rising `ref` edge without a synchroniser |
| centre | in | 7 | window centre, two's complement |
| half_width | in | 7 | window half width, the window is clamped to -64 to 63 |
| dtrim | out | 7 | trim code, two's complement, 0 at reset |
| dchop | out | 1 | detector chop, high during the second search |
| done | out | 1 | the result is set, cleared when a search starts |
| miss | out | 1 | a flip code lay at a window bound (no flip inside the window) |
| flip_chop0, flip_chop1 | out | 8 | the two flip codes, two's complement |

The full search (centre 0, half width 64) takes 57 reference cycles. A window of 12 codes either side takes 41.

### In a deck

benches/cosim/build.sh also writes build/cosim/trim.inc, which closes duty_trim alone around the transistor dcc through d_cosim. A deck sets the window with `.param trim_centre` and `.param trim_half` (`python3 benches/cosim/cosim_gen.py trim-params centre=41 half=12` prints both lines) and drives `trim_run` and `rstb` itself. The outputs have the same 2 kΩ and delay as ctrl.inc.

| Direction | Nets |
|---|---|
| in, through adc_bridge at 0.6 V | ref rstb trim_run dec, trim_centre6..0 and trim_half6..0 from the parameters |
| out, dac_bridge with 50 ps edges, then 2 kΩ | t6..t0 chop trim_done trim_miss flip0_7..flip0_0 flip1_7..flip1_0 |

`t0`..`t6` and `chop` connect to the dcc's trim and chop inputs and `dec` to its decision output. Read the flips and the result from their lines after `trim_done` rises.

## Verification

`tb/run.sh` builds and runs the Icarus benches and fails unless it sees `filter_failures = 0`, `reset_unknowns = 0` and `trim_failures = 0`. The filter bench closes the loop around the behavioural oscillator, prescaler and detector of benches/cosim/pll_behav.sv on a linear table (1.905 ns at band 12, fine 32, ffine 32, 250 ps a band, 6 ps a fine code, 0.35 ps a fine-fine unit).

| Case | Checks |
|---|---|
| settle_n14 .. settle_n21 | 1% start and 200 ps ref step, lock within 260 cycles of reset release, held 200 cycles, no wrong-sign integral step, lock only under tracking gains |
| stages | four gain steps before tracking |
| ramp | natural period ramped 22 ps up and 44 ps down while locked: at least three carries each way, no wrong-sign step, lock held |
| ki_fraction | ki_shift 6: the integral fraction takes at least 16 values, lock held |
| ref_stop | lock low 400 ns after `ref` stops, regained after it returns |
| freq_jump | 3% period step drops lock |
| wrong_count | divider slips to N = 17 with fb unchanged: the frequency check drops lock |
| wrong_s | divider at N = 20 where N = 21 is set, fb unchanged: the frequency check drops lock |
| freq_jump_n14 | 3.5% period step at N = 14 drops lock within 200 cycles |
| track_start | kick sign follows the first decision, phase error shrinks |
| stage_start | ovr_stage 2 and a 3-unit step: RUN starts in stage 2, each kick is 16 units for m_len q4 cycles, lock follows |
| r_too_large | with R = 20 the step check sees wrong-sign carries |

The 260-cycle limit is the specification's 20 µs less the 240 cycles planned for start-up and the searches. It is looser than the plan's BB budget of 70 plus 32 cycles, which the staged gains exceed (see doc/failures/logic-lock-time.md).

`tb/tb_duty_trim.sv` runs the trim search around a detector that settles 87% of a step each reference cycle and a comparator with an offset that changes sign with `dchop`. Its cases search the full range at 44%, 50% and 56% input duty with offsets of about ±5 and ±7 codes, a window of 12 codes around a nominal code in both directions, a window that misses the flip and a duty beyond the trim range (both must raise `miss`), and an aborted search. The result must lie within one code of the true centre, each flip within one code of its own, and every trial must be held at least four edges (`trim_failures`).

`tb/tb_reset.sv` holds reset with and without clocks, releases it with and without override, and counts unknown output bits (`reset_unknowns`) and reset codes that differ (`reset_code_errors`). A bench must give `rstb` a falling edge. If `rstb` starts low, Icarus never applies the asynchronous reset to the q4 domain, whose clock is stopped during reset.

Results of the last runs, with the linear table:

| Run | Figures |
|---|---|
| tb/run.sh | filter_failures = 0, filter_cases = 16, reset_unknowns = 0, reset_code_errors = 0 |
| filter bench, lock cycle from reset release | 127 at N = 21, 107 to 194 over N = 14 to 21 |
| link_check.py | link_errors = 0 over 161 lines, code line 200 ps after the ref edge |
| settle.py, N = 21, 100 cycles | lock_cycle = 97, held = 0 (held = 1 in a run of 170 cycles) |
| settle.py --track, N = 21, 12 cycles | first_early = 1, first_step_lsb = −4 |

## ngspice link

benches/cosim/build.sh compiles the logic for d_cosim (Icarus, `ivlng`) into build/cosim and writes the includes from benches/cosim/cosim_gen.py. ctrl.inc connects pll_ctrl to these nets:

| Direction | Nets |
|---|---|
| in, through adc_bridge at 0.6 V | ref q4 early dec rstb ckmon, reg_FIELDk for each register bit |
| out, dac_bridge with 50 ps edges, then 2 kΩ | b0..b15 f0..f62 g0..g63 en p0..p2 s0 s1 cal restart lock cal_fail t0..t6 chop |

A deck sets each register field as `.param reg_FIELD`; `python3 benches/cosim/cosim_gen.py params n=21 ovr_en=1 ...` prints the lines with the reset values for the rest. A high code line means the bit is 1, as in pll_ctrl. A code line changes about 200 ps after the rising `ref` edge (150 ps in the wrapper and the instance, the rest from the edge and the 2 kΩ). `benches/cosim/link_check.py` runs the logic in ngspice with 10 fF on each line and checks every line at reset and after the override load, the restart pulse, and that with fb leading the fine-fine count only falls.

`benches/settle.py` runs the settling run of the split loop bench with the logic and the behavioural loop in one Icarus image:

```
python3 benches/settle.py --table TABLE.csv --n 21 --offset-pct 1 --ref-offset-ps 200 --cycles 100 --dir DIR
```

`--linear` writes and uses the linear table instead, `--band/--fine/--ffine` give the settled codes (found from the table when left out, and ffine may carry a fraction), `--r-carry` sets R, `--track --frac F` starts in tracking, and `--latency`, `--out-delay-ps` and `--pd-delay-ps` set the restart-to-fb latency in clk cycles and the prescaler and detector delays. The table holds either the band, fine and ffine tiers of the dco bench, or four `point` rows of one band (fine 0 and 63 against ffine 0 and 64, taken as bilinear). Lines starting with # are skipped. It is interpolated linearly between its points into a grid of band and fine against the fine-fine shift. The run prints `lock_cycle`, `held`, the settled codes and integral, and the phase of fb after the reference step, and writes DIR/settle.txt (ref, fb, lock, early, q4, restart) and DIR/ctrl_trace.txt (the logic's state at each ref edge). The bbpd is behavioural, and the transistor form is not built.

Three limits of ngspice 45 shape these decks:

- two Icarus instances in one run fail, so the behavioural loop shares the logic's image and reads its codes there;
- a bridge or d_cosim vector of about 200 nodes crashes the parser, so bridges come in groups of 32 and the settling image reads its register fields from DIR/regs.txt;
- a time step that ngspice rejects after the Icarus image has run past it loses input edges, so the settling deck has no capacitors and the instance delay (100 ps) exceeds its largest step (50 ps).
