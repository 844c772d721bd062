gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos at W = 1 um
* corner.inc holds the corner's .lib, .temp and vdd. tables/sweep.sh writes it into the run folder.
.include corner.inc
.csparam supply={vdd}

vdd vdd 0 {vdd}

* NMOS
vdn dn 0 {vdd/2}
vgn gn 0 0
xn13 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn26 dn gn 0 0 sg13_lv_nmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS
vdp dp 0 {vdd/2}
vsg vdd gp 0
xp13 dp gp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp26 dp gp vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OSDI operating point values
save @n.xn13.nsg13_lv_nmos[ids] @n.xn13.nsg13_lv_nmos[gm] @n.xn13.nsg13_lv_nmos[gds] @n.xn13.nsg13_lv_nmos[cgg] @n.xn13.nsg13_lv_nmos[cgsol] @n.xn13.nsg13_lv_nmos[cgdol] @n.xn13.nsg13_lv_nmos[fug]
save @n.xn26.nsg13_lv_nmos[ids] @n.xn26.nsg13_lv_nmos[gm] @n.xn26.nsg13_lv_nmos[gds] @n.xn26.nsg13_lv_nmos[cgg] @n.xn26.nsg13_lv_nmos[cgsol] @n.xn26.nsg13_lv_nmos[cgdol] @n.xn26.nsg13_lv_nmos[fug]
save @n.xp13.nsg13_lv_pmos[ids] @n.xp13.nsg13_lv_pmos[gm] @n.xp13.nsg13_lv_pmos[gds] @n.xp13.nsg13_lv_pmos[cgg] @n.xp13.nsg13_lv_pmos[cgsol] @n.xp13.nsg13_lv_pmos[cgdol] @n.xp13.nsg13_lv_pmos[fug]
save @n.xp26.nsg13_lv_pmos[ids] @n.xp26.nsg13_lv_pmos[gm] @n.xp26.nsg13_lv_pmos[gds] @n.xp26.nsg13_lv_pmos[cgg] @n.xp26.nsg13_lv_pmos[cgsol] @n.xp26.nsg13_lv_pmos[cgdol] @n.xp26.nsg13_lv_pmos[fug]

dc vgn 0 $&supply 0.02
wrdata nmos_13.txt @n.xn13.nsg13_lv_nmos[ids] @n.xn13.nsg13_lv_nmos[gm] @n.xn13.nsg13_lv_nmos[gds] @n.xn13.nsg13_lv_nmos[cgg] @n.xn13.nsg13_lv_nmos[cgsol] @n.xn13.nsg13_lv_nmos[cgdol] @n.xn13.nsg13_lv_nmos[fug]
wrdata nmos_26.txt @n.xn26.nsg13_lv_nmos[ids] @n.xn26.nsg13_lv_nmos[gm] @n.xn26.nsg13_lv_nmos[gds] @n.xn26.nsg13_lv_nmos[cgg] @n.xn26.nsg13_lv_nmos[cgsol] @n.xn26.nsg13_lv_nmos[cgdol] @n.xn26.nsg13_lv_nmos[fug]

dc vsg 0 $&supply 0.02
wrdata pmos_13.txt @n.xp13.nsg13_lv_pmos[ids] @n.xp13.nsg13_lv_pmos[gm] @n.xp13.nsg13_lv_pmos[gds] @n.xp13.nsg13_lv_pmos[cgg] @n.xp13.nsg13_lv_pmos[cgsol] @n.xp13.nsg13_lv_pmos[cgdol] @n.xp13.nsg13_lv_pmos[fug]
wrdata pmos_26.txt @n.xp26.nsg13_lv_pmos[ids] @n.xp26.nsg13_lv_pmos[gm] @n.xp26.nsg13_lv_pmos[gds] @n.xp26.nsg13_lv_pmos[cgg] @n.xp26.nsg13_lv_pmos[cgsol] @n.xp26.nsg13_lv_pmos[cgdol] @n.xp26.nsg13_lv_pmos[fug]
.endc
.end
