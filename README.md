# abbey-strobe

abbey-strobe is the clock IP of a DDR PHY on IHP SG13G2 at 1.2 V. An all-digital PLL multiplies a 25 MHz reference by N = 14 to 21 into a 350 to 525 MHz ring oscillator with three tiers of tuning, and a master-slave divide-by-2 gives CK and the quarter-cycle DQS90 at 175 to 262.5 MHz. Every analog block is a hand-written ngspice subcircuit on the PDK's devices, the loop logic is SystemVerilog, and the loop model and the measurements are C++.

```
 ref 25 MHz ──► bbpd ──early──► ┌──────────────────────────┐
        ▲                       │ pll_ctrl (SystemVerilog) │◄── sclk sdi csb
        │ fb = fdco/N           │ sequencer, band search,  │──► sdo lock cal_fail
        │                       │ FLL, BB PI filter, lock, │
  prescaler ◄─ p s cal restart ─│ duty trim, registers     │◄── ck_mon (CK)
   │   ▲  └── q4 ──────────────►└──────────────────────────┘
   │   │                          │band  │fine   │ffine  │dtrim dhalf dchop
   │   dco ◄──────────────────────┴──────┴───────┘       ▼
   │   └──► dcc ──► div2 ──► ckbuf ──► CK, DQS90 (each into a PHY tree load)
```

## Blocks

| Block | File | MOS | Design |
|---|---|---|---|
| dco | circuits/dco.sp | 938 | enable NAND and 4 inverters, 16 NAND-NAND mux cells (one-hot band, cell 15 faster), 63 tri-state keepers on n1 and n3 in a fixed permutation, tapered by 0.96 a keeper on each node, with the pull-down and pull-up pairs trimmed keeper by keeper so that a fine code moves the duty little at every corner (fine), 64 tri-state units with both halves beside the enable NAND on the stage from loop to n0, their pull-down returned through the NAND's enable device (fine-fine, n of 64) |
| prescaler | circuits/prescaler.sp | 213 | TSPC 4/5 stage, static 2-bit swallow counter and 3-bit program counter, `cal` and `restart` |
| bbpd | circuits/bbpd.sp | 56 | NAND arbiter with a capture latch, retimed on the falling `ref` edge |
| dcc | circuits/dcc.sp | 129 | two trim stages of 7-bit two's-complement legs and a half leg, pair generator, two-section RC detector of rppd and cmim, chopped StrongARM comparator |
| div2 | circuits/div2.sp | 26 | C2MOS master-slave toggle on the matched pair, CK from the slave, DQS90 from the inverted master, output pmos at L 0.2 µm |
| ckbuf | circuits/ckbuf.sp | 16 | two identical chains into the PHY tree load, the second stage's pmos at L 0.2 µm |
| pll_top | circuits/pll_top.sp | | the wiring above, wire loads between blocks, and 105 pF of MIM decoupling behind 3.1 Ω of rsil to damp the package resonance |

The logic `pll_ctrl` (rtl/) starts the ring, searches the band on `q4` counts, sets the fine code with an FLL, hands over with `restart`, runs the bang-bang PI filter on the fine and fine-fine codes with staged gains and ramped carries, trims the duty of the clock path during acquisition, and reports lock. Its registers are written through a serial port. rtl/README.md holds the modules, the register map and the start-up sequence.

Polarity of the duty trim: a positive trim raises the duty of the dcc's `outp`, and `dcc_dec` = 1 means the duty of `outp` is above 50% in both chop states. The trim is `dtrim` plus half a code when `dhalf` is high, so the search sets it to the exact midpoint of its two flips. The search runs in acquisition and `dtrim` and `dhalf` are held in lock, so the quadrature is trimmed at the temperature and supply of the search: a change across the specification's ranges after lock can take the CK to DQS90 error beyond its 2°, and a write of N searches again, with the whole start (as does a loss of lock).

The loop model (model/) is the Verilated `pll_ctrl` clocked by an event-driven C++ loop that steps the oscillator from the dco points of the same corner, counts through the prescaler with its measured delays, and takes the bbpd decision with the measured offset and aperture. The same model closes the self-checking logic bench (tb/logic/) and the loop bench's comparison run.

