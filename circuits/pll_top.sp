.subckt pll_top
* The supply is avdd, not vdd: ngspice 45 turns a node named like the header's vdd parameter into
* that value when it stands past about the hundredth place of an instance line.
+ ref en b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36
+ f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61
+ f62 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25
+ g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47 g48 g49 g50
+ g51 g52 g53 g54 g55 g56 g57 g58 g59 g60 g61 g62 g63 p0 p1 p2 s0 s1 cal restart t0 t1 t2 t3 t4 t5 t6
+ th chop early q4 fb dec ck dqs90 avdd vss

* OSCILLATOR
Xdco en
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13
+ f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38
+ f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 g0
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27
+ g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47 g48 g49 g50 g51 g52
+ g53 g54 g55 g56 g57 g58 g59 g60 g61 g62 g63
+ dco_out avdd vss dco

* FEEDBACK PATH
Xprescaler dco_out p0 p1 p2 s0 s1 cal restart q4 fb avdd vss prescaler
Xbbpd ref fb early avdd vss bbpd

* CLOCK PATH
Xdcc dco_out t0 t1 t2 t3 t4 t5 t6 th chop ref clkp clkn dec avdd vss dcc
Xdiv2 clkp clkn ck_int dqs_int avdd vss div2
Xckbuf ck_int dqs_int ck dqs90 avdd vss ckbuf

* WIRE LOADS BETWEEN BLOCKS
* dco out runs about 40 um to the prescaler and 60 um to the dcc
Cw_dco_out dco_out vss 15f
* pair into div2 kept short and matched, about 30 um each along the latch stacks
Cw_clkp clkp vss 4.5f
Cw_clkn clkn vss 4.5f
* divider outputs to the buffer chains, about 40 um each
Cw_ck ck_int vss 6f
Cw_dqs dqs_int vss 6f
* fb to the bbpd, about 50 um
Cw_fb fb vss 7.5f

* DECOUPLING
* Bare, 105 pF of MIM (1.5 fF/um2) resonates with the 1 nH package near 490 MHz with a Q of 6, inside the
* band. A second 105 pF through 3.1 Ohm of rsil, about the characteristic impedance, damps it: the supply
* impedance then peaks at 4.8 Ohm near 379 MHz (tt) instead of 19 Ohm at 492 MHz.
Xdecap avdd vss cap_cmim w=100u l=100u m=7
Xdamp_res avdd damp vss rsil w=30u l=12u  ; 3.1 Ohm at 7 Ohm/sq with its heads (res_typ)
Xdamp_cap damp vss cap_cmim w=100u l=100u m=7
.ends pll_top
