* stability.sp  loop margins of both integrators in every phase network

.include ../circuits/main_ota.sp
.include ../circuits/aux_ota.sp
.include ../circuits/tgate.sp
.include ../circuits/reset_switch.sp
.include ../circuits/capacitors.sp
.include adc_load.sp

.param vcm=0.9 vin_cm=0.8

* --------------------------------------------------------------------------
* Integrator with its loops opened
* --------------------------------------------------------------------------
* Same connections as the integrator cell. The main OTA is broken at its
* gates (gp, gn against the summing nodes xp, xn) and each follower at its
* sense pin, for the voltage and current injections of the Middlebrook
* method. Common-mode current goes into cmfb or into both outputs. Every
* injection is off until the control section turns it on.

.subckt probed_integrator xp xn outp outn fp fn ap an vcm ibm ibap iban
+ p1 p1b p2 p2b p2a p2ab rst rstb vdd vss

* amplifiers
xota     gn     gp     outp   outn   vcm ibm p1 p1b p2 p2b rst rstb vdd vss main_ota
xfolp    outp   fp     sensep ibap   vdd vss aux_ota_core
xfoln    outn   fn     sensen iban   vdd vss aux_ota_core

* differential break
vbreakp  gp     xp     dc 0 ac 0
vbreakn  gn     xn     dc 0 ac 0 180
iinjp    vss    xp     dc 0 ac 0
iinjn    vss    xn     dc 0 ac 0 180

* common-mode injections
ictrl    vss    xota.cmfb dc 0 ac 0
ioutp    vss    outp   dc 0 ac 0
ioutn    vss    outn   dc 0 ac 0

* follower breaks
vsensep  sensep fp     dc 0 ac 0
vsensen  sensen fn     dc 0 ac 0
isensep  vss    fp     dc 0 ac 0
isensen  vss    fn     dc 0 ac 0

* integrating capacitors, 30 units
xcip16   xp     outp   vss    cap_16
xcip8    xp     outp   vss    cap_8
xcip4    xp     outp   vss    cap_4
xcip2    xp     outp   vss    cap_2
xcin16   xn     outn   vss    cap_16
xcin8    xn     outn   vss    cap_8
xcin4    xn     outn   vss    cap_4
xcin2    xn     outn   vss    cap_2

* assisting capacitor output plates
xsfp     ap     fp     p1     p1b    vdd vss tgate
xsfn     an     fn     p1     p1b    vdd vss tgate
xsap1    ap     outp   p2a    p2ab   vdd vss tgate
xsap2    ap     outp   p2a    p2ab   vdd vss tgate
xsan1    an     outn   p2a    p2ab   vdd vss tgate
xsan2    an     outn   p2a    p2ab   vdd vss tgate

* reset
xrip     xp     outp   rst    rstb   vcm    vdd vss reset_switch
xrin     xn     outn   rst    rstb   vcm    vdd vss reset_switch
xrop     outp   vcm    rst    rstb   vdd vss tgate
xron     outn   vcm    rst    rstb   vdd vss tgate

* wire loads, estimate
cwxp     xp     vss    10f
cwxn     xn     vss    10f
cwop     outp   vss    20f
cwon     outn   vss    20f
cwfp     fp     vss    20f
cwfn     fn     vss    20f
cwap     ap     vss    10f
cwan     an     vss    10f

* Operating point of the floating nodes
* 100 Mohm across each Cint and across the p1 switch of each Ca plate. The
* gate current of the input pair held the summing nodes 130 mV under the
* outputs at ff_hot through 10 Gohm. The zero with Cint sits near 1 kHz,
* four decades under the lowest crossover. cmfb gets the settled
* switched-capacitor level, cmref + (output common mode - vcm), through
* 10 Mohm.
rholdp   xp     outp   100meg
rholdn   xn     outn   100meg
rkeepap  ap     fp     100meg
rkeepan  an     fn     100meg
ecmfb    cmdc   vss    vol='v(xota.cmref)+(v(outp)+v(outn))/2-v(vcm)'
rcmfb    cmdc   xota.cmfb 10meg

.ends probed_integrator

* --------------------------------------------------------------------------
* Frozen phase network
* --------------------------------------------------------------------------
* The biquad's capacitors and switches around two probed integrators, with
* the switch gates at DC levels (1 = closed). The control section sets the
* levels of each network in turn. The ADC switch follows p1.

