dcc trim range, detector decisions and comparator resolution
.param freq=525e6 duty=0.5 trim=0 chop=0 clock=1 force=0 dv=0 refdelay=20n
.param period={1/freq} code={trim+128}
.func bit(k) {vdd*(floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1)))}
.func halfbit() {vdd*2*(code - floor(code))}
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* INPUT CLOCK
* The kit inverter gives the dco-like edge, and the source's low time sets the duty at in.
vsrc src 0 pulse(0 {vdd*clock} 0.3n 50p 50p {(1-duty)*period-50p} {period})
xdrv in src vdd 0 sg13g2_inv_4
cw_in in 0 9f  ; 60 um from the dco

* REFERENCE AND CODE LINES
vref refsrc 0 pulse(0 {vdd} {refdelay} 50p 50p {20n-50p} 40n)
rref refsrc ref 2k
vt0 t0src 0 {bit(0)}
vt1 t1src 0 {bit(1)}
vt2 t2src 0 {bit(2)}
vt3 t3src 0 {bit(3)}
vt4 t4src 0 {bit(4)}
vt5 t5src 0 {bit(5)}
vt6 t6src 0 {bit(6)}
vth thsrc 0 {halfbit()}
vchop chopsrc 0 {vdd*chop}
rt0 t0src t0 2k
rt1 t1src t1 2k
rt2 t2src t2 2k
rt3 t3src t3 2k
rt4 t4src t4 2k
rt5 t5src t5 2k
rt6 t6src t6 2k
rth thsrc th 2k
rchop chopsrc chop 2k

* DEVICE UNDER TEST AND ITS LOAD
vidcc vdd vdd_dcc 0  ; supply current of the dcc alone
xdcc in t0 t1 t2 t3 t4 t5 t6 th chop ref clkp clkn dec vdd_dcc 0 dcc
cw_clkp clkp 0 4.5f  ; 30 um into div2
cw_clkn clkn 0 4.5f
xdiv2 clkp clkn ck dqs90 vdd 0 div2
cl_ck ck 0 36f  ; ckbuf input and 40 um of wire
cl_dqs dqs90 0 36f
cw_dec dec 0 15f  ; 100 um to the logic
* The code lines run beside dec, 100 um from the logic at 0.15 fF/um.
cw_t0 t0 0 15f
cw_t1 t1 0 15f
cw_t2 t2 0 15f
cw_t3 t3 0 15f
cw_t4 t4 0 15f
cw_t5 t5 0 15f
cw_t6 t6 0 15f
cw_th th 0 15f

* FILTER PRESET AND FORCING
* Both filters start at vdd/2 so the decision runs settle in two ref cycles. In the resolution runs the clock is stopped
* and 10 mOhm sources hold the first filter nodes at vdd/2 +- dv/2, with the comparator inputs preset to match.
.param sign={chop > 0.5 ? -1 : 1}
.ic v(xdcc.fp1)={vdd/2 + dv/2} v(xdcc.fn1)={vdd/2 - dv/2}
.ic v(xdcc.cp)={vdd/2 + sign*dv/2} v(xdcc.cn)={vdd/2 - sign*dv/2}
vfp fpsrc 0 {vdd/2 + dv/2}
vfn fnsrc 0 {vdd/2 - dv/2}
rfp fpsrc xdcc.fp1 {force > 0.5 ? 0.01 : 1e12}
rfn fnsrc xdcc.fn1 {force > 0.5 ? 0.01 : 1e12}

.options klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIM RANGE
alterparam freq=350e6
foreach t -64 0 63
  alterparam trim=$t
  reset
  tran 10p 20n 0 20p
  wrdata range350_$t v(clkp) v(clkn)
end
alterparam freq=525e6
foreach t -64 0 63
  alterparam trim=$t
  reset
  tran 10p 16n 0 20p
  wrdata range525_$t v(clkp) v(clkn)
  if $t eq 0
    let stop = 6e-9 + 5/525e6
    meas tran dcc_current avg i(vidcc) from=6n to=$&stop
    let dcc_current_ua = dcc_current*1e6
    echo "current_525_ua = $&dcc_current_ua"
  end
end

* DECISIONS
* The ref edge at 60 ns decides, and dec is read before the next one.
alterparam trim=0
alterparam chop=0
foreach d 45 55
  alterparam duty=$d/100
  reset
  tran 20p 100n 0 40p
  meas tran decision find v(dec) at=99n
  let high = decision gt half
  echo "dec_chop0_duty$d = $&high"
end
alterparam chop=1
foreach d 45 55
  alterparam duty=$d/100
  reset
  tran 20p 100n 0 40p
  meas tran decision find v(dec) at=99n
  let high = decision gt half
  echo "dec_chop1_duty$d = $&high"
end

* COMPARATOR RESOLUTION
* The smallest input, from the top of the list down, below which no decision has gone wrong in either sign or chop state.
alterparam clock=0
alterparam force=1
alterparam duty=0.5
alterparam refdelay=4n

* With the clock stopped the step grows to 100 ps, and trap at the default trtol then lets the comparator regenerate
* the wrong way for inputs of 1 mV and less. trtol = 1 fixes that. The clocked runs above keep the default trtol,
* because trtol = 1 more than doubles their time points.
option trtol=1
set resolution = 0
set intact = 1
foreach mv 5 2 1 0.5 0.2 0.1 0.05 0.02 0.01
  set right = 0
  foreach c 0 1
    alterparam chop=$c
    alterparam dv=$mv/1000
    reset
    tran 20p 8n 0 100p
    meas tran decision find v(dec) at=7.9n
    let tally = $right + (decision gt half)
    set right = "$&tally"
    alterparam dv=-$mv/1000
    reset
    tran 20p 8n 0 100p
    meas tran decision find v(dec) at=7.9n
    let tally = $right + (decision lt half)
    set right = "$&tally"
  end
  let verdict = $intact * ($right eq 4)
  set intact = "$&verdict"
  if $intact eq 1
    set resolution = $mv
  end
end
let resolution = $resolution
if resolution gt 0
  echo "cmp_resolution_mv = $&resolution"
else
  echo "no decision was right at 5 mV, cmp_resolution_mv is not given"
end
.endc
.end
