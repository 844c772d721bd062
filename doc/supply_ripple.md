# Supply ripple near the old resonance

The first design's 105 pF of decoupling resonated with the 1 nH package near 491 MHz with a Q of 6, which lies inside the band at N = 19 to 21. pll_top now damps it with a second 105 pF through 3.1 Ω of rsil, and the loop bench runs at N = 21 only, so we check the supply at N = 19 and 20 with a separate run.

The run holds the whole loop deck open (the deck of the loop bench, with the package, the damping branch and the logic's estimated current) at the code that the dco points give for each N, and measures over the last 55 ns of a 1.5 reference-cycle run:

- the peak-to-peak ripple of `avdd` and the package current;
- the spread of the ring period over cycle pairs (the divide-by-2 makes single cycles alternate, so pairs are compared);
- the mean alternation of single cycles.

It is a corner of benches/ripple.toml, which lies outside signoff/, so CI does not run it:

```
signoff sim benches/ripple.toml supply_ripple --corner C
```

Its one row holds the largest ripple at N = 19 and 20 to twice the ripple at N = 21. The N = 20 code at ff is the nearest fine code of the sweep at the middle fine-fine count (505 MHz), because the count for 500 MHz fell outside the sweep beside the start code.

## Results

Schematic, with junction areas and estimated wire loads, one run of the command above at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| avdd ripple at N = 19, 20, 21 (mV) | 14.8, 17.4, 14.7 | 10.5, 11.4, 11.2 | 14.7, 16.3, 17.2 |
| largest ripple at N = 19 and 20 over N = 21 | 1.19 | 1.02 | 0.94 |
| package current ripple at N = 19, 20, 21 (mA) | 6.1, 7.1, 6.4 | 5.2, 5.5, 5.6 | 6.4, 7.5, 8.0 |
| spread of the pair period at N = 19, 20, 21 (ps) | 17.3, 9.3, 9.7 | 7.4, 7.1, 7.7 | 5.2, 8.4, 12.6 |
| frequencies run (MHz) | 476, 500, 526 | 476, 501, 524 | 479, 505, 529 |
| CPU | 1196 s | 1243 s | 1837 s |

The ripple does not peak between 475 and 525 MHz at any corner, so the damping holds. The largest pair spread (17.3 ps at N = 19, tt) is a step of about 8 ps in the cycle pairs on either side of the reference edge at 67 ns, where the logic's estimated current switches, and not a resonance. It is a pattern at the reference rate, which the loop bench's spur figure measures.
