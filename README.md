# abbey-strobe

abbey-strobe is the clock IP of a DDR PHY on IHP SG13G2 at 1.2 V. An all-digital PLL multiplies a 25 MHz reference by N = 14 to 21 into a 350 to 525 MHz ring oscillator with three tiers of tuning, and a master-slave divide-by-2 gives CK and the quarter-cycle DQS90 at 175 to 262.5 MHz. Every analog block is a hand-written ngspice subcircuit on the PDK's devices, the loop logic is SystemVerilog, and the measurements are C++.

```
 ref 25 MHz ──► bbpd ──early──► ┌──────────────────────────┐
        ▲                       │ pll_ctrl (SystemVerilog) │
        │ fb = fdco/N           │ override start-up,       │──► lock
        │                       │ BB PI filter, lock       │
  prescaler ◄─ p s cal restart ─│                          │
   │   ▲  └── q4 ──────────────►└──────────────────────────┘
   │   │                          │band  │fine   │ffine  │dtrim dchop
   │   dco ◄──────────────────────┴──────┴───────┘       ▼
   │   └──► dcc ──► div2 ──► ckbuf ──► CK, DQS90 (each into a PHY tree load)
```

## Blocks

| Block | File | Transistors | Design |
|---|---|---|---|
| dco | circuits/dco.sp | 493 | enable NAND and 4 inverters, 16 NAND-NAND mux cells (one-hot band), 63 switched keepers in a fixed permutation (fine), 64 enabled pull-down units (fine-fine, n of 64) |
| prescaler | circuits/prescaler.sp | 213 | TSPC 4/5 stage, static 2-bit swallow counter and 3-bit program counter, `cal` and `restart` |
| bbpd | circuits/bbpd.sp | 56 | NAND arbiter with a capture latch, retimed on the falling `ref` edge |
| dcc | circuits/dcc.sp | 121 | two trim stages of 7-bit two's-complement legs, pair generator, two-section RC detector of rppd and cmim, chopped StrongARM comparator |
| div2 | circuits/div2.sp | 26 | C2MOS master-slave toggle on the matched pair, CK from the slave, DQS90 from the inverted master |
| ckbuf | circuits/ckbuf.sp | 16 | two identical chains into the PHY tree load |
| pll_top | circuits/pll_top.sp | | the wiring above, wire loads between blocks and 105 pF of MIM decoupling |

The loop logic `pll_ctrl` (rtl/) holds the override start-up, the bang-bang PI filter with staged gains, and lock and loss-of-lock detection. The searches, the serial registers and the duty trim search come next; see rtl/README.md.

Polarity of the duty trim: a positive `dtrim` raises the duty of the dcc's `outp`, and `dcc_dec` = 1 means the duty of `outp` is above 50% in both chop states.

## Results