.param level_p1=0 level_p1e=0 level_p1pc=0 level_p1m=0
+ level_p2=0 level_p2e=0 level_p2a=0 level_rst=0

* supply and phases
vsupply  vdd    0      {vdd}
vp1      p1     0      {level_p1*vdd}
vp1b     p1b    0      {(1-level_p1)*vdd}
vp1e     p1e    0      {level_p1e*vdd}
vp1eb    p1eb   0      {(1-level_p1e)*vdd}
vp1pc    p1pc   0      {level_p1pc*vdd}
vp1pcb   p1pcb  0      {(1-level_p1pc)*vdd}
vp1m     p1m    0      {level_p1m*vdd}
vp1mb    p1mb   0      {(1-level_p1m)*vdd}
vp2      p2     0      {level_p2*vdd}
vp2b     p2b    0      {(1-level_p2)*vdd}
vp2e     p2e    0      {level_p2e*vdd}
vp2eb    p2eb   0      {(1-level_p2e)*vdd}
vp2a     p2a    0      {level_p2a*vdd}
vp2ab    p2ab   0      {(1-level_p2a)*vdd}
vrst     rst    0      {level_rst*vdd}
vrstb    rstb   0      {(1-level_rst)*vdd}

* bias, 10 uA a main OTA and 5 uA a follower
ibm1     vdd    ibm1   10u
ibm2     vdd    ibm2   10u
iba1     vdd    iba1   5u
iba2     vdd    iba2   5u
iba3     vdd    iba3   5u
iba4     vdd    iba4   5u

* reference and input, 100 ohm each, vcm decoupled as in the macro
vcommon  vcms   0      {vcm}
rcommon  vcms   vcm    100
xdec1    vcm    0      0      cap_32
xdec2    vcm    0      0      cap_32
vplus    inps   0      {vin_cm}
vminus   inns   0      {vin_cm}
rplus    inps   inp    100
rminus   inns   inn    100

* integrators
xint1    x1p x1n y1p y1n f1p f1n a1p a1n vcm ibm1 iba1 iba2
+        p1 p1b p2 p2b p2a p2ab rst rstb vdd 0 probed_integrator
xint2    x2p x2n y2p y2n f2p f2n a2p a2n vcm ibm2 iba3 iba4
+        p1 p1b p2 p2b p2a p2ab rst rstb vdd 0 probed_integrator

* Cin, 20 units
xcinp16  tinp   binp   0      cap_16
xcinp4   tinp   binp   0      cap_4
xcinn16  tinn   binn   0      cap_16
xcinn4   tinn   binn   0      cap_4
xsinp    binp   inp    p1     p1b    vdd 0 tgate
xsinn    binn   inn    p1     p1b    vdd 0 tgate
xsins    binp   binn   p2     p2b    vdd 0 tgate
xsitp    tinp   vcm    p1e    p1eb   vdd 0 tgate
xsitn    tinn   vcm    p1e    p1eb   vdd 0 tgate
xsixp    tinp   x1p    p2e    p2eb   vdd 0 tgate
xsixn    tinn   x1n    p2e    p2eb   vdd 0 tgate

* C1, 5 units
xc1p4    t1p    b1p    0      cap_4
xc1p1    t1p    b1p    0      cap_unit
xc1n4    t1n    b1n    0      cap_4
xc1n1    t1n    b1n    0      cap_unit
xs1fp    b1p    f2n    p1pc   p1pcb  vdd 0 tgate
xs1fn    b1n    f2p    p1pc   p1pcb  vdd 0 tgate
xs1mp    b1p    y2n    p1m    p1mb   vdd 0 tgate
xs1mn    b1n    y2p    p1m    p1mb   vdd 0 tgate
xs1vp    b1p    vcm    p2     p2b    vdd 0 tgate
xs1vn    b1n    vcm    p2     p2b    vdd 0 tgate
xs1tp    t1p    vcm    p1e    p1eb   vdd 0 tgate
xs1tn    t1n    vcm    p1e    p1eb   vdd 0 tgate
xs1xp    t1p    x1p    p2e    p2eb   vdd 0 tgate
xs1xn    t1n    x1n    p2e    p2eb   vdd 0 tgate

