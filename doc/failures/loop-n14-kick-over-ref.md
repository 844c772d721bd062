# loop: at N = 14 the closed run's stage-2 kick runs over the next ref edge

## Symptom

`make loop CORNER=ss N=14` on commit 1ee282d ran its closed run to the end and then stopped in the judgement: "the frame from 277.281617 ns holds 3 fine-fine counts, not a base and at most one kick". The frame held the count 10 (a kick of −16 from the base of 26), the base and 42 (a kick of +16).

## Cause

Not found yet. Around that frame the `ref` edges came at 237.28, 277.28 and 317.28 ns, with `fb` within 40 ps of each, and the `q4` edges at 239.54, 253.84, 268.12 and 279.58 ns (positions 0, 1, 2 and the next frame's 0). The kick of the frame from 237.28 ns started at 268.34 ns, after the edge of position 2, and ended at 285.56 ns, after the falling `q4` edge of the next frame's position 0, so it ran 8.3 ns past the `ref` edge at 277.28 ns. The judgement expects each kick to start at the frame's second `q4` edge and to end within its frame, as the logic note on kicks over the ref edge says the logic now does. The deck's restart held the prescaler for 14.3 ns, and the first `q4` edge after the release came one ring cycle after it (39.53 ns), so the position count starts where the logic expects. We have not checked whether the decision, retimed by the bbpd on the falling `ref` edge and then synchronised into the q4 domain, reaches the kick timer in time for position 1 at N = 14.

## Fix

None in the bench. The kick's timing at N = 14 belongs to the logic, and the frame rule to the judgement.

## Run that showed it

`make loop CORNER=ss N=14`, folder build/signoff/pll.sim.loop/spec/loop/ss (closed/wave.txt).
