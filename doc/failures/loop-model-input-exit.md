# loop: a failed model-input run left the loop bench passing

## Symptom

Where the bbpd bench, a decision deck or a kick end failed, the loop bench printed `model comparison not made` and exited 0.

## Cause

The bench caught the error of the model inputs so that the figures of the closed run still printed, and then returned as if every run had been made. Only the missing `step_error_pct` showed the failure.

## Fix

The bench still prints every figure that it has, then reports the failed input on stderr and exits 1. A unit test of `benches/loop_test.py` fails the bbpd run, a decision run and the model inputs in turn and checks the exit status, and one with every input made checks that it is 0.