* Ca1, 40 units against Cin and 10 against C1
xa1ip32  a1p    caip   0      cap_32
xa1ip8   a1p    caip   0      cap_8
xa1in32  a1n    cain   0      cap_32
xa1in8   a1n    cain   0      cap_8
xsaip    caip   inn    p1     p1b    vdd 0 tgate
xsain    cain   inp    p1     p1b    vdd 0 tgate
xsais1   caip   cain   p2a    p2ab   vdd 0 tgate
xsais2   caip   cain   p2a    p2ab   vdd 0 tgate
xa1fp8   a1p    cafp   0      cap_8
xa1fp2   a1p    cafp   0      cap_2
xa1fn8   a1n    cafn   0      cap_8
xa1fn2   a1n    cafn   0      cap_2
xsafp    cafp   f2p    p1     p1b    vdd 0 tgate
xsafn    cafn   f2n    p1     p1b    vdd 0 tgate
xsavp    cafp   vcm    p2a    p2ab   vdd 0 tgate
xsavn    cafn   vcm    p2a    p2ab   vdd 0 tgate

* C2, 14 units
xc2p8    t2p    b2p    0      cap_8
xc2p4    t2p    b2p    0      cap_4
xc2p2    t2p    b2p    0      cap_2
xc2n8    t2n    b2n    0      cap_8
xc2n4    t2n    b2n    0      cap_4
xc2n2    t2n    b2n    0      cap_2
xs2fp    b2p    f1p    p1pc   p1pcb  vdd 0 tgate
xs2fn    b2n    f1n    p1pc   p1pcb  vdd 0 tgate
xs2mp    b2p    y1p    p1m    p1mb   vdd 0 tgate
xs2mn    b2n    y1n    p1m    p1mb   vdd 0 tgate
xs2vp    b2p    vcm    p2     p2b    vdd 0 tgate
xs2vn    b2n    vcm    p2     p2b    vdd 0 tgate
xs2tp    t2p    vcm    p1e    p1eb   vdd 0 tgate
xs2tn    t2n    vcm    p1e    p1eb   vdd 0 tgate
xs2xp    t2p    x2p    p2e    p2eb   vdd 0 tgate
xs2xn    t2n    x2n    p2e    p2eb   vdd 0 tgate

* CQ, 13 units
xcqp8    tqp    bqp    0      cap_8
xcqp4    tqp    bqp    0      cap_4
xcqp1    tqp    bqp    0      cap_unit
xcqn8    tqn    bqn    0      cap_8
xcqn4    tqn    bqn    0      cap_4
xcqn1    tqn    bqn    0      cap_unit
xsqfp    bqp    f2n    p1pc   p1pcb  vdd 0 tgate
xsqfn    bqn    f2p    p1pc   p1pcb  vdd 0 tgate
xsqmp    bqp    y2n    p1m    p1mb   vdd 0 tgate
xsqmn    bqn    y2p    p1m    p1mb   vdd 0 tgate
xsqvp    bqp    vcm    p2     p2b    vdd 0 tgate
xsqvn    bqn    vcm    p2     p2b    vdd 0 tgate
xsqtp    tqp    vcm    p1e    p1eb   vdd 0 tgate
xsqtn    tqn    vcm    p1e    p1eb   vdd 0 tgate
xsqxp    tqp    x2p    p2e    p2eb   vdd 0 tgate
xsqxn    tqn    x2n    p2e    p2eb   vdd 0 tgate

* Ca2, 28 units against C2 and 26 against CQ
xa2cp16  a2p    cbp    0      cap_16
xa2cp8   a2p    cbp    0      cap_8
xa2cp4   a2p    cbp    0      cap_4
xa2cn16  a2n    cbn    0      cap_16
xa2cn8   a2n    cbn    0      cap_8
xa2cn4   a2n    cbn    0      cap_4
xsbfp    cbp    f1n    p1     p1b    vdd 0 tgate
xsbfn    cbn    f1p    p1     p1b    vdd 0 tgate
xsbvp1   cbp    vcm    p2a    p2ab   vdd 0 tgate
xsbvp2   cbp    vcm    p2a    p2ab   vdd 0 tgate
xsbvn1   cbn    vcm    p2a    p2ab   vdd 0 tgate
xsbvn2   cbn    vcm    p2a    p2ab   vdd 0 tgate
xa2qp16  a2p    cqp    0      cap_16
xa2qp8   a2p    cqp    0      cap_8
xa2qp2   a2p    cqp    0      cap_2
xa2qn16  a2n    cqn    0      cap_16
xa2qn8   a2n    cqn    0      cap_8
xa2qn2   a2n    cqn    0      cap_2
xsqafp   cqp    f2p    p1     p1b    vdd 0 tgate
xsqafn   cqn    f2n    p1     p1b    vdd 0 tgate
xsqavp1  cqp    vcm    p2a    p2ab   vdd 0 tgate
xsqavp2  cqp    vcm    p2a    p2ab   vdd 0 tgate
xsqavn1  cqn    vcm    p2a    p2ab   vdd 0 tgate
xsqavn2  cqn    vcm    p2a    p2ab   vdd 0 tgate