## Results

Figures come from the clean-clone run of `.ci/run` at the end of this round, on commit 8993113, which ended SIGNOFF OPEN with 55 of 61 spec items passed. Later commits change only documents and a unit test. The lock transient in doc/plots comes from the run of commit 62840ac, whose settling run locked at the same cycles, and the tuning curves and phase noise from the runs of commit 6d22659, which the logic does not touch. The rows on the band for 350 MHz come from `signoff sim benches/dco350.toml dco350` at each corner on commit 6d22659, which the check does not run. "Schematic" means transistor benches on the schematic, "split loop" the loop bench's runs, and "model" the C++ loop model with block figures measured at that corner.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest oscillator frequency | ≤ 332 MHz | 159.6 | 112.6 | 218.5 | schematic, dco bench |
| highest oscillator frequency | ≥ 551 MHz | 1005.9 | 707.9 | 1382.2 | same |
| highest frequency, room for 20% extraction loss (project row `dco_high_schematic`) | ≥ 690 MHz | 1005.9 | 707.9 | 1382.2 | same |
| smallest band overlap | ≥ 0 MHz | 7.36 | 4.01 | 11.18 | same |
| bands for 525 and 350 MHz | | 13, 10 | 15, 13 | 11, 7 | dco bench, and signoff sim of the 350 MHz band's bench (benches/dco350.toml) in this round |
| fine and fine-fine reversals, 525 MHz band | 0 | 0, 0 | 0, 0 | 0, 0 | dco bench |
| fine and fine-fine reversals, 350 MHz band (project rows) | 0 | 0, 0 | 0, 0 | 0, 0 | `make dco` (benches/dco350.toml), signoff sim of its bench in this round |
| fine span, 525 MHz band | ≥ 1.3 coarse steps | 1.675 | 1.489 | 1.747 | dco bench, against the largest coarse step of all bands |
| fine span, 350 MHz band (project row) | ≥ 1.3 coarse steps | 1.683 | 1.517 | 1.753 | same, against the largest coarse step next to the band |
| fine-fine span over the largest fine step, 525 MHz code | ≥ 1.5, and ≥ 2.5 (project row) | 3.419 | 3.297 | 3.906 | dco bench |
| the same at the 350 MHz code (project row) | ≥ 2.5 | 3.438 | 2.913 | 3.958 | same |
| fine-fine span over the larger fine step either side, worst of the settled code of every N and fine 4 of the 525 MHz band (project row `finefine_span_settled`) | ≥ 1.5 | 3.343 (band 13, fine 4) | 2.880 (band 13, fine 14) | 4.083 (band 11, fine 4) | dco bench, span tier |
| largest fine-fine step at 525 MHz | ≤ 1 ps | 0.676 | 0.784 | 0.596 | dco bench |
| largest fine-fine step over their mean, 525 MHz code (project row) | ≤ 2 | 1.236 | 1.212 | 1.271 | same |
| output swing once en falls with every fine-fine unit on, bands 0 and 15 (project row `dco_stopped`) | ≤ 10% of supply | 0.0058 | 0.0062 | 0.0043 | dco bench, stop runs |
| largest over smallest fine step (project rows) | ≤ 1.6 | 1.548, 1.517 | 1.413, 1.507 | 1.548, 1.520 | dco bench and the 350 MHz band's bench, 525 and 350 MHz bands |
| dco duty over the fine tier (project rows) | 44 to 56% | 47.03 to 47.54 | 46.10 to 46.76 | 46.65 to 46.86 | dco bench, 525 MHz band; with the 350 MHz band 46.57 to 46.80, 46.87 to 47.52 and 46.27 to 46.35 |
| largest duty change a fine code (project rows) | ≤ 0.07% | 0.047, 0.029 | 0.043, 0.034 | 0.032, 0.022 | dco bench and the 350 MHz band's bench, 525 and 350 MHz bands |
| CK duty after trim, 10 samples, mean ± 3σ | 48.5 to 51.5% | 49.62 to 50.17 | 49.46 to 50.12 | 49.46 to 49.88 | schematic with mismatch, clock bench with the search in one transient, trim in half codes, 15 fF of wire on each trim line |
| CK duty before trim, mean ± 3σ | 48.5 to 51.5% | 49.63 to 50.17 | 49.46 to 50.13 | 49.46 to 49.88 | same |
| CK to DQS90 error after trim, mean ± 3σ | ±2°, stretch ±1° | -1.38 to 1.47 | -1.46 to 1.38 | -0.99 to 0.99 | same, the search in windows of 4 codes centred for each sample, not duty_trim's shipped search from its reset window, with which the row fails at ss, −40 °C, 1.14 V (below) |
| CK to DQS90 error at the balance code, 100 samples, ckbuf outputs and far end (project rows `quadrature_outputs`, `quadrature_far`) | ±2° | | -1.30 to 1.30, -1.72 to 1.71; at -40 °C -0.86 to 1.37, -1.24 to 1.75 | | schematic with mismatch, bench `quadrature` (benches/clock.md, Balance runs, which gives tt, ff and the other crossings) |
| trim flips not bracketed in the search window (project row) | 0 | 0 | 0 | 0 | same |
| locked, split form | 1 | 1 | 1 | 1 | split loop, N = 21, under the judgement on the closed run's own decisions |
| settling run: lock at cycle, held to cycle 200 | | 80, yes | 79, yes | 108, yes | same, settling run |
| closed transistor run: sign changes, swing against bound | ≥ 2, within | 2, 176.4 of 238.6 ps | 2, 169.8 of 274.8 ps | 3, 94.3 of 197.7 ps | same, closed run |
| closed run: gain, last-stage drift against correction | 0.5 to 2, correction larger | 1.05, 8.5 against 18.6 ps | 1.01, 12.5 against 20.1 ps | 1.06, -7.8 against 15.8 ps | same |
| reference spur on CK | ≤ -35 dBc | -44.8 | -43.7 | -55.4 | same, in the locked closed run |
| largest sub-reference spur on CK | | -28.9 | -25.9 | -28.1 | same |
| supply power at 525 MHz, buffers included | ≤ 70 mW at tt | 5.33 | 4.87 | 6.08 | same |
| model against transistors, step response | ≤ 20% | 11.9 | 10.4 | 8.1 | split loop and model, the model on the deck's bbpd threshold, kick ends and divider alternation (benches/loop.md) |
| lock time from reset, worst N and 4,096 reference phases a N (and project row `lock_time_phases`) | ≤ 20 µs | 17.85 (N = 14) | 18.89 (N = 20) | 17.25 (N = 15) | model with each corner's phase-noise estimate, tracking kick steered by the rate of decision changes, every run held (model bench at each corner) |
| jitter-transfer bandwidth, worst N | ≤ 2.5 MHz | 2.255 | 2.239 | 2.366 | same |
| random jitter of CK, 10 kHz to 12.5 MHz, N = 21 | ≤ 15 ps, stretch 10 ps | 9.28 | | | model, tt |
| noiseless limit cycle of CK (not random jitter) | | 2.53 ps | 2.91 ps | 4.07 ps | model |
| oscillator phase noise at the 525 MHz code, white and flicker | | 16.0 dBc·Hz², 78.8 dBc·Hz³ | 16.3 dBc·Hz², 83.9 dBc·Hz³ | 14.4 dBc·Hz², 79.0 dBc·Hz³ | estimate from the ISF and `.noise` at the model's own code for N = 21, schematic, inside the model bench |
| logic bench failures, cases, cal_fail raised | 0, ≥ 9, 1 | **15**, 110, 1 | | | logic bench around the model, tables of every corner regenerated from today's dco |
| drift cases missed, plant hash mismatches, stage-step failures (project rows) | 0 | **15**, 0, 0 | | | same, and the stage-step bench in Icarus |
| worst lock after a write of N (project row) | ≤ 20 µs | 16.18 | | | same |
| worst lock time from reset in the logic bench | ≤ 20 µs | 15.33 | | | same |
| reset unknowns, filter, trim and lint failures | 0 | 0, 0, 0, 0 | | | Icarus, Verilator and Yosys (`make logic`) |
| prescaler count, restart and q4 errors | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, prescaler bench |
| bbpd wrong decisions at ±5 ps, offset | 0 | 0, 1.05 ps | 0, 1.45 ps | 0, 0.82 ps | schematic, bbpd bench (offset from the model bench) |
| dcc correction at 350 MHz, weaker side | ≥ 6% | 11.40 | 15.00 | 8.42 | schematic, dcc bench, with the half leg and the trim lines' wire |
| div2 quadrature error from a 50% input | ±0.5° | 0.18 | 0.29 | 0.12 | schematic, div2 bench, the pair from drivers as strong as the dcc's |
| faults caught (bbpd latch phase, frequency check sign, carry sign) | 3 of 3 | **2** | | | the sign-off run's fault check; the carry-sign fault's row fails without it |

