* ==========================================================================
* integrator.sp    assisted SC integrator: main OTA, followers, Cint, Ca
* ==========================================================================

.include tgate.sp
.include reset_switch.sp
.include capacitors.sp
.include main_ota.sp
.include aux_ota.sp

* xp, xn    summing nodes (xp is integrated onto outp)
* ap, an    output plates of the assisting capacitors, which sit in the biquad

.subckt integrator xp xn outp outn fp fn ap an vcm ibm ibap iban
+ p1 p1b p2 p2b p2a p2ab rst rstb vdd vss

* --------------------------------------------------------------------------
* Amplifiers
* --------------------------------------------------------------------------
* Cint runs from outp to xp, so xp is the OTA's inverting input
xota   xn xp outp outn vcm ibm p1 p1b p2 p2b rst rstb vdd vss main_ota
xfolp  outp fp ibap vdd vss aux_ota
xfoln  outn fn iban vdd vss aux_ota

* --------------------------------------------------------------------------
* Integrating capacitors, 30 units
* --------------------------------------------------------------------------
xcip16 xp outp vss cap_16
xcip8  xp outp vss cap_8
xcip4  xp outp vss cap_4
xcip2  xp outp vss cap_2
xcin16 xn outn vss cap_16
xcin8  xn outn vss cap_8
xcin4  xn outn vss cap_4
xcin2  xn outn vss cap_2

* --------------------------------------------------------------------------
* Assisting capacitor output plates
* --------------------------------------------------------------------------
* held at the follower's copy of the output in p1
xsfp   ap fp   p1  p1b  vdd vss tgate
xsfn   an fn   p1  p1b  vdd vss tgate
* shared with the output in p2a, two gates each for a fast share
xsap1  ap outp p2a p2ab vdd vss tgate
xsap2  ap outp p2a p2ab vdd vss tgate
xsan1  an outn p2a p2ab vdd vss tgate
xsan2  an outn p2a p2ab vdd vss tgate

* --------------------------------------------------------------------------
* Reset
* --------------------------------------------------------------------------
xrip   xp outp rst rstb vcm vdd vss reset_switch
xrin   xn outn rst rstb vcm vdd vss reset_switch
xrop   outp vcm rst rstb vdd vss tgate
xron   outn vcm rst rstb vdd vss tgate

* --------------------------------------------------------------------------
* Wire loads, estimate
* --------------------------------------------------------------------------
cwxp   xp   vss 10f
cwxn   xn   vss 10f
cwop   outp vss 20f
cwon   outn vss 20f
cwfp   fp   vss 20f
cwfn   fn   vss 20f
cwap   ap   vss 10f
cwan   an   vss 10f

.ends integrator
