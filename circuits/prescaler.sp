* CELLS

.subckt prescaler_inv a y vdd vss wn=0.4u wp=0.8u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends prescaler_inv

* Positive-edge TSPC flop with a NAND on its input, qb = !(a & b) after the rising clk edge.
* qb is dynamic while clk is low, so it drives gates only.
* A stage of 0.6 um nmos is close to the 0.5 um fanout-of-one inverter, 27 ps at tt
* (tables/inv_delay_tt.csv), so three stages settle well inside 555 ps at 1.8 GHz (ff) and inside
* 1.18 ns at 850 MHz (ss, delays 1.45 times tt). pmos are 0.8 um because they are in series.
.subckt prescaler_tspc a b clk qb vdd vss
* input stage, transparent while clk is low
xpa pre a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpb pre b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpc first clk pre vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xna first a stack1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnb stack1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* precharged middle stage
xpm second clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnm second first stack2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnc stack2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* output stage, evaluates while clk is high
xpo qb second vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xno qb clk stack3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnd stack3 second vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cfirst first vss 1f
csecond second vss 1f
.ends prescaler_tspc

* Static master-slave flop on the rising edge of ck with q forced high while restart is high.
* The master takes the inverted count, so q is the slave input node.
* Pass gates and gates are 0.3 um. The counters run at clk/4 and have two clk cycles to settle mod,
* against a few NAND2 delays of 59 ps at fanout 4 (tables/gates_tt.csv). Feedback inverters are
* 0.2 um because they only hold the node.
.subckt prescaler_dffset d ck ckb restart rstb q qb vdd vss
* master, transparent while ck is low
xtmn d ckb master vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtmp d ck master vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1na masterb master stack1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1nb stack1 rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1pa masterb master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1pb masterb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfm masterb masterf vdd vss prescaler_inv wn=0.2u wp=0.2u
xtfmn masterf ck master vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xtfmp masterf ckb master vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* slave, transparent while ck is high
xtsn masterb ck q vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtsp masterb ckb q vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2na qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2nb qb restart vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2pa stack2 q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg2pb qb restart stack2 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfs qb slavef vdd vss prescaler_inv wn=0.2u wp=0.2u
xtfsn slavef ckb q vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xtfsp slavef ck q vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cmaster master vss 1f
cmasterb masterb vss 1f
cmasterf masterf vss 1f
cslavef slavef vss 1f
.ends prescaler_dffset

* As prescaler_dffset, with q forced low while restart is high.
.subckt prescaler_dffclr d ck ckb restart rstb q qb vdd vss
* master, transparent while ck is low
xtmn d ckb master vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtmp d ck master vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1na masterb master vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1nb masterb restart vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1pa stack1 master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg1pb masterb restart stack1 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfm masterb masterf vdd vss prescaler_inv wn=0.2u wp=0.2u
xtfmn masterf ck master vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xtfmp masterf ckb master vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* slave, transparent while ck is high
xtsn masterb ck q vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtsp masterb ckb q vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2na qb q stack2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2nb stack2 rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2pa qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2pb qb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfs qb slavef vdd vss prescaler_inv wn=0.2u wp=0.2u
xtfsn slavef ckb q vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xtfsp slavef ck q vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cmaster master vss 1f
cmasterb masterb vss 1f
cmasterf masterf vss 1f
cslavef slavef vss 1f
.ends prescaler_dffclr

* PRESCALER

.subckt prescaler clk p0 p1 p2 s0 s1 cal restart q4 fb vdd vss

* 4/5 STAGE
* States q1 q2 q3 run 100 110 010 000 with mod low and 100 110 011 001 000 with mod high.
* restart holds it in 100, the state just after a count edge. It reaches the stage only through ff2,
* so a restart edge close to clk costs one cycle at most and every outcome is a legal state.
* Inverters are 0.4/0.8 um, one fanout-of-one delay each.
xff1 q2b q3b clk q1b vdd vss prescaler_tspc
xff2 q1 rstb clk q2b vdd vss prescaler_tspc
xff3 q2 mod clk q3b vdd vss prescaler_tspc
xiq1 q1b q1 vdd vss prescaler_inv
xiq2 q2b q2 vdd vss prescaler_inv
xiq4 q2b q4 vdd vss prescaler_inv wn=0.6u wp=1.2u
xirst restart rstb vdd vss prescaler_inv

