* COARSE CELL
* Non-inverting 2:1 mux, out = sel ? core : prev. Cells below the selected one rest at 0 because
* cell 0 takes vss as prev, so the prev path needs no select complement. The band code must be one-hot.
.subckt dco_cell core sel prev out vdd vss
* entry NAND, core input next to the output (tables/gates_tt.csv: nand2 at L 0.26 is 65 ps at FO1)
xpe1 entry core vdd vdd sg13_lv_pmos w=0.9u l=0.26u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xpe2 entry sel vdd vdd sg13_lv_pmos w=0.9u l=0.26u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xne1 entry core entry_tail vss sg13_lv_nmos w=0.6u l=0.26u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xne2 entry_tail sel vss vss sg13_lv_nmos w=0.6u l=0.26u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* prev inverter, wide enough that the 1 fF local wire adds under 10% (tables/inv_delay_tt.csv, L 0.26)
xpp pass prev vdd vdd sg13_lv_pmos w=1.2u l=0.26u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnp pass prev vss vss sg13_lv_nmos w=0.8u l=0.26u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* output NAND, the pass input next to the output because it carries every band's edge
xpo1 out entry vdd vdd sg13_lv_pmos w=1.6u l=0.26u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xpo2 out pass vdd vdd sg13_lv_pmos w=1.6u l=0.26u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xno1 out pass out_tail vss sg13_lv_nmos w=1.2u l=0.26u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xno2 out_tail entry vss vss sg13_lv_nmos w=1.2u l=0.26u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* local wires, 1 fF each
centry entry vss 1f
centry_tail entry_tail vss 1f
cpass pass vss 1f
cout_tail out_tail vss 1f
.ends

* FINE KEEPERS
* The core stage that node drives serves as the keeper's forward inverter, so a keeper is a feedback
* inverter from the next core node through one nmos switch. Three devices instead of five or six keep
* the bench fast, and the interface gives only the true fine line, so the switch is an nmos.
* A keeper fights harder the more keepers already hold its node, so the keepers that engage first are
* the widest. The four sizes keep the largest fine step within 1.5 times the mean.
.subckt dco_keeper_a node next fine vdd vss
* keepers stay at L 0.26 or longer (tables/gmid_nmos_tt.csv: 298 uA/um at vgs = vdd)
xpk back next vdd vdd sg13_lv_pmos w=0.4u l=0.26u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xnk back next vss vss sg13_lv_nmos w=0.4u l=0.26u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* switch wider than the inverter, so the inverter sets the hold strength
xsk node fine back vss sg13_lv_nmos w=0.6u l=0.26u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cback back vss 1f
.ends

.subckt dco_keeper_b node next fine vdd vss
xpk back next vdd vdd sg13_lv_pmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnk back next vss vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsk node fine back vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cback back vss 1f
.ends

.subckt dco_keeper_c node next fine vdd vss
xpk back next vdd vdd sg13_lv_pmos w=0.22u l=0.26u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
xnk back next vss vss sg13_lv_nmos w=0.22u l=0.26u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
xsk node fine back vss sg13_lv_nmos w=0.4u l=0.26u ad=0.136p as=0.136p pd=1.48u ps=1.48u
cback back vss 1f
.ends

.subckt dco_keeper_d node next fine vdd vss
xpk back next vdd vdd sg13_lv_pmos w=0.17u l=0.26u ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
xnk back next vss vss sg13_lv_nmos w=0.17u l=0.26u ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
xsk node fine back vss sg13_lv_nmos w=0.35u l=0.26u ad=0.119p as=0.119p pd=1.38u ps=1.38u
cback back vss 1f
.ends

* FINE-FINE UNIT
* Pull-down half of a tri-state inverter, enabled by an nmos at the rail. A pull-up half would need a
* local inverter for the enable complement, which doubles the device count of the tier.
.subckt dco_unit from node ffine vdd vss
* L 0.4 so one unit moves the period about 0.3 ps (tables/gmid_nmos_tt.csv: 298 uA/um at L 0.26)
xnu node from foot vss sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* long enable device, its gate load sits on the ffine line and not on the ring
xsu foot ffine vss vss sg13_lv_nmos w=0.15u l=2.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
cfoot foot vss 1f
.ends

