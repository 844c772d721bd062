# Bang-bang phase detector

The bbpd decides on every rising ref edge whether fb was already high, and gives the decision as `early` after the falling ref edge. It has 56 transistors.

## Design

ref and fb each pass two identical inverters, and each second inverter drives one input of a NAND set-reset arbiter. Whichever edge reaches the arbiter first sets it, so the decision flips at zero delay between the pins, apart from device mismatch and load imbalance. The loads are matched with a dummy inverter on the fb side and an idle pass gate on the arbiter node that does not feed the latch. Together with the capture latch below, the arbiter acts as a sampling flop with no setup time. A plain flop was not used, because its setup time is a delay that moves with corner and the decision has to be right at ±5 ps.

The arbiter changes state when fb falls while ref is still high, and again when ref falls while fb is high. A capture latch therefore holds its decision. The latch is transparent while ref is low and shuts about 390 ps after the rising ref edge at tt, taken from a delay line of inverters at L = 0.26 um. The retiming flop follows the latch while ref is high and passes the decision to `early` on the falling ref edge. Its clocks come from the same delay line, so it shuts two gate delays before the latch opens again.

A decision that is still undecided when the capture latch shuts resolves in the latch loop, which has the rest of the high half of ref (about 20 ns) before the retiming flop takes it.

| Property | Value |
|---|---|
| early | 1 when fb is high at the rising ref edge, so fb leads |
| early changes | after the falling ref edge, valid for the next reference cycle |
| fb high time | any, longer or shorter than the high half of ref |

## Bench

`benches/bbpd.sh` is a command bench. ref is a 25 MHz pulse with 50 ps edges through 2 kOhm, and fb is driven the same way. `early` carries 9 fF, the D pin of sg13g2_dfrbp_1 (1.55 fF from the kit Liberty) and about 50 um of wire.

The sign run holds 8 reference cycles in one transient. fb leads by 5 ps and lags by 5 ps in turn, and its high time alternates between 16 ns and 24 ns so that fb falls both inside and after the high half of ref. Each decision is read 1 ns before the next rising ref edge. The flip search uses one short cycle a trial. It checks both ends of ±20 ps, then bisects the fb delay 14 times for the offset and 10 times on each side for the aperture.

| Figure | Meaning |
|---|---|
| sign_errors | wrong decisions in the sign run |
| offset_ps | fb lead at which early flips (positive means fb must lead) |
| aperture_ps | window of fb delay in which the arbiter is still undecided when the capture latch shuts |
| clk_to_early_ns | largest delay from the falling ref edge to early |
| cpu_s | ngspice CPU time of the bench |

The sign run uses a maximum step of 5 ps. With 10 ps the ss run stopped with a time step too small at an fb edge.

## Results

Schematic with junction areas and estimated wire loads, run through `signoff sim` at each corner.

| Corner | sign_errors | offset_ps | aperture_ps | clk_to_early_ns | cpu_s |
|---|---|---|---|---|---|
| tt | 0 | 1.022 | 0.313 | 0.381 | 126 |
| ss | 0 | 1.461 | 0.488 | 0.544 | 116 |
| ff | 0 | 0.819 | 0.195 | 0.270 | 121 |

The offsets above are those of nominal devices. We also bisected the flip point with the kit's mismatch models (mos_tt_mismatch, seeds 1 to 10) in scratch runs at tt. It ranged from -4.9 to +5.2 ps, about 3.3 ps rms, so a sign check at ±5 ps would fail for some mismatch samples. The offset is a static phase between fb and ref, which the loop settles around, and it leaves the decision's gain unchanged. Halving it would take about four times the area in the input buffers and the arbiter. Mismatch at ss and ff was not run.
