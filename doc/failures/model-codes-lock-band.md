# model bench: recorded codes outside the band the loop locks in

The first recorded codes for ff placed N = 14 in band 6 and N = 15 in band 7, where the probe had placed them. In the probe run the model's band search had locked N = 14 in band 7 and N = 15 in band 8. From those codes it locked N = 14 in band 7 again, and the bench gave 43.11 µs at ff, with one of four runs at N = 14 unlocked.

- **Cause.** The bench places each N in the band whose period at fine 32 lies nearest its target, on a quadratic through the probe points. The logic picks the nearer of two bands from its own counts on the table, whose periods come from another run at a coarser step. At ff both bands reach N = 14 and 15, and the two choices differed. The probe run's table held points in bands 7 and 8 only because the sweeps of N = 15 and 16 lay there twice, first where the probe had placed them and then where they moved. The recorded table held one sweep in band 7, that of N = 15, and the model reached the code of N = 14 from it.
- **Fix.** benches/model_codes.py first left out a corner where the model locked an N in another band than its recorded code, so the bench probed at ff and printed that it fell back. It now records each N in the band where the model locked, at the fine code at lock where that band is not the probe's (N = 14 at band 7, fine 44 and N = 15 at band 8, fine 53 at ff), and leaves out a corner only where the runs of one N locked in different bands or did not lock. From those codes every ff run locked in its recorded band, with no unlocked run.
- **Run.** `signoff sim signoff/pll.toml model --corner ff` with the first ff codes, and `strobe-model figures` on its table with the probe run's estimate (the same 43.11 µs). The fix was checked with the ff probe run of benches/model_codes.py and `signoff sim signoff/pll.toml model --corner ff` on the codes it wrote (19.57 µs at N = 14, seed base 0).
