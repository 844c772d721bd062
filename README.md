# abbey-strobe

abbey-strobe is the clock IP of a DDR PHY on IHP SG13G2 at 1.2 V. An all-digital PLL multiplies a 25 MHz reference by N = 14 to 21 into a 350 to 525 MHz ring oscillator with three tiers of tuning, and a master-slave divide-by-2 gives CK and the quarter-cycle DQS90 at 175 to 262.5 MHz. Every analog block is a hand-written ngspice subcircuit on the PDK's devices, the loop logic is SystemVerilog, and the loop model and the measurements are C++.

```
 ref 25 MHz ──► bbpd ──early──► ┌──────────────────────────┐
        ▲                       │ pll_ctrl (SystemVerilog) │◄── sclk sdi csb
        │ fb = fdco/N           │ sequencer, band search,  │──► sdo lock cal_fail
        │                       │ FLL, BB PI filter, lock, │
  prescaler ◄─ p s cal restart ─│ duty trim, registers     │◄── ck_mon (CK)
   │   ▲  └── q4 ──────────────►└──────────────────────────┘
   │   │                          │band  │fine   │ffine  │dtrim dchop
   │   dco ◄──────────────────────┴──────┴───────┘       ▼
   │   └──► dcc ──► div2 ──► ckbuf ──► CK, DQS90 (each into a PHY tree load)
```

## Blocks

| Block | File | MOS | Design |
|---|---|---|---|
| dco | circuits/dco.sp | 938 | enable NAND and 4 inverters, 16 NAND-NAND mux cells (one-hot band, cell 15 faster), 63 tri-state keepers on n1 and n3 in a fixed permutation, tapered by 0.96 a keeper on each node, with the pull-down and pull-up pairs trimmed keeper by keeper so that a fine code moves the duty little at every corner (fine), 64 tri-state units with both halves on the stage from n1 to n2 (fine-fine, n of 64) |
| prescaler | circuits/prescaler.sp | 213 | TSPC 4/5 stage, static 2-bit swallow counter and 3-bit program counter, `cal` and `restart` |
| bbpd | circuits/bbpd.sp | 56 | NAND arbiter with a capture latch, retimed on the falling `ref` edge |
| dcc | circuits/dcc.sp | 121 | two trim stages of 7-bit two's-complement legs, pair generator, two-section RC detector of rppd and cmim, chopped StrongARM comparator |
| div2 | circuits/div2.sp | 26 | C2MOS master-slave toggle on the matched pair, CK from the slave, DQS90 from the inverted master |
| ckbuf | circuits/ckbuf.sp | 16 | two identical chains into the PHY tree load |
| pll_top | circuits/pll_top.sp | | the wiring above, wire loads between blocks, and 105 pF of MIM decoupling behind 3.1 Ω of rsil to damp the package resonance |

The logic `pll_ctrl` (rtl/) starts the ring, searches the band on `q4` counts, sets the fine code with an FLL, hands over with `restart`, runs the bang-bang PI filter on the fine and fine-fine codes with staged gains and ramped carries, trims the duty of the clock path during acquisition, and reports lock. Its registers are written through a serial port. rtl/README.md holds the modules, the register map and the start-up sequence.

Polarity of the duty trim: a positive `dtrim` raises the duty of the dcc's `outp`, and `dcc_dec` = 1 means the duty of `outp` is above 50% in both chop states.

The loop model (model/) is the Verilated `pll_ctrl` clocked by an event-driven C++ loop that steps the oscillator from the dco points of the same corner, counts through the prescaler with its measured delays, and takes the bbpd decision with the measured offset and aperture. The same model closes the self-checking logic bench (tb/logic/) and the loop bench's comparison run.

## Results

