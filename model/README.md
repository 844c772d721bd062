# Loop model

The loop model is an event-driven C++17 simulation of the closed abbey-strobe loop. The logic is the real pll_ctrl, Verilated and clocked on `ref` and `q4`. The analog blocks are replaced by the figures that their transistor decks give at the same corner:

- The oscillator steps one period at a time, T(band, fine, ffine), from the dco points of that corner. The period is read at the start of each cycle from the code lines as they stand then, and a random period error is added when a phase-noise estimate is given.
- The prescaler counts rising oscillator edges through the 4/5 stage, the swallow counter and the program counter, with `cal`, `restart` and the measured delays from the clock edge to `fb` and to `q4`.
- The bbpd is an arbiter between the rising `ref` and `fb` edges. `early` is 1 when `fb` rose first by more than the measured offset and is still high at the `ref` edge. Inside the measured aperture the decision is a seeded coin. `early` changes the measured delay after the falling `ref` edge.
- The code lines reach the blocks 200 ps after the logic's clock edge. This delay is assumed, because no netlist of the logic exists yet.
- `ck_mon` toggles at every rising oscillator edge, so the logic's frequency check counts CK.
- The dcc is represented by its decision only: `dcc_dec` is 1 when the trim, `dtrim` with its half code `dhalf`, is at or above a flip code (0 unless the corner gives `dcc_flip_code`). The trim search takes the same number of cycles wherever the flip lies, and lock waits for it.
- Registers are written through the serial port (`sclk` at 50 MHz, a 16-bit frame W, A6..A0, D7..D0 for each register that changed, `csb` high for one period between frames), and N is written last because that write restarts the sequence.

Because the model is the logic itself plus measured block figures, one description of the loop serves the model bench, the loop bench's comparison run and the logic bench.

## Oscillator table

The model reads rows of `tier,band,fine,ffine,period_ps,duty_pct`, either the `--points` output of benches/dco.py or the whole table of `make dco`. For each band it takes the fine sweep at the fine-fine count that most rows share, and the fine-fine sweep at the fine code that most of the other rows share. Rows of tier `probe` only place their band. Rows of tier `deck` are the whole transistor deck's own periods at fine-fine counts of one fine code (the loop bench's open runs); where a band has them, a least-squares quadratic through them takes the place of its fine-fine sweep.

