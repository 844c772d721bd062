# d_cosim: the logic's file name lowercased

## Symptom

In a clean-clone run of `.ci/run` from a temporary folder whose name held capitals (/tmp/ci.oLLP), the loop bench stopped at every corner in its first open run. `restart` never fell, and the ngspice log read `/tmp/ci.ollp/abbey-strobe/build/cosim/pll_ctrl.vvp: Unable to open input file` with the bridges' counts at 118/0 and 161/0. The same bench ran in /work/main the same day.

## Cause

ngspice lowercases the netlist, and the quoted `sim_args` of the d_cosim model is no exception, so the absolute path that cosim_gen.py wrote into ctrl.inc, settle.inc and trim.inc pointed at a folder that does not exist. The logic then never ran, and the deck held its code lines at their initial values.

## Fix

cosim_gen.py writes the path unchanged when it is already lowercase, and otherwise through a link in the temporary folder whose name is lowercase (`abbey-strobe-cosim-` and a hash of the folder). It stops with a message if no lowercase path can be made. The link check (`benches/cosim/link_check.py`) passed with 0 link errors in a copy of the tree under /tmp/caseTest/Repo, and the loop bench was run there at every corner (figures in the closing note of this round).
