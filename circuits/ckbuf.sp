.subckt ckbuf ckin dqsin ck dqs90 vdd vss

* CK CHAIN
* A rising output edge runs through the nmos of the first and third stages and the pmos of the second and fourth.
* The kit draws one length error per device whatever its width, so those pmos stay fast or long, and the nmos
* are wide for a small threshold sigma.
Xc1_p c1 ckin vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=4  ; 30 fF input (2 fF/um, inv_delay_tt.csv), FO1 for the div2 output
Xc1_n c1 ckin vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=4  ; 4.4 mV of threshold sigma against 8.8 mV for one unit
Xc2_p c2 c1 vdd vdd sg13_lv_pmos w=3.6u l=0.2u ad=1.224p as=1.224p pd=7.88u ps=7.88u m=9  ; 1.0% of current for 2 nm of length against 1.9% at L 0.13 (length_ss.csv), 1.6 times wider for the same drive
Xc2_n c2 c1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=12  ; a third more, as in the div2 output, for CK duty
Xc3_p c3 c2 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=18  ; fanout 2 from the second stage, which makes a rising edge
Xc3_n c3 c2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=18
Xc4_p ck c3 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=81  ; 81 units, about 33 Ohm against the 300 Ohm tree, so its length error moves the far edge a third as much as at 27 units
Xc4_n ck c3 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=120  ; falling edge into the tree a half stronger, which centres CK duty over the corners and crossings

* DQS90 CHAIN
Xd1_p d1 dqsin vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=4
Xd1_n d1 dqsin vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=4
Xd2_p d2 d1 vdd vdd sg13_lv_pmos w=3.6u l=0.2u ad=1.224p as=1.224p pd=7.88u ps=7.88u m=9
Xd2_n d2 d1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=12
Xd3_p d3 d2 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=18
Xd3_n d3 d2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=18
Xd4_p dqs90 d3 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u m=81
Xd4_n dqs90 d3 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=120

* WIRE LOADS
Cw_c1 c1 vss 2f  ; 12 um along the second stage
Cw_c2 c2 vss 4f  ; 25 um along the third stage
Cw_c3 c3 vss 12f  ; 80 um along the output stage fingers
Cw_d1 d1 vss 2f  ; 12 um along the second stage
Cw_d2 d2 vss 4f  ; 25 um along the third stage
Cw_d3 d3 vss 12f  ; 80 um along the output stage fingers
.ends ckbuf
