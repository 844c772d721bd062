.subckt dcc in t0 t1 t2 t3 t4 t5 t6 th chop ref outp outn dec vdd vss

* INPUT BUFFERS
Xin0_p a in vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 10 fF on the dco output (2 fF/um, inv_delay_tt.csv)
Xin0_n a in vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xin1_p b a vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  ; about FO5 into the 100 um of stage 1 input gates
Xin1_n b a vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

Xt6_p t6b t6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; static line, speed does not matter
Xt6_n t6b t6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TRIM STAGE 1
* Each leg is a long device, switched by its code bit, in series with its own input device. A high bit turns on
* the leg's nmos and a low bit its pmos, so every leg adds drive to one edge and the total stays constant.
* The offset-binary code (t6 inverted) then moves the duty monotonically.
Xs1_plb x1 vss s1pb vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=48  ; 48 base units bound the step size at the ends of the code
Xs1_pib s1pb b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=48
Xs1_nlb x1 vdd s1nb vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=48
Xs1_nib s1nb b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=48
* th adds a half leg, so the trim sits half a code above a whole code when both chop flips are equal.
Xs1_plh x1 th s1ph vdd sg13_lv_pmos w=0.42u l=1.2u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; half leg, L 1.2 for half a unit leg's current at every corner (0.46 to 0.56 of a code step in nominal balance runs)
Xs1_pih s1ph b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xs1_nlh x1 th s1nh vss sg13_lv_nmos w=0.15u l=1.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs1_nih s1nh b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs1_pl0 x1 t0 s1p0 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; unit leg: the long device sets the current, L 0.35 makes it weak enough for 6% at ff and 350 MHz (inv_delay_ff.csv, FO4 2.4x slower at L 0.26)
Xs1_pi0 s1p0 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xs1_nl0 x1 t0 s1n0 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; Wp/Wn 2.8, the pmos loses more drive at long L (inv_delay_tt.csv, rise still slower at 2.5 and L 0.26)
Xs1_ni0 s1n0 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs1_pl1 x1 t1 s1p1 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
Xs1_pi1 s1p1 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
Xs1_nl1 x1 t1 s1n1 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
Xs1_ni1 s1n1 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
Xs1_pl2 x1 t2 s1p2 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
Xs1_pi2 s1p2 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
Xs1_nl2 x1 t2 s1n2 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
Xs1_ni2 s1n2 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
Xs1_pl3 x1 t3 s1p3 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
Xs1_pi3 s1p3 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
Xs1_nl3 x1 t3 s1n3 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
Xs1_ni3 s1n3 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
Xs1_pl4 x1 t4 s1p4 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16
Xs1_pi4 s1p4 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16
Xs1_nl4 x1 t4 s1n4 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
Xs1_ni4 s1n4 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
Xs1_pl5 x1 t5 s1p5 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=32
Xs1_pi5 s1p5 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=32
Xs1_nl5 x1 t5 s1n5 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xs1_ni5 s1n5 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xs1_pl6 x1 t6b s1p6 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=64
Xs1_pi6 s1p6 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=64
Xs1_nl6 x1 t6b s1n6 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64
Xs1_ni6 s1n6 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64

* RESTORE
Xr1_p i1 x1 vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  ; same drive as in1 into stage 2
Xr1_n i1 x1 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* TRIM STAGE 2
Xs2_plb x2 vss s2pb vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=48
Xs2_pib s2pb i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=48
Xs2_nlb x2 vdd s2nb vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=48
Xs2_nib s2nb i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=48
Xs2_plh x2 th s2ph vdd sg13_lv_pmos w=0.42u l=1.2u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xs2_pih s2ph i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xs2_nlh x2 th s2nh vss sg13_lv_nmos w=0.15u l=1.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs2_nih s2nh i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs2_pl0 x2 t0 s2p0 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xs2_pi0 s2p0 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xs2_nl0 x2 t0 s2n0 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs2_ni0 s2n0 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs2_pl1 x2 t1 s2p1 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
Xs2_pi1 s2p1 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
Xs2_nl1 x2 t1 s2n1 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
Xs2_ni1 s2n1 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
Xs2_pl2 x2 t2 s2p2 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
Xs2_pi2 s2p2 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
Xs2_nl2 x2 t2 s2n2 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
Xs2_ni2 s2n2 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
Xs2_pl3 x2 t3 s2p3 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
Xs2_pi3 s2p3 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
Xs2_nl3 x2 t3 s2n3 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
Xs2_ni3 s2n3 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
Xs2_pl4 x2 t4 s2p4 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16
Xs2_pi4 s2p4 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16
Xs2_nl4 x2 t4 s2n4 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
Xs2_ni4 s2n4 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
Xs2_pl5 x2 t5 s2p5 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=32
Xs2_pi5 s2p5 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=32
Xs2_nl5 x2 t5 s2n5 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xs2_ni5 s2n5 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xs2_pl6 x2 t6b s2p6 vdd sg13_lv_pmos w=0.42u l=0.35u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=64
Xs2_pi6 s2p6 i1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=64
Xs2_nl6 x2 t6b s2n6 vss sg13_lv_nmos w=0.15u l=0.35u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64
Xs2_ni6 s2n6 i1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64