Figures in bold miss their limit and are listed in signoff/pending with their reasons.

The quadrature row holds at every corner with mismatch for a trim found as the clock bench finds it, in narrow windows centred for each sample. duty_trim's reset window (centre 0, half width 64) is wider: the clock notes already expect it to trim near 32 against a balance of 27.5 at ss (benches/clock.md, Results), and at ss, −40 °C, 1.14 V its trials read the detector before it has settled, so the search ends too far from the balance code (signoff/pending, `dcc_detector_settling`). Besides the 10 samples of the search, 100 samples at the balance code, where the chopped search lands once the detector has settled, hold it at the ckbuf outputs and at the far end of the trees at ss and ss, −40 °C in the check, and at tt, ff and the other crossings in the runs of benches/clock.md. The trim is set in half codes, and the div2 and ckbuf are sized so that the rising edges carry little of the kit's length mismatch (doc/failures/clock-quadrature-ss.md).

The split loop holds at every corner on the dco of this round, whose fine-fine units sit on the loop stage (doc/failures/dco-finefine-span-settled.md), and the model follows the closed runs within 8.1 to 11.9%. Those closed runs still turn on single decisions of twelve edges (design review, case 41): on the dco before, the larger clock path had moved them so that ss was refused (doc/failures/loop-ss-late-stage-step.md).