* OSCILLATOR
* Instance lines must not pass a net named like a parameter (such as vdd) as one of the last ports,
* because ngspice 45 substitutes the parameter for nodes past about the hundredth of a line.
.subckt dco en
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41
+ f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21
+ g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42
+ g43 g44 g45 g46 g47 g48 g49 g50 g51 g52 g53 g54 g55 g56 g57 g58 g59 g60 g61 g62 g63
+ out vdd vss

* CORE
* enable NAND with the loop input next to the output
xpen n0 en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xplp n0 loop vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnlp n0 loop n0_tail vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnen n0_tail en vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* n1 to n4 carry 21 keepers and 21 units each or the 16 entry inputs, about 90 fF
* (tables/gmid_*_tt.csv: 352 and 173 uA/um at L 0.13, so Wp = 2 Wn)
xp1 n1 n0 vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xn1 n1 n0 vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xn2 n2 n1 vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xn3 n3 n2 vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xp4 n4 n3 vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xn4 n4 n3 vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* COARSE LINE
* band b enters at cell b, so 16 - b cells are in the loop
xcell0 n4 b0 vss c0 vdd vss dco_cell
xcell1 n4 b1 c0 c1 vdd vss dco_cell
xcell2 n4 b2 c1 c2 vdd vss dco_cell
xcell3 n4 b3 c2 c3 vdd vss dco_cell
xcell4 n4 b4 c3 c4 vdd vss dco_cell
xcell5 n4 b5 c4 c5 vdd vss dco_cell
xcell6 n4 b6 c5 c6 vdd vss dco_cell
xcell7 n4 b7 c6 c7 vdd vss dco_cell
xcell8 n4 b8 c7 c8 vdd vss dco_cell
xcell9 n4 b9 c8 c9 vdd vss dco_cell
xcell10 n4 b10 c9 c10 vdd vss dco_cell
xcell11 n4 b11 c10 c11 vdd vss dco_cell
xcell12 n4 b12 c11 c12 vdd vss dco_cell
xcell13 n4 b13 c12 c13 vdd vss dco_cell
xcell14 n4 b14 c13 c14 vdd vss dco_cell
xcell15 n4 b15 c14 loop vdd vss dco_cell

