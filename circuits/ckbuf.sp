.subckt ckbuf ckin dqsin ck dqs90 vdd vss

* CK CHAIN
Xc1_p c1 ckin vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u  ; 7.5 fF input (2 fF/um, inv_delay_tt.csv), FO2 for the div2 output
Xc1_n c1 ckin vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xc2_p c2 c1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=3  ; fanout 3 a stage
Xc2_n c2 c1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=3
Xc3_p c3 c2 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=9
Xc3_n c3 c2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=9
Xc4_p ck c3 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=27  ; 27 units, about 100 Ohm against the 300 Ohm tree (FO4 of 71 ps at Wn 0.5 um, inv_delay_tt.csv)
Xc4_n ck c3 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=27

* DQS90 CHAIN
Xd1_p d1 dqsin vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u
Xd1_n d1 dqsin vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xd2_p d2 d1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=3
Xd2_n d2 d1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=3
Xd3_p d3 d2 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=9
Xd3_n d3 d2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=9
Xd4_p dqs90 d3 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=27
Xd4_n dqs90 d3 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=27

* WIRE LOADS
Cw_c1 c1 vss 1f  ; local
Cw_c2 c2 vss 2f  ; 12 um along the third stage
Cw_c3 c3 vss 5f  ; 30 um along the output stage fingers
Cw_d1 d1 vss 1f  ; local
Cw_d2 d2 vss 2f  ; 12 um along the third stage
Cw_d3 d3 vss 5f  ; 30 um along the output stage fingers
.ends ckbuf
