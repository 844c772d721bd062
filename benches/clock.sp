clock path from the dcc input to both PHY trees, 525 MHz at 44 percent, trim search and trimmed figures
.include benches/phy_load.sp
.param freq=525e6 duty=0.44 trim=0 chop=0
.param period={1/freq} code={trim+128}
.param vfp1={vdd/2} vfn1={vdd/2} vcp={vdd/2} vcn={vdd/2}
.func bit(k) {vdd*(floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1)))}
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* INPUT CLOCK
vsrc src 0 pulse(0 {vdd} 0.3n 50p 50p {(1-duty)*period-50p} {period})
xdrv in src vdd 0 sg13g2_inv_4
cw_in in 0 9f  ; 60 um from the dco

* REFERENCE AND CODE LINES
vref refsrc 0 pulse(0 {vdd} 20n 50p 50p {20n-50p} 40n)
rref refsrc ref 2k
vt0 t0src 0 {bit(0)}
vt1 t1src 0 {bit(1)}
vt2 t2src 0 {bit(2)}
vt3 t3src 0 {bit(3)}
vt4 t4src 0 {bit(4)}
vt5 t5src 0 {bit(5)}
vt6 t6src 0 {bit(6)}
vchop chopsrc 0 {vdd*chop}
rt0 t0src t0 2k
rt1 t1src t1 2k
rt2 t2src t2 2k
rt3 t3src t3 2k
rt4 t4src t4 2k
rt5 t5src t5 2k
rt6 t6src t6 2k
rchop chopsrc chop 2k

* CLOCK PATH
xdcc in t0 t1 t2 t3 t4 t5 t6 chop ref clkp clkn dec vdd 0 dcc
cw_clkp clkp 0 3f  ; 20 um into div2
cw_clkn clkn 0 3f
xdiv2 clkp clkn ck_int dqs_int vdd 0 div2
cw_ck ck_int 0 4.5f  ; 30 um to the buffers
cw_dqs dqs_int 0 4.5f
xckbuf ck_int dqs_int ck dqs90 vdd 0 ckbuf
xtree_ck ck vdd 0 phy_load
xtree_dqs dqs90 vdd 0 phy_load
cw_dec dec 0 15f  ; 100 um to the logic

* FILTER STATE
* Each search step starts from the filter voltages that the step before it ended with, as the running loop would.
.ic v(xdcc.fp1)={vfp1} v(xdcc.fn1)={vfn1} v(xdcc.cp)={vcp} v(xdcc.cn)={vcn}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* UNTRIMMED
reset
tran 10p 34n 0 10p
wrdata clock_raw v(xtree_ck.far) v(xtree_dqs.far)

* TRIM SEARCH
* For each chop state a successive approximation finds the largest offset-binary code at which dec is still low.
* Each code is held for two ref cycles and the decision of the second ref edge (60 ns) is taken.
foreach c 0 1
  alterparam chop=$c
  set base = 0
  foreach weight 64 32 16 8 4 2 1
    let trial = $base + $weight
    set trialset = "$&trial"
    let trialcode = trial - 64
    alterparam trim=$&trialcode
    reset
    tran 20p 62n 0 40p
    meas tran decision find v(dec) at=61.5n
    meas tran endfp1 find v(xdcc.fp1) at=62n
    meas tran endfn1 find v(xdcc.fn1) at=62n
    meas tran endcp find v(xdcc.cp) at=62n
    meas tran endcn find v(xdcc.cn) at=62n
    alterparam vfp1=$&endfp1
    alterparam vfn1=$&endfn1
    alterparam vcp=$&endcp
    alterparam vcn=$&endcn
    if decision lt half
      set base = $trialset
    end
  end
  if $c eq 0
    set flip0 = $base
  else
    set flip1 = $base
  end
end

* MIDPOINT
* The flip points lie half a code above each found code, so the midpoint code is the rounded mean plus one half.
let middle = floor(($flip0 + $flip1 + 1)/2 + 0.5) - 64
let flip_chop0 = $flip0 - 64
let flip_chop1 = $flip1 - 64
echo "trim_flip_chop0 = $&flip_chop0"
echo "trim_flip_chop1 = $&flip_chop1"
echo "trim_code = $&middle"

* TRIMMED
alterparam trim=$&middle
reset
tran 10p 34n 0 10p
wrdata clock_trim v(xtree_ck.far) v(xtree_dqs.far)
.endc
.end