* KEEPER ARRAY
* Line k holds node n1, n2 or n3 in turn, so each code step loads the next stage.
xkeep0 n1 n2 f0 vdd vss dco_keeper_a
xkeep1 n2 n3 f1 vdd vss dco_keeper_a
xkeep2 n3 n4 f2 vdd vss dco_keeper_a
xkeep3 n1 n2 f3 vdd vss dco_keeper_a
xkeep4 n2 n3 f4 vdd vss dco_keeper_a
xkeep5 n3 n4 f5 vdd vss dco_keeper_a
xkeep6 n1 n2 f6 vdd vss dco_keeper_a
xkeep7 n2 n3 f7 vdd vss dco_keeper_a
xkeep8 n3 n4 f8 vdd vss dco_keeper_a
xkeep9 n1 n2 f9 vdd vss dco_keeper_a
xkeep10 n2 n3 f10 vdd vss dco_keeper_a
xkeep11 n3 n4 f11 vdd vss dco_keeper_a
xkeep12 n1 n2 f12 vdd vss dco_keeper_a
xkeep13 n2 n3 f13 vdd vss dco_keeper_a
xkeep14 n3 n4 f14 vdd vss dco_keeper_a
xkeep15 n1 n2 f15 vdd vss dco_keeper_a
xkeep16 n2 n3 f16 vdd vss dco_keeper_a
xkeep17 n3 n4 f17 vdd vss dco_keeper_a
xkeep18 n1 n2 f18 vdd vss dco_keeper_b
xkeep19 n2 n3 f19 vdd vss dco_keeper_b
xkeep20 n3 n4 f20 vdd vss dco_keeper_b
xkeep21 n1 n2 f21 vdd vss dco_keeper_b
xkeep22 n2 n3 f22 vdd vss dco_keeper_b
xkeep23 n3 n4 f23 vdd vss dco_keeper_b
xkeep24 n1 n2 f24 vdd vss dco_keeper_b
xkeep25 n2 n3 f25 vdd vss dco_keeper_b
xkeep26 n3 n4 f26 vdd vss dco_keeper_b
xkeep27 n1 n2 f27 vdd vss dco_keeper_b
xkeep28 n2 n3 f28 vdd vss dco_keeper_b
xkeep29 n3 n4 f29 vdd vss dco_keeper_b
xkeep30 n1 n2 f30 vdd vss dco_keeper_b
xkeep31 n2 n3 f31 vdd vss dco_keeper_b
xkeep32 n3 n4 f32 vdd vss dco_keeper_b
xkeep33 n1 n2 f33 vdd vss dco_keeper_c
xkeep34 n2 n3 f34 vdd vss dco_keeper_c
xkeep35 n3 n4 f35 vdd vss dco_keeper_c
xkeep36 n1 n2 f36 vdd vss dco_keeper_c
xkeep37 n2 n3 f37 vdd vss dco_keeper_c
xkeep38 n3 n4 f38 vdd vss dco_keeper_c
xkeep39 n1 n2 f39 vdd vss dco_keeper_c
xkeep40 n2 n3 f40 vdd vss dco_keeper_c
xkeep41 n3 n4 f41 vdd vss dco_keeper_c
xkeep42 n1 n2 f42 vdd vss dco_keeper_c
xkeep43 n2 n3 f43 vdd vss dco_keeper_c
xkeep44 n3 n4 f44 vdd vss dco_keeper_c
xkeep45 n1 n2 f45 vdd vss dco_keeper_c
xkeep46 n2 n3 f46 vdd vss dco_keeper_c
xkeep47 n3 n4 f47 vdd vss dco_keeper_c
xkeep48 n1 n2 f48 vdd vss dco_keeper_d
xkeep49 n2 n3 f49 vdd vss dco_keeper_d
xkeep50 n3 n4 f50 vdd vss dco_keeper_d
xkeep51 n1 n2 f51 vdd vss dco_keeper_d
xkeep52 n2 n3 f52 vdd vss dco_keeper_d
xkeep53 n3 n4 f53 vdd vss dco_keeper_d
xkeep54 n1 n2 f54 vdd vss dco_keeper_d
xkeep55 n2 n3 f55 vdd vss dco_keeper_d
xkeep56 n3 n4 f56 vdd vss dco_keeper_d
xkeep57 n1 n2 f57 vdd vss dco_keeper_d
xkeep58 n2 n3 f58 vdd vss dco_keeper_d
xkeep59 n3 n4 f59 vdd vss dco_keeper_d
xkeep60 n1 n2 f60 vdd vss dco_keeper_d
xkeep61 n2 n3 f61 vdd vss dco_keeper_d
xkeep62 n3 n4 f62 vdd vss dco_keeper_d

