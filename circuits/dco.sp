* COARSE CELL
* Non-inverting 2:1 mux, out = sel ? core : prev. Cells below the selected one rest at 0 because
* cell 0 takes vss as prev, so the prev path needs no select complement. The band code must be one-hot.
.subckt dco_cell core sel prev out vdd vss l=0.26u le=0.26u ws=1 wo=1
* entry NAND, core input next to the output (tables/gates_tt.csv: nand2 at L 0.26 is 65 ps at FO1)
xpe1 entry core vdd vdd sg13_lv_pmos w={0.9u*ws} l={le} ad={0.306p*ws} as={0.306p*ws} pd={2*0.9u*ws+0.68u} ps={2*0.9u*ws+0.68u}
xpe2 entry sel vdd vdd sg13_lv_pmos w={0.9u*ws} l={le} ad={0.306p*ws} as={0.306p*ws} pd={2*0.9u*ws+0.68u} ps={2*0.9u*ws+0.68u}
xne1 entry core entry_tail vss sg13_lv_nmos w={0.6u*ws} l={le} ad={0.204p*ws} as={0.204p*ws} pd={2*0.6u*ws+0.68u} ps={2*0.6u*ws+0.68u}
xne2 entry_tail sel vss vss sg13_lv_nmos w={0.6u*ws} l={le} ad={0.204p*ws} as={0.204p*ws} pd={2*0.6u*ws+0.68u} ps={2*0.6u*ws+0.68u}
* prev inverter, wide enough that the 1 fF local wire adds under 10% (tables/inv_delay_tt.csv, L 0.26)
xpp pass prev vdd vdd sg13_lv_pmos w={1.2u*ws} l={l} ad={0.408p*ws} as={0.408p*ws} pd={2*1.2u*ws+0.68u} ps={2*1.2u*ws+0.68u}
xnp pass prev vss vss sg13_lv_nmos w={0.8u*ws} l={l} ad={0.272p*ws} as={0.272p*ws} pd={2*0.8u*ws+0.68u} ps={2*0.8u*ws+0.68u}
* output NAND, the pass input next to the output because it carries every band's edge, wo times as wide
* again where it drives a heavy load
xpo1 out entry vdd vdd sg13_lv_pmos w={1.6u*ws*wo} l={l} ad={0.544p*ws*wo} as={0.544p*ws*wo} pd={2*1.6u*ws*wo+0.68u} ps={2*1.6u*ws*wo+0.68u}
xpo2 out pass vdd vdd sg13_lv_pmos w={1.6u*ws*wo} l={l} ad={0.544p*ws*wo} as={0.544p*ws*wo} pd={2*1.6u*ws*wo+0.68u} ps={2*1.6u*ws*wo+0.68u}
xno1 out pass out_tail vss sg13_lv_nmos w={1.2u*ws*wo} l={l} ad={0.408p*ws*wo} as={0.408p*ws*wo} pd={2*1.2u*ws*wo+0.68u} ps={2*1.2u*ws*wo+0.68u}
xno2 out_tail entry vss vss sg13_lv_nmos w={1.2u*ws*wo} l={l} ad={0.408p*ws*wo} as={0.408p*ws*wo} pd={2*1.2u*ws*wo+0.68u} ps={2*1.2u*ws*wo+0.68u}
* local wires, 1 fF each
centry entry vss 1f
centry_tail entry_tail vss 1f
cpass pass vss 1f
cout_tail out_tail vss 1f
.ends

* FINE KEEPER
* A tri-state feedback inverter driven from the next core node, with a switch in each half, so it
* resists the rising and the falling edge of its node. The switches sit at the node, so an idle keeper
* adds only their drain junctions there.
.subckt dco_keeper node next fine vdd vss wn=0.36u kp=3.3 kn=1 l=0.26u
* enable complement, off the ring
xpc fine_b fine vdd vdd sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnc fine_b fine vss vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-up pair kp*wn and pull-down pair kn*wn wide, both set per keeper in the array
xpk hold_p next vdd vdd sg13_lv_pmos w={kp*wn} l={l} ad={kp*wn*0.34u} as={kp*wn*0.34u} pd={2*kp*wn+0.68u} ps={2*kp*wn+0.68u}
xps node fine_b hold_p vdd sg13_lv_pmos w={kp*wn} l={l} ad={kp*wn*0.34u} as={kp*wn*0.34u} pd={2*kp*wn+0.68u} ps={2*kp*wn+0.68u}
xns node fine hold_n vss sg13_lv_nmos w={kn*wn} l={l} ad={kn*wn*0.34u} as={kn*wn*0.34u} pd={2*kn*wn+0.68u} ps={2*kn*wn+0.68u}
xnk hold_n next vss vss sg13_lv_nmos w={kn*wn} l={l} ad={kn*wn*0.34u} as={kn*wn*0.34u} pd={2*kn*wn+0.68u} ps={2*kn*wn+0.68u}
chold_p hold_p vss 0.5f
chold_n hold_n vss 0.5f
.ends

