* ==========================================================================
* biquad.sp    Tow-Thomas SC biquad with net-charge assisting capacitors
* ==========================================================================

.include integrator.sp

* Capacitors in 53 fF units (scripts/capacitor_ratios.py):
* Cin 20, C1 5, Cint 30 in both integrators, C2 14, CQ 13.
* Ca1 50 (40 against Cin, 10 against C1), Ca2 54 (28 against C2, 26 against
* CQ). Each assisting part samples the opposite signal of its branch, so
* that Ca follows the net charge of its integrator.

.subckt biquad inp inn outp outn vcm ibm1 ibm2 iba1 iba2 iba3 iba4
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb p1m p1mb p2a p2ab rst rstb vdd vss

* --------------------------------------------------------------------------
* Integrators
* --------------------------------------------------------------------------
xint1  x1p x1n y1p  y1n  f1p f1n a1p a1n vcm ibm1 iba1 iba2
+      p1 p1b p2 p2b p2a p2ab rst rstb vdd vss integrator
xint2  x2p x2n y2p  y2n  f2p f2n a2p a2n vcm ibm2 iba3 iba4
+      p1 p1b p2 p2b p2a p2ab rst rstb vdd vss integrator

* --------------------------------------------------------------------------
* Cin, 20 units
* --------------------------------------------------------------------------
* The input plates are shorted in p2 and tied to nothing, so the input
* common mode puts no charge on the summing nodes.
xcinp16 tinp binp vss cap_16
xcinp4  tinp binp vss cap_4
xcinn16 tinn binn vss cap_16
xcinn4  tinn binn vss cap_4
xsinp   binp inp  p1  p1b  vdd vss tgate
xsinn   binn inn  p1  p1b  vdd vss tgate
xsins   binp binn p2  p2b  vdd vss tgate
xsitp   tinp vcm  p1e p1eb vdd vss tgate
xsitn   tinn vcm  p1e p1eb vdd vss tgate
xsixp   tinp x1p  p2e p2eb vdd vss tgate
xsixn   tinn x1n  p2e p2eb vdd vss tgate

* --------------------------------------------------------------------------
* C1, 5 units, cross-coupled from the output
* --------------------------------------------------------------------------
* The input plates go to vcm in p2, which sets the common mode of the
* summing nodes of integrator 1.
xc1p4   t1p  b1p  vss cap_4
xc1p1   t1p  b1p  vss cap_unit
xc1n4   t1n  b1n  vss cap_4
xc1n1   t1n  b1n  vss cap_unit
xs1fp   b1p  f2n  p1pc p1pcb vdd vss tgate
xs1fn   b1n  f2p  p1pc p1pcb vdd vss tgate
xs1mp   b1p  y2n  p1m  p1mb  vdd vss tgate
xs1mn   b1n  y2p  p1m  p1mb  vdd vss tgate
xs1vp   b1p  vcm  p2   p2b   vdd vss tgate
xs1vn   b1n  vcm  p2   p2b   vdd vss tgate
xs1tp   t1p  vcm  p1e  p1eb  vdd vss tgate
xs1tn   t1n  vcm  p1e  p1eb  vdd vss tgate
xs1xp   t1p  x1p  p2e  p2eb  vdd vss tgate
xs1xn   t1n  x1n  p2e  p2eb  vdd vss tgate

* --------------------------------------------------------------------------
* Ca1, 40 units against Cin and 10 against C1
* --------------------------------------------------------------------------
xa1ip32 a1p  caip vss cap_32
xa1ip8  a1p  caip vss cap_8
xa1in32 a1n  cain vss cap_32
xa1in8  a1n  cain vss cap_8
xsaip   caip inn  p1   p1b   vdd vss tgate
xsain   cain inp  p1   p1b   vdd vss tgate
* input plates shorted in p2a, as Cin's are
xsais1  caip cain p2a  p2ab  vdd vss tgate
xsais2  caip cain p2a  p2ab  vdd vss tgate
xa1fp8  a1p  cafp vss cap_8
xa1fp2  a1p  cafp vss cap_2
xa1fn8  a1n  cafn vss cap_8
xa1fn2  a1n  cafn vss cap_2
xsafp   cafp f2p  p1   p1b   vdd vss tgate
xsafn   cafn f2n  p1   p1b   vdd vss tgate
xsavp   cafp vcm  p2a  p2ab  vdd vss tgate
xsavn   cafn vcm  p2a  p2ab  vdd vss tgate

