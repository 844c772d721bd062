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

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make loop` | the closed loop on transistors at `CORNER=tt` and `N=21` by default (split form, see below) |
| `make check` | the test command: builds the measurement tool and the logic link, runs the unit tests, runs `signoff run signoff/pll.toml` whole, and prints `signoff/pending` and the total time |
| `make dco CORNER=ff` | the oscillator bench at one corner, leaving its code table in `build/tables/` |
| `make tables` | the gm/ID and gate-delay sweeps that size the circuits |
| `make logic` | the filter bench and the reset test of the logic in Icarus |

The checks are judged by `signoff`, a sign-off tool that the project needs and does not contain. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints together with every row and part that is not built yet.

The machine must have ngspice 45 with the OSDI models of the PDK, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler, and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages it needs and then runs `make check`.
