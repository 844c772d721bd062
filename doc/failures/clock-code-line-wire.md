# Clock bench: the code lines' wire moves a tt sample into the trim's carry step

## Symptom

Each trim code line t0 to t6 was given its wire: 15 fF for about 100 um from the logic in the dcc and clock decks (it runs beside `dec`, at the project's 0.15 fF/um), and 4.5 fF for 30 um to both trim stages inside the dcc, as t6b already had. The clock bench at tt (`signoff sim signoff/pll.toml clock --corner tt -j 2`, 10 samples) still held its rows, but sample 2 changed.

| Sample 2, tt | Without the wire | With the wire |
|---|---|---|
| pair_raw_mv (trim 0) | -166.04 | -172.72 |
| start_chop0 | 28 | 30 |
| flips, chop 0 and 1 | 30, 25 | 35, 26 |
| trim_code | 28 | 31 |
| quad_error_deg | -0.012 | 1.255 |
| trials | 4 | 11 |
| time points | 31,224 | 76,052 |
| cpu_s | 189 | 571 |

The run without the wire was a scratch copy of the same sample, with the same header and seed and the lines' capacitors taken out of the deck and the cell. Plain capacitors draw no mismatch, so both runs hold the same devices. The other nine samples took 4 or 5 trials.

Over the 10 samples the quadrature error read -1.13 to 1.85° (mean ± 3σ) against -1.33 to 1.70° in the last clean-clone run, and the CK duty 49.69 to 50.20% in both. The printed cpu_s of the 10 samples add up to 3032 s (388,341 time points, 51 trials) against 2615 s in the clean-clone run, which was made under a different load. Without sample 2's extra 7 trials the sum would be near 2650 s.

At ff the same command held every row: CK duty 49.76 to 50.14%, quadrature error -0.97 to 1.44° against -0.79 to 1.16° in the clean-clone run, no flip outside its window, 4 to 6 trials a sample, and flips at 33 to 42, all above the step at 31 to 32. Its samples' trim 0 pair means read -151.9 to -137.8 mV against the nominal -136.4 mV, so every window was placed from a shifted reference there too. Its printed cpu_s add up to 3348 s (437,516 time points, 51 trials) against 2754 s in the clean-clone run.

## Cause

The wire stiffens the lines, so the legs' gate-drain charge kicks them less, and the pair means at each code move. At trim 0 sample 2 moved by -6.7 mV, about 1.5 codes at the nominal slope of 4.33 mV a code. The sample's window is placed from its own trim 0 pair means against those of benches/clock_codes.csv, which were measured without the wire, so it now started 2 codes higher. Its first trial in chop 0, at code 32, lay above the backward step at the carry from 31 to 32 (doc/failures/clock-trim-carry.md) and read low. The search followed the upper crossing to 35, and the trim landed inside the step.

## Fix

Not made. The nominal codes should be regenerated on the loaded lines (`make clock-codes`), so that each window is placed from a reference with the same loads, and the carry step itself is review case 38. The clock bench was not run at ss with the wire.
