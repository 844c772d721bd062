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
| dco | circuits/dco.sp | 938 | enable NAND and 4 inverters, 16 NAND-NAND mux cells (one-hot band, cell 15 faster), 63 tri-state keepers on n1 and n3 in a fixed permutation with a taper of 0.96 a code (fine), 64 tri-state units with both halves on the stage from n1 to n2 (fine-fine, n of 64) |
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

RESULTS_TABLE

Every figure is on the schematic, with junction areas and estimated wire loads, or from the model where the row says so. None is extracted yet. Jitter and phase noise are estimates from the oscillator's impulse sensitivity and `.noise`, because ngspice's devices are silent in transient.

The closed loop is judged in the split form, because a whole transistor deck costs about 85 CPU seconds a reference cycle. The loop bench makes these runs at each corner, and each figure names its run:

1. Oscillator points on the dco alone give the band and fine code for 525 MHz and the fine and fine-fine sweeps around it.
2. Short open transistor runs of the whole deck measure the deck's own period and its local slope at two fine-fine counts around the start code.
3. The settling run closes `pll_ctrl` (through d_cosim) around an oscillator fitted by least squares to those sweeps. It starts in acquisition with a 1% frequency offset and 200 ps on the reference, runs all of its 200 cycles, and must hold lock from its rise to the end.
4. The closed transistor run starts at the second acquisition stage (`ovr_stage` = 2) with the integral 3 fine-fine units off the deck's settled count. `locked` is 1 only when both this run and the settling run pass.
5. The model runs the same start, and `step_error_pct` compares the two phase-error trajectories, each averaged over one limit-cycle period and taken against its own settled value.

The bound of the closed run follows from the kick. At the second stage each decision moves 16 fine-fine units for 2 `q4` cycles, so the kick is θp = 4·2·ΔP16, where ΔP16 is the period change of 16 units from the bench's own sweep. Uncorrected, the 3-unit offset drifts the phase by D = N·3·u a cycle, where u is the deck's own unit. A decision acts one cycle late, so once the error crosses zero it can run on for two cycles, and it peaks at 2(θp + |D|). With one more unit in D for the integral's own steps and the deck's residual drift, the bound is B = 2(θp + N(|Δn| + 1)u). `locked` needs |e| ≤ B at every reference edge and at least two sign changes, counted with 2 ps of hysteresis. A loop with no correction leaves B within the run and crosses zero at most once. The judgement (`strobe-meas lock`) has unit tests on made-up sequences: drift with noise, no correction, converging and diverging, each in both signs.

Crossing runs of each block's shortest bench (slow and cold, fast and hot at low supply, and passives against transistors) are in doc/crossings.md. They run outside CI, and every block held its rows.

## Cost of the check

CPU_TABLE

CPU is user and system time of the bench and its children from the process accounting, one core a bench and corner, as signoff runs them. `make check` prints its own wall time.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: builds the measurement tool, the logic link and the model, runs the unit tests, runs `signoff run signoff/pll.toml` whole, and prints `signoff/pending` and the total time |
| `make loop CORNER=ss N=21` | the loop bench at one corner (split form, see Results) |
| `make dco CORNER=ff` | the oscillator bench at one corner, leaving its code table in `build/tables/` for the model |
| `make model N=18 STEP=19` | the model bench at `CORNER` (tt by default), recorded in `build/model/result_CORNER.txt`; with `STEP` it also steps N from 18 to 19 in lock and records the response in `build/model/step_*` |
| `make logic` | the Verilator lint, the stock Yosys reader, the filter, reset and trim benches in Icarus, and the logic bench around the model |
| `make clock CORNER=ss`, `make clock-codes` | the clock bench's mismatch samples at one corner; the full trim search on nominal devices that writes benches/clock_codes.csv |
| `make tables` | the gm/ID and gate-delay sweeps that size the circuits |
| `make layout`, `make datasheet` | not built yet |

The checks are judged by `signoff`, a sign-off tool that the project needs and does not contain. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints together with every row and part that is not built yet.

The machine must have ngspice 45 with the OSDI models of the PDK, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler, and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages it needs and then runs `make check`.

Design failures met on the way, each with its cause and fix, are in doc/failures/. The review of the plan is in doc/design_review.rst, the plots in doc/plots/, and the notes of each part beside it: rtl/README.md, model/README.md, tb/logic/README.md, benches/clock.md, meas/README.md.
