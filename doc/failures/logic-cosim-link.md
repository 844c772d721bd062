# logic: d_cosim link lost and doubled edges

Four faults of the ngspice 45 link were met while bringing up the settling deck, each seen in the logic's per-cycle trace (ctrl_trace.txt) or in the parser.

- **Two thresholds.** The first adc_bridge model had in_low = 0.5 V and in_high = 0.7 V. Between the two it reports x, and Icarus counts both 0→x and x→1 as rising edges, so ref edges were doubled 12 to 27 ps apart. The bridges now use one threshold at 0.6 V.
- **Two Icarus instances.** A second d_cosim instance with its own vvp file stops with "This VVP simulation has already run", because libvvp holds one simulation per process. The behavioural loop therefore shares the logic's image.
- **Long vectors.** A bridge or d_cosim vector of about 200 nodes crashes the parser (a negative realloc, then a segfault), and 195 passes. Bridges come in groups of 32, and the settling image reads its register fields from the run folder.
- **Rejected steps.** With 10 fF on each line of the settling deck, ngspice rejected steps after the image had run past them ("time reversal in Icarus Shim VPI", 14 to 448 times a run), and with an instance delay of 1 ps each output truncated the step. The logic missed three ref edges in 170 cycles, its q4 count read 89 instead of 80, and lock fell on the frequency check. The settling deck now has no capacitors, and the instance delay is 100 ps against a largest step of 50 ps, with the wrapper delay cut from 150 to 50 ps so that a line still moves about 200 ps after the clock edge. The same run then shows no reversal and no missed edge, which the script checks.

The transistor loop deck loads ctrl.inc with the same 100 ps instance delay, so its largest step must stay below 100 ps.
