# Prescaler

The prescaler divides the dco output by N = 4P + S, with P = 3 to 5 and S = 0 to 3. It is a TSPC 4/5 stage with a static 3-bit program counter and a static 2-bit swallow counter, 213 transistors in all.

## Design

The 4/5 stage is three positive-edge TSPC flops (q1, q2, q3), each with a NAND folded into its input stage. With mod low the state runs 100, 110, 010, 000, which divides by 4. With mod high it runs 100, 110, 011, 001, 000, which divides by 5. q4 is a buffered copy of q2, so it is exactly clk/4 with 50% duty while cal is high.

The program counter is three static master-slave flops that step on the rising edge of q1. It counts up from 6 and reloads 6 after P counts. The start is fixed, so restart can hold it with plain set and clear flops, and only the point where it turns back depends on P.

| P | Program count sequence |
|---|---|
| 3 | 6, 7, 0 |
| 4 | 6, 7, 0, 1 |
| 5 | 6, 7, 0, 1, 2 |

fb is bit 2 of the program count. It rises only at the reload and stays high for the first two counts of a frame (8 to 10 clk cycles). Counts 3, 4 and 5 are never reached in use, and lead back into the sequence within two counts if they are ever entered.

The swallow counter is two static master-slave flops on the same clock. It takes S at every reload, counts down by one at each count edge and stays at 0. mod is high while the swallow count is not 0, so the first S counts of every frame take 5 clk cycles and the frame takes 4P + S. cal forces mod low. A new swallow count reaches mod two clk cycles before the 4/5 stage first samples it, which leaves a wide margin at every corner. With P = 3 and S = 3 the swallow count is still 1 at the reload, and the load wins.

## Restart

While restart is high the program counter is held at 6 and the swallow counter at S, both asynchronously, and the 4/5 stage is held in state 100 through the input of ff2. That is the state just after a reload, so the first fb edge comes one whole frame after the stage starts again. restart needs no synchroniser, because it reaches the 4/5 stage only through ff2 and either outcome of a close race is a legal state one cycle apart.

The swallow flops force only their master latch and rely on the count clock being high, which holds once the 4/5 stage has sat in 100 for three clk cycles. Their load line is rstb inverted once more, so at the release rstb takes over the master gate before the load lets go.

| Timing rule | Value |
|---|---|
| First fb rising edge after restart falls | after the N-th rising clk edge |
| Uncertainty from the asynchronous release | one clk cycle |
| Delay from that clk edge to fb | 0.55 ns tt, 0.80 ns ss, 0.39 ns ff |
| Delay from clk to q4 | 0.17 ns tt, 0.24 ns ss, 0.12 ns ff |
| restart high time | at least 4 clk cycles, one reference cycle in use |

The delays were read from the bench waveforms at the bench clock rates. The 4/5 stage reaches state 100 within three clk cycles, which sets the shortest restart. The bench runs 8 clk cycles and one reference cycle. Note the following:

- q4 stops while restart is high, so the q4 domain of the logic sees no edges for that reference cycle.
- fb is held high while restart is high, so it can rise at the start of restart. It falls two counts after the release.
- p and s must only change while restart is high. A change in the middle of a frame gives one frame of a mixed ratio.
- P outside 3 to 5 is not supported.

## Bench

`benches/prescaler.sh` is a command bench. The clock runs at least 20% above the fastest dco code of the corner. The dco bench of the last clean-clone run (commit 8226d91, README) put band 15 at 1020.5 MHz at tt, 715.3 MHz at ss and 1405.4 MHz at ff, so the clock is 1.24 GHz at tt, 0.87 GHz at ss and 1.8 GHz at ff, which is 21.5%, 21.6% and 28% above. A move of the bands by 1% still leaves 20%. At ss a second run at 110 MHz sits below the slowest code, band 0 at 113.1 MHz in the same run, because the dynamic TSPC nodes hold longest there, at 125 °C.

The clock comes from a pulse source through 2 kOhm and two inverters, the second standing in for the dco output buffer, with the 15 fF of dco output wire and the dcc input inverter on the same net. fb carries 7.5 fF of wire and the bbpd input inverter. q4 carries 10.3 fF, the CLK pin of sg13g2_dfrbp_1 (2.8 fF from the kit Liberty) and about 50 um of wire. The control lines are driven through 2 kOhm with 50 ps edges.

One transient first holds cal high and checks 11 or more q4 periods. It then steps N from 14 to 21. For each N, restart rises, p, s and cal change, restart falls at a new phase of clk, and three fb edges follow. The first restart lasts one 25 MHz reference cycle and the others 8 clk cycles. The 110 MHz run does N = 14 and 21 only. Edges and counts come from `build/meas/strobe-meas`.

| Figure | Meaning |
|---|---|
| count_errors | fb periods whose clk count is not N, two periods for each N |
| restart_errors | restarts whose first fb edge is not within one cycle of the N-th clk edge |
| q4_errors | q4 periods other than 4 clk cycles with cal high |
| restart_latency_cycles | rising clk edges from restart falling to the first fb edge, at N = 21 |
| cpu_s | ngspice CPU time of the bench |

## Results

Schematic with junction areas and estimated wire loads, run through `signoff sim signoff/pll.toml prescaler --corner C` at each corner, one corner a run, with the prescaler as the only cell in the netlist. The machine carried other jobs. Time points are the data rows of each transient.

| Corner | Clock | count_errors | restart_errors | q4_errors | restart_latency_cycles | cpu_s | Time points |
|---|---|---|---|---|---|---|---|
| tt | 1.24 GHz | 0 | 0 | 0 | 21 | 216 | 26,993 |
| ss | 0.87 GHz and 110 MHz | 0 | 0 | 0 | 21 | 323 | 26,326 and 10,801 |
| ff | 1.8 GHz | 0 | 0 | 0 | 21 | 251 | 27,987 |

Every restart gave a latency of exactly N, except N = 15 at ff, which gave 16 because restart fell 0.03 cycle before a clock edge. In the last clean-clone run, with the clocks at 1.2 GHz (tt) and 0.85 GHz and 300 MHz (ss), the bench gave 0 count, restart and q4 errors at every corner with 273, 374 and 291 CPU seconds, under the load of the whole check.

To see the margin, we also ran the bench with the clock at 1.3 GHz at ss and 2.6 GHz at ff, for N = 14, 15, 18 and 21. The fb and q4 counts were right in both. The latency read N + 1, because the clk to fb delay exceeds one clock period at those rates, and N + 2 for one restart in each run that fell 0.03 cycle (ss) and 0.04 cycle (ff) before a clock edge. Those runs are not part of the bench.

Not run: the slowest code at tt and ff (160.4 and 219.9 MHz), and mismatch. The crossing at ff, 1.14 V and 125 °C runs 100 MHz (doc/crossings.md).
