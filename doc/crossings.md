# Crossing runs

The specification's corners pair slow devices with heat and low supply, and fast devices with cold and high supply. The ranges (1.2 V ± 5%, −40 to 125 °C) also allow the other pairings, so we run each block's shortest bench once at four crossings. They are corners of benches/crossings.toml, which lies outside signoff/, so CI does not run them.

| Crossing | Devices | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs |
| ss_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_wcs | ff | 1.26 V | −40 °C | wcs |

The block benches are those of signoff/pll.toml, with a short range run in place of the dco bench, and the configuration repeats the project rows of the block benches and the two oscillator range rows. Each run is one bench at one crossing on the schematic, with junction areas and estimated wire loads and nominal devices:

```
signoff sim benches/crossings.toml BENCH --corner CROSSING
```

CPU time is the user and system time of that command from /usr/bin/time, one run at a time.

## Prescaler clock

The prescaler bench runs its clock about 20% above the fastest dco band of the corner, and a slow clock where leakage is highest. At the crossings the fast clock is scaled by the FO4 delay of the 0.5/1 um inverter in tables/inv_delay.sp. At tt, ss and ff it is read from tables/inv_delay_CORNER.csv. At ss_cold and ff_hot_low the same deck was run by hand with the crossing's MOS section, temperature and supply in its corner.inc (35 s each):

| Corner | FO4 delay | Fast clock | Slow clock |
|---|---|---|---|
| tt | 72.7 ps | 1.2 GHz | |
| ss | 101.7 ps | 0.85 GHz | 300 MHz |
| ff | 52.8 ps | 1.8 GHz | |
| ss_cold | 99.6 ps | 0.95 GHz | |
| ff_hot_low | 66.7 ps | 1.45 GHz | 100 MHz |

ff at 125 °C leaks most, so its slow run goes down to 100 MHz, below the lowest oscillator frequency of any corner (110.3 MHz at ss). ss_bcs and ff_wcs take the clocks of ss and ff.

## Results

Every row held at every crossing that was run, so nothing was mended. The figures of the specification's corners are those in the README.

### prescaler

| Crossing | Clocks | count_errors | restart_errors | q4_errors | restart_latency_cycles | CPU |
|---|---|---|---|---|---|---|
| ss_cold | 0.95 GHz | 0 | 0 | 0 | 21 | 219 s |
| ff_hot_low | 1.45 GHz and 100 MHz | 0 | 0 | 0 | 21 | 248 s |

Every restart at both crossings gave a latency of exactly N.

### bbpd

| Crossing | sign_errors | offset_ps | aperture_ps | clk_to_early_ns | CPU |
|---|---|---|---|---|---|
| ss_cold | 0 | 1.920 | 2.129 | 0.529 | 92 s |
| ff_hot_low | 0 | 1.266 | 0.117 | 0.344 | 83 s |

The aperture at ss_cold is four times that at ss (0.488 ps), and its cause was not looked into. It stays well inside the ±5 ps of the sign run.

### dcc

`signoff sim benches/crossings.toml dcc -j 4`, on the clock path with the half leg and the larger pair generator:

| Crossing | range_350_pct | range_525_pct | dec 45%, chop 0 and 1 | dec 55%, chop 0 and 1 | cmp_resolution_mv | current at 525 MHz |
|---|---|---|---|---|---|---|
| ss_cold | 12.53 | 18.76 | 0, 0 | 1, 1 | 0.01 | 930 uA |
| ff_hot_low | 11.29 | 16.95 | 0, 0 | 1, 1 | 0.2 | 1088 uA |
| ss_bcs | 15.01 | 22.63 | 0, 0 | 1, 1 | 0.01 | 971 uA |
| ff_wcs | 8.43 | 12.61 | 0, 0 | 1, 1 | 0.1 | 1163 uA |

The smallest range is at ff_wcs, as at ff, where the trim acts through the fastest gates.

### div2 and ckbuf

`signoff sim benches/crossings.toml div2 -j 4`, with the pair driven as strongly as the dcc drives it:

| Crossing | quad_error_deg | CK duty from 50% | DQS90 duty from 50% | CK rise, fall at the far end |
|---|---|---|---|---|
| ss_cold | 0.361 | 50.40% | 50.29% | 540, 519 ps |
| ff_hot_low | 0.245 | 49.10% | 49.05% | 387, 377 ps |
| ss_bcs | 0.288 | 49.84% | 49.77% | 397, 376 ps |
| ff_wcs | 0.116 | 49.64% | 49.61% | 523, 513 ps |

The far-end edges are slowest at the two wcs crossings, where the tree's rppd is highest.

### Clock path with mismatch

The quadrature bench of the clock path (benches/clock.md, Balance runs) ran 100 mismatch samples at ff_hot_low, ss_bcs and ff_wcs, and at ss, −40 °C through signoff/pll.toml, whose rows hold it there. Both of its rows are met at every crossing, with the least room at ss, −40 °C (1.37° at the ckbuf outputs and 1.75° at the far end, mean + 3σ). CK duty at the far end is lowest at ff_hot_low (48.75% at 3 sigma).

### dco

The full dco bench takes over an hour a crossing, so the bench `dco_range` runs `benches/dco.py --points` on six end codes in one transient: band 0 at fine 0 and at fine 63 with fine-fine 0 and 64, and band 15 at fine 0 with fine-fine 0 and 64 and at fine 63 with fine-fine 64. The circuit is the dco with tri-state keepers and the faster band 15.

| Crossing | band 0, fine 63, ffine 0 | band 0, fine 0, ffine 0 | band 15, fine 63, ffine 64 | band 15, fine 0, ffine 64 | CPU |
|---|---|---|---|---|---|
| ss_cold | 134.2 MHz | 151.7 MHz | 480.0 MHz | 776.5 MHz | 162 s |
| ff_hot_low | 152.0 MHz | 162.9 MHz | 731.6 MHz | 1048.8 MHz | 147 s |
| ss_bcs | 112.8 MHz | 122.8 MHz | 481.1 MHz | 710.8 MHz | 184 s |
| ff_wcs | 220.4 MHz | 241.2 MHz | 927.8 MHz | 1396.6 MHz | 155 s |

The slowest code stays below 332 MHz and the fastest above 551 MHz at every crossing, so both range rows hold. The dco holds no kit resistor or capacitor, so ss_bcs repeats the ss corner and gives the lowest top of the range. At ss_cold band 15 reaches 776.5 MHz, because this ring is faster cold at 1.14 V.

The prescaler clocks above stay at least 20% above the fastest code: 0.95 GHz against 776.5 MHz at ss_cold, 1.45 GHz against 1048.8 MHz at ff_hot_low, 0.85 GHz against 710.8 MHz at ss_bcs and 1.8 GHz against 1396.6 MHz at ff_wcs.

## Not run

- The prescaler at ss_bcs and ff_wcs, and the bbpd at ff_wcs. Their decks hold no kit resistor or capacitor, so these runs would repeat the ss and ff runs. The bbpd at ss_bcs was run to confirm this, and gave exactly the figures of ss (1.461 ps offset, 0.4883 ps aperture, 0.544 ns to early, 0 sign errors) in 93 s.
- The full dco bench, at any crossing.
- Mismatch, at any crossing, except in the quadrature bench of the clock path.