* PAIR GENERATOR
* The pass gate stands in for the first inverter of the other path, so outp and outn switch together.
Xr2_p y x2 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=3
Xr2_n y x2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=3
Xa1_p ya y vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=3
Xa1_n ya y vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=3
Xa2_p outp ya vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u m=3  ; FO2.4 into 53 fF of div2 clock gates
Xa2_n outp ya vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=3
Xtg_p yb vss y vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=3
Xtg_n yb vdd y vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=3
Xb2_p outn yb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u m=3
Xb2_n outn yb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=3
* The cross pair pulls the slower outn crossing onto outp, which the pass gate would otherwise leave apart. Its
* strength sets the mean error after the detector, and was taken from nominal balance runs at the corners and
* crossings: 1.5/1.0 um left -0.25 deg at ss, 4.5/3.0 um +0.32 deg, and 2.25/1.5 um -0.05 deg at ss and
* +0.21 deg at ss, -40 C.
Xxp_p outn outp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u  ; Wp/Wn 1.5, equal edges at every corner (inv_delay_ss.csv)
Xxp_n outn outp vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xxn_p outp outn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u
Xxn_n outp outn vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* AVERAGING FILTERS AND CHOPPER
* Two sections of 15 ns each (poles near 7.5 and 30 ns) settle to 2.5% of a step in 120 ns, so a trim step should be
* held for three ref cycles. The chopper sits between the sections, so each comparator input is a 0.75 pF capacitor.
* With the switches at the inputs instead, every ref edge kicked cp and cn by about 130 mV.
Xr1p outp fp1 vss rppd w=0.5u l=19.2u  ; 10 kOhm at 260 Ohm/sq plus 70 Ohm a head (res_typ)
Xc1p fp1 vss cap_cmim w=31.5u l=31.5u  ; 1.5 pF at 1.5 fF/um2 (cap_typ)
Xr1n outn fn1 vss rppd w=0.5u l=19.2u
Xc1n fn1 vss cap_cmim w=31.5u l=31.5u
Xch_p chopb chop vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xch_n chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsw_pa sa chopb fp1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; nmos only, the nodes sit near vdd/2 and carry no dc current
Xsw_nb sb chopb fn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsw_pb sb chop fp1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsw_na sa chop fn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xr2a sa cp vss rppd w=0.5u l=38.6u  ; 20 kOhm
Xc2a cp vss cap_cmim w=22.3u l=22.3u  ; 0.75 pF
Xr2b sb cn vss rppd w=0.5u l=38.6u
Xc2b cn vss cap_cmim w=22.3u l=22.3u

* STRONGARM COMPARATOR
* Resets while ref is low and decides on the rising ref edge. oa falls when cp is above cn.
Xsa_tail tail ref vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsa_ina da cp tail vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; L 0.26 for a lower offset, gm/ID near 12 at the 0.45 V gate-source voltage while deciding (gmid_nmos_tt.csv)
Xsa_inb db cn tail vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsa_na oa ob da vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsa_nb ob oa db vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsa_pa oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsa_pb ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsa_ra oa ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsa_rb ob ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsa_rda da ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsa_rdb db ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
* The comparator outputs see only two equal inverters. A NAND latch straight on them held its old state for inputs
* of 0.5 mV and less at ff.
Xia_p ia oa vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; Wp/Wn 1.5 (inv_delay_tt.csv), a few fF on the comparator outputs
Xia_n ia oa vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xib_p ib ob vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xib_n ib ob vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xlq_p1 lq_m ib vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; NOR2 at twice the nand width, the latch only follows a 25 MHz decision (gates_tt.csv)
Xlq_p2 q qb lq_m vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlq_na q ib vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xlq_nq q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xlb_p1 lb_m ia vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlb_p2 qb q lb_m vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlb_na qb ia vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xlb_nq qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CHOP UNDO AND OUTPUT
Xmx_qb_n mx chopb qb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmx_qb_p mx chop qb vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xmx_q_n mx chop q vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmx_q_p mx chopb q vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xdec_p dec mx vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xdec_n dec mx vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
* Stack midpoints are shared diffusion and carry no wire.
Cw_a a vss 1f  ; local
Cw_b b vss 3f  ; 20 um along the stage 1 input devices
Cw_t6b t6b vss 4.5f  ; 30 um to both stages
Cw_t0 t0 vss 4.5f  ; 30 um to both stages
Cw_t1 t1 vss 4.5f  ; 30 um to both stages
Cw_t2 t2 vss 4.5f  ; 30 um to both stages
Cw_t3 t3 vss 4.5f  ; 30 um to both stages
Cw_t4 t4 vss 4.5f  ; 30 um to both stages
Cw_t5 t5 vss 4.5f  ; 30 um to both stages
Cw_th th vss 4.5f  ; 30 um to both stages
Cw_x1 x1 vss 4.5f  ; 30 um along the legs
Cw_i1 i1 vss 3f  ; 20 um along the stage 2 input devices
Cw_x2 x2 vss 4.5f  ; 30 um along the legs
Cw_y y vss 3f  ; 20 um to both paths
Cw_ya ya vss 1.5f  ; 10 um to the output stage
Cw_yb yb vss 1.5f  ; 10 um to the output stage
Cw_fp1 fp1 vss 4.5f  ; 30 um to the capacitor and chopper
Cw_fn1 fn1 vss 4.5f  ; 30 um to the capacitor and chopper
Cw_sa sa vss 1.5f  ; 10 um from the chopper
Cw_sb sb vss 1.5f  ; 10 um from the chopper
Cw_chopb chopb vss 1.5f  ; 10 um over the switches
Cw_cp cp vss 3f  ; 20 um from the capacitor
Cw_cn cn vss 3f  ; 20 um from the capacitor
Cw_tail tail vss 1f  ; local
Cw_da da vss 1f  ; local
Cw_db db vss 1f  ; local
Cw_oa oa vss 1f  ; local
Cw_ob ob vss 1f  ; local
Cw_ia ia vss 1f  ; local
Cw_ib ib vss 1f  ; local
Cw_q q vss 1f  ; local
Cw_qb qb vss 1f  ; local
Cw_mx mx vss 1f  ; local
.ends dcc
