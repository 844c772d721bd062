.subckt div2 clkp clkn ck dqs90 vdd vss

* MASTER LATCH
* Transparent while clkp is low. Its input is the slave's true output s, so mb toggles on every falling clkp edge.
Xmi_p1 mi_pm s vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4  ; stack of two pmos at Wp/Wn 2, 1.5 left ck 1% high at ss and -40 C
Xmi_p2 mb clkp mi_pm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
Xmi_n2 mb clkn mi_nm vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4  ; 8 um stack, a fast mb edge into the output stage and 3.8 mV of threshold sigma against 7.6 at 2 um
Xmi_n1 mi_nm s vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
Xmf_p1 mf_pm m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2  ; keeper only, never fights the input stage
Xmf_p2 mb clkn mf_pm vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2
Xmf_n2 mb clkp mf_nm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
Xmf_n1 mf_nm m vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
Xm_p m mb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2  ; drives the keeper gates only
Xm_n m mb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2

* SLAVE LATCH
Xsi_p1 si_pm mb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4  ; same stack as the master so ck and dqs90 see one delay
Xsi_p2 sb clkn si_pm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
Xsi_n2 sb clkp si_nm vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
Xsi_n1 si_nm mb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
Xsf_p1 sf_pm s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2
Xsf_p2 sb clkp sf_pm vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2
Xsf_n2 sb clkn sf_nm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
Xsf_n1 sf_nm s vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
Xs_p s sb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u m=2
Xs_n s sb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2

* LOAD MATCH
* mb also drives the slave input pair, so sb gets the same gate load from a dummy pair to keep the two output edges equal.
Xdum_p vdd sb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
Xdum_n vss sb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4

* OUTPUTS
* The kit draws one length error per device whatever its width, and at L 0.13 a pmos loses 1.9% of its current
* for 2 nm against 1.0% at L 0.2 (length_ss.csv), so the pmos that makes each rising output edge is longer.
Xck_p ck sb vdd vdd sg13_lv_pmos w=4.8u l=0.2u ad=1.632p as=1.632p pd=10.28u ps=10.28u m=3  ; 1.6 times wider for the drive of the 3 um at L 0.13, FO1 into the ckbuf input and 6 fF of wire
Xck_n ck sb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4  ; a third more than the pmos drive, for the falling edge that the long pmos stage slowed in CK duty
Xdq_p dqs90 mb vdd vdd sg13_lv_pmos w=4.8u l=0.2u ad=1.632p as=1.632p pd=10.28u ps=10.28u m=3
Xdq_n dqs90 mb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4

* WIRE LOADS
* Stack midpoints are shared diffusion and carry no wire.
Cw_mb mb vss 3f  ; 20 um, both latches and the output
Cw_sb sb vss 3f  ; 20 um, mirrors mb
Cw_m m vss 1f  ; local
Cw_s s vss 3f  ; 20 um, back to the master input
.ends div2