* FINE-FINE UNITS
* Unit k drives n1, n2 or n3 in turn, beside the core stage that drives it.
xunit0 n0 n1 g0 vdd vss dco_unit
xunit1 n1 n2 g1 vdd vss dco_unit
xunit2 n2 n3 g2 vdd vss dco_unit
xunit3 n0 n1 g3 vdd vss dco_unit
xunit4 n1 n2 g4 vdd vss dco_unit
xunit5 n2 n3 g5 vdd vss dco_unit
xunit6 n0 n1 g6 vdd vss dco_unit
xunit7 n1 n2 g7 vdd vss dco_unit
xunit8 n2 n3 g8 vdd vss dco_unit
xunit9 n0 n1 g9 vdd vss dco_unit
xunit10 n1 n2 g10 vdd vss dco_unit
xunit11 n2 n3 g11 vdd vss dco_unit
xunit12 n0 n1 g12 vdd vss dco_unit
xunit13 n1 n2 g13 vdd vss dco_unit
xunit14 n2 n3 g14 vdd vss dco_unit
xunit15 n0 n1 g15 vdd vss dco_unit
xunit16 n1 n2 g16 vdd vss dco_unit
xunit17 n2 n3 g17 vdd vss dco_unit
xunit18 n0 n1 g18 vdd vss dco_unit
xunit19 n1 n2 g19 vdd vss dco_unit
xunit20 n2 n3 g20 vdd vss dco_unit
xunit21 n0 n1 g21 vdd vss dco_unit
xunit22 n1 n2 g22 vdd vss dco_unit
xunit23 n2 n3 g23 vdd vss dco_unit
xunit24 n0 n1 g24 vdd vss dco_unit
xunit25 n1 n2 g25 vdd vss dco_unit
xunit26 n2 n3 g26 vdd vss dco_unit
xunit27 n0 n1 g27 vdd vss dco_unit
xunit28 n1 n2 g28 vdd vss dco_unit
xunit29 n2 n3 g29 vdd vss dco_unit
xunit30 n0 n1 g30 vdd vss dco_unit
xunit31 n1 n2 g31 vdd vss dco_unit
xunit32 n2 n3 g32 vdd vss dco_unit
xunit33 n0 n1 g33 vdd vss dco_unit
xunit34 n1 n2 g34 vdd vss dco_unit
xunit35 n2 n3 g35 vdd vss dco_unit
xunit36 n0 n1 g36 vdd vss dco_unit
xunit37 n1 n2 g37 vdd vss dco_unit
xunit38 n2 n3 g38 vdd vss dco_unit
xunit39 n0 n1 g39 vdd vss dco_unit
xunit40 n1 n2 g40 vdd vss dco_unit
xunit41 n2 n3 g41 vdd vss dco_unit
xunit42 n0 n1 g42 vdd vss dco_unit
xunit43 n1 n2 g43 vdd vss dco_unit
xunit44 n2 n3 g44 vdd vss dco_unit
xunit45 n0 n1 g45 vdd vss dco_unit
xunit46 n1 n2 g46 vdd vss dco_unit
xunit47 n2 n3 g47 vdd vss dco_unit
xunit48 n0 n1 g48 vdd vss dco_unit
xunit49 n1 n2 g49 vdd vss dco_unit
xunit50 n2 n3 g50 vdd vss dco_unit
xunit51 n0 n1 g51 vdd vss dco_unit
xunit52 n1 n2 g52 vdd vss dco_unit
xunit53 n2 n3 g53 vdd vss dco_unit
xunit54 n0 n1 g54 vdd vss dco_unit
xunit55 n1 n2 g55 vdd vss dco_unit
xunit56 n2 n3 g56 vdd vss dco_unit
xunit57 n0 n1 g57 vdd vss dco_unit
xunit58 n1 n2 g58 vdd vss dco_unit
xunit59 n2 n3 g59 vdd vss dco_unit
xunit60 n0 n1 g60 vdd vss dco_unit
xunit61 n1 n2 g61 vdd vss dco_unit
xunit62 n2 n3 g62 vdd vss dco_unit
xunit63 n0 n1 g63 vdd vss dco_unit

* OUTPUT BUFFER
* taps n2, away from the tap line, and drives about 30 fF of prescaler, dcc and wire
xpb1 buffer n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb1 buffer n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb2 out buffer vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnb2 out buffer vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* WIRE LOADS
* n0 runs to the first inverter and 22 unit gates, about 30 um
cn0 n0 vss 4.5f
cn0_tail n0_tail vss 1f
* n1 to n3 run along 21 keepers and 21 units each, about 60 um
cn1 n1 vss 9f
cn2 n2 vss 9f
cn3 n3 vss 9f
* n4 runs past the 16 cells and 21 keeper gates, about 90 um
cn4 n4 vss 13.5f
* cell outputs abut the next cell, cell 15 returns about 10 um to the NAND
cc0 c0 vss 1f
cc1 c1 vss 1f
cc2 c2 vss 1f
cc3 c3 vss 1f
cc4 c4 vss 1f
cc5 c5 vss 1f
cc6 c6 vss 1f
cc7 c7 vss 1f
cc8 c8 vss 1f
cc9 c9 vss 1f
cc10 c10 vss 1f
cc11 c11 vss 1f
cc12 c12 vss 1f
cc13 c13 vss 1f
cc14 c14 vss 1f
cloop loop vss 1.5f
cbuffer buffer vss 1f
.ends