Every figure is on the schematic, with junction areas and estimated wire loads. None is extracted yet, and none comes from the loop model, which is not built yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest oscillator frequency | ≤ 332 MHz | 155.2 | 110.3 | 212.4 | dco bench, clean-clone run of `make check` |
| highest oscillator frequency | ≥ 551 MHz | 849.6 | 598.7 | 1163.9 | same |
| smallest band overlap | ≥ 0 MHz | 6.48 | 2.74 | 9.85 | same |
| fine and fine-fine reversals | 0 | 0, 0 | 0, 0 | 0, 0 | same |
| fine span | ≥ 1.3 coarse steps | 1.654 | 1.385 | 1.705 | same |
| fine-fine span | ≥ 1.5 fine steps | 1.627 | 1.532 | 1.997 | same |
| largest fine-fine step at 525 MHz | ≤ 1 ps | 0.432 | 0.463 | 0.510 | same |
| duty at the dco output | plan: 44 to 56% | 46.10 | 46.53 | 46.08 | same |
| bands for 350 and 525 MHz | | 11, 14 | 13, 15 | 7, 11 | same |
| dco bench CPU time | | 4452 s | 4281 s | 4807 s | same |
| locked, split form | 1 (`lock_typical` at tt, `lock` at every corner) | 1 | 1 | 0 | loop bench, `signoff sim` outside CI |
| settling run: lock rose at reference cycle, held 24 cycles | | 144, yes | 121, yes | 102, yes | same, behavioural settling run |
| closed transistor run: oscillator cycles per reference and per fb period | 21 | 21, 21 | 21, 21 | 21, 21 | same, closed transistor run |
| closed transistor run: phase error first, last, largest | within 180 ps | 3.4, -93.8, 93.8 ps | 10.8, -54.3, 54.3 ps | -6.0, -267.9, 267.9 ps | same |
| reference spur on CK | ≤ -35 dBc | -66.6 | -60.0 | -65.3 | same |
| largest sub-reference spur on CK | | -51.4 | -51.4 | -48.4 | same |
| supply power at 525 MHz, buffers included | ≤ 70 mW at tt | 3.44 | 3.14 | 3.92 | same |
| CPU time of the closed transistor run a reference cycle | | 109 s | 99 s | 134 s | same, on a loaded machine |
| prescaler count, restart and q4 errors (N = 14 to 21, clock 20% above band 15) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | `signoff sim` of the prescaler bench |
| bbpd wrong decisions at ±5 ps | 0 | 0 | 0 | 0 | `signoff sim` of the bbpd bench |
| bbpd offset, nominal devices | | 1.02 ps | 1.46 ps | 0.82 ps | same |
| dcc correction at 350 MHz, weaker side | ≥ 6% | 11.07 | 14.58 | 8.12 | `signoff sim` of the dcc bench |
| dcc decision for 45% and 55% input, both chop states | 0 and 1 | right | right | right | same |
| div2 quadrature error from a 50% input | ±0.5° | 0.19 | 0.30 | 0.13 | `signoff sim` of the div2 bench |
| CK duty and quadrature after trim, 10 mismatch samples | 48.5 to 51.5%, ±2° | pending | pending | pending | the clock bench is not in the sign-off run yet |
| filter bench failures, reset unknowns | 0, 0 | 0, 0 | | | `make logic` (Icarus) |
| lock time, bandwidth, random jitter, model agreement | | pending | pending | pending | the loop model is not built yet |

The closed loop is judged in the split form. A whole transistor deck of the loop runs at about 110 CPU seconds a reference cycle at tt, so 100 cycles would take far more than 30 minutes a corner. The loop bench therefore makes these runs at each corner, and each figure names its run:

1. Short oscillator runs on the dco alone find the band and codes for 525 MHz and the fine and fine-fine steps.
2. An open transistor run of the whole deck holds that code through reset, load, one open cycle and `restart`, and measures the deck's own period, the restart latency and the clock-to-fb delay.
3. The settling run closes pll_ctrl (through d_cosim) around a behavioural oscillator and prescaler whose table is shifted to the deck's own period. It starts from the acquisition state with a 1% frequency offset and 200 ps on the reference, and must raise lock and hold it for 24 cycles.
4. A closed transistor run starts in tracking at the settled code, with the reference placed 20 ps after the predicted fb edge. Over its ten closed reference cycles each reference period must hold N oscillator cycles and each fb period N, and the phase error must stay within 180 ps and either swing about zero or drift ever more slowly back toward it, which a correction of the wrong sign cannot do. Spur, sub-spur and power come from this run.

`locked` is 1 only when both the settling run and the closed transistor run pass.

Tuning curves and the settling of the loop at tt are plotted in doc/plots/. Design failures met on the way, each with its cause and fix, are in doc/failures/, and the review of the plan is in doc/design_review.rst.

## Use

| Command | What it does |
|---|---|
| `make loop` | the closed loop on transistors at `CORNER=tt` and `N=21` by default (split form, see Results) |
| `make check` | the test command: builds the measurement tool and the logic link, runs the unit tests, runs `signoff run signoff/pll.toml` whole, and prints `signoff/pending` and the total time |
| `make dco CORNER=ff` | the oscillator bench at one corner, leaving its code table in `build/tables/` |
| `make tables` | the gm/ID and gate-delay sweeps that size the circuits |
| `make logic` | the filter bench and the reset test of the logic in Icarus |

The checks are judged by `signoff`, a sign-off tool that the project needs and does not contain. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints together with every row and part that is not built yet.

The machine must have ngspice 45 with the OSDI models of the PDK, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler, and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages it needs and then runs `make check`.
