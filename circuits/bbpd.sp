* CELLS

.subckt bbpd_inv a y vdd vss wn=0.4u wp=0.8u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends bbpd_inv

.subckt bbpd_tg a y ck ckb vdd vss
xn a ck y vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp a ckb y vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends bbpd_tg

* BANG-BANG PHASE DETECTOR

.subckt bbpd ref fb early vdd vss

* INPUT BUFFERS
* Both pins see the same two stages and the same load, so their edges reach the arbiter alike.
* 0.5/1 um gives about 27 ps a stage at fanout one (tables/inv_delay_tt.csv), and a fast edge keeps
* the arbiter's undecided window small.
xiref1 ref refb vdd vss bbpd_inv wn=0.5u wp=1u
xifb1 fb fbb vdd vss bbpd_inv wn=0.5u wp=1u
xiref2 refb refs vdd vss bbpd_inv wn=0.5u wp=1u
xifb2 fbb fbs vdd vss bbpd_inv wn=0.5u wp=1u
xiref3 refs refdb vdd vss bbpd_inv wn=0.3u wp=0.6u
xifb3 fbs dummy vdd vss bbpd_inv wn=0.3u wp=0.6u

* ARBITER
* A NAND set-reset pair decides which rising edge came first. It is symmetric, so the decision flips
* at zero delay apart from device mismatch. fbfirst is low when fb led.
* 0.6 um devices drive the other half plus about 3 fF, a fanout near one, so the pair regenerates
* at roughly the 27 ps stage delay.
xarn1 reffirst refs arn1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xarn2 arn1 fbfirst vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xarp1 reffirst refs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xarp2 reffirst fbfirst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xafn1 fbfirst fbs afn1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xafn2 afn1 reffirst vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xafp1 fbfirst fbs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xafp2 fbfirst reffirst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* CAPTURE LATCH
* The arbiter changes state when fb falls while ref is high, or when ref falls while fb is high, so
* this latch holds its decision from shortly after the rising ref edge until after the falling one.
* Three stages at L = 0.26 um (61 ps each at fanout one, tables/inv_delay_tt.csv) shut it about
* 390 ps after the edge at tt, by which time the arbiter has settled unless its inputs were within a
* fraction of a picosecond. Gates are 0.3/0.6 um and the keeper 0.2 um.
xidel1 refdb refd1 vdd vss bbpd_inv wn=0.3u wp=0.6u l=0.26u
xidel2 refd1 refd2 vdd vss bbpd_inv wn=0.3u wp=0.6u l=0.26u
xidel3 refd2 refd vdd vss bbpd_inv wn=0.3u wp=0.6u l=0.26u
xidel4 refd refdn vdd vss bbpd_inv wn=0.3u wp=0.6u
xtl fbfirst hold refdn refd vdd vss bbpd_tg
xil hold sample vdd vss bbpd_inv wn=0.3u wp=0.6u
xifl sample holdf vdd vss bbpd_inv wn=0.2u wp=0.2u
xtfl holdf hold refd refdn vdd vss bbpd_tg
* reffirst carries an idle copy of the latch input so both arbiter nodes load alike
xtdummy reffirst dummyhold refdn refd vdd vss bbpd_tg

* RETIMING FLOP
* Master follows sample while ref is high, slave takes it over on the falling ref edge.
* Its clock is taken from the delay line, so refs carries no extra load, and it closes two gate delays
* before the capture latch reopens.
xtm sample master refd1 refdb vdd vss bbpd_tg
xim master masterb vdd vss bbpd_inv wn=0.3u wp=0.6u
xifm masterb masterf vdd vss bbpd_inv wn=0.2u wp=0.2u
xtfm masterf master refdb refd1 vdd vss bbpd_tg
xts masterb slave refdb refd1 vdd vss bbpd_tg
xis slave slaveb vdd vss bbpd_inv wn=0.3u wp=0.6u
xifs slaveb slavef vdd vss bbpd_inv wn=0.2u wp=0.2u
xtfs slavef slave refd1 refdb vdd vss bbpd_tg

* OUTPUT
* early drives about 9 fF of wire and logic input
xiout slave early vdd vss bbpd_inv wn=0.5u wp=1u

* WIRE LOADS
* The two arbiter inputs and outputs are matched nets, each about 6 um.
crefb refb vss 1f
cfbb fbb vss 1f
crefs refs vss 1f
cfbs fbs vss 1f
* dummy stands in for refdb, which drives the delay line and the retiming clocks
cdummyout dummy vss 5f
creffirst reffirst vss 1f
cfbfirst fbfirst vss 1f
crefdb refdb vss 1f
crefd1 refd1 vss 1f
crefd2 refd2 vss 1f
crefd refd vss 1.5f
crefdn refdn vss 1.5f
chold hold vss 1f
cdummyhold dummyhold vss 2f
csample sample vss 1f
choldf holdf vss 1f
cmaster master vss 1f
cmasterb masterb vss 1f
cmasterf masterf vss 1f
cslave slave vss 1f
cslaveb slaveb vss 1f
cslavef slavef vss 1f
.ends bbpd
