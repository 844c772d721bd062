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

Figures come from runs of `signoff sim signoff/pll.toml BENCH --corner C` on the final circuits and logic of this round, each bench at its corners, and the clean-clone run of `.ci/run` repeats them all (its verdict and time are under Cost of the check). "Schematic" means transistor benches on the schematic, "split loop" the loop bench's runs, and "model" the C++ loop model with block figures measured at that corner.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest oscillator frequency | ≤ 332 MHz | 160.4 | 113.1 | 219.9 | schematic, dco bench |
| highest oscillator frequency | ≥ 551 MHz | 1020.1 | 715.3 | 1405.3 | same |
| highest frequency, room for 20% extraction loss (project row) | ≥ 690 MHz | 1020.1 | 715.3 | 1405.3 | same |
| smallest band overlap | ≥ 0 MHz | 7.03 | 3.94 | 10.45 | same |
| bands for 525 and 350 MHz | | 13, 10 | 15, 13 | 11, 6 | dco and dco350 benches |
| fine and fine-fine reversals, 525 MHz band | 0 | 0, 0 | 0, 0 | 0, 0 | dco bench |
| fine and fine-fine reversals, 350 MHz band (project rows) | 0 | 0, 0 | 0, 0 | 0, 0 | dco350 bench |
| fine span, 525 MHz band | ≥ 1.3 coarse steps | 1.652 | 1.503 | 1.703 | dco bench, against the largest coarse step of all bands |
| fine span, 350 MHz band (project row) | ≥ 1.3 coarse steps | 1.658 | 1.513 | 1.709 | dco350 bench, against the largest coarse step next to the band |
| fine-fine span over the largest fine step, 525 MHz code | ≥ 1.5, and ≥ 2.5 (project row) | 2.803 | 3.064 | 3.775 | dco bench |
| the same at the 350 MHz code (project row) | ≥ 2.5 | 2.844 | 3.330 | **1.884** | dco350 bench |
| largest fine-fine step at 525 MHz | ≤ 1 ps | 0.535 | 0.671 | 0.533 | dco bench |
| largest fine-fine step over their mean, 525 MHz code (project row) | ≤ 2 | 1.533 | 1.339 | 1.229 | same |
| largest over smallest fine step (project rows) | ≤ 1.6 | 1.346, 1.324 | 1.276, 1.328 | 1.341, 1.373 | dco and dco350 benches, 525 and 350 MHz bands |
| dco duty over the fine tier (project rows) | 44 to 56% | 46.85 to 47.17 | 45.08 to 47.04 | 46.02 to 46.60 | same, both bands |
| largest duty change a fine code (project rows) | ≤ 0.07% | 0.042, 0.028 | 0.034, 0.026 | 0.030, 0.020 | same, 525 and 350 MHz bands |
| CK duty after trim, 10 samples, mean ± 3σ | 48.5 to 51.5% | 49.69 to 50.20 | 49.39 to 50.11 | 49.75 to 50.14 | schematic with mismatch, clock bench, dcc cross pair 1.5/1.0 µm |
| CK duty before trim, mean ± 3σ | 48.5 to 51.5% | 49.69 to 50.21 | 49.39 to 50.11 | 49.76 to 50.14 | same |
| CK to DQS90 error after trim, mean ± 3σ | ±2° | -0.93 to 1.38 | -1.32 to 1.29 | **-2.17 to 2.18** | same |
| trim flips not bracketed in the search window (project row) | 0 | 0 | 0 | **1 in 5 samples** | same |
| locked, split form | 1 | 1 | 1 | 1 | split loop, N = 21 |
| settling run: lock at cycle, held to cycle 200 | | 103, yes | 98, yes | 97, yes | same, settling run |
| closed transistor run: sign changes, swing against bound | ≥ 2, within | 3, 70.2 of 169.3 ps | 3, 152.8 of 237.4 ps | 2, 125.7 of 169.9 ps | same, closed run |
| reference spur on CK | ≤ -35 dBc | -59.9 | -44.3 | -56.0 | same |
| largest sub-reference spur on CK | | -38.4 | -30.3 | -33.2 | same |
| supply power at 525 MHz, buffers included | ≤ 70 mW at tt | 4.24 | 3.89 | 4.82 | same |
| model against transistors, step response | ≤ 20% | **29.1** | **20.5** | **50.9** | split loop and model, the model on the deck's bbpd threshold, kick ends and divider alternation; 18.2, 16.9 and 7.3 on the deck before the dcc cross pair (benches/loop.md) |
| lock time from reset, worst N | ≤ 20 µs | 15.21 | 17.77 | 17.29 | model with each corner's phase-noise estimate, tracking kick steered by the rate of decision changes (model bench at each corner) |
| jitter-transfer bandwidth, worst N | ≤ 2.5 MHz | 2.187 | 2.097 | 2.324 | same |
| random jitter of CK, 10 kHz to 12.5 MHz, N = 21 | ≤ 15 ps, stretch 10 ps | 9.38 | | | model, tt |
| noiseless limit cycle of CK (not random jitter) | | 2.40 ps | 2.84 ps | 2.74 ps | model |
| oscillator phase noise at the 525 MHz code, white and flicker | | 16.2 dBc·Hz², 78.1 dBc·Hz³ | 16.7 dBc·Hz², 84.0 dBc·Hz³ | 14.7 dBc·Hz², 76.8 dBc·Hz³ | estimate from the ISF and `.noise`, schematic, inside the model bench |
| logic bench failures, cases, cal_fail raised | 0, ≥ 9, 1 | 0, 67, 1 | | | logic bench around the model, tables of every corner |
| worst lock time from reset in the logic bench | ≤ 20 µs | 15.69 | | | same |
| reset unknowns, filter, trim and lint failures | 0 | 0, 0, 0, 0 | | | Icarus, Verilator and Yosys (`make logic`) |
| prescaler count, restart and q4 errors | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, prescaler bench (clean-clone run of the last round) |
| bbpd wrong decisions at ±5 ps, offset | 0 | 0, 1.05 ps | 0, 1.45 ps | 0, 0.82 ps | schematic, bbpd bench (offset from the model bench) |
| dcc correction at 350 MHz, weaker side | ≥ 6% | 11.02 | 14.53 | 8.07 | schematic, dcc bench, with the cross pair |
| div2 quadrature error from a 50% input | ±0.5° | 0.19 | 0.30 | 0.13 | schematic, div2 bench |
| faults caught (bbpd latch phase, frequency check sign, carry sign) | 3 of 3 | 3 | | | the sign-off run's fault check |