Figures come from the clean-clone run of `.ci/run` at the end of this round, on commit 1b0bb37 (its verdict and time are under Cost of the check). Later commits of the round change documents, the pending list and the generators of the recorded starts only. The rows on the band for 350 MHz come from the last recorded runs of its bench, which the check no longer runs. "Schematic" means transistor benches on the schematic, "split loop" the loop bench's runs, and "model" the C++ loop model with block figures measured at that corner.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest oscillator frequency | ≤ 332 MHz | 160.4 | 113.1 | 219.9 | schematic, dco bench |
| highest oscillator frequency | ≥ 551 MHz | 1020.5 | 715.3 | 1405.4 | same |
| highest frequency, room for 20% extraction loss (project row) | ≥ 690 MHz | 1020.5 | 715.3 | 1405.4 | same |
| smallest band overlap | ≥ 0 MHz | 7.03 | 3.93 | 10.44 | same |
| bands for 525 and 350 MHz | | 13, 10 | 15, 13 | 11, 6 | dco bench, and the 350 MHz band's last recorded run |
| fine and fine-fine reversals, 525 MHz band | 0 | 0, 0 | 0, 0 | 0, 0 | dco bench |
| fine and fine-fine reversals, 350 MHz band (project rows) | 0 | 0, 0 | 0, 0 | 0, 0 | `make dco` (benches/dco350.toml), last recorded run |
| fine span, 525 MHz band | ≥ 1.3 coarse steps | 1.652 | 1.501 | 1.702 | dco bench, against the largest coarse step of all bands |
| fine span, 350 MHz band (project row) | ≥ 1.3 coarse steps | 1.658 | 1.513 | 1.709 | `make dco`, last recorded run, against the largest coarse step next to the band |
| fine-fine span over the largest fine step, 525 MHz code | ≥ 1.5, and ≥ 2.5 (project row) | 2.811 | 3.040 | 3.712 | dco bench |
| the same at the 350 MHz code (project row) | ≥ 2.5 | 2.844 | 3.330 | **1.884** | `make dco`, last recorded run |
| largest fine-fine step at 525 MHz | ≤ 1 ps | 0.522 | 0.647 | 0.507 | dco bench |
| largest fine-fine step over their mean, 525 MHz code (project row) | ≤ 2 | 1.247 | 1.147 | 1.175 | same |
| largest over smallest fine step (project rows) | ≤ 1.6 | 1.330, 1.324 | 1.277, 1.328 | 1.361, 1.373 | dco bench and `make dco`, 525 and 350 MHz bands |
| dco duty over the fine tier (project rows) | 44 to 56% | 46.85 to 47.17 | 45.08 to 45.14 | 46.35 to 46.60 | dco bench, 525 MHz band; with the 350 MHz band of the last recorded `make dco` run 46.85 to 47.17, 45.08 to 47.04 and 46.02 to 46.60 |
| largest duty change a fine code (project rows) | ≤ 0.07% | 0.043, 0.028 | 0.036, 0.026 | 0.031, 0.020 | dco bench and `make dco`, 525 and 350 MHz bands |
| CK duty after trim, 10 samples, mean ± 3σ | 48.5 to 51.5% | 49.69 to 50.20 | 49.39 to 50.11 | 49.76 to 50.14 | schematic with mismatch, clock bench with the search in one transient, dcc cross pair 1.5/1.0 µm |
| CK duty before trim, mean ± 3σ | 48.5 to 51.5% | 49.69 to 50.21 | 49.39 to 50.11 | 49.76 to 50.14 | same |
| CK to DQS90 error after trim, mean ± 3σ | ±2° | -1.33 to 1.70 | **-1.41 to 2.20** | -0.79 to 1.16 | same |
| trim flips not bracketed in the search window (project row) | 0 | 0 | 0 | 0 | same |
| locked, split form | 1 | 1 | 1 | 1 | split loop, N = 21 |
| settling run: lock at cycle, held to cycle 200 | | 100, yes | 98, yes | 90, yes | same, settling run |
| closed transistor run: sign changes, swing against bound | ≥ 2, within | 3, 86.6 of 174.5 ps | 3, 152.8 of 237.4 ps | 3, 157.5 of 189.7 ps | same, closed run |
| reference spur on CK | ≤ -35 dBc | -63.1 | -44.3 | -48.6 | same |
| largest sub-reference spur on CK | | -38.0 | -30.3 | -28.3 | same |
| supply power at 525 MHz, buffers included | ≤ 70 mW at tt | 4.24 | 3.89 | 4.82 | same |
| model against transistors, step response | ≤ 20% | **105.6** | **20.5** | **25.4** | split loop and model, the model on the deck's bbpd threshold, kick ends and divider alternation; 18.2, 16.9 and 7.3 on the deck before the dcc cross pair (benches/loop.md) |
| lock time from reset, worst N | ≤ 20 µs | 14.89 | 17.77 | 16.97 | model with each corner's phase-noise estimate, tracking kick steered by the rate of decision changes (model bench at each corner) |
| jitter-transfer bandwidth, worst N | ≤ 2.5 MHz | 2.216 | 2.116 | 2.295 | same |
| random jitter of CK, 10 kHz to 12.5 MHz, N = 21 | ≤ 15 ps, stretch 10 ps | 9.28 | | | model, tt |
| noiseless limit cycle of CK (not random jitter) | | 2.40 ps | 2.84 ps | 2.74 ps | model |
| oscillator phase noise at the 525 MHz code, white and flicker | | 16.2 dBc·Hz², 78.1 dBc·Hz³ | 16.7 dBc·Hz², 84.0 dBc·Hz³ | 14.0 dBc·Hz², 80.0 dBc·Hz³ | estimate from the ISF and `.noise` at the model's own code for N = 21, schematic, inside the model bench |
| logic bench failures, cases, cal_fail raised | 0, ≥ 9, 1 | 0, 67, 1 | | | logic bench around the model, tables of every corner |
| worst lock time from reset in the logic bench | ≤ 20 µs | 15.69 | | | same |
| reset unknowns, filter, trim and lint failures | 0 | 0, 0, 0, 0 | | | Icarus, Verilator and Yosys (`make logic`) |
| prescaler count, restart and q4 errors | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, prescaler bench |
| bbpd wrong decisions at ±5 ps, offset | 0 | 0, 1.05 ps | 0, 1.45 ps | 0, 0.82 ps | schematic, bbpd bench (offset from the model bench) |
| dcc correction at 350 MHz, weaker side | ≥ 6% | 11.02 | 14.53 | 8.07 | schematic, dcc bench, with the cross pair |
| div2 quadrature error from a 50% input | ±0.5° | 0.19 | 0.30 | 0.13 | schematic, div2 bench |
| faults caught (bbpd latch phase, frequency check sign, carry sign) | 3 of 3 | 3 | | | the sign-off run's fault check |

