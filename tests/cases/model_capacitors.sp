* model_capacitors.sp  capacitor arrays of known unit counts

.subckt cap_unit top bottom vss
xc      top    bottom  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cbottom bottom vss     1f
.ends cap_unit

.subckt cap_2 top bottom vss
x1 top bottom vss cap_unit
x2 top bottom vss cap_unit
.ends cap_2

.subckt cap_4 top bottom vss
x1 top bottom vss cap_2
x2 top bottom vss cap_2
.ends cap_4

.subckt integrator xp xn outp outn vss
xcip4  xp outp vss cap_4
xcip1  xp outp vss cap_unit
+
xcin4  xn outn vss cap_4
xcin1  xn
+      outn vss cap_unit
cwxp   xp   vss 7f
cwxn   xn   vss 7f
cwop   outp vss 12f
cwon   outn vss 12f
.ends integrator

.subckt biquad vss
xcinp  tinp binp vss cap_4
xcinn  tinn binn vss cap_4
xc1p   t1p  b1p  vss cap_unit
xc1n   t1n  b1n  vss cap_unit
xc2p   t2p  b2p  vss cap_2
xc2n   t2n  b2n  vss cap_2
xcqp2  tqp  bqp  vss cap_2
xcqp1  tqp  bqp  vss cap_unit
xcqn2  tqn  bqn  vss cap_2
xcqn1  tqn  bqn  vss cap_unit
xa1ip  a1p  caip vss cap_4
xa1ip2 a1p  caip vss cap_4
xa1in  a1n  cain vss cap_4
xa1in2 a1n  cain vss cap_4
xa1fp  a1p  cafp vss cap_2
xa1fn  a1n  cafn vss cap_2
xa2cp  a2p  cbp  vss cap_4
xa2cn  a2n  cbn  vss cap_4
xa2qp  a2p  cqp  vss cap_4
xa2qp1 a2p  cqp  vss cap_2
xa2qn  a2n  cqn  vss cap_4
xa2qn1 a2n  cqn  vss cap_2
* a switch between plates is no capacitor
xsw    tinp binp on onb vdd vss tgate
.ends biquad
