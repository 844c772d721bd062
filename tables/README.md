# Sizing tables

The circuits are sized from these tables of sg13_lv_nmos and sg13_lv_pmos at L = 0.13 and 0.26 um, and from 0.13 to 0.35 um in the length table. Every CSV is written by `bash tables/sweep.sh` (one or more of `tt ss ff` as arguments, all three by default) from the deck named in its first line, and must not be edited by hand. The script runs at most two ngspice processes at once, each in its own folder under build/tables/, and takes about two minutes for all corners.

| Corner | Models | Temperature | vdd |
|---|---|---|---|
| tt | mos_tt | 27 C | 1.20 V |
| ss | mos_ss | 125 C | 1.14 V |
| ff | mos_ff | -40 C | 1.26 V |

## Tables

| File | Deck | Contents |
|---|---|---|
| gmid_nmos_CORNER.csv, gmid_pmos_CORNER.csv | gmid.sp | VGS swept from 0 to vdd in 20 mV steps at VDS = vdd/2, W = 1 um: id_per_um (A/um), gm_over_id (1/V), ft_ghz, gds_over_id (1/V), gm_over_gds, cgg_ff_per_um |
| inv_delay_CORNER.csv | inv_delay.sp | Inverter with Wn = 0.5 um and Wp/Wn = 1, 1.5, 2, 2.5 at fanout 1 and 4: tphl_ps, tplh_ps, tavg_ps, switching point vm_v, input capacitance cin_ff_per_um |
| gates_CORNER.csv | gates.sp | NAND2 and tri-state inverter with every device at W = 0.15 um, fanout 1 and 4: delays and cin_ff of the switched input |
| length_CORNER.csv | length.sp | nmos at W = 1.5 um and pmos at W = 2.25 um, gate and drain at the rail, L from 0.13 to 0.35 um: current per um and its change for 2 nm more length, the kit's length mismatch sigma |

For the pmos, vgs, id_per_um and gm are magnitudes (VSG and VSD = vdd/2, bulk at the source).

The ft column is gm/(2 pi Cgg), where Cgg is the sum of the PSP operating-point values cgg, cgsol and cgdol, so it includes overlap and fringe capacitance. The script checks it against the model's own fug value on every row and stops if they differ by more than 1%. cgg_ff_per_um is the same Cgg.

Delays run from 50% of the input to 50% of the output. The stage under test sits in a chain whose stage sizes grow by the fanout, so it gets a real input edge from a copy of itself and drives exactly that many copies. There is no wire load in any table. The input capacitance is the charge that flows into the stage's input over a full swing, averaged over the rising and falling step, divided by vdd and (for the inverter) by Wn + Wp. It includes the Miller charge. The fanout 1 and fanout 4 rows agree within 5%, and we did not find the cause of that spread.

In the NAND2 the input next to the output switches and the other input is held high. The tri-state inverter is enabled, with its enable devices at the rails and the input pair at the output.

## Headline numbers

Inverter delays are tavg_ps at Wp/Wn = 1.5 and fanout 4. The gm/ID figures are for the nmos at L = 0.13 um. We take the weak/moderate boundary where gm/ID has dropped 10% below its weak-inversion peak (an inversion coefficient of about 0.1).

| Run | FO4, L 0.13 | FO4, L 0.26 | Tri-state FO1, L 0.13 / 0.26 | Peak gm/ID | Boundary current density |
|---|---|---|---|---|---|
| tables/sweep.sh, tt | 71.3 ps | 170.5 ps | 30.4 / 86.1 ps | 27.6 /V | 0.53 uA/um |
| tables/sweep.sh, ss | 99.3 ps | 239.2 ps | 48.7 / 134.1 ps | 23.1 /V | 0.69 uA/um |
| tables/sweep.sh, ff | 51.6 ps | 125.3 ps | 20.7 / 60.4 ps | 32.8 /V | 0.38 uA/um |

Some points worth knowing when sizing:

- At L = 0.13 um, Wp/Wn = 1.5 gives equal rising and falling delay at every corner.
- At L = 0.26 um the rising output stays slower than the falling one up to Wp/Wn = 2.5 (tt FO4: 158 ps falling, 201 ps rising), because the pmos loses more drive at the longer length.
- The inverter input capacitance is about 2.0 fF/um at L = 0.13 um and 3.2 fF/um at L = 0.26 um (tt), much of it overlap and fringe.
- The kit draws one length error per device, 2 nm sigma whatever its width. At L = 0.13 um it moves the pmos current by 1.9 to 2.8% and the nmos current by about 0.2%, and at L = 0.2 um the pmos current by 1.0% for 0.62 of the drive (ss).

The tables hold no mismatch, wire or layout effects, and the gm/ID sweep is taken at a single VDS with the source at the bulk.