* FINE-FINE UNIT
* Tri-state inverter with both halves, in parallel with the enable NAND from loop to n0. No keeper holds
* n0 or is driven from it, so a unit's step does not depend on the number of keepers that are on. The
* pull-down returns through the NAND's enable device (tail), so with en low and loop high the units
* leave n0 at the supply.
.subckt dco_unit from node ffine tail vdd vss
* enable complement, off the ring
xpc ffine_b ffine vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnc ffine_b ffine vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Input devices at the least size, because loop drives all 128 of their gates. The enables at L 1.6 give
* a mean step of about 0.55 ps at tt and 0.67 ps at ss. A longer enable does not weaken the unit, because
* its channel charge feeds the edge (at L 3 the span grew by 30% at tt).
xpe head ffine_b vdd vdd sg13_lv_pmos w=0.15u l=1.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpu node from head vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnu node from foot vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xne foot ffine tail vss sg13_lv_nmos w=0.15u l=1.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u
chead head vss 1f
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
* enable NAND with the loop input next to the output. The 64 fine-fine units drive n0 beside it, and
* the loop pair at 4.5/6.75 um sets their span near 35 ps at tt and 43 ps at ss: over 2.5 of the largest
* fine steps, with the largest unit step under 0.8 ps. The enable nmos carries the units' pull-down
* current too, so it is the wider.
xpen n0 en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xplp n0 loop vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xnlp n0 loop n0_tail vss sg13_lv_nmos w=6.75u l=0.13u ad=2.295p as=2.295p pd=14.18u ps=14.18u
xnen n0_tail en vss vss sg13_lv_nmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u
* n1 and n3 carry the keepers, so their drivers stay small and a keeper moves the period about 8 ps
xp1 n1 n0 vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xn1 n1 n0 vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* n2 drives the gates of the 32 keepers on n1, the n3 driver and the output buffer
xp2 n2 n1 vdd vdd sg13_lv_pmos w=30u l=0.13u ad=10.2p as=10.2p pd=60.68u ps=60.68u
xn2 n2 n1 vss vss sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xn3 n3 n2 vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* n4 drives the 16 entry NANDs and the gates of the 31 keepers on n3
xp4 n4 n3 vdd vdd sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xn4 n4 n3 vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* COARSE LINE
* Band b enters at cell b, so 16 - b cells are in the loop. Cell 15 is drawn with every device 1.5
* times as wide as in the other cells (ws, with the areas and perimeters of the wider diffusions), and
* its prev inverter and output NAND are at L 0.13, so band 15 clears 690 MHz at ss. Its output NAND
* drives loop, which carries the gates of the 64 fine-fine units, so it is twice as wide again (wo).
* Its entry NAND is at L 0.18, which keeps the step from band 14 to 15 close to the others (460 against
* 449 ps at ss and 315 against 312 to 314 ps at tt in the dco bench).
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
xcell15 n4 b15 c14 loop vdd vss dco_cell l=0.13u le=0.18u ws=1.5 wo=2