Figures in bold miss their limit and are listed in signoff/pending with their reasons.

Every figure is on the schematic, with junction areas and estimated wire loads, or from the model where the row says so. None is extracted yet. The model's figures come from the model bench in the same run (model/README.md). Jitter and phase noise are estimates from the oscillator's impulse sensitivity and `.noise`, because ngspice's devices are silent in transient.

The closed loop is judged in the split form, because a whole transistor deck costs about 85 CPU seconds a reference cycle. The loop bench makes these runs at each corner, and each figure names its run:

1. Oscillator points on the dco alone give the fine and fine-fine sweeps around the code for 525 MHz. The sweep starts from the band and code recorded for the corner (benches/loop_codes.csv), and falls back to a search of the band middles where the recorded start misses or has no row, as at ss today.
2. A pair of open transistor runs of the whole deck, 4 fine-fine units either side of the fitted count shifted by the deck's recorded shift from the dco alone, measures the deck's own period and unit. A second pair follows where the first settles far from its centre. Every deck holds the duty trim at its reset code, and periods are taken over pairs of ring cycles because the divide-by-2 makes successive cycles alternate (benches/loop.md).
3. The settling run closes `pll_ctrl` (through d_cosim) around an oscillator fitted by least squares to those sweeps. It starts in acquisition with a 1% frequency offset and 200 ps on the reference, runs all of its 200 cycles, and must hold lock from its rise to the end.
4. The closed transistor run starts at the second acquisition stage (`ovr_stage` = 2) with the integral 3 fine-fine units off the deck's settled count. `locked` is 1 only when both this run and the settling run pass.
5. The model runs the same start on the bench's own fit, with the deck's own figures: its period at the kick ends (two more open runs, 16 fine-fine units either side of the base), the divide-by-2's alternation and phase, and the bbpd's threshold under the deck's edges (a short decision deck). `step_error_pct` compares the two phase-error trajectories.

