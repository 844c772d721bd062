Inverter delay, switching point and input charge at Wn = 0.5 um
* corner.inc holds the corner's .lib, .temp and vdd. tables/sweep.sh writes it into the run folder.
.include corner.inc
.csparam supply={vdd}
.param lum=0.13 ratio=1 fanout=1
.param wn=0.5u wp={ratio*wn}

.subckt inv a y vdd vss wn=0.5u wp=0.5u l=0.13u size=1
xn y a vss vss sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)} m={size}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)} m={size}
.ends

vdd vdd 0 {vdd}

* FANOUT CHAIN
* Stage sizes grow by the fanout, so x2 sees a real input edge and drives exactly that many copies of itself.
vin in 0 pulse(0 {vdd} 100p 50p 50p 2n 4.4n)
x0 in n0 vdd 0 inv wn={wn} wp={wp} l={lum*1u} size={1/(fanout*fanout)}
x1 n0 n1 vdd 0 inv wn={wn} wp={wp} l={lum*1u} size={1/fanout}
vsense n1 n1s 0
x2 n1s n2 vdd 0 inv wn={wn} wp={wp} l={lum*1u} size=1
x3 n2 n3 vdd 0 inv wn={wn} wp={wp} l={lum*1u} size={fanout}
x4 n3 n4 vdd 0 inv wn={wn} wp={wp} l={lum*1u} size={fanout*fanout}

* SWITCHING POINT
vsw swin 0 0
xsw swin swout vdd 0 inv wn={wn} wp={wp} l={lum*1u}

.control
set num_threads=1

foreach lum 0.13 0.26
  alterparam lum=$lum
  foreach ratio 1 1.5 2 2.5
    alterparam ratio=$ratio
    alterparam fanout=1
    reset
    dc vsw 0 $&supply 1m
    let vm = -1
    meas dc vm FIND v(swin) WHEN v(swout)=v(swin)
    set switch_point = "$&vm"

    foreach fanout 1 4
      alterparam fanout=$fanout
      reset
      tran 0.5p 4.4n 0 0.5p
      let half = supply/2
      let tphl = -1
      let tplh = -1
      let qrise = -1
      let qfall = 1
      meas tran tphl TRIG v(n1s) VAL=$&half RISE=1 TARG v(n2) VAL=$&half FALL=1
      meas tran tplh TRIG v(n1s) VAL=$&half FALL=1 TARG v(n2) VAL=$&half RISE=1
      meas tran qrise INTEG i(vsense) FROM=0 TO=2.2n
      meas tran qfall INTEG i(vsense) FROM=2.2n TO=4.4n
      echo row $lum $ratio $fanout $&tphl $&tplh $switch_point $&qrise $&qfall >> inv_delay.txt
    end
  end
end
.endc
.end