* KEEPER ARRAY
* Line k holds n1 for even k and n3 for odd k. A keeper fights harder the more keepers already hold
* its node, so the k-th keeper of a node is 0.96^k as wide as the first, and widths below 0.15 um
* become a longer channel instead. The first keeper on n1 is 0.342 um, which holds the last n1 steps,
* the largest of the tier, at about 10.2 ps at tt. The first on n3 is 0.336 um, because n3 steps ran 20%
* smaller than those of n1 at 0.317 um.
* The pull-up pair holds a falling node until the next stage has risen through its pmos, so its share
* of a step grows at ss against tt. kn and kp are trimmed per keeper so that a code moves the duty by
* about equal and opposite amounts at ss and tt. Note that the duty holds when the edge that ends the
* high phase takes the duty's share of the step (0.45 to 0.47), not half. The widest pull-down goes to
* the first keepers, because the last ones already gain rising-edge share from the keepers that are on.
xkeep0 n1 n2 f0 vdd vss dco_keeper wn=0.342u kp=2.691 kn=1.369
xkeep1 n3 n4 f1 vdd vss dco_keeper wn=0.336u kp=2.503 kn=1.462
xkeep2 n1 n2 f2 vdd vss dco_keeper wn=0.328u kp=2.711 kn=1.357
xkeep3 n3 n4 f3 vdd vss dco_keeper wn=0.322u kp=2.552 kn=1.443
xkeep4 n1 n2 f4 vdd vss dco_keeper wn=0.315u kp=2.731 kn=1.345
xkeep5 n3 n4 f5 vdd vss dco_keeper wn=0.309u kp=2.602 kn=1.424
xkeep6 n1 n2 f6 vdd vss dco_keeper wn=0.303u kp=2.751 kn=1.332
xkeep7 n3 n4 f7 vdd vss dco_keeper wn=0.297u kp=2.651 kn=1.405
xkeep8 n1 n2 f8 vdd vss dco_keeper wn=0.290u kp=2.772 kn=1.320
xkeep9 n3 n4 f9 vdd vss dco_keeper wn=0.285u kp=2.700 kn=1.386
xkeep10 n1 n2 f10 vdd vss dco_keeper wn=0.279u kp=2.792 kn=1.308
xkeep11 n3 n4 f11 vdd vss dco_keeper wn=0.274u kp=2.749 kn=1.367
xkeep12 n1 n2 f12 vdd vss dco_keeper wn=0.268u kp=2.812 kn=1.296
xkeep13 n3 n4 f13 vdd vss dco_keeper wn=0.263u kp=2.798 kn=1.348
xkeep14 n1 n2 f14 vdd vss dco_keeper wn=0.257u kp=2.832 kn=1.284
xkeep15 n3 n4 f15 vdd vss dco_keeper wn=0.252u kp=2.847 kn=1.329
xkeep16 n1 n2 f16 vdd vss dco_keeper wn=0.247u kp=2.852 kn=1.272
xkeep17 n3 n4 f17 vdd vss dco_keeper wn=0.242u kp=2.896 kn=1.310
xkeep18 n1 n2 f18 vdd vss dco_keeper wn=0.237u kp=2.872 kn=1.259
xkeep19 n3 n4 f19 vdd vss dco_keeper wn=0.233u kp=2.945 kn=1.292
xkeep20 n1 n2 f20 vdd vss dco_keeper wn=0.227u kp=2.892 kn=1.247
xkeep21 n3 n4 f21 vdd vss dco_keeper wn=0.223u kp=2.994 kn=1.273
xkeep22 n1 n2 f22 vdd vss dco_keeper wn=0.218u kp=2.912 kn=1.235
xkeep23 n3 n4 f23 vdd vss dco_keeper wn=0.214u kp=3.043 kn=1.254
xkeep24 n1 n2 f24 vdd vss dco_keeper wn=0.210u kp=2.932 kn=1.223
xkeep25 n3 n4 f25 vdd vss dco_keeper wn=0.206u kp=3.092 kn=1.235
xkeep26 n1 n2 f26 vdd vss dco_keeper wn=0.201u kp=2.953 kn=1.211
xkeep27 n3 n4 f27 vdd vss dco_keeper wn=0.198u kp=3.141 kn=1.216
xkeep28 n1 n2 f28 vdd vss dco_keeper wn=0.193u kp=2.973 kn=1.198
xkeep29 n3 n4 f29 vdd vss dco_keeper wn=0.190u kp=3.190 kn=1.197
xkeep30 n1 n2 f30 vdd vss dco_keeper wn=0.185u kp=2.993 kn=1.186
xkeep31 n3 n4 f31 vdd vss dco_keeper wn=0.182u kp=3.239 kn=1.178
xkeep32 n1 n2 f32 vdd vss dco_keeper wn=0.178u kp=3.013 kn=1.174
xkeep33 n3 n4 f33 vdd vss dco_keeper wn=0.175u kp=3.288 kn=1.159
xkeep34 n1 n2 f34 vdd vss dco_keeper wn=0.171u kp=3.023 kn=1.168
xkeep35 n3 n4 f35 vdd vss dco_keeper wn=0.168u kp=3.316 kn=1.148
xkeep36 n1 n2 f36 vdd vss dco_keeper wn=0.164u kp=3.033 kn=1.162
xkeep37 n3 n4 f37 vdd vss dco_keeper wn=0.161u kp=3.343 kn=1.138
xkeep38 n1 n2 f38 vdd vss dco_keeper wn=0.157u kp=3.043 kn=1.156
xkeep39 n3 n4 f39 vdd vss dco_keeper wn=0.155u kp=3.371 kn=1.127
xkeep40 n1 n2 f40 vdd vss dco_keeper wn=0.151u kp=3.052 kn=1.150
xkeep41 n3 n4 f41 vdd vss dco_keeper wn=0.15u kp=3.398 kn=1.117 l=0.263u
xkeep42 n1 n2 f42 vdd vss dco_keeper wn=0.15u kp=3.062 kn=1.144 l=0.269u
xkeep43 n3 n4 f43 vdd vss dco_keeper wn=0.15u kp=3.425 kn=1.106 l=0.274u
xkeep44 n1 n2 f44 vdd vss dco_keeper wn=0.15u kp=3.072 kn=1.138 l=0.280u
xkeep45 n3 n4 f45 vdd vss dco_keeper wn=0.15u kp=3.453 kn=1.095 l=0.285u
xkeep46 n1 n2 f46 vdd vss dco_keeper wn=0.15u kp=3.082 kn=1.132 l=0.292u
xkeep47 n3 n4 f47 vdd vss dco_keeper wn=0.15u kp=3.480 kn=1.085 l=0.297u
xkeep48 n1 n2 f48 vdd vss dco_keeper wn=0.15u kp=3.092 kn=1.126 l=0.304u
xkeep49 n3 n4 f49 vdd vss dco_keeper wn=0.15u kp=3.508 kn=1.074 l=0.309u
xkeep50 n1 n2 f50 vdd vss dco_keeper wn=0.15u kp=3.102 kn=1.120 l=0.316u
xkeep51 n3 n4 f51 vdd vss dco_keeper wn=0.15u kp=3.535 kn=1.064 l=0.322u
xkeep52 n1 n2 f52 vdd vss dco_keeper wn=0.15u kp=3.112 kn=1.114 l=0.330u
xkeep53 n3 n4 f53 vdd vss dco_keeper wn=0.15u kp=3.563 kn=1.053 l=0.336u
xkeep54 n1 n2 f54 vdd vss dco_keeper wn=0.15u kp=3.122 kn=1.108 l=0.343u
xkeep55 n3 n4 f55 vdd vss dco_keeper wn=0.15u kp=3.590 kn=1.042 l=0.350u
xkeep56 n1 n2 f56 vdd vss dco_keeper wn=0.15u kp=3.132 kn=1.102 l=0.358u
xkeep57 n3 n4 f57 vdd vss dco_keeper wn=0.15u kp=3.618 kn=1.032 l=0.364u
xkeep58 n1 n2 f58 vdd vss dco_keeper wn=0.15u kp=3.142 kn=1.096 l=0.373u
xkeep59 n3 n4 f59 vdd vss dco_keeper wn=0.15u kp=3.645 kn=1.021 l=0.379u
xkeep60 n1 n2 f60 vdd vss dco_keeper wn=0.15u kp=3.151 kn=1.090 l=0.388u
xkeep61 n3 n4 f61 vdd vss dco_keeper wn=0.15u kp=3.673 kn=1.011 l=0.395u
xkeep62 n1 n2 f62 vdd vss dco_keeper wn=0.15u kp=3.161 kn=1.084 l=0.404u