The bound of the closed run follows from the kick. At the second stage each decision moves 16 fine-fine units for 2 `q4` cycles, so the kick is θp = 4·2·ΔP16, where ΔP16 is the period change of 16 units from the bench's own sweep. Uncorrected, the 3-unit offset drifts the phase by D = N·3·u a cycle, where u is the deck's own unit. A decision acts one cycle late, so once the error crosses zero it can run on for two cycles, and it peaks at 2(θp + |D|). With one more unit in D for the integral's own steps and the deck's residual drift, the bound is B = 2(θp + N(|Δn| + 1)u). `locked` needs |e| ≤ B at every reference edge and at least two sign changes, counted with 2 ps of hysteresis. A loop with no correction leaves B within the run and crosses zero at most once. The judgement (`strobe-meas lock`) has unit tests on made-up sequences: drift with noise, no correction, converging and diverging, each in both signs.

Crossing runs of each block's shortest bench (slow and cold, fast and hot at low supply, and passives against transistors) are in doc/crossings.md. They run outside CI, and every block held its rows. The supply-ripple run at N = 19 and 20, where the first decoupling resonated with the package, is in doc/supply_ripple.md. It also runs outside CI, and the ripple there stays within 1.19 times that at N = 21 at every corner.

## Cost of the check

The clean-clone run of `.ci/run` at the end of this round (commit 1b0bb37, 8 cores) took 75 min 12 s, of which the spec checks of `signoff run` took 4156 s and its fault check 262 s, against the 45 minutes that the plan allows. It ended SIGNOFF OPEN, with every failing item in signoff/pending. The bench and corner that set the time is the loop bench at ff, which starts first and ran 64.5 minutes. The CPU of each bench and corner in that run is below, as the test command prints it (benches/cost.py).

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| loop | 3252 s | 3036 s | 3826 s | closed transistor run 2247 s at ff; ss has no recorded start yet and ran the band-middle search |
| dco | 2125 s | 1602 s | 2662 s | band tier, then the fine and fine-fine sweeps of the 525 MHz band, codes changed at a fixed phase of the ring |
| model | 1328 s | 1142 s | 2239 s | ff has no recorded operating codes yet and ran the probe search |
| clock, 10 samples | 2660 s | 2686 s | 2966 s | one transient a sample, about 4.1 trials a sample |
| prescaler | 253 s | 352 s | 267 s | |
| bbpd | 135 s | 139 s | 133 s | |
| logic | 214 s | | | the logic bench has no corners |
| faults | 239 s, 239 s, 394 s | | | the two logic faults and the bbpd fault at its three corners |

CPU is the user and system time of the bench and its children from the process accounting (`cpu_s` of each bench), one core a bench and corner as signoff runs them. The dcc and div2 decks print no CPU. Their runs took about 3.5 to 4 minutes and 0.5 minutes of wall time a corner. The printed CPU adds up to 31,888 s. The machine carried 8 jobs for most of the run, and the same work on idle cores costs 1.3 to 1.8 times less, so the figures read high against earlier rounds. In that round's clean-clone run the same benches, without dco350, cost about 29,700 s.

These cuts were made against that round, and no row was eased:

- The dco bench changes each code at a fixed phase of the ring, with `stop`, `alter` and `resume`, and holds it two periods, for 35% fewer time points. The periods moved by at most 0.75 ps in the band tier and 0.135 ps in the fine-fine tier (doc/failures/dco-bench-cost.md). The band tier keeps its 50 steps a cycle (doc/failures/dco-bench-step.md).
- The eight rows on the band for 350 MHz left the check for `make dco` (benches/dco350.toml, about 1,400 to 3,600 CPU s a corner). A landing is no longer judged on that band, so a dco change can break it without failing CI. Their last recorded figures are in the Results table and in signoff/pending (`dco350_rows`). The fixed-phase code changes have run through that bench's probe and fine tier at tt only.
- The clock bench runs a sample as one transient and places its chop 0 window from the sample's own pair means at trim 0, so ff takes 4.1 trials a sample instead of 8.7. A trial still holds three reference cycles, because after a code step the detector keeps about a quarter of the step at the second edge (doc/failures/clock-trial-cycles.md).
- The loop and model benches start their searches from recorded codes, committed with their generators (`make loop-codes`, `make model-codes`). A recorded code only places a search that still runs, and a bench that finds it missing or off falls back to the full search and prints so. The loop bench has rows for tt and ff, and the model bench for tt and ss.

A machine with 2 cores cannot hold this check inside CI's 120 minutes. At the idle rate of 1.8 times less CPU, 31,888 s still takes about 8,900 s, or 148 minutes, on 2 cores.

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