* COUNT CLOCK
* The counters step on the rising edge of q1, two clk cycles before mod is first sampled, so a
* 4 or 5 cycle follows the count that it belongs to.
xick1 q1 countb vdd vss prescaler_inv
xick2 countb count vdd vss prescaler_inv

* PROGRAM COUNTER
* Counts P, P-1 .. 1 in binary and reloads P after 1. restart holds it at 3, the count at which fb
* has just risen. The first fb edge then comes one whole frame after the stage starts, and follows
* the N-th rising clk edge after restart falls. P outside 3 .. 5 is not supported.
xc0 next0b count countb restart rstb c0 c0b vdd vss prescaler_dffset
xc1 next1b count countb restart rstb c1 c1b vdd vss prescaler_dffset
xc2 next2b count countb restart rstb c2 c2b vdd vss prescaler_dffclr

* NEXT STATE
* 0.4 um nmos and 0.6 um pmos, at most three in series, settle in a few FO4 delays (72 ps at
* tables/inv_delay_tt.csv) against two clk cycles.

* next0 = !c0 | p0 & !c1 & !c2
xy0n1 next0b c0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy0n2 next0b p0 y0n2 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy0n3 y0n2 c1b y0n3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy0n4 y0n3 c2b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy0p1 y0p1 c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy0p2 next0b p0 y0p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy0p3 next0b c1b y0p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy0p4 next0b c2b y0p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* next1 = c2 & !c0 | !c2 & c0 & (c1 | p1)
xy1n1 next1b c2 y1n1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy1n2 y1n1 c0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy1n3 next1b c2b y1n3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy1n4 y1n3 c0 y1n4 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy1n5 y1n4 c1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy1n6 y1n4 p1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy1p1 y1p1 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy1p2 y1p1 c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy1p3 next1b c2b y1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy1p4 next1b c0 y1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy1p5 y1p5 c1 y1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy1p6 next1b p1 y1p5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* next2 = c0 & (c2 | !c1 & p2)
xy2n1 next2b c0 y2n1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy2n2 y2n1 c2 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy2n3 y2n1 c1b y2n3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy2n4 y2n3 p2 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xy2p1 next2b c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy2p2 y2p2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy2p3 next2b c1b y2p2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xy2p4 next2b p2 y2p2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* SWALLOW CONTROL
* mod is high in the last S counts of a frame (count <= S), and never while cal is high.
* Four pmos are in series, so they are 0.8 um.
xis0 s0 s0b vdd vss prescaler_inv wn=0.2u wp=0.3u
xis1 s1 s1b vdd vss prescaler_inv wn=0.2u wp=0.3u
xmn1 mod c2 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn2 mod cal vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn3 mod s1b mn3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn4 mn3 c1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn5 mod c0 mn5 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn6 mn5 s0b mn6 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn7 mn6 c1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn8 mn6 s1b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmp1 mp1 c2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp2 mp2 cal mp1 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp3 mp3 s1b mp2 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp4 mp3 c1 mp2 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp5 mod c0 mp3 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp6 mod s0b mp3 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp7 mp7 c1 mp3 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp8 mod s1b mp7 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* OUTPUT
* fb is c1, which rises once a frame as the count enters 3. fb and q4 drive about 10 fF each, about
* four times their own input, which is the fanout-of-four point of tables/inv_delay_tt.csv.
xifb c1b fb vdd vss prescaler_inv wn=0.6u wp=1.2u

* WIRE LOADS
cq1b q1b vss 1f
cq2b q2b vss 1.5f
cq3b q3b vss 1f
cq1 q1 vss 1f
cq2 q2 vss 1f
crstb rstb vss 2f
ccountb countb vss 2f
ccount count vss 2f
cc0 c0 vss 2f
cc0b c0b vss 2f
cc1 c1 vss 2f
cc1b c1b vss 2f
cc2 c2 vss 2f
cc2b c2b vss 2f
cnext0b next0b vss 1f
cnext1b next1b vss 1f
cnext2b next2b vss 1f
cs0b s0b vss 1f
cs1b s1b vss 1f
cmod mod vss 2f
.ends prescaler