* output ports and the ADC
xsofp    outp   f2p    p1pc   p1pcb  vdd 0 tgate
xsofn    outn   f2n    p1pc   p1pcb  vdd 0 tgate
xsomp    outp   y2p    p1m    p1mb   vdd 0 tgate
xsomn    outn   y2n    p1m    p1mb   vdd 0 tgate
xadc     outp   outn   adcp   adcn   p1 p1b vdd 0 adc_load

* wire loads, estimate
cwinp    inp    0      30f
cwinn    inn    0      30f
cwvcm    vcm    0      100f
cwoutp   outp   0      30f
cwoutn   outn   0      30f

* Operating point of the floating plates
* 100 Mohm across one switch of every plate that floats in some phase, to
* the level it was last driven to. Gate and junction leakage of the off
* switches moved these plates by up to half a volt through 10 Gohm.
rktinp   tinp   vcm    100meg
rktinn   tinn   vcm    100meg
rkbinp   binp   inp    100meg
rkbinn   binn   inn    100meg
rkt1p    t1p    vcm    100meg
rkt1n    t1n    vcm    100meg
rkb1p    b1p    vcm    100meg
rkb1n    b1n    vcm    100meg
rkcaip   caip   inn    100meg
rkcain   cain   inp    100meg
rkcafp   cafp   vcm    100meg
rkcafn   cafn   vcm    100meg
rkt2p    t2p    vcm    100meg
rkt2n    t2n    vcm    100meg
rkb2p    b2p    vcm    100meg
rkb2n    b2n    vcm    100meg
rktqp    tqp    vcm    100meg
rktqn    tqn    vcm    100meg
rkbqp    bqp    vcm    100meg
rkbqn    bqn    vcm    100meg
rkcbp    cbp    vcm    100meg
rkcbn    cbn    vcm    100meg
rkcqp    cqp    vcm    100meg
rkcqn    cqn    vcm    100meg
rkoutp   outp   y2p    100meg
rkoutn   outn   y2n    100meg
rkadcp   adcp   outp   100meg
rkadcn   adcn   outn   100meg

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------
* Each network is run on its own, because the operating point of all five
* in one circuit took ten times as long as one of them. KLU halves it again.

.options klu method=gear

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=8

* phase networks, 1 = closed
set networks = ( p1pc p1m  p2a  p2   reset )
set p1       = ( 1    1    0    0    0     )
set p1e      = ( 1    1    0    0    0     )
set p1pc     = ( 1    0    0    0    0     )
set p1m      = ( 0    1    0    0    0     )
set p2       = ( 0    0    1    1    1     )
set p2e      = ( 0    0    1    1    1     )
set p2a      = ( 0    0    1    0    0     )
set rst      = ( 0    0    0    0    1     )
* cmfb is held at cmref in reset, which opens the common-mode loop
set cmloop   = ( 1    1    1    1    0     )

let index = 0
foreach n $networks
  let index = index + 1
  set i = "$&index"
  alterparam level_p1   = $p1[$i]
  alterparam level_p1e  = $p1e[$i]
  alterparam level_p1pc = $p1pc[$i]
  alterparam level_p1m  = $p1m[$i]
  alterparam level_p2   = $p2[$i]
  alterparam level_p2e  = $p2e[$i]
  alterparam level_p2a  = $p2a[$i]
  alterparam level_rst  = $rst[$i]
  reset

  * saved nodes, cleared by each reset
  foreach k 1 2
    save v(x{$k}p) v(x{$k}n) v(y{$k}p) v(y{$k}n) v(f{$k}p) v(f{$k}n)
    save v(xint{$k}.xota.cmfb) v(xint{$k}.gp) v(xint{$k}.gn)
    save v(xint{$k}.sensep) v(xint{$k}.sensen)
    save i(v.xint{$k}.vbreakp) i(v.xint{$k}.vbreakn)
    save i(v.xint{$k}.vsensep) i(v.xint{$k}.vsensen)
  end

  * operating point
  op
  foreach k 1 2
    let out_cm_{$n}_{$k} = (v(y{$k}p)+v(y{$k}n))/2
    let out_dm_mv_{$n}_{$k} = 1000*(v(y{$k}p)-v(y{$k}n))
    let sum_cm_{$n}_{$k} = (v(x{$k}p)+v(x{$k}n))/2
    print out_cm_{$n}_{$k} out_dm_mv_{$n}_{$k} sum_cm_{$n}_{$k}
  end

  * transient from the operating point
  tran 1n 200n
  wrdata {$n}settle.txt v(x1p) v(x1n) v(y1p) v(y1n) v(f1p) v(f1n) v(xint1.xota.cmfb)