The model's lock time is the worst over 4,096 seeded reference phases a N at each corner, and the project row `lock_time_phases` holds it to 20 µs only where every N ran at least 4,096. Before lock a run of 24 equal decisions quadruples the tracking kick, because stage 3 can hand over with its integral a unit off, which the tracking gains alone pull in slowly at ss (rtl/README.md, Kick gain). Lock rises on two decision changes in a row that each end a run of at most 30 decisions (rtl/README.md, Lock).

The logic bench runs on tables regenerated from today's dco at every corner, each naming the hash of the dco netlist without its comments, and its row `logic_plant_hash` fails on a table of another netlist. In the clean-clone run of commit b8095c1, 15 of the 24 drift cases on them leave a period step of the wrong sign of 1.57 to 2.11 ps against 1.5 ps: the three tt cases at the largest step and all twelve ss cases. All 42 cases that write N after reset lock, 13.7 to 16.2 µs after the write. The drift rows and the carry-sign fault, whose row fails without it, are in signoff/pending (doc/failures/logic-drift-ss-margin.md, logic-stage-step-kick-mean.md).

`make loop` at N = 14 (review of the calibrating loop, case 48) started its settling run 9.5 ns off, because the loop decks held `restart` for 5 ns, under two ring cycles at N = 14, and the prescaler was not reloaded. The decks now hold it five ring cycles. In the runs of this round at commit 1ee282d the bench at ss then locked its settling run at cycle 153 and ran its closed run (errors 22.1 to 145.0 ps), and stopped in the judgement, because the stage-2 kick began at the frame's third `q4` edge and ran 8.3 ns past the next `ref` edge. At tt and ff it stopped in the dco sweep, whose time step follows the 350 MHz band's own period. N = 14 is not shown locked at any corner (`loop_n14` in signoff/pending, benches/loop.md section N = 14).

Every figure is on the schematic, with junction areas and estimated wire loads, or from the model where the row says so. None is extracted yet. The model's figures come from the model bench in the same run (model/README.md). Jitter and phase noise are estimates from the oscillator's impulse sensitivity and `.noise`, because ngspice's devices are silent in transient.

The closed loop is judged in the split form, because a whole transistor deck costs about 85 CPU seconds a reference cycle. The loop bench makes these runs at each corner, and each figure names its run:

1. Oscillator points on the dco alone give the fine and fine-fine sweeps around the code for 525 MHz. The sweep starts from the band and code recorded for the corner (benches/loop_codes.csv), and falls back to a search of the band middles where the recorded start misses or has no row.
2. A pair of open transistor runs of the whole deck, 4 fine-fine units either side of the fitted count shifted by the deck's recorded shift from the dco alone, measures the deck's own period and unit. A second pair follows where the first settles far from its centre. Every deck holds the duty trim at its reset code, and periods are taken over pairs of ring cycles because the divide-by-2 makes successive cycles alternate (benches/loop.md).
3. The settling run closes `pll_ctrl` (through d_cosim) around an oscillator fitted by least squares to those sweeps. It starts in acquisition with a 1% frequency offset and 200 ps on the reference, runs all of its 200 cycles, and must hold lock from its rise to the end.
4. The closed transistor run starts at the second acquisition stage (`ovr_stage` = 2) with the integral 3 fine-fine units off the deck's settled count. `locked` is 1 only when both this run and the settling run pass.
5. The model runs the same start on the bench's own fit, with the deck's own figures: its period at the kick ends (two more open runs, 16 fine-fine units either side of the base), the divide-by-2's alternation and phase, and the bbpd's threshold under the deck's edges (a short decision deck). `step_error_pct` compares the two phase-error trajectories.

The closed run is judged on its own decisions. A bang-bang loop holds phase only while its kick outruns the frequency error that builds up between decisions, so two sign changes inside a bound are not enough: a loop whose first crossing came from drift, or one that drifts away after an early crossing, passes them. At each reference edge k the bench reads the phase error e_k, the deck's decision s_k (`v(early)` 30 ns after the edge, +1 early, −1 late) and the kick of the frame that follows (the deck's fine-fine count less its base and the dither line). A decision acts on the frame after the next edge, so over a frame

    e_{k+1} − e_k = D − g·θ_k·s_{k−1}

