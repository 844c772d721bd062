# dcc: the trim's carry steps and the detector's settling before the repair

## Symptom

Review cases 38 and 39 (doc/design_review.rst) are repaired after the layout and the flow. Until then we keep these scratch runs as their record. They are not rows of the check, and their decks live outside the repository.

Each deck holds the dcc bench's circuit: a 525 MHz clock at 44% duty from sg13g2_inv_4 into the dcc, the div2 with its loads, and 15 fF of wire on each code line and on `dec`. The dcc is circuits/dcc.sp with the code lines' wire inside the cell.

### Carry steps with the lines driven by a kit flop

Each code line came from the Q of its own sg13g2_dfrbp_1 (D held at the bit, one clock edge at 1 ns, reset released), as the logic drives it. One 20 ns transient a code, every code from -64 to 63, at ff (1.26 V, -40 °C, bcs). The pair mean is mean(clkp) - mean(clkn) over 7 cycles from 6 ns, the value that the detector settles to. A step in codes is the step over the median of the nearby steps that are not at a carry of four.

A second run held the lines through 2 kOhm from ideal sources, as the dcc and clock decks do, at the 16 codes around the carries.

| Carry | Flop lines | 2 kOhm lines |
|---|---|---|
| -1 to 0 | -36.0 mV, -7.2 codes | -19.6 mV, -3.9 codes |
| 15 to 16 | -0.83 mV, -0.17 codes | -4.18 mV, -0.80 codes |
| 31 to 32 | -16.7 mV, -3.3 codes | -24.4 mV, -4.3 codes |
| 47 to 48 | -1.81 mV, -0.29 codes | -6.61 mV, -1.06 codes |
| -33 to -32 | -12.5 mV, -2.0 codes | not run |
| -17 to -16 | -0.11 mV, -0.02 codes | not run |

Every other step of the flop sweep was forward. The pair mean ran from -518.7 mV at -64 to +155.6 mV at 63, and the slope from about 12 mV a code at -64 through about 5 mV a code near 0 to about 9 mV a code at 63. The review gave 3.7 codes at 31 to 32 at ff with the flop's drive and no line wire. The legs' charge still swings the lines with the wire: on flop lines t5 reached -0.46 V and 1.56 V (0.30 V above vdd) and t4 -0.28 V and 1.45 V. On 2 kOhm lines t5 reached -0.69 V and 1.63 V. t6 drives only its own inverter and stayed within 11 mV of its rails. Note that the 2 kOhm lines of the benches overstate the steps at 15, 31 and 47 and understate the one at the middle of the range.

### Detector settling after a code step

Two runs start from the same filter state, the pair means at code 20. One holds code 20 and the other steps to 28 at the start, so the start-up of the clock cancels in the difference of their cp - cn. The lines come through 2 kOhm. ref rises at 37.5, 77.5 and 117.5 ns, where a trial's three decisions fall after its code step. The settled step is fp1 - fn1 averaged over the last 100 ns of the pair.

| Corner | Settled step | cp - cn moved by the 1st, 2nd and 3rd decision | Run |
|---|---|---|---|
| tt | 51.2 mV | 42.5, 75.5 and 89.8% | 2 × 300 ns |
| ss (1.14 V, 125 °C) | 70.0 mV | 28.3, 59.7 and 77.7% | 2 × 300 ns |
| ss, 1.14 V, -40 °C (wcs) | 65.6 mV | 9.2, 25.8 and 39.9%, then 79.7% at 600 ns | 2 × 600 ns |

The review gave 90, 77 and 27%. The cold run here reached 40% by the third decision, from a different step and input duty, and its cp - cn still crept up at 600 ns.

### Runs

Each run was one ngspice process with one thread, timed by /usr/bin/time on a machine shared with other jobs. Time points are those of the transients.

| Run | Time points | CPU |
|---|---|---|
| flop sweep, codes -64 to -1 | 1,204 a code | 1248 s |
| flop sweep, codes 0 to 63 | 1,225 a code | 1412 s |
| 2 kOhm lines, 16 codes | 1,219 a code | 122 s |
| settling, tt | 13,553 and 14,301 | 175 s |
| settling, ss | 11,325 and 11,348 | 168 s |
| settling, ss at -40 °C | 25,832 and 23,851 | 314 s |

## Cause

As in review cases 38 and 39. The legs' gate-drain charge kicks the code lines during every edge, and a binary leg is monotonic only on a stiff line. The chopper's nmos-only switches sit mid-rail in series with the 20 kOhm of the second filter section, and cold ss turns them nearly off.

## Fix

Not made. The review's fixes stand: a local driver on each code bit inside the dcc or thermometer-coded upper bits, and chopping ahead of the filter with full-swing muxes.