+ v(x2p) v(x2n) v(y2p) v(y2n) v(f2p) v(f2n) v(xint2.xota.cmfb)

  * main loops
  * Each injection has its own run. The extracted core is not exactly
  * symmetric, so a common-mode injection sharing the run of a
  * differential one corrupts it (13 deg read in p2a for 92).
  foreach k 1 2
    alter v.xint{$k}.vbreakp acmag=0.5
    alter v.xint{$k}.vbreakn acmag=0.5
    ac dec 30 100 10g
    alter v.xint{$k}.vbreakp acmag=0
    alter v.xint{$k}.vbreakn acmag=0
    let tv = -(v(x{$k}p)-v(x{$k}n))/(v(xint{$k}.gp)-v(xint{$k}.gn))
    set voltage_plot = $curplot

    alter i.xint{$k}.iinjp acmag=0.5
    alter i.xint{$k}.iinjn acmag=0.5
    ac dec 30 100 10g
    alter i.xint{$k}.iinjp acmag=0
    alter i.xint{$k}.iinjn acmag=0
    let tv = {$voltage_plot}.tv
    let ix = i(v.xint{$k}.vbreakn)-i(v.xint{$k}.vbreakp)
    let ti = (1-ix)/ix
    let t = (tv*ti-1)/(tv+ti+2)
    let main{$k}_re = real(t)
    let main{$k}_im = imag(t)
    wrdata {$n}main{$k}.txt main{$k}_re main{$k}_im

    * common mode from the transimpedances between cmfb and the outputs
    alter i.xint{$k}.ictrl acmag=1
    ac dec 30 100 10g
    alter i.xint{$k}.ictrl acmag=0
    let zcc = v(xint{$k}.xota.cmfb)
    let zoc = (v(y{$k}p)+v(y{$k}n))/2
    set control_plot = $curplot

    alter i.xint{$k}.ioutp acmag=0.5
    alter i.xint{$k}.ioutn acmag=0.5
    ac dec 30 100 10g
    alter i.xint{$k}.ioutp acmag=0
    alter i.xint{$k}.ioutn acmag=0
    let zcc = {$control_plot}.zcc
    let zoc = {$control_plot}.zoc
    let zco = v(xint{$k}.xota.cmfb)
    let zoo = (v(y{$k}p)+v(y{$k}n))/2
    let t = -zco*zoc/(zcc*zoo)
    let common{$k}_re = real(t)
    let common{$k}_im = imag(t)
    if $cmloop[$i] = 1
      wrdata {$n}common{$k}.txt common{$k}_re common{$k}_im
    end
  end

  * followers
  foreach k 1 2
    foreach s p n
      alter v.xint{$k}.vsense{$s} acmag=1
      ac dec 30 100 10g
      alter v.xint{$k}.vsense{$s} acmag=0
      let tv = -v(f{$k}{$s})/v(xint{$k}.sense{$s})
      set voltage_plot = $curplot

      alter i.xint{$k}.isense{$s} acmag=1
      ac dec 30 100 10g
      alter i.xint{$k}.isense{$s} acmag=0
      let tv = {$voltage_plot}.tv
      let ix = i(v.xint{$k}.vsense{$s})
      let ti = -(1+ix)/ix
      let t = (tv*ti-1)/(tv+ti+2)
      let follower{$k}{$s}_re = real(t)
      let follower{$k}{$s}_im = imag(t)
      wrdata {$n}follower{$k}{$s}.txt follower{$k}{$s}_re follower{$k}{$s}_im
    end
  end
end
.endc
.end
