# model bench: dco points from two runs disagree by 1%

The first model bench run at tt measured its fine sweeps in one points run and moved the sweep of N = 14 in a second run. Band 10 then read 2868.9 and 2877.8 ps at fine 13 and 14 (second run) but 2861.6 ps at fine 15 (first run), so the joined fine curve fell by 16 ps over one code and the model found no code for N = 14.

- **Cause.** benches/dco.py sets the time step of a points run from its fastest code, and the step moves every period of the run. Band 10, fine 16, fine-fine 32 read 2869.6 ps in a run that also held band 13, 2888.9 ps in a run with band 11, and 2894.1 ps in a run of band 10 alone. Within one run the steps between codes agree to a few tenths of a ps.
- **Fix.** The bench keeps only runs that take the same step: every run after the first repeats the first run's fastest code, and the probe run that places the sweeps is left out of the table.
- **Run.** `python3 benches/dco.py --points` at tt through the model bench's environment, with the codes in the two orders and with band 11 added (build folders of the bench, not kept).
