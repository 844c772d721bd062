* CELLS

.subckt prescaler_inv a y vdd vss wn=0.4u wp=0.8u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends prescaler_inv

* Positive-edge TSPC flop with a NAND on its input, qb = !(a & b) after the rising clk edge.
* qb is dynamic while clk is low, so it drives gates only.
* A stage of 0.6 um nmos is close to the 0.5 um fanout-of-one inverter, 27 ps at tt
* (tables/inv_delay_tt.csv), so three stages settle well inside 555 ps at 1.8 GHz (ff) and inside
* 1.15 ns at 870 MHz (ss, delays 1.45 times tt). pmos are 0.8 um because they are in series.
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

* As prescaler_dffset, with q taking !valueb while load is high.
* Only the master is forced. count is high once restart has held the 4/5 stage for three clk
* cycles, and the slave then passes the load on. load must be rstb inverted once more. It then
* falls after rstb has risen, and the gate never sees both of its terms off, which would pull
* masterb high at the release.
* The AOI22 has 0.3 um nmos and 0.5 um pmos, two in series as in the gates above, a few NAND2
* delays of 59 ps at fanout 4 (tables/gates_tt.csv) against two clk cycles. The slave inverter is
* at Wp/Wn = 1.5, where rise and fall are equal (tables/inv_delay_tt.csv).
.subckt prescaler_dffload d ck ckb load rstb valueb q qb vdd vss
* master, transparent while ck is low
xtmn d ckb master vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtmp d ck master vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1na masterb rstb stack1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1nb stack1 master vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1nc masterb load stack2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1nd stack2 valueb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg1pa stack3 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg1pb stack3 master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg1pc masterb load stack3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg1pd masterb valueb stack3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfm masterb masterf vdd vss prescaler_inv wn=0.2u wp=0.2u
xtfmn masterf ck master vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xtfmp masterf ckb master vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* slave, transparent while ck is high
xtsn masterb ck q vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtsp masterb ckb q vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xiq q qb vdd vss prescaler_inv wn=0.3u wp=0.45u
xfs qb slavef vdd vss prescaler_inv wn=0.2u wp=0.2u
xtfsn slavef ckb q vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xtfsp slavef ck q vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cmaster master vss 1f
cmasterb masterb vss 1f
cmasterf masterf vss 1f
cslavef slavef vss 1f
.ends prescaler_dffload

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
* Counts up from 6 and reloads 6 after P counts, from 0 (P = 3), 1 (P = 4) or 2 (P = 5). fb is c2,
* which rises only at the reload. restart holds the count at 6 and the swallow counter at S, the
* state just after a reload, so the first fb edge follows the N-th rising clk edge after restart
* falls. P outside 3 .. 5 is not supported. Counts 3, 4 and 5 are never reached, and lead back into
* the sequence within two counts.
xc0 next0b count countb restart rstb c0 c0b vdd vss prescaler_dffclr
xc1 next1b count countb restart rstb c1 c1b vdd vss prescaler_dffset
xc2 next2b count countb restart rstb c2 c2b vdd vss prescaler_dffset

* NEXT STATE
* 0.4 um nmos and 0.6 um pmos, at most three in series, settle in a few FO4 delays (72 ps at
* tables/inv_delay_tt.csv) against two clk cycles. Inverters on the code lines are 0.2/0.3 um, at
* Wp/Wn = 1.5 and near the smallest, because the codes change only while restart is high.
xip0 p0 p0b vdd vss prescaler_inv wn=0.2u wp=0.3u

* tc = !c2 & (c1 | c0 & !p0 | p1)
xtn1 tcb c2b tn1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xtn2 tn1 c1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xtn3 tn1 c0 tn3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xtn4 tn3 p0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xtn5 tn1 p1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xtp1 tcb c2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtp2 tp2 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtp3 tp3 c0 tp2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtp4 tp3 p0b tp2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtp5 tcb p1 tp3 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* tc drives four gates of 1 um and 2 fF of wire, about fanout five for this inverter
xitc tcb tc vdd vss prescaler_inv wn=0.4u wp=0.6u

* next0 = !tc & !c0
xz0n1 next0b tcb z0n1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz0n2 z0n1 c0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz0p1 next0b tcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz0p2 next0b c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* next1 = tc | c1 & !c0 | !c2 & c0
xz1n1 next1b tc vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz1n2 next1b c1 z1n2 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz1n3 z1n2 c0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz1n4 next1b c2b z1n4 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz1n5 z1n4 c0 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz1p1 z1p1 tc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz1p2 z1p2 c1 z1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz1p3 z1p2 c0b z1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz1p4 next1b c2b z1p2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz1p5 next1b c0 z1p2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* next2 = tc | c2 & !c0
xz2n1 next2b tc vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz2n2 next2b c2 z2n2 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz2n3 z2n2 c0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xz2p1 z2p1 tc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz2p2 next2b c2 z2p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xz2p3 next2b c0b z2p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* SWALLOW COUNTER
* Takes S at every reload and counts down to 0, where it stays. mod is high while it is not 0, so
* the first S counts of a frame take 5 clk cycles. The count left at a reload is 1 at most
* (P = 3, S = 3). w1 is therefore low there, and the count-down terms need no gating by tc.
* load switches only at restart and takes the same small inverter as the code lines.
xis0 s0 s0b vdd vss prescaler_inv wn=0.2u wp=0.3u
xis1 s1 s1b vdd vss prescaler_inv wn=0.2u wp=0.3u
xiload rstb load vdd vss prescaler_inv wn=0.2u wp=0.3u
xw0 wnext0b count countb load rstb s0b w0 w0b vdd vss prescaler_dffload
xw1 wnext1b count countb load rstb s1b w1 w1b vdd vss prescaler_dffload

* wnext0 = tc & s0 | w1 & !w0
xv0n1 wnext0b tc v0n1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv0n2 v0n1 s0 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv0n3 wnext0b w1 v0n3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv0n4 v0n3 w0b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv0p1 v0p1 tc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xv0p2 v0p1 s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xv0p3 wnext0b w1 v0p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xv0p4 wnext0b w0b v0p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wnext1 = tc & s1 | w1 & w0
xv1n1 wnext1b tc v1n1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv1n2 v1n1 s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv1n3 wnext1b w1 v1n3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv1n4 v1n3 w0 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xv1p1 v1p1 tc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xv1p2 v1p1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xv1p3 wnext1b w1 v1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xv1p4 wnext1b w0 v1p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* MODULUS CONTROL
* mod = !cal & (w0 | w1)
* Sized as the next-state gates. mod drives 1.4 um of ff3 input and 2 fF of wire, under fanout
* three at 2 fF/um (tables/inv_delay_tt.csv), well inside the two clk cycles it has.
xmn1 mod cal vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn2 mod w0b mn2 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn3 mn2 w1b vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmp1 mp1 cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp2 mod w0b mp1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp3 mod w1b mp1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* OUTPUT
* fb is c2, high for the first two counts of a frame. fb and q4 drive about 10 fF each, about four
* times their own input, which is the fanout-of-four point of tables/inv_delay_tt.csv.
xifb c2b fb vdd vss prescaler_inv wn=0.6u wp=1.2u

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
cp0b p0b vss 1f
ctcb tcb vss 1f
ctc tc vss 2f
cs0b s0b vss 1f
cs1b s1b vss 1f
cload load vss 1f
cw0 w0 vss 1.5f
cw0b w0b vss 1.5f
cw1 w1 vss 1.5f
cw1b w1b vss 1.5f
cwnext0b wnext0b vss 1f
cwnext1b wnext1b vss 1f
cmod mod vss 2f
.ends prescaler
