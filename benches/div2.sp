div2 and ckbuf into the PHY tree loads, 525 MHz pair at 44, 50 and 56 percent duty
.include benches/phy_load.sp
.param duty=0.5 freq=525e6
.param period={1/freq}
.csparam lo={0.2*vdd} hi={0.8*vdd}

vdd vdd 0 {vdd}

* CLOCK PAIR
* Each source feeds kit inverters as strong as the dcc's output drivers (4.5/3 um, m = 3), so the pair arrives
* with real edges and a real source impedance.
vsp srcp 0 pulse(0 {vdd} 0.5n 50p 50p {(1-duty)*period-50p} {period})
vsn srcn 0 pulse(0 {vdd} {0.5n+(1-duty)*period} 50p 50p {duty*period-50p} {period})
xdrvp clkp srcp vdd 0 sg13g2_inv_4 m=3
xdrvn clkn srcn vdd 0 sg13g2_inv_4 m=3
cw_clkp clkp 0 4.5f  ; 30 um into div2
cw_clkn clkn 0 4.5f

* DEVICE UNDER TEST
xdiv2 clkp clkn ck_int dqs_int vdd 0 div2
cw_ck ck_int 0 6f  ; 40 um to the buffers
cw_dqs dqs_int 0 6f
xckbuf ck_int dqs_int ck dqs90 vdd 0 ckbuf
xtree_ck ck vdd 0 phy_load
xtree_dqs dqs90 vdd 0 phy_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach d 44 50 56
  alterparam duty=$d/100
  reset
  tran 5p 40n 0 10p
  wrdata div2_$d v(clkp) v(clkn) v(ck_int) v(dqs_int) v(xtree_ck.far) v(xtree_dqs.far)
end

* EDGE RATE AT THE FAR END
meas tran ck_rise trig v(xtree_ck.far) val=$&lo rise=6 targ v(xtree_ck.far) val=$&hi rise=6
meas tran ck_fall trig v(xtree_ck.far) val=$&hi fall=6 targ v(xtree_ck.far) val=$&lo fall=6
meas tran dqs_rise trig v(xtree_dqs.far) val=$&lo rise=6 targ v(xtree_dqs.far) val=$&hi rise=6
meas tran dqs_fall trig v(xtree_dqs.far) val=$&hi fall=6 targ v(xtree_dqs.far) val=$&lo fall=6
let ck_rise_ps = ck_rise*1e12
let ck_fall_ps = ck_fall*1e12
let dqs_rise_ps = dqs_rise*1e12
let dqs_fall_ps = dqs_fall*1e12
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "dqs_rise_ps = $&dqs_rise_ps"
echo "dqs_fall_ps = $&dqs_fall_ps"
.endc
.end
