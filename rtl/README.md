# pll_ctrl

pll_ctrl closes the abbey-strobe loop. From reset it searches the coarse band on `q4` counts, sets the fine code with an FLL, hands the loop to the bang-bang proportional-integral filter with a `restart` of the prescaler, trims the duty of the clock path while the loop acquires, and reports lock. The registers are written and read through a serial port.

The main logic runs on `ref`. The kick and the dithers run on `q4`, the frequency check on CK divided by four, and the register shift chain on `sclk`. The domains meet through two-flop synchronisers, a Gray-coded count and values that are held before they are read. Every flop has an asynchronous reset on `rstb`, released through a synchroniser in each domain. The port `ref` is called `ref_clk` in the RTL because `ref` is a SystemVerilog keyword.

## Modules

`pll_ctrl` is the top. It holds the register block and `pll_core`, whose register fields are plain input ports, so the ngspice decks can set them as parameters.

| Module | File | Purpose |
|---|---|---|
| pll_ctrl | pll_ctrl.sv | top with the serial port |
| pll_regs | pll_regs.sv | serial frames on `sclk`, fields handed to `ref` by a synchronised write strobe, status readback |
| pll_core | pll_core.sv | the loop with its fields as ports |
| pll_sequencer | pll_sequencer.sv | start-up states, band retry, `cal_fail`, hand-over, override start |
| band_search | band_search.sv | binary search of the band and the nearer of two bands, `dco_en` dropped around every band change |
| fine_fll | fine_fll.sv | fine code from the free-running `q4` count |
| q4_counter | q4_counter.sv | free-running `q4` count read in the `ref` domain through Gray code |
| bb_filter | bb_filter.sv | integral, staged gains, carries into fine, R for each fine step |
| kick_gain | kick_gain.sv | tracking kick steered to a set rate of decision changes |
| kick_timer | kick_timer.sv | kick timed by the prescaler position, fraction and carry-ramp dithers (`q4` domain) |
| code_lines | code_lines.sv | band, fine and fine-fine lines from registered masks gated by the `q4`-domain pulses |
| lock_detect | lock_detect.sv | lock, loss of lock and recovery before lock |
| freq_monitor | freq_monitor.sv | 64-cycle count of CK divided by four against 8N |
| ref_watch | ref_watch.sv | `ref` timeout of six reference cycles in the `q4` domain |
| duty_trim | duty_trim.sv | flip code in each chop state and their midpoint |
| pll_sync | pll_sync.sv | two-flop synchroniser |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 25 MHz reference |
| q4 | in | 1 | prescaler 4/5 stage output |
| rstb | in | 1 | asynchronous reset, low active |
| early | in | 1 | retimed bbpd decision, 1 when fb leads |
| dcc_dec | in | 1 | dcc comparator decision, 1 when the duty of `outp` is above 50% |
| ck_mon | in | 1 | CK (fdco/2), counted by the frequency check |
| sclk, sdi, csb | in | 1 | serial port |
| sdo | out | 1 | serial read data, 0 outside a read |
| band | out | 16 | one-hot band, band 15 fastest |
| fine | out | 63 | thermometer keeper count, more is slower |
| ffine | out | 64 | fine-fine enables, n of 64, more is faster |
| dco_en | out | 1 | ring enable |
| p, s | out | 3, 2 | prescaler program and swallow values, N = 4P + S |
| cal | out | 1 | prescaler modulus held at 4, so `q4` is fdco/4 |
| restart | out | 1 | prescaler reload, one ref cycle |
| lock | out | 1 | lock flag |
| cal_fail | out | 1 | calibration failed |
| dtrim, dhalf, dchop | out | 7, 1, 1 | duty trim (two's complement), its half code and the detector chop |

Every output is a flop output except these. `band` is decoded from the band register, which changes only while `dco_en` is low. `fine` and `ffine` gate registered `ref`-domain masks with the `q4`-domain kick and dither flops. `lock` is the registered flag gated by the `ref` timeout.

## Serial port

A frame is 16 bits, sent MSB first with `csb` low. `sdi` is sampled on the rising edge of `sclk` and `sdo` changes on the falling edge. A write takes effect at the 16th rising edge.

| Bits | Meaning |
|---|---|
| 15 | 1 write, 0 read |
| 14:8 | address |
| 7:0 | data, driven on `sdo` in a read |

The fields reach the `ref` domain two to three reference cycles after the write, through a write strobe that toggles once a frame. Writes must therefore be at least three running reference cycles apart, which holds for any `sclk` up to 100 MHz while `ref` runs. Two writes with `ref` stopped between them toggle the strobe back, and neither reaches the `ref` domain. A write to address 0x00 (N) restarts the whole sequence from the band search, or from the override start if `ovr_en` is set. It aborts a band search or FLL in progress at the same edge. Status bits pass a two-flop synchroniser on `sclk`, so a multi-bit status value can change during a read and is read until two reads agree.

The frame logic is reset by `rstb` while `csb` is low and by `csb` rising. In Icarus, where a flop sees its reset only on an edge, a bench must raise `csb` once before the first frame, as tb/tb_reset.sv does.

## Register map

Unused bits read 0. The reset values are those of the `ref`-domain fields after reset.

| Address | Bits | Field | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | 4:0 | n | 21 | divide ratio, P = n >> 2, S = n & 3; a write restarts the sequence |
| 0x01 | 0 | ovr_en | 0 | start from the override codes, skipping the searches |
| 0x01 | 1 | ovr_track | 0 | start in tracking (stage 4) |
| 0x01 | 4:2 | ovr_stage | 0 | stage that RUN starts in under override (0 acquisition to 4 tracking) |
| 0x02 | 3:0 | ovr_band | 8 | override band |
| 0x03 | 5:0 | ovr_fine | 32 | override fine count |
| 0x04 | 6:0 | ovr_ffine | 32 | override fine-fine count (integral integer part) |
| 0x05 | 5:0 | ovr_frac | 0 | integral fraction in 64ths, loaded when the start stage is not 0 |
| 0x06 | 5:0 | r_carry | 17 | starting R, the fine step in fine-fine units, used as 4 to 48 |
| 0x07 | 2:0 | kp | 1 | starting tracking kick, fine-fine units (set for each N, see below), and 4 kp as the stage-3 kick |
| 0x07 | 5:3 | m_len | 2 | kick length from stage 2 on, `q4` cycles |
| 0x08 | 2:0 | ki_shift | 4 | tracking integral gain, 2^-ki_shift units a decision, also scaling stages 1 to 3; 4 or above, and used as 6 when set to 7 |
| 0x08 | 4:3 | kp_acq | 2 | acquisition kick, fine codes |
| 0x09 | 2:0 | m_acq | 4 | kick length in stages 0 and 1, `q4` cycles |
| 0x09 | 5:3 | ki_acq | 4 | acquisition integral gain, units a decision; used as 1 when set to 0 |
| 0x0a | 3:0 | open_cycles | 4 | ref cycles run open before restart under override |
| 0x0b | 2:0 | settle_run | 6 | longest run of equal decisions that counts as settled |
| 0x0b | 5:3 | freq_tol | 2 | allowed error of the fdco/8 count over 64 ref cycles |
| 0x0c | 5:0 | lock_window | 30 | longest run of equal decisions that counts toward lock |
| 0x0d | 5:0 | lock_toggles | 2 | decision changes in a row, each ending a run of at most lock_window, needed for lock |
| 0x0e | 5:0 | lol_run | 48 | two runs in a row longer than this, or one of twice this or 63, drop lock; before lock a run of twice this returns the loop to stage 0; 63 switches the run checks off |
| 0x0f | 0 | trim_en | 1 | duty trim search in acquisition, and lock waits for it |
| 0x10 | 6:0 | trim_centre | 0 | trim search window centre, two's complement |
| 0x11 | 6:0 | trim_half | 64 | trim search window half width |
| 0x12 | 5:0 | track_low | 16 | lowest fine-fine base before a carry, when R fits the window |
| 0x13 | 6:0 | track_high | 48 | highest fine-fine base before a carry, when R fits the window |
| 0x14 | 5:0 | kick_target | 11 | decision changes in 64 tracking decisions that the kick gain holds; 0 holds the tracking kick at kp |
| 0x20 | 0 | lock | | read only |
| 0x20 | 1 | cal_fail | | read only |
| 0x20 | 2, 3 | trim done, trim miss | | read only |
| 0x20 | 4, 5 | dco_en, cal | | read only |
| 0x21 | 3:0, 6:4 | sequencer state, gain stage | | read only, state codes below |
| 0x22 | 3:0 | band | | read only |
| 0x23 | 5:0 | fine code | | read only |
| 0x24 | 6:0 | fine-fine base | | read only |
| 0x25 | 6:0, 7 | dtrim, dhalf | | read only |
| 0x26, 0x27 | 7:0 | trim flip codes, chop 0 and 1 | | read only, two's complement |

The kick lengths are clamped to P − 1 in the logic, so m_acq = 4 is safe at every N. An R wider than the window moves the carry edges out (see Carries), so r_carry can be set to the measured step of any corner up to 48 units.

The starting tracking kick and the integral are set for each N from the mean fine-fine unit u of its band, which the dco tables give. The kick kp·4u should be about 3 ps with m_len = 1, and the integral N·u·2^-ki_shift about 0.42 ps of phase a reference cycle, with ki_shift not below 4. On the model bench's tables of this round the rule gives kp 1 at tt and ss and kp 2 at ff at every N, with ki_shift 4 or 5. The kick gain then moves the tracking kick away from kp to suit the ring's noise (see Kick gain). model/README.md holds the analysis.

## Start-up sequence

The cycle counts below are reference cycles. The totals were taken from the filter bench's full-start cases on the linear table, which ask for six changes in a row (lock_toggles = 6). At the reset values lock follows the first frequency count, 69 to 112 cycles after the hand-over in the logic bench's lock cases.

| Step | State code | Cycles | Action |
|---|---|---|---|
| Reset | 0 (IDLE) | | band 8, fine 32, ffine 32, dtrim 0, dhalf 0, `dco_en` and lock low, `cal` high |
| Reset release | 0 | 3 | synchroniser and one idle cycle |
| Band search | 6 (SEARCH) | 123 | four binary steps with windows of 8, 8, 16 and 32 cycles, then the other band of the last pair for 32 cycles, and the nearer of the two is kept |
| Fine FLL | 7, 8 | 134 | windows of 8, 16, 32 and 64 cycles on the free-running count, fine moved by the error after each, ended early at a pinned end |
| Pinned check | 8 | | a fine code within 3 of an end moves one band (state 9) and repeats the FLL once |
| Hand-over | 3, 4 | 3 | `cal` falls with `restart` high for one cycle, then two cycles blanked |
| Acquisition and lock detect | 5 (RUN) | 70 to 101 | staged gains with the duty trim search in parallel, then decision changes in a row under tracking gains and a frequency count of 64 cycles |
| Total to lock | | 334 to 365 | 13.4 to 14.6 µs against the specification's 20 µs |

Each band trial costs its window plus five cycles: one to switch the band with `dco_en` low, one to wake the ring, and three for the count's two-cycle latency and the stop. `dco_en` falls one cycle before the band changes and rises one cycle after, because a new entry point in a running line can trap a second edge. Each FLL window costs its window plus three cycles, because the count is read two cycles late and the first cycle after a code change is not counted. The count of `q4` is compared as 4 count against N W oscillator cycles, with `cal` high so that `q4` is exactly fdco/4.

The FLL moves fine by the window's error times a gain taken from a table over N for a nominal fine step of 7 ps. A fine step of half or twice that still converges, because each window measures the error left by the one before. A window counted at fine 0 or 63 that still asks to go past that end by more than two counts of `q4` (8 oscillator cycles) ends the FLL at once, because every later window would find the same end. The pinned check then moves the band about 100 cycles sooner than after the full FLL.

A band retry also follows when the filter drives fine to an end before lock. A second pinned result, or a pinned end in band 0 or 15, raises `cal_fail` and stops in state 10 (FAIL) with lock low. Writing N clears `cal_fail` and starts again. The write also stops band_search and fine_fll where they are, because a search left running with the old N handed its band to the new sequence and raised `cal_fail` for a reachable N (doc/failures/logic-rerun-during-search.md).

Under override (`ovr_en`) the searches are skipped:

| Step | State code | Cycles | Action |
|---|---|---|---|
| Load | 1 (OVR_LOAD) | 2 | override band with `dco_en` low, override fine and fine-fine codes, `cal` falls |
| Open | 2 (OPEN) | open_cycles + 1 | `dco_en` high, divide by N, filter frozen |
| Restart | 3 | 1 | `restart` high |
| Blank | 4 | 2 | decisions ignored, as they compare ref with the held prescaler |
| Run | 5 | | starts in stage `ovr_stage`, or 4 with `ovr_track` |

The override states keep the state codes of the first logic. The ring now starts one cycle after the band is set, so the open run is one cycle longer than before. The closed transistor run starts in stage 2 (a kick of 16 fine-fine units for m_len `q4` cycles, about 45 ps) with `ovr_ffine` set about 3 units off its settled count.

## Filter

Fine-fine is the tracking tier. The integral is a word with 6 bits below one fine-fine unit (u, about 0.35 ps). Its integer part is the ffine base, which is kept between track_low and track_high. `early` = 1 means the ring is fast, so the integral falls and the kick removes fine-fine enables (or adds keepers in acquisition). The fraction is dithered onto ffine line 63 by a first-order sigma-delta at the `q4` rate, without which the tracking loop cannot hold a period that lies between two codes (see doc/failures/logic-ffine-quantisation.md).

The gains fall in stages:

| Stage | Kick | Length, q4 cycles | Integral gain, units a decision |
|---|---|---|---|
| 0, acquisition | kp_acq fine codes | m_acq | ki_acq (4) |
| 1 | 16 fine-fine | m_acq | 1/2 |
| 2 | 16 fine-fine | m_len | 1/4 |
| 3 | 4 fine-fine | m_len | 1/8 |
| 4, tracking | kick gain level, from kp | m_len | 1/16 |

Acquisition steps to stage 1 after three runs in a row no longer than settle_run, and later stages after two. A step waits until the phase should cross zero, and it then loads the integral with the mean of the last peak and trough. The steps out of stages 2 and 3 add the kick's mean. In a limit cycle whose runs are unequal the kick's duty carries part of the frequency error, kick × (ring cycles of the kick / N) × the mean decision in integral units, and we take the mean decision over the last two complete runs. The kick lasts 4 ring cycles a `q4` cycle, 2 fewer when it reaches the frame's last position. Without this term the step into stage 3 kept about 2.5 units of a 3-unit error, which the stage-3 kick could not hold. The steps out of stages 0 and 1 do not add it, because there it left the loop unlocked at N = 21 on the ff table (doc/failures/logic-stage-step-kick-mean.md). Before lock, a run that passes lol_run steps the gains back one stage with the codes kept, and a run longer than twice lol_run in any stage returns the loop to stage 0, so a disturbance during acquisition cannot strand it.

The step back is needed on a graded fine-fine tier. The up kick and the down kick of stages 1 and 2 use different lines, so the limit cycle of a stage centres its integral a few units away from where the next stage needs it (3.4 units between stages 2 and 4 on the ff table of the model bench at N = 21). The tracking gain pulls such an offset in so slowly that the run used to reach recovery and the whole acquisition was repeated (doc/failures/logic-stage-offset.md).

### Kick gain

With the ring's noise the bbpd acts as a gain of about √(2/π)/σ, where σ is the rms phase error at its input, so a fixed kick gives a loop bandwidth that follows the noise of the corner. kick_gain holds the loop gain instead. It counts the decision changes in windows of 64 tracking decisions and moves a level, in 1/32 of a fine-fine unit, by the target less the count at the end of each window. Few changes mean long runs and a loop gain that is low against the noise, so the level rises. The level starts at kp at every start of the sequence and follows kp until its first window ends. It is kept through a loss of lock.

- The level goes onto the tracking kick by a first-order sigma-delta, one step a decision, so the mean kick follows it between whole units (1 to 15 units). The kick of a decision reaches the code lines registered at the same edge.
- A run of 12 equal decisions doubles the kick until the decision flips. Such a run means the phase is slewing after a burst of flicker wander, which at the target's loop gain otherwise dropped lock a few times in 640,000 cycles at ss.
- Before lock a run of 24 quadruples the kick until the decision flips. Stage 3 can hand over with its integral a unit off, 7 to 16 ps of phase a reference cycle at ss against a doubled kick of one unit (4.4 to 5.2 ps), while the level is still at kp. The phase then swung in runs of 35 to 61 decisions for up to 200 cycles, and about one start in 4,000 a N locked after 20 µs (doc/failures/model-lock-tail-ss.md). In lock the kick is only doubled, so the transfer and the jitter are those of the steered level.
- The level does not step down below one unit, nor below the point where the kick's phase step, 4·level·m_len·u, is four times the integral's, N·u·2^-ki_shift. A ring far quieter than the kick keeps the decisions changing at any kick, so in the noiseless benches the level sits on this floor. Below about three times the integral a drifting period grows the limit cycle into runs that drop lock (the filter bench's ramp case), and with a kick dithered under one unit the carry-ramp dither stepped the period against the decisions by more than 1.5 ps (the logic bench's drift cases). The floor is the reason m_len is 1 in the gain rule.
- kick_target = 0 holds the tracking kick at kp, as in the logic before the kick gain.

The target of 11 changes in 64 sets the jitter transfer near 2.2 MHz at every corner and N in the model, against 1.4 to 2.75 MHz at tt and up to 4.3 MHz at ff with the fixed kick (model/README.md).

### Kick timing

The kick is timed by the prescaler's own position. kick_timer counts `q4` edges modulo P. Position 0 is the first `q4` edge of a frame, one clk cycle after `fb` rises, and after `restart` the first `q4` edge is position 0, because the prescaler holds its reload state with `q4` low through `restart`. The kick runs from position 1 for the stage's length, clamped to P − 1. A kick still on in the last sub-cycle of the frame (position P − 1) is cut at that sub-cycle's falling `q4` edge, one clk cycle before the edge that raises `fb`, so it never straddles a ref edge in lock (doc/failures/logic-kick-over-ref.md). The longest kick is therefore P − 1 sub-cycles less two clk cycles, 7 clk cycles at N = 14 and 14 at N = 21. Early and late kicks therefore have the same latency at every N. The sign is read at position 1 from `early` through a synchroniser, which then shows `early` as it was a `q4` cycle before the frame. Read at position 0 it raced the bbpd's retiming on the falling ref edge (see doc/failures/logic-kick-sign-race.md).

### Carries

When the base leaves the window, fine moves one code toward the same period change and the base moves back by R for that fine step. Before tracking the carry is applied at once. Under tracking gains it is a ramp: the `q4`-rate dither moves the new fine code and the base change together, with a density that rises over 512 reference cycles, so a residue from a wrong R appears only as a slow frequency error that the integral follows. The integral runs at the stage-3 gain while a ramp is on, because at the tracking gain a residue of 10 units gave runs longer than lol_run (see doc/failures/logic-ramp-range.md). Sixteen cycles after the ramp the integral's distance from where the ramp began is the true step, and it is kept as R for that transition (clamped to 4 to 48). All R values return to r_carry at each start. A carry blocked at fine 0 or 63 freezes the integral.

The carry edges are track_low and track_high as long as R of the step to be crossed fits between them with 3 units to spare. A wider R moves the edge out to (R + 3) / 2 from the centre of the two fields, so at the reset values an R of 38 gives edges at 12 and 52. The carry then always lands inside the window, and the base keeps as much room outside the edges as the 64 lines allow. That room must hold the drift during one 512-cycle ramp and the residue of an R that is set too high. A ramp therefore moves the base by three quarters of R and leaves the rest to the integral, which takes it up toward the inside of the window, where there is room. An R up to 10 units too high still leaves the residue inside, and the learned R is the true step all the same, because it is read from the integral (doc/failures/logic-carry-room.md).

Each kick and ramp owns its own lines next to the base (the kick first, the ramp beyond it), so the counts of the tiers add.

## Lock

Lock is judged under tracking gains only. It rises at a decision change when this change and the lock_toggles − 1 before it each ended a run of at most lock_window decisions, the last frequency count was right, and the duty trim is done. Once locked, lock falls and the loop restarts from acquisition when any of these hold:

- two runs of equal decisions in a row exceed lol_run, or one run exceeds twice lol_run or fills the count (63);
- the count of fdco/8 over 64 ref cycles differs from 8N by more than freq_tol, the count of `q4` over the same window differs from 64P by more than freq_tol, or no count has arrived for 80 ref cycles;
- `ref` has stopped, seen as 6P + 1 `q4` cycles without a ref edge (six reference cycles in lock, with P taken as at least 3). The `lock` output falls at once, because the ref domain cannot act until `ref` returns. A fixed 31 cycles took 440 ns at N = 14 (doc/failures/logic-ref-watch-n14.md).

The oscillator noise gives a locked loop isolated runs of up to about 50 equal decisions at tt, so one long run is not taken as loss of lock. A phase that slips keeps every run long, about 1/(2δ) decisions at a frequency error δ, so two runs in a row over 48 catch a slip under 1.04%. The `q4` count catches an error of 3 counts in 64P (0.94% at P = 5, 1.17% at P = 4, 1.56% at P = 3), which leaves slips from 1.04% to 1.17% at N = 16 to 19 and to 1.56% at N = 14 and 15 to neither check. Before lock, a run of twice lol_run returns the loop to stage 0. lock_detect counts that run past the filter's count, which stops at 63, because recovery at 63 left the stage that stepped back at lol_run only 14 decisions to pull the phase in (doc/failures/model-lock-rule-ss.md).

Under the ring's flicker wander a loop that holds phase can make slow limit cycles at ss, with runs of 20 to 45 decisions and a phase error within about 100 ps, until the kick gain has risen from kp. Lock therefore asks for changes that follow each other within lock_window, not for a rate of changes in a window. A slip gives every run about 1/(2δ) long, so two runs in a row of at most 30 decisions mean δ above 1/62 (1.6%), and the `q4` count refuses that at every P. Lock therefore never rises on a slip, although a slip from 1.04% to 1.56% that starts after lock still holds it, as above.

The frequency window restarts with every `restart`, and the count it cuts short is dropped, so the first count of the loop covers 64 cycles of its own and lock cannot rise before it. The window counter restarts at 0, because a restart at 1 made that first window 63 cycles long and its count 2.6 low at N = 21 (doc/failures/logic-freq-window-short.md). freq_monitor divides `ck_mon` by four in a 2-bit ripple and counts the result in its own clock domain. freq_tol = 2 is 1.2% at N = 21 and 1.8% at N = 14.

The two counts catch the two ways a divider can be wrong:

- A divider that runs at the wrong N from reset settles the ring at that N with `fb` on time. Its decisions alternate and the `q4` count is right, so only the CK count sees it.
- A divider that slips to a wrong S or P in lock leaves the ring where it was, because a phase that slips through whole reference periods gives the bbpd no net sign. The CK count is right, but `q4`, which has exactly P edges a frame with `cal` low, runs at P times the `fb` rate (336 or 305 against 320 for a divider at 20 or 22 where N = 21 is set). The `q4` count comes from the free-running count of the FLL, and is read two reference cycles after the window ends because its Gray-coded crossing lags by two edges (doc/failures/logic-wrong-modulus-lock.md).

A P that is wrong with S = 0 both in the register and in the divider keeps `q4` at fdco/4, and neither count sees it. Only `fb` would, and it is not an input of the logic.

## Duty trim search

`duty_trim` runs on `ref` and finds the trim code at which `dcc_dec` flips in each chop state, then sets the trim to the midpoint of the two flips, which cancels the comparator offset to half a code. The trim is `dtrim` plus half a code when `dhalf` is high, and the dcc adds a half leg for it. A positive trim raises the duty of `outp`. The dcc undoes its own chop at the comparator output, so `dcc_dec` = 1 means the duty of `outp` is above 50% in both chop states, and the search reads it the same way in both.

In pll_core the search starts when RUN starts and runs only until lock, which waits for it. `dtrim` and `dhalf` are held in lock, because a search steps the trim to both chop flips, which would move DQS90 by the comparator offset. The quadrature is therefore trimmed at the temperature and supply of the search, and a change across the specification's ranges after lock can take the CK to DQS90 error beyond its 2°. A write of N searches again, with the whole start, and so does a loss of lock, which raises `run` again.

A rising edge of `run` starts a search in chop state 0. Inside the window it bisects for the largest code at which `dcc_dec` is still low (the flip code). Each trial code is held for three reference cycles, and the decision of the third rising edge is read at the fourth, which also sets the next trial, so a trial takes four cycles. The trials use whole codes with `dhalf` low. The same search is then made with `dchop` high. Each flip lies half a code above its found code, so the trim is set to (flip0 + flip1 + 1) / 2 in half codes: `dtrim` takes (flip0 + flip1 + 1) >> 1 and `dhalf` its lowest bit, at least −64. `dchop` returns low and `done` rises. If `run` falls during a search, `dtrim` and `dhalf` return to the last result and `dchop` to 0.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk, rstb | in | 1 | reference and asynchronous reset |
| run | in | 1 | a rising edge starts a search, low aborts it |
| dcc_dec | in | 1 | comparator decision, read at the rising `ref` edge without a synchroniser |
| centre | in | 7 | window centre, two's complement |
| half_width | in | 7 | window half width, the window is clamped to -64 to 63 |
| dtrim | out | 7 | trim code, two's complement, 0 at reset |
| dhalf | out | 1 | adds half a code to `dtrim`, 0 at reset and during a search |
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

## Synthesis

The RTL reads with the stock front end: `yosys -p "read_verilog -sv rtl/*.sv; synth -top pll_ctrl"` runs with no error, so the flow needs no slang front end. It avoids casts such as `int'(x)`, which that reader rejects, and `-W'(x)`, which it reads as a cast of width −W. `verilator --lint-only -Wall` is clean on pll_ctrl with every file of rtl/.

## Verification

`tb/run.sh` lints pll_ctrl with `verilator --lint-only -Wall` (`lint_errors`), reads and synthesises it with `yosys read_verilog -sv` (`synth_errors`), builds and runs the four Icarus benches, and fails unless it sees every figure line of them and no lint or synthesis error. The figures are judged by signoff. The filter bench closes pll_core around the behavioural oscillator, prescaler, divide-by-2 and detector of benches/cosim/pll_behav.sv on a linear table (1.905 ns at band 12, fine 32, ffine 32, 250 ps a band, 6 ps a fine code, 0.35 ps a fine-fine unit), with `dcc_dec` held low.

| Case | Checks |
|---|---|
| settle_n14 .. settle_n21 | override start with a 1% offset and a 200 ps ref step: lock within 260 cycles of reset release, held 200 cycles, no wrong-sign integral step, lock only under tracking gains |
| search_n14 .. search_n21 | full start from reset: no `cal_fail`, no band retry, lock within 500 cycles, at most 182 cycles from RUN to lock, lock held |
| midway | fine span of 1.3 coarse steps and a target midway between two bands: no `cal_fail`, lock |
| unreachable_high, unreachable_low | table scaled so no band reaches N, above and below: `cal_fail` raised, lock low, no retry from band 0 or 15 |
| retry_fail | fine span of 0.7 coarse steps and a midway target: one band retry, then `cal_fail` |
| trim_in_loop | 44% input duty and 6 codes of comparator offset: the trim within half a code of the true centre at lock, `dtrim`, `dhalf` and `dchop` unchanged for 200 cycles in lock |
| kick_window_n14, _n15, _n21 | in lock no kick is on 1 ns after a ref edge, and kicks of both signs occur |
| ref_gap | a 1 µs gap of `ref` in stage 2: lock within 182 cycles after it returns |
| stages | four gain steps before tracking |
| ramp | natural period ramped 22 ps up and 44 ps down while locked: carries each way, no wrong-sign step of the integral path (the ramp's two codes weighted by its density), lock held |
| ki_fraction | ki_shift 6: the integral fraction takes at least 16 values, lock held |
| ref_stop | lock low 400 ns after `ref` stops, regained after it returns |
| freq_jump | 3% period step drops lock |
| wrong_count | divider slips to N = 17 with fb unchanged: lock falls and the frequency check keeps it low |
| wrong_s | divider at N = 20 where N = 21 is set, fb unchanged: the same |
| freq_jump_n14 | 3.5% period step at N = 14 drops lock within 200 cycles |
| track_start | kick sign follows the first decision, phase error shrinks |
| stage_start | ovr_stage 2 and a 3-unit step: RUN starts in stage 2, each kick is 16 units for m_len q4 cycles, lock follows |
| r_off | R 10 units above the true step: in lock, carries each way, no wrong-sign step, every learned R within 4 units of the true 17.1, lock held |

The r_off case replaces r_too_large, which checked that the step check saw wrong-sign carries with R = 20. With ramped carries a wrong R no longer makes a wrong-sign step in lock, so the step check can no longer be shown to fail that way.

`tb/tb_stage_step.sv` drives bb_filter alone with a made-up limit cycle of unequal runs (2 late and 4 early decisions, the mirror, and 3 and 3), once without a kick and once with one, so that the two step at the same decision. The difference of the integrals after the step must be the kick's mean to the lsb: stage 2 with 16 units for 2 `q4` cycles at N = 21 (+130, −130 and 0 lsb), the same for 4 cycles, which reach P − 1 and are cut to 14 ring cycles (−227), and stage 3 at N = 14 with 4 units for 2 cycles, which also reach P − 1 (−36). The steps out of stages 0 and 1 must carry 0. It prints `step_failures` and `step_cases`.

`tb/tb_duty_trim.sv` runs the trim search around a detector that settles 87% of a step each reference cycle and a comparator with an offset that changes sign with `dchop`. Its cases search the full range at 44%, 50% and 56% input duty with offsets of about ±5 and ±7 codes, a window of 12 codes around a nominal code in both directions, a window that misses the flip and a duty beyond the trim range (both must raise `miss`), equal flips that must end on a half code and flips a code apart that must end on a whole one, and an aborted search. The result must lie within half a code of the true centre, each flip within one code of its own, and every trial must be held at least four edges (`trim_failures`).

`tb/tb_reset.sv` holds pll_ctrl in reset with and without clocks, checks the reset codes, releases it into the searches, reads every field register back against the reset values of the register map, writes three registers with packed fields and r_carry with a value above 31, and checks the fields in the `ref` domain, then writes `ovr_en` and N and checks that the sequence restarted under override with the new P and S. It counts unknown output bits (`reset_unknowns`), reset codes that differ (`reset_code_errors`) and serial errors (`reset_serial_errors`). A bench must give `rstb` a falling edge, or Icarus never applies the asynchronous reset to the domains whose clocks are stopped during reset.

### Cases for the logic bench

The self-checking bench around the C++ model is built separately. Each part of the logic is meant to pass these of its cases:

| Part | Logic-bench case |
|---|---|
| band_search, pll_sequencer | target one step above a band's mid; an N that no band reaches, above and below, raising `cal_fail`; each corner's tables |
| pll_sequencer | target midway between two bands at a fine span of 1.3 coarse steps, with no `cal_fail` and no retry |
| fine_fll | N = 14 and 21 with the worst count phase |
| bb_filter | locked drift on the tt and ss fine tables with carries both ways across the largest and smallest steps; R deliberately 5 and 10 units off either way and 8 off one way; Ki below one unit |
| kick_timer | kick window against the ref edge at N = 14, 15 and 21 for both signs |
| freq_monitor | frequency jumps at N = 14 and 21; a mis-set S from reset and a divider that slips in lock |
| lock_detect | a `ref` gap during acquisition, with lock inside the lock-time limit afterwards |
| duty_trim | a simulated comparator offset in both directions |
| all | acquisition within 150 reference cycles at every N; lock time at every N and corner |

Results of tb/run.sh with the lock rule of changes in a row and recovery at twice lol_run, on the linear table. The two ngspice rows are from the logic before the stage step's kick mean, the abort on a write of N, the six-cycle ref timeout and the lock rule, and were not rerun.

| Run | Figures |
|---|---|
| tb/run.sh | lint_errors = 0, synth_errors = 0, filter_failures = 0, filter_cases = 36, reset_unknowns = 0, reset_code_errors = 0, reset_serial_errors = 0, trim_failures = 0, trim_cases = 14, step_failures = 0, step_cases = 14, 240 CPU seconds with the logic bench and its build |
| filter bench, override start, lock cycle from reset release | 100 to 178 over N = 14 to 21, against the limit of 260 |
| filter bench, full start, lock cycle from reset release | 334 to 365 over N = 14 to 21, 350 in the midway case |
| filter bench, ref_gap | lock 84 cycles after `ref` returns |
| filter bench, r_off | R of the step crossed both ways learned as 14 (true 17.1) |
| settle.py --linear, N = 21, 1% and 200 ps, 170 cycles | lock_cycle = 109, held = 1, no drop (148 and held = 0 before), 26 CPU seconds |
| link_check.py | link_errors = 0 over 162 lines and 27 trim lines, the trim at −0.5 after the search (equal flips at −1), code line 200 ps after the ref edge, 17 CPU seconds |

Both ngspice runs use the logic as benches/cosim/build.sh compiles it. Its wrappers still pass a 5-bit r_carry, and Icarus pads the sixth bit with 0.

## ngspice link

benches/cosim/build.sh compiles the logic for d_cosim (Icarus, `ivlng`) into build/cosim and writes the includes from benches/cosim/cosim_gen.py. ctrl.inc connects pll_core to these nets:

| Direction | Nets |
|---|---|
| in, through adc_bridge at 0.6 V | ref q4 early dec rstb ckmon, reg_FIELDk for each register bit |
| out, dac_bridge with 50 ps edges, then 2 kΩ | b0..b15 f0..f62 g0..g63 en p0..p2 s0 s1 cal restart lock cal_fail t0..t6 chop |

A deck sets each register field as `.param reg_FIELD`; `python3 benches/cosim/cosim_gen.py params n=21 ovr_en=1 ...` prints the lines with the reset values for the rest. trim_centre is given as its 7-bit two's complement there (120 for −8). `ckmon` must be driven, from CK in the loop decks. A high code line means the bit is 1, as in pll_ctrl. A code line changes about 200 ps after the rising `ref` edge (150 ps in the wrapper and the instance, the rest from the edge and the 2 kΩ). `benches/cosim/link_check.py` runs the logic in ngspice with 10 fF on each line and checks every line at reset and after the override load, the restart pulse, and that with fb leading the fine-fine count only falls. It then runs trim.inc with a comparator stand-in that reads the sign line and checks the reset code, both flips, the result and the chop line.

`benches/settle.py` runs the settling run of the split loop bench with the logic and the behavioural loop in one Icarus image:

```
python3 benches/settle.py --table TABLE.csv --n 21 --offset-pct 1 --ref-offset-ps 200 --cycles 100 --dir DIR
```

`--linear` writes and uses the linear table instead, `--band/--fine/--ffine` give the settled codes (found from the table when left out, and ffine may carry a fraction), `--r-carry` sets R, `--track --frac F` starts in tracking, and `--latency`, `--out-delay-ps` and `--pd-delay-ps` set the restart-to-fb latency in clk cycles and the prescaler and detector delays. The table holds either the band, fine and ffine tiers of the dco bench, or four `point` rows of one band (fine 0 and 63 against ffine 0 and 64, taken as bilinear). Lines starting with # are skipped. It is interpolated linearly between its points into a grid of band and fine against the fine-fine shift. The run prints `lock_cycle`, `held`, the settled codes and integral, and the phase of fb after the reference step, and writes DIR/settle.txt (ref, fb, lock, early, q4, restart) and DIR/ctrl_trace.txt (the logic's state at each ref edge). The bbpd is behavioural, and the transistor form is not built.

Three limits of ngspice 45 shape these decks:

- two Icarus instances in one run fail, so the behavioural loop shares the logic's image and reads its codes there;
- a bridge or d_cosim vector of about 200 nodes crashes the parser, so bridges come in groups of 32 and the settling image reads its register fields from DIR/regs.txt;
- a time step that ngspice rejects after the Icarus image has run past it loses input edges, so the settling deck has no capacitors and the instance delay (100 ps) exceeds its largest step (50 ps).