Figures in bold miss their limit and are listed in signoff/pending with their reasons.

Every figure is on the schematic, with junction areas and estimated wire loads, or from the model where the row says so. None is extracted yet. The model's figures come from `signoff sim signoff/pll.toml model` at each corner on the kick gain (model/README.md). Jitter and phase noise are estimates from the oscillator's impulse sensitivity and `.noise`, because ngspice's devices are silent in transient.

The closed loop is judged in the split form, because a whole transistor deck costs about 85 CPU seconds a reference cycle. The loop bench makes these runs at each corner, and each figure names its run:

1. Oscillator points on the dco alone give the band and fine code for 525 MHz and the fine and fine-fine sweeps around it.
2. A pair of open transistor runs of the whole deck, 4 fine-fine units either side of the fitted count, measures the deck's own period and unit. Every deck holds the duty trim at its reset code, and periods are taken over pairs of ring cycles because the divide-by-2 makes successive cycles alternate (benches/loop.md).
3. The settling run closes `pll_ctrl` (through d_cosim) around an oscillator fitted by least squares to those sweeps. It starts in acquisition with a 1% frequency offset and 200 ps on the reference, runs all of its 200 cycles, and must hold lock from its rise to the end.
4. The closed transistor run starts at the second acquisition stage (`ovr_stage` = 2) with the integral 3 fine-fine units off the deck's settled count. `locked` is 1 only when both this run and the settling run pass.
5. The model runs the same start on the bench's own fit, with the deck's own figures: its period at the kick ends (two more open runs, 16 fine-fine units either side of the base), the divide-by-2's alternation and phase, and the bbpd's threshold under the deck's edges (a short decision deck). `step_error_pct` compares the two phase-error trajectories.

The bound of the closed run follows from the kick. At the second stage each decision moves 16 fine-fine units for 2 `q4` cycles, so the kick is θp = 4·2·ΔP16, where ΔP16 is the period change of 16 units from the bench's own sweep. Uncorrected, the 3-unit offset drifts the phase by D = N·3·u a cycle, where u is the deck's own unit. A decision acts one cycle late, so once the error crosses zero it can run on for two cycles, and it peaks at 2(θp + |D|). With one more unit in D for the integral's own steps and the deck's residual drift, the bound is B = 2(θp + N(|Δn| + 1)u). `locked` needs |e| ≤ B at every reference edge and at least two sign changes, counted with 2 ps of hysteresis. A loop with no correction leaves B within the run and crosses zero at most once. The judgement (`strobe-meas lock`) has unit tests on made-up sequences: drift with noise, no correction, converging and diverging, each in both signs.

Crossing runs of each block's shortest bench (slow and cold, fast and hot at low supply, and passives against transistors) are in doc/crossings.md. They run outside CI, and every block held its rows. The supply-ripple run at N = 19 and 20, where the first decoupling resonated with the package, is in doc/supply_ripple.md. It also runs outside CI, and the ripple there stays within 1.19 times that at N = 21 at every corner.

## Cost of the check

The clean-clone run of `.ci/run` at the end of this round took 112 min 57 s on 8 cores, of which `signoff run` took 6605 s, against the 45 minutes that the plan allows. It ended SIGNOFF FAIL on two pending rows, which were then mended and not run again in a whole check: the model agreement row had been taken out on earlier runs of the loop bench, and the search window row, which had no corner list, was judged at tt alone and now lists every corner. Its CPU a bench and corner:

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| dco | 2550 s | 2002 s | 3127 s | band tier, then the fine and fine-fine sweeps of the 525 MHz band |
| dco350 | 2267 s | 1375 s | 3640 s | three neighbouring bands, then the sweeps of the 350 MHz band |
| loop | 2341 s | 2032 s | 3343 s | of which the closed transistor run about 1100 to 1600 s, and the model's deck figures 466 to 676 s |
| model | 1185 s | 928 s | 1498 s | the phase-noise estimate (about 500 to 700 s) included |
| clock, 10 samples | 2250 s | 2146 s | 4117 s | at most 244, 238 and 454 s a sample; at ff the search follows flips outside their window |
| prescaler | 145 s | 214 s | 163 s | |
| bbpd | 87 s | 83 s | 83 s | |

CPU is user and system time of the bench and its children from the process accounting, one core a bench and corner, as signoff runs them. In that run signoff started the benches in the order of their first rows, the locked rows first, so dco350 started about 49 minutes in, and its ff corner ended the run. The dco bench was split in two so that the bands run side by side, and its steps follow the ring's edges (doc/failures/dco-bench-step.md).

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
