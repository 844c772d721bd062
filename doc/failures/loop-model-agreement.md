# loop: the model parts from the closed transistor run after the first zero crossing

## Symptom

`step_error_pct` missed its 20% at every corner: 45.8% at tt, 80.1% at ss and 65.9% at ff, from `signoff sim signoff/pll.toml loop` at each corner on the final logic and dco. The model started from the closed run's own drift and followed the deck within about 20 ps for six edges, then took another decision near the first zero crossing and ran on a different path.

## Cause

Three properties of the whole deck were missing from the model. Each one was found by reading the saved closed runs cycle by cycle (ring period against the fine-fine code and the divider state, and `early` against the phase error at each reference edge).

- The bbpd decides late up to a phase error of about 16 ps at tt and 24 ps at ss, where the bbpd bench finds 1 to 1.5 ps. The bbpd bench drives both pins alike through 2 kΩ. In the deck, ref comes from a kit inverter with a 25 ps edge (20 to 80%) and fb from the prescaler's flop with a 65 ps edge, and the slower input's buffers switch later. The closed runs agree: at ss the deck decided late at 17.1 and 21.3 ps and early at 33.7 ps, while the model decided early at 12 ps.
- The kick spans 16 fine-fine units from the base, twice the open pair's span. The model took the curvature of the dco-alone fit there, whose points scatter by 2 to 4 ps, and its slower kick at tt came out 4.7 ps a cycle where the deck gives 5.6 to 6.9 ps.
- The divide-by-2 loads the ring differently in its two states. The cycle launched by the edge that CK rises from is 15 to 16 ps longer at tt, 14 ps at ss and 11 ps at ff, so successive 21-cycle frames alternate by that much. The model ran every cycle at the mean.

## Fix

The loop bench measures each of these on the deck of its own corner and gives it to the model:

- A decision deck holds the bbpd between the loop deck's ref driver and loads and the prescaler's fb output, clocked at the ring's period, and finds its threshold by bisection (`decision_offset_ps`). The model takes it as the bbpd offset.
- Two more open runs of the whole deck, at the base count ±16, give the deck's period at the kick ends. The model's fine-fine tier is the least-squares quadratic through the four open runs (the table's `deck` rows).
- The open runs give the alternation and the divider state at the edge that launches the first fb edge, and the model steps its ring and sets its divider by them.

The model's start also had a fault of its own. It took the first edge whose error came within 1 ps of the lead as the aligned edge, and with a bbpd offset near the lead, a locked error met it by chance before the override had landed. The start now waits for the edge that the alignment placed.

The comparison is unchanged. The loop bench then gave 18.2% at tt, 16.9% at ss and 7.3% at ff, and 19.9%, 16.1% and 7.3% with the comparison run again on the same folders after a fix to the model's fine tier (benches/loop.md, Results). The tt figure is set by the deck's last frames: the tenth frame runs 13 ps longer than its codes and divider state give, while the other frames scatter by about 5 ps.

## Run that showed it

`signoff sim signoff/pll.toml loop --corner tt`, `--corner ss` and `--corner ff` on the final logic and dco, whose folders were kept for the comparison.
