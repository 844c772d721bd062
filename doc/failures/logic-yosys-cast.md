# logic: Yosys read a negated size cast as a cast of negative width

`yosys read_verilog -sv` stopped with "Static cast with zero or negative size" on `-DRIFT_W'(x)` in the filter.

- **Cause.** The reader binds the minus to the width, so it saw a cast of width −20. Icarus and Verilator read the same text as the negation of a cast.
- **Fix.** The cast is parenthesised, `-(DRIFT_W'(x))`. The whole RTL then reads and synthesises with `read_verilog -sv`, which the stock flow uses.
- **Run.** `yosys -p "read_verilog -sv rtl/*.sv; synth -top pll_ctrl"`.
