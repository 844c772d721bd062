# loop: the recorded start at ss moved the deck's code and the closed run left its bound

## Symptom

With the ss row of the recorded starts, the loop bench at ss gave `locked` = 0. The closed run's errors were 28.5, 70.5, 96.9, 81.4, 44.5, 12.4, −34.2, 78.3, 182.1, 206.5, 218.0 and 242.7 ps, a swing of 242.7 ps against a bound of 236.6 ps (margin −6.1 ps) with 2 sign changes. The search run that wrote the row had locked with a swing of 152.8 ps against 237.4 ps. The model from the same start followed the deck to 211.1 ps (`step_error_pct` 11.9%).

## Cause

The recorded start served as designed (`start_recorded` = 1, `second_pair` = 0, `decision_recorded` = 1). The search's pair had no shift to go on and took fine 47, where the deck settles at count 42.8, near the top of the window. With the recorded shift of 4.187 ps the code rule picks the fine code whose count lies nearest the middle of the window, which is fine 46 at count 23.7, and the closed run then starts at count 26.7 with a step of +3 units. The fine-fine code 1 ns before each reference edge stayed at 26 through the run and fell to 25 only at the last edge, so the integral had taken up about one of the three units of the step. After the step to stage 3 the error rose at every edge, as at tt in the note on the stage-3 step residue, and here it ran past the bound at the last edge. The row's judgement therefore depends on which of two fine codes the bench lands on.

## Fix

None yet. The ss row stays in the table, because fine 46 is the code that the bench's own rule picks once the deck's shift is known, and the search reached fine 47 only for want of it. The miss of `lock` and `loop_bound_margin` at ss is listed in signoff/pending. The repair belongs to the logic's stage step, which is to carry the kick's mean contribution into the integral it loads (the open fault of the note on the stage-3 step residue).

## Runs that showed it

`signoff sim signoff/pll.toml loop --corner ss` from the recorded start, and the search run logged in the table's header (`python3 benches/loop_codes.py ss`).
