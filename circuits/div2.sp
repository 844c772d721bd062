.subckt div2 clkp clkn ck dqs90 vdd vss

* MASTER LATCH
* Transparent while clkp is low. Its input is the slave's true output s, so mb toggles on every falling clkp edge.
Xmi_p1 mi_pm s vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; stack of two pmos at Wp/Wn 2, 1.5 left ck 1% high at ss and -40 C
Xmi_p2 mb clkp mi_pm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmi_n2 mb clkn mi_nm vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 2 um stack, about FO4 into the 25 fF on mb (2 fF/um of gate, inv_delay_tt.csv)
Xmi_n1 mi_nm s vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmf_p1 mf_pm m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; keeper only, never fights the input stage
Xmf_p2 mb clkn mf_pm vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xmf_n2 mb clkp mf_nm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmf_n1 mf_nm m vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xm_p m mb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; drives the keeper gates only
Xm_n m mb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SLAVE LATCH
Xsi_p1 si_pm mb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; same stack as the master so ck and dqs90 see one delay
Xsi_p2 sb clkn si_pm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xsi_n2 sb clkp si_nm vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsi_n1 si_nm mb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsf_p1 sf_pm s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xsf_p2 sb clkp sf_pm vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xsf_n2 sb clkn sf_nm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsf_n1 sf_nm s vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xs_p s sb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xs_n s sb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LOAD MATCH
* mb also drives the slave input pair, so sb gets the same gate load from a dummy pair to keep the two output edges equal.
Xdum_p vdd sb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xdum_n vss sb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUTS
Xck_p ck sb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; FO2 into the 7.5 fF ckbuf input and 4.5 fF of wire
Xck_n ck sb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdq_p dqs90 mb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xdq_n dqs90 mb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE LOADS
* Stack midpoints are shared diffusion and carry no wire.
Cw_mb mb vss 1.5f  ; 10 um, both latches and the output
Cw_sb sb vss 1.5f  ; 10 um, mirrors mb
Cw_m m vss 1f  ; local
Cw_s s vss 1.5f  ; 10 um, back to the master input
.ends div2
