# loop: the whole deck runs a fine step slower than the dco alone

## Symptom

The first runs of the reworked loop bench stopped before the settling run. At tt the code chosen from the dco's own sweep (band 13, fine 14, fine-fine 45) gave 1913.57 ps in the open transistor run, 8.0 ps slower than the sweep predicted, and the deck's slope put the settled fine-fine count at 73.3. At ss (band 15, fine 25) the shift was 7.6 ps and the count 53.2. Both lie outside the tracking window of 16 to 48.

## Cause

In the whole deck the oscillator drives the real prescaler and dcc, and its supply comes through the package, whose drop adds to the decoupling's own series resistance. Together they slow the ring by about 0.4%, which is close to one fine step (7.7 ps at tt, 9.9 ps at ss). The bench chose the fine code before it had seen the deck.

## Fix

- A short deck run (ring enabled for about 28 ns) at the dco's own code measures the shift first, and the start code is then chosen on the shifted sweep. The two open runs for the deck's slope follow at that code.
- The sweep is centred on the code for a target 0.4% shorter, so the shifted code stays within one code of the fine-fine sweep.

## Runs that showed it

`signoff sim signoff/pll.toml loop --corner tt` and `--corner ss`, outside CI, on the first dco.
