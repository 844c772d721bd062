# Clock path: the duty trim steps back at its major carries

## Symptom

After the cross pair change at the dcc outputs, the clock bench missed two rows at ff (`signoff sim signoff/pll.toml clock --corner ff -j 1`, seeds 1 to 10). The quadrature error after trim read -2.17 to +2.18° against ±2°, with a mean of 0.00° and a sigma of 0.72°, and 5 of the 10 samples left a flip that was not bracketed after the 4 trials that follow a flip past the end of its window. The nominal search (`make clock-codes`) had moved the ff midpoint from 37.5 to 30.5, while most samples flipped at 37 to 40 in chop 0. One sample (offset -12.5 mV) flipped at 26 in chop 0 and at 37 or above in chop 1, so it was trimmed to code 32 and read -1.93°. That sample alone sets the miss.

## Cause

The trim is not monotonic. Fixed-code runs on nominal devices (`CLOCK_SEARCH=fixed`, `--samples 0`) give the detector's view of the pair (quad_detector_deg) at each code.

| Run | Codes | Detector view |
|---|---|---|
| ff | 28, 29, 30, 31 | -0.98°, -0.58°, -0.18°, +0.25° |
| ff | 32, 34, 36, 38, 40 | -1.75°, -0.99°, -0.28°, +0.52°, +1.05° |
| ff, other carries | -1 and 0, 15 and 16, 47 and 48 | -9.03° and -9.74°, -4.70° and -5.13°, +4.08° and +3.42° |
| tt | 31, 32 | +2.41°, -0.03° |
| ss | 31, 32 | +2.98°, +0.29° |

One code is worth about +0.4° at ff and +0.5° at tt, so the carry from 31 to 32 steps back by about 5 codes at every corner, and the carries at 0, 16 and 48 step back by one to two codes. At ff the pair therefore balances twice, near 30.4 and near 36.7. A sample whose offset shifts its chop 0 flip up by more than the small rise at code 31 loses the lower crossing and flips at the upper one, and a sample with a negative offset can find the lower crossing in chop 0 and the upper one in chop 1, which puts its trim inside the step. At tt and ss the flips lie at 25 to 30, below the carry, and neither row was affected.

The circuit before the change has the same step (+0.22° at 31 and -1.77° at 32, ff), and its nominal search landed on the upper crossing (flips 37 and 37, rerun in a copy of that circuit), so every ff sample stayed there. The cross pair moved the nominal search to the lower crossing without moving the pair itself by more than 0.03° at codes 30 and 38.

The code lines cause the step. Each code bit reaches the gates of its legs in both trim stages through the bench's 2 kOhm, and the gate to drain capacitance of the legs couples the swing of x1 and x2 onto the line during every edge. The line of bit 5 carries 64 legs and has the longest time constant, so its disturbance lasts longest into the edge. With the code sources at 10 Ohm instead of 2 kOhm (a scratch copy of the bench, tt), codes 31 and 32 read -1.42° and -0.96°, a normal step of +0.46°, and code 31 moved by 3.8°.

## Fix

Not made. Every code line must be held stiff inside the dcc, so that its time constant is the same fraction of an edge for every bit. A MIM capacitor on each line in proportion to its legs only makes the disturbance smaller, because the 2 kOhm time constant then still grows with the bit.

We tried a local driver on each bit in a scratch copy of the dcc: two inverters a bit, the second with 0.3 um of nmos (Wp/Wn 1.5) for each leg unit it drives, and the t6 inverter at 19.2/28.8 um for its 64 units. In fixed-code runs at codes 29 to 34 the detector view then rose by 0.43 to 0.46° a code at tt and by 0.31 to 0.33° a code at ff, across the carry as well, so the trim was monotonic. The nominal search (`make clock-codes`) on that copy gave the following.

| Corner | Flips | Slope | Quadrature error at the trim found |
|---|---|---|---|
| tt | 31, 31 | 6.199 mV | 0.506° |
| ss | 31, 31 | 8.458 mV | 1.916° |
| ff | 37, 37 | 5.103 mV | 0.385° |

At ss the detector's own balance lay about 2.3 codes above the code at which the means of clkp and clkn are equal (fixed runs at codes 28, 30 and 32 read -0.74, +0.52 and +1.82° of detector view), in both chop states alike. The old circuit also trims to +0.72° at ss in the nominal search, but its mismatch samples averaged -0.01°, so the nominal figure alone does not show what the samples would do. The cause of that offset was not found.

The 10 mismatch samples at ss on that copy (`signoff sim signoff/pll.toml clock --corner ss -j 3`, with the scratch table of the nominal searches above) found codes 27 to 31 and left every flip bracketed, but the quadrature error read -2.33 to +2.77° (mean +0.22°, sigma 0.85°), a miss. The detector view had a sigma of 0.27° against 0.22° without the drivers, and the ckbuf and tree parts, whose circuits were not changed, read 0.46° and 0.43° against 0.39° and 0.33°. We did not check whether the added devices moved the mismatch draws of those blocks. With 10 samples a sigma is only known to about a quarter of itself, so the margin that the rows show at ss and tt is smaller than it looks. The drivers were therefore not kept. The dcc bench, tt and ff were not run on that copy.