* --------------------------------------------------------------------------
* C2, 14 units, from integrator 1
* --------------------------------------------------------------------------
xc2p8   t2p  b2p  vss cap_8
xc2p4   t2p  b2p  vss cap_4
xc2p2   t2p  b2p  vss cap_2
xc2n8   t2n  b2n  vss cap_8
xc2n4   t2n  b2n  vss cap_4
xc2n2   t2n  b2n  vss cap_2
xs2fp   b2p  f1p  p1pc p1pcb vdd vss tgate
xs2fn   b2n  f1n  p1pc p1pcb vdd vss tgate
xs2mp   b2p  y1p  p1m  p1mb  vdd vss tgate
xs2mn   b2n  y1n  p1m  p1mb  vdd vss tgate
xs2vp   b2p  vcm  p2   p2b   vdd vss tgate
xs2vn   b2n  vcm  p2   p2b   vdd vss tgate
xs2tp   t2p  vcm  p1e  p1eb  vdd vss tgate
xs2tn   t2n  vcm  p1e  p1eb  vdd vss tgate
xs2xp   t2p  x2p  p2e  p2eb  vdd vss tgate
xs2xn   t2n  x2n  p2e  p2eb  vdd vss tgate

* --------------------------------------------------------------------------
* CQ, 13 units, cross-coupled from the output
* --------------------------------------------------------------------------
xcqp8   tqp  bqp  vss cap_8
xcqp4   tqp  bqp  vss cap_4
xcqp1   tqp  bqp  vss cap_unit
xcqn8   tqn  bqn  vss cap_8
xcqn4   tqn  bqn  vss cap_4
xcqn1   tqn  bqn  vss cap_unit
xsqfp   bqp  f2n  p1pc p1pcb vdd vss tgate
xsqfn   bqn  f2p  p1pc p1pcb vdd vss tgate
xsqmp   bqp  y2n  p1m  p1mb  vdd vss tgate
xsqmn   bqn  y2p  p1m  p1mb  vdd vss tgate
xsqvp   bqp  vcm  p2   p2b   vdd vss tgate
xsqvn   bqn  vcm  p2   p2b   vdd vss tgate
xsqtp   tqp  vcm  p1e  p1eb  vdd vss tgate
xsqtn   tqn  vcm  p1e  p1eb  vdd vss tgate
xsqxp   tqp  x2p  p2e  p2eb  vdd vss tgate
xsqxn   tqn  x2n  p2e  p2eb  vdd vss tgate

* --------------------------------------------------------------------------
* Ca2, 28 units against C2 and 26 against CQ
* --------------------------------------------------------------------------
xa2cp16 a2p  cbp  vss cap_16
xa2cp8  a2p  cbp  vss cap_8
xa2cp4  a2p  cbp  vss cap_4
xa2cn16 a2n  cbn  vss cap_16
xa2cn8  a2n  cbn  vss cap_8
xa2cn4  a2n  cbn  vss cap_4
xsbfp   cbp  f1n  p1   p1b   vdd vss tgate
xsbfn   cbn  f1p  p1   p1b   vdd vss tgate
xsbvp1  cbp  vcm  p2a  p2ab  vdd vss tgate
xsbvp2  cbp  vcm  p2a  p2ab  vdd vss tgate
xsbvn1  cbn  vcm  p2a  p2ab  vdd vss tgate
xsbvn2  cbn  vcm  p2a  p2ab  vdd vss tgate
xa2qp16 a2p  cqp  vss cap_16
xa2qp8  a2p  cqp  vss cap_8
xa2qp2  a2p  cqp  vss cap_2
xa2qn16 a2n  cqn  vss cap_16
xa2qn8  a2n  cqn  vss cap_8
xa2qn2  a2n  cqn  vss cap_2
xsqafp  cqp  f2p  p1   p1b   vdd vss tgate
xsqafn  cqn  f2n  p1   p1b   vdd vss tgate
xsqavp1 cqp  vcm  p2a  p2ab  vdd vss tgate
xsqavp2 cqp  vcm  p2a  p2ab  vdd vss tgate
xsqavn1 cqn  vcm  p2a  p2ab  vdd vss tgate
xsqavn2 cqn  vcm  p2a  p2ab  vdd vss tgate

* --------------------------------------------------------------------------
* Output ports
* --------------------------------------------------------------------------
* The ports are driven through their own switches and float in p2. The ADC
* starts tracking at the rising clock edge, before p2 has ended inside the
* macro, and on y2 directly its charge was trapped on C2 and CQ when p2e
* opened. The follower precharges the port in p1pc.
xsofp   outp f2p  p1pc p1pcb vdd vss tgate
xsofn   outn f2n  p1pc p1pcb vdd vss tgate
xsomp   outp y2p  p1m  p1mb  vdd vss tgate
xsomn   outn y2n  p1m  p1mb  vdd vss tgate

* --------------------------------------------------------------------------
* Wire loads, estimate
* --------------------------------------------------------------------------
cwinp   inp  vss 30f
cwinn   inn  vss 30f
cwvcm   vcm  vss 100f
cwp1    p1   vss 60f
cwp1b   p1b  vss 60f
cwp2    p2   vss 60f
cwp2b   p2b  vss 60f
cwp1e   p1e  vss 40f
cwp1eb  p1eb vss 40f
cwp2e   p2e  vss 40f
cwp2eb  p2eb vss 40f
cwp1pc  p1pc vss 40f
cwp1pcb p1pcb vss 40f
cwp1m   p1m  vss 40f
cwp1mb  p1mb vss 40f
cwp2a   p2a  vss 60f
cwp2ab  p2ab vss 60f

.ends biquad
