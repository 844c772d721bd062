.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt phy_load in vdd vss

* TREE WIRING
Xr1 in near vss rppd w=2u l=0.5u  ; 100 Ohm from 260 Ohm/sq and 35 Ohm a head at w = 2 um (res_typ)
Xc1 near vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF at 1.5 fF/um2 (cap_typ)
Xr2 near mid vss rppd w=2u l=0.5u
Xc2 mid vss cap_cmim w=18.2u l=18.2u
Xr3 mid far vss rppd w=2u l=0.5u
Xc3 far vss cap_cmim w=18.2u l=18.2u

* RECEIVERS
* One instance with m = 16 stands for the 16 leaf buffers. It gives the same input load and supply current with 4 devices instead of 64.
Xleaf leaf far vdd vss sg13g2_buf_8 m=16
Cw_leaf leaf vss 16f  ; 1 fF local net per leaf output
.ends phy_load
