# dcc: NAND latch on the comparator outputs

The SR latch behind the StrongARM was first a pair of NAND gates with oa and ob straight on their inputs.

- **Cause.** The gate capacitance that each NAND input shows depends on the state that the latch holds, so the two comparator outputs were loaded unequally during regeneration. At ff, with trtol = 1 (see the note on the regeneration step), every input of 0.5 mV and less left the latch in its old state in both signs and both chop states.
- **Fix.** oa and ob now drive only two equal inverters, and a NOR latch follows them. The dcc bench resolves 0.02 mV at ff and 0.01 mV at tt and ss, the smallest inputs tried.
- **Run.** The resolution part of the dcc bench at ff in a scratch copy with trtol = 1, once with each latch.