- A band without both sweeps is visited only by the searches. Its period at fine 32 and fine-fine 32 is interpolated in the band between the swept bands and the probe rows, and it takes the mean fine and fine-fine slopes of the swept bands. A table of one swept band and no probe rows places the other bands a coarse step apart, taken as 63 fine steps over 1.6 (the plan's fine span), which only lets the searches run before an override start.

- Between measured codes a sweep is interpolated linearly. Outside them it continues from the end code with the least-squares slope of the whole sweep, never with a line through its two ends.
- The fine-fine sweep is applied as a shift that does not depend on the fine code. The model bench measures it at each operating fine code, where the loop runs.
- The commands `figures`, `lock` and `nstep` take each fine-fine sweep as the least-squares line through its points (`DcoTable::fit_finefine`). The model bench's points come from runs at 50 steps a cycle, whose 8-count segments disagree by up to 7 times, where the dco bench's tier run at 200 steps finds every step within 1.2 times the mean (doc/failures/model-finefine-flat-segment.md). The closed-run start and the logic bench read the sweeps as measured, on which their own judgements were set up. Fitted in the library, the sweep gave one drift case of the logic bench on the ss table three wrong-sign period steps of 1.52 ps against its 1.5 ps.
- The fine code counts the high `fine` lines and the fine-fine count the high `ffine` lines, so the kick and the sigma-delta line 63 move the period as they do on the ring.

## Oscillator noise

The phase noise of the free-running ring is given as two coefficients, L(f)·f² of the 1/f² part (`pn_white_dbc_hz2`) and L(f)·f³ of the 1/f³ part (`pn_flicker_dbc_hz3`), estimated at the 525 MHz code. The white part becomes an independent period error of σ = √(L·f²/f0³) each cycle. The flicker part becomes a fractional frequency error with the one-sided density h/f, h = 2·L·f³/f0², built from first-order sections two to a decade between 100 Hz and 50 MHz. Each section has the variance h·ln√10, and the sum follows h/f to within a fraction of a dB between the end poles.

Both parts are worked out at every cycle from the period that cycle runs at. Away from 525 MHz both coefficients move by 20·log(f0/525 MHz), which keeps the period jitter in proportion to the square root of the period, as in a ring whose stages keep their own noise. The white phase walk is then 2.5 ps rms a reference cycle at every N at tt. The estimate is a single point, so the scaling is an assumption.

## Figures

| Figure | Definition |
|---|---|
| `lock_time_us` | Worst time from reset release to the rising `lock`, over N = 14 to 21 and `--seeds` seeded reference phases each (`lock_phases`, 4,096 in the model bench), where `lock` must then hold for 24 cycles. The registers (N, R and `m_acq`) are written at reset release and the tracking gains 80 cycles later, so the time holds the searches, the trim search and about 1 µs of frames. A run that does not lock within 1,000 cycles, or whose `lock` falls within the 24 cycles, withholds the figure, and each such run is printed on its own line (`unlocked_run_nN`). The slowest start of each N is printed as `lock_time_nN_us` with its seed, `lock_time_seed_nN`, which `strobe-model lock --seed` runs again. |
| `lock_time_phases_us` | The same worst, printed by the model bench only when every N ran at least 4,096 phases and every run held lock. The project's row `lock_time_phases` holds it to 20 µs at every corner, because four phases a N, and then 64, passed at ss while further phases missed (design review, cases 47 and 53). |
| `bandwidth_mhz` | Worst over N of the −3 dB point of the jitter transfer from `ref` to `fb`. The reference is phase-modulated by a tone whose amplitude is the rms bbpd phase error of the locked loop, and the tone in `fb` is fitted by least squares at 13 frequencies from 0.1 to 11 MHz, over 4,000 reference cycles and at least 20 tone periods. The point is the highest frequency at which the gain still reaches 1/√2, interpolated in log frequency toward the next point, because the slow wander of some limit cycles pulls single low-frequency points under it. An N that is left out withholds the figure. |
| `rj_ps` | rms time error of the CK rising edges (every second oscillator edge) from 10 kHz to 12.5 MHz at N = 21, with the oscillator noise on. It comes from a Hann-windowed periodogram of 2^18 edges (1 ms) after a straight line is removed. |
| `limit_cycle_ps` | The same integral with the noise off, which is the bang-bang limit cycle alone. |

`rj_ps` includes the limit cycle, because in a noisy bang-bang loop the two cannot be separated. Jitter added by the dcc, the divider and the buffers is not included.

The transfer at each N starts from the first of four seeded runs that locks. Its rms phase error is taken over 4,000 cycles with the usual loss-of-lock checks. An N is left out when none of the four runs locks, or lock falls in that time or under a tone (`bandwidth_unlocked_n`), and when no tone reaches 1/√2 or the 11 MHz tone still does (`bandwidth_no_corner_n`), because the −3 dB point then lies outside the tones. Such a transfer withholds `bandwidth_mhz` alone and leaves the lock time and the jitter, which come from runs of their own, as they are. The flicker wander makes shorter records scatter: at N = 20 on the tt table of the clean-clone run, eight seeds gave 1.86 to 2.49 MHz with records of 1,000 and 1,500 cycles, and 1.92 to 2.29 MHz with 4,000. Under the tone the transfer runs then set `lol_run` to 63, which switches the run checks off, and `freq_tol` to 7, because a long run of equal decisions at a low tone frequency would otherwise restart the loop, which a transfer measurement cannot follow. These fields do not enter the loop's dynamics.

Every run starts from reset through the searches. `m_acq` is set to P − 1 (at most 4) and R to the whole number of fine-fine units in the measured fine step of the band that the table gives for the target, at most 31. These go out with N at reset release. The tracking gains for N (below) follow 80 reference cycles later, past the frame of N, because every frame ahead of N lets the search run longer at the reset N (doc/failures/model-register-frames-before-n.md). The figures command prints the band each run locked in, and `unswept_lock_runs` counts the runs that locked in a band without sweeps.

A write of N does not stop a band search that is under way (doc/failures/logic-rerun-during-search.md), so an override start is written only after the searches have locked.

## Loop against the oscillator noise

The tt estimate of the ring (L·f² = 16.4 dBc·Hz², L·f³ = 79.7 dBc·Hz³) gives 0.55 ps of white period error at 525 MHz, a phase walk of 2.5 ps rms a reference cycle, and a flicker corner at 2.1 MHz. The loop bandwidth may not exceed 2.5 MHz, so the loop cannot hold the flicker wander below that corner. We therefore design the loop to live with about 10 ps rms of phase error at the bbpd, and the lock rules to accept it.

- **Detector gain.** With noise the bbpd acts as a gain K = √(2/π)/σ, where σ is the rms phase error at its input. A decision moves the phase two reference edges later, because the kick runs in the next frame and the integral acts from the next edge. With a proportional loop gain g = K·θp a cycle, this latency puts the −3 dB point of the transfer near 2.5 MHz at g ≈ 0.3, and the peaking grows fast above that. The bandwidth tone has the amplitude σ, which lowers K by √1.5 during the measurement. The model's transfer runs about 20% above this linear estimate.
- **Starting kick.** The kick θp must stay near 0.4σ. With σ of 9 to 11 ps this is about 3 ps, 4·kp·m_len·u, where u is the mean fine-fine unit of the band of N. At tt u is 0.24 ps in bands 10 and 11 and 0.32 to 0.34 ps in bands 12 and 13, so one setting cannot serve every N (doc/failures/loop-gain-band-unit.md). The gains are set for each N: kp is the whole number nearest 3 ps/(4u), with m_len = 1. At tt this gives kp 3 for N = 14 to 19 and kp 2 for N = 20 and 21. This kick holds through acquisition, and it is where the kick gain starts.
- **Kick gain.** A fixed kick cannot serve every corner, because σ follows the ring's noise (the flicker part is 5.9 dB higher at ss than at tt) and the unit at the code differs from the band's mean by up to 2 times. With the fixed kick the transfer read 1.4 to 2.75 MHz over N at tt, 1.0 to 4.3 MHz at ff, and no N held lock at ss (doc/failures/loop-bandwidth-corner-noise.md). The logic now steers the tracking kick to hold the rate of decision changes at `kick_target` (11) in 64 decisions (rtl/README.md, Kick gain). The rate falls as the loop gain falls against the noise, and in the fixed-kick sweeps below one curve of transfer against rate served all three corners. A run of 12 doubles the kick, and before lock a run of 24 quadruples it, and the level stays at or above one unit and four times the integral's phase step. Because of that floor m_len is 1: at m_len 2 one unit lay above the kick that the noise asked for at N = 20 and 21 at tt.
- **Integral.** A decision moves the phase by N·u·2^-ki_shift a reference cycle through the integral. At about 0.42 ps (ki_shift 4 at tt) the loop's natural frequency lies near 0.7 MHz with a damping of about 0.5, which shows as 1.2 to 1.4 of peaking at 0.5 to 1 MHz in the transfer. ki_shift also sets the gains of acquisition stages 1 to 3, and at 3 the ff loop at N = 17 did not lock (doc/failures/loop-ki-acquisition.md), so it stays at 4 or above.
- **Runs of decisions.** The remaining phase error rests on components near 0.5 to 1 MHz, whose half periods are 12 to 25 reference cycles. In 50,000 locked cycles at every N and two seeds the longest run of equal decisions was 46 (N = 16), and no two runs in a row were both longer than 38 (a scratch command around `Loop`). Many 32-decision windows hold fewer than 6 changes.
- **Lock rules.** One long run therefore no longer drops lock (doc/failures/loop-lock-rule-noise.md). Lock falls on two runs in a row longer than `lol_run` (48), on one run longer than twice `lol_run` or one that fills the 6-bit count, on a wrong frequency count and on a lost reference. It rises on two decision changes in a row that each end a run of at most 30 decisions, because at ss a loop that holds phase makes runs of 20 to 45 decisions until the kick gain has risen (doc/failures/model-lock-rule-ss.md), and two such runs of a slip mean an error above 1.6%, which the `q4` count refuses. A phase that slips at a frequency error δ gives runs of about 1/(2δ), so the run checks catch slips under 1.04%. The frequency checks (CK against 8N and `q4` against 64P, 3 counts) catch the larger errors, such as the 3.75% jumps and the divider slipped to 20 or 22 in the logic bench, and the reference watch catches a stopped reference. Slips from 1.04% to 1.17% at N = 16 to 19 and to 1.56% at N = 14 and 15 that start after lock are left to neither check.
- **Jitter.** CK's random jitter is close to σ at the bbpd, because the loop leaves the noise above its bandwidth as it is and the limit cycle (3.0 ps without noise) adds little.

Without noise (ss and ff, before they had an estimate) the tone is as small as the limit cycle, K is large and the bandwidth reads 4 to 6 MHz. Those figures say nothing about the loop with its noise.

### Attempts

Each row is one design of gains and lock rules at tt with the phase-noise estimate, on the table and block figures of the clean-clone run of `make check` unless it names the model bench.

| Attempt | Gains and lock rules | `lock_time_us` | `bandwidth_mhz` | `rj_ps` | Run |
|---|---|---|---|---|---|
| 1 | reset gains (kp 1, m_len 2, ki_shift 4), lock falls on one run over 16, noise at the period of the start band | 39.91, 18 of 32 unlocked | not measured | not printed | model bench in the clean-clone run |
| 2 | the same, noise at the period it runs at with L·f² held at every frequency | 39.91, 11 unlocked | 2.065 (only N = 20 held lock) | not printed | `strobe-model figures` |
| 3 | one setting for every N (kp 1 to 3, m_len 1 to 3, ki_shift 3 to 5), lock falls on one run over 40, noise moved by 20·log f0 | 43.11 with one run unlocked (N = 14) at the best bandwidth; 23.57 at the best setting without unlocked runs | 2.152 (kp 1, m_len 2, ki_shift 4); 3.275 without unlocked runs (kp 1, m_len 3, ki_shift 4) | 9.947; 8.679 | `strobe-model figures --reg` |
| 4 | gains from the mean unit of each band (kick 2.7 ps), new lock rules | 18.45 | 1.981, N = 17 left out as lock fell in its untoned run | 9.947 | `strobe-model figures --kick-ps 2.7` with the band's mean unit |
| 5 | gains from the unit around the code (kick 3.0 ps), new lock rules, `lol_run` 40 | 18.45 | 1.981 | 9.947 | model bench, first run below; with `--seed-base` 10, 20 and 30 the lock times were 20.85, 28.89 and 22.49 µs |
| 6 | 5 with the logic of the sequencer, kick and frequency work merged, gains from the band's mean unit, `lol_run` 48, the fine-fine sweep fitted | 15.61 | 1.899 | 11.447 | `strobe-model figures`; with `--seed-base` 10, 20 and 30 the lock times were 17.21, 17.41 and 15.41 µs and the bandwidths 1.776, 2.127 and 2.010 MHz; the model bench, second run below |

The attempts below ran on the retrimmed dco, at each corner on the table, block figures and phase-noise estimate of the last model bench run (tt: L·f² = 16.2407 dBc·Hz², L·f³ = 78.1068 dBc·Hz³; ss: 16.7432 and 83.9761; ff: 14.71 and 76.79), with `strobe-model figures` at seed base 0 unless the row says otherwise. Each cell gives tt / ss / ff. "Falls" counts lock falls in 10,000 cycles past lock over N = 14 to 21 and 8 seeds (`strobe-model lock --after 10000`).

| Attempt | Gains and lock rules | `lock_time_us` | `bandwidth_mhz` | `rj_ps` at tt | Run |
|---|---|---|---|---|---|
| 7 | 6 on the retrimmed dco | 15.81 / 23.41 / 17.01 | 2.750 / none held lock / 4.285 | 7.478 | the committed state, reproduced; falls 0 / 91 / 0 |
| 8 | fixed kick kp 1 to 6 with m_len 1 at every N | 13.6 to 21.1 / 14.1 to 43.1 / 13.9 to 31.9 | 0.6 to 5.8 at each corner | | `--reg kp=K,m_len=1`; the transfer against the rate of decision changes in the untoned run fell on one curve at all three corners (1.2 to 1.55 MHz at 0.18 to 0.20, 2.0 to 2.9 MHz at 0.21 to 0.24, 3.4 to 3.9 MHz at 0.25 to 0.27), and lock fell in the untoned run below a rate of about 0.15 |
| 9 | kick gain, target 13 of 64, no run boost, level floor a quarter unit | 15.81 / 18.93 / 17.01 | 2.631 / 2.713 / 2.734 | 8.926 | rate held at 0.20 to 0.21 at every corner and N; the tone lowers the rate, so the kick gain raises the loop gain under it and the transfer reads higher than a fixed kick of the same untoned rate |
| 10 | 9 with targets 9 to 12 | 15.81 / 18.93 to 19.21 / 17.01 | 2.484 / 2.474 / 2.501 at 12; 2.244 / 2.279 / 2.360 at 11 | 10.008 at 12; 11.144 at 11 | `--reg kick_target=T`; at 11 one N at tt lost lock in its untoned run, and falls were 2 / 4 / 1 at 11 and 0 / 1 / 0 at 12 |
| 11 | 10 at target 11 with the kick doubled on a run of 12 | 15.57 / 17.77 / 17.01 | 2.264 / 2.233 / 2.320 | 10.709 | no falls at targets 10 to 12; boosts at 8 and 16 and windows of 128 gave the same within 0.1 MHz; the filter bench's noiseless ramp case lost lock, because the level fell to its floor |
| 12 | 11 with the level floor at kp/2 | 15.57 / 17.77 / 17.01 | 2.296 / 2.233 / 2.426 | 9.773 | the ramp case passes; at ff N = 14 sits on the floor, and a floor of 3kp/8 failed the ramp case again |
| 13 | 11 with the level floor at four times the integral's phase step | 15.57 / 17.77 / 17.01 | 2.294 / 2.233 / 2.319 | 10.275 | no falls; with `--seed-base` 10, 20 and 30 the lock times were 17.85, 16.13, 16.01 / 18.09, 17.93, 16.57 / 17.33, 16.61, 17.01 µs and the bandwidths 2.210, 2.229, 2.228 / 2.203, 2.080, 2.181 / 2.373, 2.304, 2.339 MHz; the logic bench's drift cases gave 3 misses of 1.50 to 1.54 ps wrong-sign period steps against 1.5 ps, because the noiseless level of 0.66 units dithered the kick to 0 in a third of the frames, and a floor of six times gave 1 miss |
| 14 | 13 with the kick taken in the decision's own cycle, a level floor of one unit as well, and m_len 1 in the gain rule | 15.21 / 17.77 / 17.29 | 2.187 / 2.097 / 2.333 | 9.376 | the present design; no falls; the logic bench passes; with `--seed-base` 10, 20 and 30 the lock times were 16.17, 15.13, 16.01 / 18.49, 18.33, 15.81 / 17.25, 17.13, 17.13 µs, the bandwidths 2.221, 2.218, 2.227 / 2.161, 2.087, 2.066 / 2.371, 2.352, 2.357 MHz, and `rj_ps` at tt 9.194, 9.548, 9.308 |

The kick gain trades jitter for bandwidth. Without the tone the loop now runs at a rate of about 0.17, below the 0.24 at which the fixed kick ran N = 21 at tt, so `rj_ps` at tt rose from 7.48 to 9.4 ps while the transfer fell from 2.75 to 2.19 MHz. On attempt 13 a stronger integral (`--integral-ps 0.8`) gave 10.39 ps at tt against 10.28 and did not help.

In attempt 5 the slow cases sat on a nearly flat segment of the measured fine-fine sweep (0.53 ps over counts 16 to 24 in band 13), where the loop has almost no gain until the integral leaves it, and the same segments gave N = 20 a larger kick and bandwidth than N = 21. Its `rj_ps` of 9.947 ps came partly from the steeper segment at the code of N = 21 (0.37 ps a count). With the sweep fitted, five seeds at N = 21 gave 10.47 to 11.71 ps.

## Build and test

`make model-build` lints pll_ctrl with `verilator --lint-only -Wall`, Verilates it into build/model through CMake and builds the library `strobe_model`, the tool `build/model/strobe-model` and the unit tests, and runs them. Verilated files are generated in the build tree only.

| Test | Known answer |
|---|---|
| dco | periods at measured codes, interpolation across a graded fine tier, the least-squares slope outside the sweep, the fine-fine sweep as the least-squares line with one point 2 ps off, the code for a period, a band placed between a swept band and a probe row or a coarse step from a lone swept band, and garbled, short or out-of-range rows that must fail |
| prescaler | N edges a frame for N = 14 to 21 with S sub-cycles of 5, q4 at exactly a quarter of the clock with `cal`, the first `fb` edge N plus the latency after `restart`, a forced modulus |
| bbpd | early for `fb` ahead of the offset and not behind it, in both signs of the lead and of the offset, a coin inside the aperture only, the sign of the phase error |
| jitter | a tone in and out of the band, white samples, a ramp removed, the phase-noise integral worked by hand, the white period error against √(L·f²/f0³) and at half the period, the edge jitter of a free-running ring against the integral of its own phase-noise curve, the same for a source set up at a period 1.7 times longer, and an estimate made at twice the frequency moved down by 6.02 dB |
| kick_gain | the Verilated kick_gain on made-up decision sequences: target 0 holds kp, runs of 8 raise the level by 3/32 a window and runs of 2 lower it by 21/32 (both signs), runs of 5 and 6 hold it, the floor at N = 14 for ki_shift 4 and 3 and kick_len 2, a run of 12 doubles the kick and a run of 11 does not (both signs), before lock a run of 24 quadruples it and a run of 23 does not, in lock a run of 24 only doubles it (both signs), the quadrupled kick stops at 15 units, the level follows kp outside tracking and returns to it on a new sequence |
| lock_detect | the Verilated lock_detect on made-up decision sequences, each in both signs: lock rises on two changes in a row within `lock_window` and a right count, and not without the count, the trim or tracking gains, runs of 30 lock and runs of 31 or 48 do not, a long run starts the count again, isolated runs of 49 to 62 keep it and a run of 63 drops it, two runs in a row over `lol_run` drop it and runs of `lol_run` or a short run between long ones do not, a run of twice a smaller `lol_run` drops it, `lol_run` = 63 switches the run checks off, a wrong count or a lost reference drops it, recovery before lock at twice `lol_run` (48, 62 and 16), counted past 63 |
| loop | the period of a held override code on CK, lock at N = 21 from reset, a slip of one oscillator period a cycle with the prescaler forced to N − 1, loss of lock on a stopped reference and its return, no lock with a fine-fine tier of the wrong sign, a small frequency step absorbed in lock, band 12 kept by the searches for 1905 ps |
| runs | made-up lock sequences held for the 24 cycles, one cycle short of them and never locked; the worst lock time given by held runs and withheld by one that drops early or late or never locks; a model loop at N = 20 whose reference stops inside the hold; the −3 dB point interpolated by hand, a low tone pulled under 1/√2, and no point for flat transfers above and below 1/√2, one whose highest tone still reaches it and one with a NaN; the worst bandwidth withheld by a missing or NaN N |

## Library

The logic bench and the loop bench can use the model through `loop.hpp`.

| Call | Action |
|---|---|
| `Corner` | the dco table (`DcoTable`), `PrescalerFigures`, `BbpdFigures`, `PhaseNoise` and the code delay; `read_corner(table, figures)` fills it from the two files that the model bench writes |
| `Loop(corner, seed)` | a loop in reset; the seed sets the bbpd coin and the oscillator noise |
| `write(Registers, rerun)` | writes register fields by name (`Registers::set("n", 18)`) through the serial port, before `start()` (sent at reset release) or while running; with `rerun` false N is not written and the sequence goes on |
| `start(first_ref_ps)` | holds reset for two reference cycles and releases it a quarter cycle after a falling `ref` edge |
| `cycle()`, `run(n)` | runs one or n reference cycles and returns a `CycleRecord` each: time of the `ref` edge, phase error (`ref` minus the nearest `fb` edge, ps), the decision, and the code lines and `lock` after the logic has acted on the edge |
| `ref_gap(n)` | the next n rising `ref` edges are missing |
| `period_step(ps)` | every oscillator period from now on is longer by this |
| `force_modulus(n)` | the prescaler divides by n whatever `p` and `s` say (a wrong S), 0 to follow them again |
| `ref_step(ps)`, `ref_modulation(ps, hz)` | a reference phase step, or a sinusoidal reference phase modulation |
| `align_after_restart(ps)` | places `ref` this far behind the first `fb` edge after `restart` falls |
| `record_ck(true)`, `ck_edges()` | CK edge times for jitter |
| `ctrl()` | the adapter of the Verilated pll_ctrl, with `sdo()` for reading registers |
| `LockWatch`, `worst_lock_time_us`, `corner_frequency_mhz`, `worst_bandwidth_mhz` (`runs.hpp`) | the judgements of the figures: whether a run locked and held, and the worst figures, each empty when a run behind it failed |

## Commands

```
strobe-model COMMAND --table TABLE.csv --figures FIGURES.txt [options]
```

The figures file holds `name = number` lines: `fb_delay_ps`, `q4_delay_ps`, `latency_extra` (clock edges from `restart` falling to the first `fb` edge, less N), `bbpd_offset_ps`, `bbpd_aperture_ps`, `clk_to_early_ps` and, if given, `code_delay_ps`. Each can also be given as an option of the same name with dashes (`--fb-delay-ps 557.6`), which wins over the file, and without `--figures` all six options are needed. `--pn-white` and `--pn-flicker` switch the oscillator noise on. The tool exits with 2 on a bad input or a loop that cannot run, and with 1 on a bad command line.

| Command | Prints |
|---|---|
| `figures [--n-low 14 --n-high 21 --seeds 4 --seed-base 0 --jitter-n 21 --bandwidth 1 --kick-ps 3.0 --integral-ps 0.416 --reg FIELD=VALUE,...]` | the start code, fine step, fine-fine unit, R and tracking gains at each N, lock time at each N and the worst (each failed run on its own line in place of them), the transfer at each N with the rms phase error and the share of decisions that change (`pd_change_rate`) in its untoned run, and the worst bandwidth (not printed when an N is left out), `limit_cycle_ps`, and with noise `rj_ps` and the free-running ring's jitter in the same band; `--seed-base` moves every seed, `--kick-ps` and `--integral-ps` set the targets of the gain rule, and `--reg` writes other register values with the gains, for trials |
| `lock --n N [--seed S --trace FILE --after C --reg FIELD=VALUE,...]` | lock cycle and time of one run, and a CSV of every cycle; `--after` runs C more cycles and prints each cycle at which lock fell |
| `step` (below) | the phase error at each reference cycle of the closed transistor run's start |
| `nstep --n N --to M --out FILE.csv [--cycles 1000]` | the response to a change of N in lock, with the tracking gains of M written with it |

### Closed-run start

The loop bench runs the model from the same start as its closed transistor run and compares the two phase-error trajectories. The model first locks through the searches, then writes the override and places `ref` behind the first `fb` edge after `restart`:

```
strobe-model step --table T --figures F --n 21 --band 14 --fine 33 --ffine 31.40 \
    --stage 2 --step-units 3 --ref-offset-ps 20 --cycles 10 \
    --fb-delay-ps 557.6 --q4-delay-ps 168.9 --latency-extra 0 --deck-period-ps 1904.1
```

| Option | Meaning |
|---|---|
| `--band --fine --ffine` | start code; `--ffine` carries the fraction that goes into `ovr_frac` |
| `--deck-period-ps` | the deck's own period at that code; the table is shifted to meet it |
| `--step-units` | frequency step in fine-fine units, added to the start integral (the start period is then off by the step) |
| `--stage` | start gain stage, 0 to 4 (4 is `ovr_track`, 1 to 3 need the logic's `ovr_stage` field) |
| `--ref-offset-ps` | `ref` placed this far behind the first `fb` edge after `restart` |
| `--cycles` | reference cycles printed after that edge |
| `--fb-delay-ps --q4-delay-ps --latency-extra` | the measured prescaler figures, in place of those in the figures file (the bbpd figures likewise) |
| `--offset-pct` | optional further period offset in percent, for a settling run from an off-frequency start |
| `--divider-alternation-ps` | the deck's difference between successive ring cycles, which the divide-by-2 causes by loading the ring differently in its two states |
| `--ck-rises-at-fb` | the divide-by-2's state at the first `fb` edge (1 if CK rises there), which sets the phase of that alternation |

Each cycle prints `cycle K error_ps E early D fine F ffine G lock L`, where E is `ref` minus `fb` in ps (positive when `fb` leads). Cycle 0 is the aligned edge, and cycles 1 to C follow. The run ends with `lock_cycle` and `held_to_end`.

## Model bench

`benches/model.py` is the command bench `model`, with every block in its cell list. At each corner it measures through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` only what the model reads, one ngspice run at a time:

1. The band and fine code of each N, recorded for each corner in benches/model_codes.csv. benches/model_codes.py (`make model-codes`) writes the file from the bench's own probe search, which it runs with `MODEL_SEARCH=probe`. The probe measures four dco points: band 11 at fine 16 and 48 for the fine slope, which the keepers make the same in every band, and bands 7 and 15 at fine 32. A quadratic in the band then places each target period of N = 14 to 21 in a band and a fine code. The file puts each N in the band where the model's loop locked in that run. In the probe's own band it keeps the probe's code, moved where the bench moved its sweep (step 2), and where a moved sweep still missed, the fine code at which the target lies between the measured codes of its band. In another band it takes the fine code at lock. A corner where the runs of one N locked in different bands, or one did not lock, is left out, so the bench probes there (below).
2. One points run for every N: the fine codes within 1 of its code at fine-fine 32, and fine-fine 16 and 48 at its code (fine-fine 16, 24, 40 and 48 at N = 21), 42 points in all. The model reaches one fine code past a sweep on its slope, with the fine-fine count anywhere in 16 to 48. A recorded code whose sweep does not reach its target is placed by the probe instead, and the bench prints that it fell back, as it does for a corner that the file does not hold. A target that is still out of reach moves its sweep in one more run.

The time step of a dco points run follows its fastest code, and it moves every period of the run by up to 1% (band 10, fine 16 read 2869.6 ps in a run that held band 13 and 2894.1 ps in a run of band 10 alone). The table therefore takes its sweeps from the runs of step 2 only, and an extra run repeats the fastest code of the first one so that it takes the same step. This fails when the extra run holds a faster code. At ff the probe placed N = 21 six fine codes slow, and the moved sweep ran at 36.3 ps against 37.0 ps and read the repeated code 4.7 ps shorter. With the recorded codes every sweep lies in one run.

When the probe runs, its points go into the table as rows of tier `probe`, which only place the bands that the searches visit. Without them the model places those bands from the swept ones. At tt and ss the band each N locks in stays the same, but the searches pass through the unswept bands at other periods, so every seeded run takes another path (below).
3. The prescaler at N = 21 on a 525 MHz clock: the delays from the clock edge to `fb` and to `q4`, and the clock edges from `restart` falling to the first `fb` edge.
4. The bbpd flip search: offset and aperture by bisection to 0.08 ps, and the delay from the falling `ref` edge to `early`.
5. `strobe-model figures` with the table and figures it wrote (model_table.csv and model_figures.txt in its run folder).

The phase-noise coefficients come from benches/osc_noise.py, or from `--pn-white` and `--pn-flicker` when the bench is run by hand. The bench fails when the estimate is missing or failed, as it does when any other input run fails, after it has printed the figures it has. Without noise the transfer runs with the limit cycle alone, which gives a smaller tone and so a wider bandwidth, and the lock time does not see the wander. The bench gives osc_noise.py the operating code of N = 21, the centre of its sweep, at fine-fine 32 (`--code`), because the neighbouring code that read nearest 525 MHz in the points run stopped the estimate at tt (failure note "osc_noise: a singular matrix in gmin stepping at band 13, fine 36"). osc_noise.py run alone searches for its own code.

`make model CORNER=tt` runs the bench through `signoff sim` and keeps its output in build/model/result_tt.txt. `make model N=18 STEP=19` then locks at N = 18, writes N = 19 in lock and records the trajectory (phase error, codes, period and `lock` each cycle) in build/model/step_18_19_tt.csv, with a short result in build/model/step_18_19_tt.txt: the cycles at which lock fell and returned, the settling time (from the write to the return of lock) and the largest phase error over the 24 locked cycles that end the run. The write of the new N restarts the searches, as it does on the chip.

## Results

The model bench ran twice at tt through `make model CORNER=tt` (`signoff sim` of the bench `model`), with the phase noise of benches/osc_noise.py (L·f² = 16.3958 dBc·Hz², L·f³ = 79.6841 dBc·Hz³, 0.549 ps of white period error at 525 MHz). The first run was attempt 5, and the second attempt 6, the present design. The ss and ff figures come from `strobe-model figures` with the present design on the tables and block figures that the model bench measured in the clean-clone run of `make check`. ss and ff have no phase-noise estimate, so they are noiseless. osc_noise.py costs about 570 CPU seconds a corner, and it was not run at ss and ff.

| Figure | tt, first run | tt, second run | ss | ff |
|---|---|---|---|---|
| `lock_time_us`, worst N | 18.45 (N = 21) | 15.61 (N = 15) | 16.37 (N = 15) | 15.85 (N = 14) |
| unlocked runs of 32 | 0 | 0 | 0 | 0 |
| `bandwidth_mhz`, worst N | 1.981 (N = 20) | 1.899 (N = 14) | 6.351, noiseless | 6.553, noiseless |
| rms phase error at the bbpd, ps | 9.2 to 12.5 | 8.6 to 13.2 | | |
| `rj_ps` at N = 21 | 9.947 | 11.447 | | |
| `limit_cycle_ps` at N = 21, noiseless | 3.031 | 2.983 | 2.709 | 3.409 |
| tracking gains (kp, m_len, ki_shift) | 3, 1, 4 at N = 14 to 16; 2, 2, 4 at N = 17; 1, 2, 4 at N = 18 to 21 | 3, 1, 4 at N = 14 to 17; 1, 2, 4 at N = 18 to 21 | 1, 2, 4 at N = 14 to 16; 3, 1, 4 at N = 17 to 20; 1, 1, 5 at N = 21 | 5, 1, 4 at N = 14, 19, 20; 3, 1, 4 at N = 15 to 18; 1, 2, 4 at N = 21 |
| CPU of the bench, s | 979.8 | 1075.9 | 5.3 (model only) | 6.5 (model only) |

Both tt runs meet the specification's rows for lock time (20 µs), bandwidth (2.5 MHz) and random jitter (15 ps). The 10 ps stretch is met by the first run and missed by the second, whose fitted fine-fine sweep gives N = 21 a kick of 2.5 ps where the measured segment at its code gave 3.0 ps. The CPU figures come from a machine loaded to 10 to 12 processes on 8 cores. The same tt table without noise gives 14.65 µs and 6.437 MHz, so the bandwidth of the ss and ff rows says nothing about the loop with its noise.

After these runs the keepers were retrimmed and the bench was given the phase-noise estimate at every corner, because osc_noise.py finds its own code at ss and ff (about 600 to 700 CPU seconds a corner). The runs on the final dco gave these figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| phase noise, L·f² and L·f³ | 16.24 dBc·Hz², 78.11 dBc·Hz³ | 16.74 dBc·Hz², 83.98 dBc·Hz³ | 14.71 dBc·Hz², 76.79 dBc·Hz³ |
| `lock_time_us`, worst N | 15.81 (N = 15) | 23.41 (N = 14) | 17.01 (N = 19) |
| `bandwidth_mhz`, worst N | 2.750 | not printed, no N held lock through the transfer runs | 4.262 (N = 14) |
| `rj_ps` at N = 21 | 7.478 | not printed | 7.129 |
| `limit_cycle_ps` at N = 21 | 4.031 | 2.848 | 3.002 |
| CPU of the bench, s | 1180.1 | 847.1 | |

tt and ss come from `signoff sim signoff/pll.toml model` at each corner. The ff bench run timed out at 30 minutes on a machine loaded to 11 processes, after it had written its table and block figures, so the ff column comes from `strobe-model figures` on those files with the ff estimate of a separate osc_noise.py run (675 CPU seconds). The bench's time limit is now 50 minutes. The gains were designed on the tt estimate, and at ss, where the flicker part is 5.9 dB higher, the loop misses the lock time at N = 14 and no transfer run holds lock.

With the kick gain (attempt 14) the same tables, block figures and estimates gave these figures through `strobe-model figures` at seed base 0.

| Figure | tt | ss | ff |
|---|---|---|---|
| `lock_time_us`, worst N | 15.21 (N = 14) | 17.77 (N = 21) | 17.29 (N = 19) |
| unlocked runs of 32 | 0 | 0 | 0 |
| `bandwidth_mhz`, worst N | 2.187 (N = 20) | 2.097 (N = 15) | 2.333 (N = 14) |
| `bandwidth_unlocked_n` | 0 | 0 | 0 |
| rms phase error at the bbpd, ps | 9.3 to 10.4 | 14.3 to 16.0 | 7.1 to 8.6 |
| share of decisions that change, untoned | 0.173 to 0.178 | 0.163 to 0.171 | 0.173 to 0.189 |
| `rj_ps` at N = 21 | 9.376 | 14.615 | 8.416 |
| `limit_cycle_ps` at N = 21, noiseless | 2.397 | 2.841 | 2.739 |
| CPU of `strobe-model figures`, s | 12.7 | 12.2 | 12.6 |

The model bench through `signoff sim signoff/pll.toml model` measured its table, block figures and phase-noise estimate again and gave the same figures at ss (17.77 µs, 2.097 MHz, 0 unlocked N) and at tt (15.21 µs, 2.187 MHz, `rj_ps` 9.376), with 785.6 and 1098.1 CPU seconds from process accounting. At ff its own estimate (14.7071 dBc·Hz², 76.7865 dBc·Hz³, against the rounded 14.71 and 76.79 above) gave 17.29 µs, 2.324 MHz (N = 14) and 0 unlocked N, with 1537.2 CPU seconds. The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, 1884.0 CPU seconds) on this logic kept `locked` at 1, with the settling run locked at cycle 112 and held.

On the first dco, and on the redesigned dco before this work, the bench gave at tt 28 and 18 of 32 runs unlocked with the phase-noise estimate, which attempt 1 records.

### Figures withheld past failed runs

With a failed run withholding the lock time and a left-out N the bandwidth, the bench ran once at tt (`make model CORNER=tt`), on the dco with cell 15 drawn wider and on the recorded codes. It measured its 42 points in one run of 9,451 time points, and the estimate at band 13, fine 37 (526.38 MHz) gave L·f² = 16.0799 dBc·Hz² and L·f³ = 78.343 dBc·Hz³. The prescaler took 4,730 time points, the osc_noise.py reference run 657 and its kick run 11,161 (42,657 Newton iterations), and its noise run 5,118 iterations.

| Figure | tt |
|---|---|
| `lock_time_us`, worst N | 15.85 (N = 14) |
| unlocked runs of 32 | 0 |
| `bandwidth_mhz`, worst N | 2.242 (N = 20) |
| `bandwidth_unlocked_n`, `bandwidth_no_corner_n` | 0, 0 |
| `rj_ps` at N = 21 | 9.345 |
| `limit_cycle_ps` at N = 21, noiseless | 2.147 |
| `cpu_s` of the bench | 1200.8 |

Every run held lock and every N had a −3 dB point, so the change prints the same figures as before. `strobe-model figures` built from the previous commit gave every line of the bench's model.log on the same table, block figures and estimate, and lacked only `bandwidth_no_corner_n`. The figures differ from the recorded tt run above (14.89 µs, 2.216 MHz, 9.280 ps) because the wider cell 15 moved the table and the estimate (16.2407 dBc·Hz² and 78.1068 dBc·Hz³ before). On this table with a larger noise (L·f² of 30 and 31 dBc·Hz², L·f³ of 92 and 93 dBc·Hz³) the previous build printed 1.190 and 1.096 MHz with 3 and 4 N left out, and at L·f² of 33 to 35 dBc·Hz² (L·f³ of 95 to 97 dBc·Hz³) 43.11 µs with 5 to 9 runs unlocked. This build withholds both figures there.

### Recorded operating codes

benches/model_codes.csv now comes from three probe runs on the dco whose fine-fine units sit on the loop stage: `signoff sim signoff/pll.toml model --corner C` with `MODEL_SEARCH=probe` at tt, ss and ff, one core each, then `python3 benches/model_codes.py --collect tt ss ff`. Two N locked outside the probe's band in every seed and took the code at lock: at ss N = 20 in band 14, fine 9 (probe: band 15, fine 52), and at ff N = 15 in band 8, fine 47 (probe: band 7, fine 8). The probe runs gave `lock_time_us` 17.57, 17.81 and 16.81, `bandwidth_mhz` 2.263, 2.296 and 2.510, and `rj_ps` 9.394, 14.569 and 7.399 at tt, ss and ff, on a machine running other work (`cpu_s` 661, 591 and 987). The ff bandwidth of the probe run comes from N = 15, whose sweep lay in band 7 while its loop locked in band 8. The rest of this section and its tables describe the runs on the dco before, with the units on the stage from n1 to n2.

We recorded the operating codes from the bench's own probe search and ran the bench from them. benches/model_codes.csv comes from three runs of `signoff sim signoff/pll.toml model`, each with the probe: at tt and ff on the bench of commit f8741a4, whose probe search is the one that `MODEL_SEARCH=probe` runs (its osc_noise.py already printed the ngspice counts below and searched for its own code), and at ss through `python3 benches/model_codes.py ss`. `python3 benches/model_codes.py --collect tt ss ff` then wrote the file from the three run folders.

The first generator left out a corner where the model's loop locked an N in another band than its recorded code. At ff N = 14 was placed in band 6 and locked in band 7, and N = 15 was placed in band 7 and locked in band 8, in every seed. The probe run's table held points in those bands only because the sweeps of N = 15 and 16 lay there twice, once where the probe had placed them and once where they moved. A first ff file recorded the codes in the probe's bands. Its table held one sweep in band 7, that of N = 15, from which the model had to reach the code of N = 14, and one of four runs at N = 14 did not lock (43.11 µs). The bench therefore ran the probe at ff until the generator took the band from the loop (below, "Codes at lock").

| | tt, probe | tt, recorded | ss, probe | ss, recorded | ff, probe | ff, recorded (withdrawn) | ff, final (probe) |
|---|---|---|---|---|---|---|---|
| dco points runs, points | 3, 57 | 1, 42 | 2, 42 | 1, 42 | 3, 82 | 1, 42 | 3, 82 |
| time points of the dco points runs | 15,492 | 9,461 | 11,009 | 9,187 | 21,727 | 10,062 | 21,727 |
| code of the phase-noise estimate | 13, 37, 32 (own search) | 13, 37, 32 | 15, 47, 32 (as its own search found before) | 15, 47, 32 | 11, 42, 32 (own search) | 11, 41, 32 | 11, 41, 32 |
| frequency of that code in the estimate, MHz | 525.16 | 525.16 | 526.20 | 526.20 | 531.10 | 532.91 | 532.91 |
| L·f², dBc·Hz² | 16.2407 | 16.2407 | 16.7432 | 16.7432 | 14.7071 | 13.9770 | 13.9770 |
| L·f³, dBc·Hz³ | 78.1068 | 78.1068 | 83.9761 | 83.9761 | 76.7865 | 79.9534 | 79.9534 |
| `lock_time_us`, worst N | 15.21 (N = 14) | 14.89 (N = 19) | 17.77 (N = 21) | 17.77 (N = 21) | 17.29 (N = 19) | 43.11 (N = 14), 1 run unlocked | 16.97 (N = 19) |
| `bandwidth_mhz` | 2.187 | 2.216 | 2.097 | 2.116 | 2.324 | 2.233 | 2.295 |
| `rj_ps` | 9.376 | 9.280 | 14.615 | 15.294 | 8.452 | 9.535 | 10.170 |
| `cpu_s` of the bench | 1798.7 | 1424.0 | 1186.9 | 1153.6 | 2456.6 | 1686.4 | 2337.3 |

In the recorded tt run the points run took 771 s of the wall time, the osc_noise.py kick run 644 s, its noise run 94 s, the prescaler 55 s, the osc_noise.py reference run 45 s, the bbpd 38 s and `strobe-model figures` 28 s. The machine was loaded to 8 or 9 processes on 8 cores throughout, so the CPU seconds read about 1.5 times those of an idle core. The decks that the bench ran at both tt settings took the same time points: the prescaler 4,730, the osc_noise.py reference run 657 and its kick run 11,165 (42,714 Newton iterations), and its noise run 5,167 iterations. The osc_noise.py search of its own code took two points runs of 614 and 463 time points at tt and of 631 and 664 at ff, which the bench no longer runs. At ff that is the whole saving, because the bench still probes there.

At tt the move of the figures comes from the table alone, because the estimate ran at the code that osc_noise.py had found. `strobe-model figures` on the tables and block figures of these runs, with the same estimate, splits it. The probe-run table without its four probe rows, which the model then places from the swept bands, gave 15.81 µs, 2.238 MHz and 9.130 ps. The recorded-code table, which lacks the probe rows and the three sweeps that had missed, gave the bench's 14.89 µs, 2.216 MHz and 9.280 ps. Every N locked in the same band with the same start code in all three. The searches pass through unswept bands, such as band 8 where the binary search starts, at other periods, so each seeded run takes another path, and the moves lie within the scatter over seed bases.

| Table, tt | seed base 0 | 10 | 20 | 30 |
|---|---|---|---|---|
| probe run | 15.21, 2.187, 9.376 | 16.17, 2.221, 9.194 | 15.13, 2.218, 9.548 | 16.01, 2.227, 9.308 |
| probe run without probe rows | 15.81, 2.238, 9.130 | 16.29, 2.250, 9.215 | 15.13, 2.207, 9.034 | 15.77, 2.233, 9.553 |
| recorded codes | 14.89, 2.216, 9.280 | 16.49, 2.215, 9.001 | 15.29, 2.172, 9.374 | 15.49, 2.276, 9.795 |

Each cell gives `lock_time_us`, `bandwidth_mhz` and `rj_ps`.

At ss the recorded run measured the same 42 points to the last digit as the probe run, so its moves (2.097 to 2.116 MHz, 14.615 to 15.294 ps) come from the probe rows alone. At seed bases 10, 20 and 30 the lock times were the same on both tables (18.49, 18.33 and 15.81 µs), the bandwidths 2.161, 2.087 and 2.066 MHz with the probe rows and 2.096, 2.065 and 2.145 MHz without, and `rj_ps` 14.107, 14.916 and 15.120 against 14.556, 14.814 and 15.213 ps. The jitter rows are judged at tt only.

At ff the N = 21 code differs from the one osc_noise.py found by its own search, fine 41 against 42. They ran at 532.91 and 531.10 MHz in the estimate's own runs at 80 steps a cycle, because a points run at about 50 steps reads every period 0.7 to 1.1% long (band 11, fine 42 read 1903.3 ps there against 1882.9 ps). One fine code moved the estimate by −0.73 dB in L·f² and +3.17 dB in L·f³, with the peak of the ISF 20% higher (2.82 against 2.35·10¹³ rad/C). The final ff run fell back to the probe and measured the probe run's table to the last digit, so its figures move with the estimate alone: 17.29 to 16.97 µs, 2.324 to 2.295 MHz and 8.452 to 10.170 ps. At ff the choice between neighbouring codes near 525 MHz thus moves the flicker part by more than 3 dB, far more than the 20·log(f0/525 MHz) that the model applies to the estimate.

#### Codes at lock

The model prints the band and fine code at which each seeded run locked (`lock_bands_nN` and `lock_fines_nN` in the bench's log). benches/model_codes.py now puts every N in the band where all four runs locked, so the recorded table holds a sweep in the band that the logic picks. In the probe's band the probe's code stays, because the model locked from that sweep. In another band the sweep goes to the fine code at lock, which most runs share. A corner is left out where the runs of one N locked in different bands or one run did not lock. The generator rewrites only the corners that it is given.

The fine code at lock is not taken in the probe's band. At tt the loop locked every N there, but 1 to 3 fine codes below the probe's code (N = 21 at fine 36 against 37). Taking those codes would move every tt sweep and start the phase-noise estimate at band 13, fine 36, where its noise run stopped before (failure note "osc_noise: a singular matrix in gmin stepping at band 13, fine 36"). A probe run at tt on this generator gave back the tt rows of the file. The ss rows were written by the first generator, whose check had found every ss N locked in its recorded band, so both generators give the same rows there. ss was not run again.

At ff the probe run locked N = 14 at band 7, fine 44 and N = 15 at band 8, fine 53, in all four runs, and every other N in the probe's band. The generator wrote ff from that run. The bench from those codes measured its 42 points in one run with no miss, and its model locked all 32 runs, each N in its recorded band.

| | tt, probe | ff, probe | ff, recorded | tt, recorded, KLU | ff, recorded, KLU |
|---|---|---|---|---|---|
| dco points runs, points | 3, 57 | 3, 82 | 1, 42 | 1, 42 | 1, 42 |
| time points of the dco points runs | 15,492 | 21,727 | 9,865 | 9,461 | 9,865 |
| code of the phase-noise estimate | 13, 37, 32 | 11, 41, 32 | 11, 41, 32 | 13, 37, 32 | 11, 41, 32 |
| L·f², dBc·Hz² | 16.2407 | 13.977 | 13.977 | 16.2407 | 13.977 |
| L·f³, dBc·Hz³ | 78.1068 | 79.9534 | 79.9534 | 78.1068 | 79.9534 |
| `lock_time_us`, worst N | 15.21 (N = 14) | 16.97 (N = 19) | 19.57 (N = 14) | 14.89 (N = 19) | 19.57 (N = 14) |
| `lock_time_us` at N = 14 | 15.21 | 15.77 | 19.57 | 14.41 | 19.57 |
| `bandwidth_mhz` | 2.187 | 2.295 | 2.233 | 2.216 | 2.233 |
| `rj_ps` | 9.376 | 10.170 | 10.031 | 9.280 | 10.031 |
| `limit_cycle_ps` | 2.397 | 2.739 | 3.196 | 2.397 | 3.196 |
| `cpu_s` of the bench | 1494.2 | 2036.4 | 1505.2 | 1209.8 | 1436.1 |

Each column is one `signoff sim signoff/pll.toml model` run of this work, the probe runs through benches/model_codes.py. The KLU columns ran with the solver change below, side by side. The machine was loaded to 4 to 7 processes on 8 cores. In the ff probe run the points runs took 1,214 s of the wall time, the kick run 580 s, the noise run 109 s, the prescaler 56 s, the reference run 43 s and the bbpd 27 s. In the recorded ff run the points run took 562 s and the kick run 691 s, on a more loaded machine.

The block figures and the estimate were the same in both ff runs, so the figures move with the table alone. The recorded table has a measured sweep in band 7 at fine 43 to 45, where the probe run's table reached N = 14 from the sweeps of N = 15 at fine 10 to 22. The sweep gives a fine step of 5.03 ps there against 6.11 ps, and the tracking gains of N = 14 now come from band 7 (kp 2 against 3 from band 6). The 19.57 µs at N = 14 is one slow seed: at other seed bases the same table gives 17.0 to 17.3 µs at N = 14.

| Table, ff | seed base 0 | 10 | 20 | 30 |
|---|---|---|---|---|
| probe run | 16.97, 2.295, 10.170 | 17.29, 2.297, 10.078 | 16.97, 2.323, 9.995 | 17.33, 2.326, 10.840 |
| recorded codes | 19.57, 2.233, 10.031 | 17.77, 2.235, 9.413 | 17.61, 2.199, 9.927 | 17.45, 2.287, 9.994 |

Each cell gives `lock_time_us`, `bandwidth_mhz` and `rj_ps` from `strobe-model figures` on the run's table and block figures with the ff estimate. The worst N is 19 in every cell but the recorded table at seed base 0. At N = 14 the probe table gave 15.77, 15.81, 15.93 and 15.85 µs, and the recorded table 19.57, 17.17, 17.01 and 17.25 µs.

#### Solvers

The osc_noise.py reference and kick transients run on KLU. In standalone runs of the bench's own decks at tt and ff KLU took the same time points and Newton iterations as Sparse 1.3 (tt kick run 11,165 and 42,714, ff 13,420 and 52,866, reference 657 and 2,512 at tt, 668 and 2,612 at ff). The tt kick waves agreed to 4·10⁻¹⁸ s in time and 0.3 µV. In the bench runs on KLU every figure that osc_noise.py printed was that of the Sparse 1.3 runs to its last digit, and so was every figure of the bench at both corners (last two columns of the table above, against the recorded tt run of the first table and the recorded ff run). Run side by side on the same machine, the tt kick deck took 545.2 s of user time on KLU against 570.1 s on Sparse 1.3 (4.4% less), and at ff, where the two runs overlapped for most of their length, 642.9 against 682.2 s of analysis time (5.8% less). The reference run took 22.0 against 30.4 s at tt and 31.1 against 34.2 s at ff, from runs at different times.

The other decks stay on Sparse 1.3:

- The noise deck, because KLU breaks `.noise`. osc_noise.py stops where its log names KLU.
- The prescaler deck. On KLU it gave 557.5683 and 168.8880 ps at tt (against 557.5685 and 168.8881 ps) and 394.7443 and 125.0020 ps at ff (against 394.7442 and 125.0021 ps), which lies well inside the 0.08 ps by which the 11 `q4` delays of one run differ. But it took 33.1 against 34.0 s at tt and 48.4 against 46.6 and 50.7 s at ff, so it saved nothing.
- The bbpd deck, because at tt KLU found the other power-up state of the latch and every figure moved (failure note "model bench: the bbpd deck on KLU powers up the other way").

#### Cuts that were not taken

- The prescaler deck with one frame in place of two took 3,428 time points against 4,730 at tt and gave `fb_delay_ps` 557.5686 against 557.5685, but `q4_delay_ps` 168.8841 against 168.8881, because the mean runs over fewer of the `q4` edges. The deck costs about 35 s a corner, so the cut was left out.
- The kick run holds no cycle that the estimate does not use. At each grid phase one cycle kicks every node of that phase with +q and then one cycle for each node flips its sign, which is the least that separates the nodes and cancels the breakpoints' own shift. At tt that is 114 kicked cycles of about 140 simulated. The rest are the start-up, the settling and reference cycles, whose grid the ISF extraction fits, and 1.7 cycles after the last kick.
- Fewer settling cycles in the reference run would save about two of those 140 cycles and move the grid that every kick is read against, so they were not tried.
