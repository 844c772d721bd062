NAND2 and tri-state inverter delay at minimum width
* corner.inc holds the corner's .lib, .temp and vdd. tables/sweep.sh writes it into the run folder.
.include corner.inc
.csparam supply={vdd}
.param lum=0.13 fanout=1
.param wmin=0.15u

* Input a is the one next to the output. b is held high.
.subckt nand2 a b y vdd vss w=0.15u l=0.13u size=1
xp0 y a vdd vdd sg13_lv_pmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
xp1 y b vdd vdd sg13_lv_pmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
xn0 y a mid vss sg13_lv_nmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
xn1 mid b vss vss sg13_lv_nmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
.ends

* Enable devices sit at the rails and the input pair at the output.
.subckt tristate a en enb y vdd vss w=0.15u l=0.13u size=1
xp1 up enb vdd vdd sg13_lv_pmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
xp0 y a up vdd sg13_lv_pmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
xn0 y a down vss sg13_lv_nmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
xn1 down en vss vss sg13_lv_nmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*(w+0.34u)} ps={2*(w+0.34u)} m={size}
.ends

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 50p 50p 2n 4.4n)

* NAND2 CHAIN
x0 in vdd a0 vdd 0 nand2 w={wmin} l={lum*1u} size={1/(fanout*fanout)}
x1 a0 vdd a1 vdd 0 nand2 w={wmin} l={lum*1u} size={1/fanout}
vsnand a1 a1s 0
x2 a1s vdd a2 vdd 0 nand2 w={wmin} l={lum*1u} size=1
x3 a2 vdd a3 vdd 0 nand2 w={wmin} l={lum*1u} size={fanout}
x4 a3 vdd a4 vdd 0 nand2 w={wmin} l={lum*1u} size={fanout*fanout}

* TRI-STATE CHAIN
x10 in vdd 0 t0 vdd 0 tristate w={wmin} l={lum*1u} size={1/(fanout*fanout)}
x11 t0 vdd 0 t1 vdd 0 tristate w={wmin} l={lum*1u} size={1/fanout}
vstri t1 t1s 0
x12 t1s vdd 0 t2 vdd 0 tristate w={wmin} l={lum*1u} size=1
x13 t2 vdd 0 t3 vdd 0 tristate w={wmin} l={lum*1u} size={fanout}
x14 t3 vdd 0 t4 vdd 0 tristate w={wmin} l={lum*1u} size={fanout*fanout}

.control
set num_threads=1

foreach lum 0.13 0.26
  alterparam lum=$lum
  foreach fanout 1 4
    alterparam fanout=$fanout
    reset
    tran 0.5p 4.4n 0 0.5p
    let half = supply/2

    * NAND2
    let tphl = -1
    let tplh = -1
    let qrise = -1
    let qfall = 1
    meas tran tphl TRIG v(a1s) VAL=$&half RISE=1 TARG v(a2) VAL=$&half FALL=1
    meas tran tplh TRIG v(a1s) VAL=$&half FALL=1 TARG v(a2) VAL=$&half RISE=1
    meas tran qrise INTEG i(vsnand) FROM=0 TO=2.2n
    meas tran qfall INTEG i(vsnand) FROM=2.2n TO=4.4n
    echo row nand2 $lum $fanout $&tphl $&tplh $&qrise $&qfall >> gates.txt

    * TRI-STATE
    let tphl = -1
    let tplh = -1
    let qrise = -1
    let qfall = 1
    meas tran tphl TRIG v(t1s) VAL=$&half RISE=1 TARG v(t2) VAL=$&half FALL=1
    meas tran tplh TRIG v(t1s) VAL=$&half FALL=1 TARG v(t2) VAL=$&half RISE=1
    meas tran qrise INTEG i(vstri) FROM=0 TO=2.2n
    meas tran qfall INTEG i(vstri) FROM=2.2n TO=4.4n
    echo row tristate $lum $fanout $&tphl $&tplh $&qrise $&qfall >> gates.txt
  end
end
.endc
.end