* FINE-FINE UNITS
* Every unit sits on the same stage, so the steps differ only by the slow change of n0's edge.
xunit0 loop n0 g0 n0_tail vdd vss dco_unit
xunit1 loop n0 g1 n0_tail vdd vss dco_unit
xunit2 loop n0 g2 n0_tail vdd vss dco_unit
xunit3 loop n0 g3 n0_tail vdd vss dco_unit
xunit4 loop n0 g4 n0_tail vdd vss dco_unit
xunit5 loop n0 g5 n0_tail vdd vss dco_unit
xunit6 loop n0 g6 n0_tail vdd vss dco_unit
xunit7 loop n0 g7 n0_tail vdd vss dco_unit
xunit8 loop n0 g8 n0_tail vdd vss dco_unit
xunit9 loop n0 g9 n0_tail vdd vss dco_unit
xunit10 loop n0 g10 n0_tail vdd vss dco_unit
xunit11 loop n0 g11 n0_tail vdd vss dco_unit
xunit12 loop n0 g12 n0_tail vdd vss dco_unit
xunit13 loop n0 g13 n0_tail vdd vss dco_unit
xunit14 loop n0 g14 n0_tail vdd vss dco_unit
xunit15 loop n0 g15 n0_tail vdd vss dco_unit
xunit16 loop n0 g16 n0_tail vdd vss dco_unit
xunit17 loop n0 g17 n0_tail vdd vss dco_unit
xunit18 loop n0 g18 n0_tail vdd vss dco_unit
xunit19 loop n0 g19 n0_tail vdd vss dco_unit
xunit20 loop n0 g20 n0_tail vdd vss dco_unit
xunit21 loop n0 g21 n0_tail vdd vss dco_unit
xunit22 loop n0 g22 n0_tail vdd vss dco_unit
xunit23 loop n0 g23 n0_tail vdd vss dco_unit
xunit24 loop n0 g24 n0_tail vdd vss dco_unit
xunit25 loop n0 g25 n0_tail vdd vss dco_unit
xunit26 loop n0 g26 n0_tail vdd vss dco_unit
xunit27 loop n0 g27 n0_tail vdd vss dco_unit
xunit28 loop n0 g28 n0_tail vdd vss dco_unit
xunit29 loop n0 g29 n0_tail vdd vss dco_unit
xunit30 loop n0 g30 n0_tail vdd vss dco_unit
xunit31 loop n0 g31 n0_tail vdd vss dco_unit
xunit32 loop n0 g32 n0_tail vdd vss dco_unit
xunit33 loop n0 g33 n0_tail vdd vss dco_unit
xunit34 loop n0 g34 n0_tail vdd vss dco_unit
xunit35 loop n0 g35 n0_tail vdd vss dco_unit
xunit36 loop n0 g36 n0_tail vdd vss dco_unit
xunit37 loop n0 g37 n0_tail vdd vss dco_unit
xunit38 loop n0 g38 n0_tail vdd vss dco_unit
xunit39 loop n0 g39 n0_tail vdd vss dco_unit
xunit40 loop n0 g40 n0_tail vdd vss dco_unit
xunit41 loop n0 g41 n0_tail vdd vss dco_unit
xunit42 loop n0 g42 n0_tail vdd vss dco_unit
xunit43 loop n0 g43 n0_tail vdd vss dco_unit
xunit44 loop n0 g44 n0_tail vdd vss dco_unit
xunit45 loop n0 g45 n0_tail vdd vss dco_unit
xunit46 loop n0 g46 n0_tail vdd vss dco_unit
xunit47 loop n0 g47 n0_tail vdd vss dco_unit
xunit48 loop n0 g48 n0_tail vdd vss dco_unit
xunit49 loop n0 g49 n0_tail vdd vss dco_unit
xunit50 loop n0 g50 n0_tail vdd vss dco_unit
xunit51 loop n0 g51 n0_tail vdd vss dco_unit
xunit52 loop n0 g52 n0_tail vdd vss dco_unit
xunit53 loop n0 g53 n0_tail vdd vss dco_unit
xunit54 loop n0 g54 n0_tail vdd vss dco_unit
xunit55 loop n0 g55 n0_tail vdd vss dco_unit
xunit56 loop n0 g56 n0_tail vdd vss dco_unit
xunit57 loop n0 g57 n0_tail vdd vss dco_unit
xunit58 loop n0 g58 n0_tail vdd vss dco_unit
xunit59 loop n0 g59 n0_tail vdd vss dco_unit
xunit60 loop n0 g60 n0_tail vdd vss dco_unit
xunit61 loop n0 g61 n0_tail vdd vss dco_unit
xunit62 loop n0 g62 n0_tail vdd vss dco_unit
xunit63 loop n0 g63 n0_tail vdd vss dco_unit

* OUTPUT BUFFER
* taps n2, away from the tap line, and drives about 30 fF of prescaler, dcc and wire
xpb1 buffer n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb1 buffer n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb2 out buffer vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnb2 out buffer vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* WIRE LOADS
* n0, n0_tail and loop run along the 64 fine-fine units, about 90 um
cn0 n0 vss 13.5f
cn0_tail n0_tail vss 13.5f
* n1 and n2 run along the keeper array, about 90 um
cn1 n1 vss 13.5f
cn2 n2 vss 13.5f
* n3 runs along 31 keepers, about 60 um
cn3 n3 vss 9f
* n4 runs past the 16 cells and 31 keeper gates, about 90 um
cn4 n4 vss 13.5f
* cell outputs abut the next cell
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
cloop loop vss 13.5f
cbuffer buffer vss 1f
.ends
