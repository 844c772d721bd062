# dcc: comparator regeneration lost to the time step

This is a simulation failure, not a circuit one, but it decides every bench that takes dcc decisions near the flip point.

- **Cause.** With the clock stopped the transient step grows to its maximum of 100 ps between ref edges. Trap at the default trtol then integrated the StrongARM regeneration wrongly, and at ff inputs of 1 mV and less came out with the wrong sign. The same 1 mV case with a 5 ps maximum step decided correctly, and with trtol = 1 every input down to 0.01 mV did.
- **Fix.** The resolution runs of the dcc bench set `option trtol=1`. The clocked runs keep the default because trtol = 1 more than doubles their time points (4288 to 8934 points for 100 ns at 525 MHz and ff). There the clock edges keep the step short: with a 525 MHz clock running at ff and the default trtol, forced inputs down to 0.2 mV (the smallest tried) were decided correctly.
- **Run.** A scratch deck of the dcc bench at ff with a forced 1 mV input at chop 0, repeated with `.options method=gear`, `trtol=1` and both. Only the default trap run was wrong.