where D is the phase that the integral's frequency error adds in a frame, θ_k = 4·M·u·K_k the designed kick of the frame's stage (K_k units for M = 2 `q4` cycles at the deck's unit u, 16 units in stage 2 and 4 in stage 3), and g the correction's gain, 1 when the deck kicks as designed. g and D are fitted by least squares over the acting edges, and the drift of the last stage D_last is the mean of e_{k+1} − e_k + g·θ_k·s_{k−1} over its edges. `locked` needs all of:

- at least two sign changes, counted with 2 ps of hysteresis, and |e| ≤ B at every edge, where B = 2(θp + N(|Δn| + 1)u) is the peak of a loop whose decision acts one cycle late, θp the stage-2 kick from the bench's own sweep and Δn the 3-unit start offset, with one more unit for the integral's own steps;
- g within 0.5 to 2, so the decisions are what moves the phase (a dead loop fits g near 0 and a reversed one near −1, even inside the bound), with room for the deck's own departures from the designed kick (its slower and faster kicks differ by about 20%);
- g·θ_last > |D_last| at the run's last stage, the condition under which the loop holds phase.

Fewer than 4 acting edges or 2 in the last stage, decisions and kicks that never vary, a kick of the wrong sign or in a free frame, or an unparsed line fail the bench. The judgement (`strobe-meas lock closed`) has unit tests on made-up sequences (converging, dead and reversed loops, and one that holds at stage 2 and drifts at stage 3, each in both signs) and on the tt sequence of the review of the calibrating loop (16.4 to 150.4 ps against 173.1 ps), which passed the old rule and gives 0 (benches/loop.md, Lock judgement).

Crossing runs of each block's shortest bench (slow and cold, fast and hot at low supply, and passives against transistors) are in doc/crossings.md. They run outside CI, and every block held its rows. The clock path's quadrature ran there at its balance code, and its trim search did not run there (see the quadrature row above). The supply-ripple run at N = 19 and 20, where the first decoupling resonated with the package, is in doc/supply_ripple.md. It also runs outside CI, and the ripple there stays within 1.19 times that at N = 21 at every corner.

## Cost of the check

The clean-clone run of `.ci/run` on commit b8095c1 (8 cores, `CI=true` and an empty HOME) took 41 min 13 s, against the 45 minutes that the plan allows, on a machine that ran nothing else. The run of commit 8993113, whose figures the table above gives, took 77 min 8 s (34,643 CPU s printed) on a machine that ran the same decks about 1.7 times slower (the loop bench at tt took 2897 CPU s against 1732 s), and its costs are not given here, except that its model bench, with 4,096 lock starts a N, took 1272, 1144 and 1636 CPU s at tt, ss and ff. The spec checks of `signoff run` took 2324 s and its fault check 102 s. The quadrature bench at ss, −40 °C ended at minute 38.7, the last spec job, and the loop bench at ff at minute 31.7. The CPU of each bench and corner in that run is below, as the test command prints it (benches/cost.py).

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| loop | 1732 s | 1291 s | 1899 s | every corner from its recorded start |
| dco | 1255 s | 946 s | 1590 s | band tier, the fine and fine-fine sweeps of the 525 MHz band, the span tier at the settled codes and the two stop runs |
| model | 495 s | 444 s | 744 s | every corner from its recorded operating codes |
| clock, 10 samples | 1313 s | 1000 s | 1327 s | |
| quadrature, 100 samples | | 1609 s, 1848 s | | at 125 and −40 °C |
| prescaler | 96 s | 138 s | 99 s | |
| bbpd | 60 s | 55 s | 55 s | |
| logic | 96 s | | | the logic bench has no corners |
| faults | 101 s, 98 s | | | the two logic faults; the bbpd fault took 50, 51 and 50 s at its three corners |

CPU is the user and system time of the bench and its children from the process accounting (`cpu_s` of each bench), one core a bench and corner as signoff runs them. The dcc and div2 decks print no CPU. Their runs took about 2 minutes and 0.2 minutes of wall time a corner. The printed CPU adds up to 18,441 s, against 18,014 s in the clean-clone run of commit b97aa5a on the dco before. The dco bench grew by 1,139 s with its span tier, its stop runs and the 3 edges left out after each start, and the loop bench, which now runs its model comparison at ss too, by 29 s at tt and 252 s at ss, and fell by 412 s at ff. A loaded machine reads 1.3 to 1.8 times the CPU of an idle one, and the check's time depends on it.

### Cuts of the previous round

No row was eased, and each cut gave the same figures where it was compared:

- The clock, prescaler and dcc decks solve with KLU and start each operating point by gmin stepping, and so do the reference and kick transients of the phase-noise estimate. Two clock samples at tt and two at ff, the prescaler at tt and ss and the dcc at tt and ff gave every printed figure of the Sparse 1.3 runs (doc/failures/clock-klu-singular.md, model/README.md). A clock sample costs about a tenth less.
- The model bench has recorded codes at ff, taken where the model's loop locked (model/README.md, section Recorded operating codes), so no corner runs the probe search. The model at ff fell from 2239 to 1364 s.
- The loop bench has a recorded start at ss, so no corner runs the band-middle search (points 147 s against 405 s). The deck then runs at fine 46, where the search had reached fine 47; the closed run at ss missed its bound there until the stage step carried the kick's mean (doc/failures/loop-recorded-ss-lock.md).
- The kick-end runs stop one ring cycle past the first `fb` edge instead of three, for 6% fewer of their time points with the same periods to the last digit (benches/loop.md, section Kick ends).

### Cuts tried and left out

Each of these moved a figure by more than the bench's own scatter, or could not run as the bench stands:

| Cut | Saving | What moved |
|---|---|---|
| loop deck, `xtrtol` 14 in place of 7 | 32% of the time points | the ring's period in the whole deck by 19 ps (1%) over 20 to 48 ns at ff |
| loop deck, `reltol` 3e-3 | 37% of the time points | its period was not measured, after the result of `xtrtol` |
| clock deck, `trtol` 14 | 34% of the search's time points | cp - cn at each decision by 1.4 to 2.4 mV, a third to half a code |
| clock deck, `reltol` 3e-3 | 39% of the search's time points | the decision at code 30 from high to low, and the flips by one code |
| dco sweeps held 1.1 periods | 48% of the sweeps' time points | fine steps spread from 2.97 to 10.03 ps at ff, fine_step_ratio 3.37, duty change a code 0.104% (limit 0.07%) |
| dco sweeps held 1.5 periods | 24% of the sweeps' time points | largest fine-fine step 0.507 to 0.549 ps at ff, their spread 1.247 to 1.635 at tt |
| kick ends over 12 to 20 ring cycles in place of 22 | 7 to 30% more of their time points | step_error_pct by up to 22 points (25.4 to 3.6 at ff with 18 cycles) |
| KLU in the dco decks | about 3.5% | none, but the fine-fine tier's operating point at ff warned of a singular matrix |
| KLU in the model's bbpd deck | none | the latch came up in its other state, and clk_to_early_ps moved from 380.9 to 284.2 ps |

The dco runs are in doc/failures/dco-bench-cost.md (section Holds of one cycle, and KLU), the kick ends in benches/loop.md, and the tolerance runs were scratch copies of the clean-clone decks, the loop deck cut to 48 ns at ff and the clock deck of tt sample 1, run side by side. At a tighter setting the clock deck kept its decisions, but the loop deck's period moved again by 13 ps from xtrtol 7 to 3.5, so the whole deck's period is not converged at the bench's setting (doc/failures/loop-deck-tolerance.md, and `loop_deck_tolerance` in signoff/pending).

### What sets the check's time

A deck's time is its time points, and about 89% of each point is the evaluation of the PSP devices (the whole deck at ff: 19.9 s of device load in 22.4 s of transient over 12 ns). The design fixes their count, about 1,400 in the whole deck and two thirds of them in the dco, and the rows with their accuracy rules fix the simulated time. Two floors follow.

- The work. The benches printed 18,441 CPU s in this round's run and the dcc and div2 decks a few hundred more, about 39 minutes on 8 cores.
- The longest chain. The loop bench at one corner runs its closed transistor run after the open pair that places it, and its model comparison after both. At ff it took 1899 s in this round's run, 31.7 minutes on its own core.

So the check meets the plan's 45 minutes on an idle 8-core machine with little room, and misses it on a loaded one. The specification's aim of 30 minutes is missed. Faster device evaluation, a smaller dco or a shorter loop bench would change this. A machine with 2 cores cannot hold the check inside CI's 120 minutes, because about 18,600 CPU s take about 155 minutes there even when idle.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: builds the measurement tool, the logic link and the model, runs the unit tests, runs `signoff run signoff/pll.toml` whole, and prints the CPU of each bench and corner, `signoff/pending` and the total time |
| `make loop CORNER=ss N=21` | the loop bench at one corner (split form, see Results) |
| `make dco CORNER=ff` | the two oscillator benches at one corner (the band tier and the 525 MHz band, then the 350 MHz band through benches/dco350.toml, which the check does not run), leaving their code table in `build/tables/` for the model |
| `make model N=18 STEP=19` | the model bench at `CORNER` (tt by default), recorded in `build/model/result_CORNER.txt`; with `STEP` it also steps N from 18 to 19 in lock and records the response in `build/model/step_*` |
| `make logic` | the Verilator lint, the stock Yosys reader, the filter, reset and trim benches in Icarus, and the logic bench around the model |
| `make clock CORNER=ss`, `make clock-codes` | the clock bench's mismatch samples at one corner; the full trim search on nominal devices that writes benches/clock_codes.csv |
| `make loop-codes`, `make model-codes` | the loop bench's band-middle search and the model bench's probe search at every corner, which write the recorded starts benches/loop_codes.csv and benches/model_codes.csv |
| `make tables` | the gm/ID and gate-delay sweeps that size the circuits |
| `make layout`, `make datasheet` | not built yet |

The checks are judged by `signoff`, a sign-off tool that the project needs and does not contain. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints together with every row and part that is not built yet.

The machine must have ngspice 45 with the OSDI models of the PDK, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler, and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages it needs and then runs `make check`.

Design failures met on the way, each with its cause and fix, are in doc/failures/. The review of the plan is in doc/design_review.rst, the plots in doc/plots/, and the notes of each part beside it: rtl/README.md, model/README.md, tb/logic/README.md, benches/clock.md, meas/README.md.
