* main_ota.sp  gain, bandwidth, loop margins and supply current

.include ../circuits/main_ota.sp

.param vcm=0.9 vin_cm=0.8
.param cint=1.6p cpar=0.1p

* --------------------------------------------------------------------------
* Frozen phase network around one OTA
* --------------------------------------------------------------------------

* Each copy breaks the differential loop at the gates (gp/gn against the
* network side sp/sn) for the voltage and current injections of the
* Middlebrook method, and injects common-mode current at cmfb or at the
* outputs for the common-mode loop. Only one injection is set per copy.
* The bias current comes from vbias, so that a copy's vdd carries its own
* current only.
.subckt network vdd vbias vcm cload=1p cbranch=0 phase1=1 shorted=0 vodd=0
+ vinj=0 iinj=0 ictrl=0 iout=0

ibias    vbias ib    10u
vp1      p1    0     {phase1*vdd}
vp1b     p1b   0     {(1-phase1)*vdd}
vp2      p2    0     {(1-phase1)*vdd}
vp2b     p2b   0     {phase1*vdd}
vrst     rst   0     0
vrstb    rstb  0     {vdd}

xdut     gp gn outp outn vcm ib p1 p1b p2 p2b rst rstb vdd 0 main_ota

* differential break
vbreakp  gp    sp    dc 0 ac {vinj/2}
vbreakn  gn    sn    dc 0 ac {-vinj/2}
iinjp    0     sp    dc 0 ac {iinj/2}
iinjn    0     sn    dc 0 ac {-iinj/2}

* integrating capacitors, or the reset short
cintp    outp  sn    {cint*(1-shorted)+1e-18}
cintn    outn  sp    {cint*(1-shorted)+1e-18}
rshortp  outp  sn    {1e12*(1-shorted)+1m}
rshortn  outn  sp    {1e12*(1-shorted)+1m}

* summing-node parasitic and branch capacitors, output loads
csump    sp    vcm   {cpar+cbranch}
csumn    sn    vcm   {cpar+cbranch}
cloadp   outp  0     {cload}
cloadn   outn  0     {cload}

* Operating point of the floating nodes
* 10 Gohm across each Cint, offset by vodd to place the outputs at the ends
* of the swing. cmfb gets the settled switched-capacitor level,
* cmref + (output common mode - vcm), through 10 Mohm. Through 10 Gohm the
* switch leakage at 125 C moved it by half a volt.
efbp     fbp   outp  vol='-vodd/2'
efbn     fbn   outn  vol='vodd/2'
rdcp     fbp   sn    10g
rdcn     fbn   sp    10g
ecmfb    cmdc  0     vol='v(xdut.cmref)+(v(outp)+v(outn))/2-v(vcm)'
rcmfb    cmdc  xdut.cmfb 10meg

* common-mode injections
ictrl    0     xdut.cmfb dc 0 ac {ictrl}
ioutp    0     outp  dc 0 ac {iout/2}
ioutn    0     outn  dc 0 ac {iout/2}

.ends network

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------

vsupply  vdd   0     {vdd}
vcommon  vcm   0     {vcm}

* --------------------------------------------------------------------------
* Phase networks, four copies each
* --------------------------------------------------------------------------

* p1pc   OTA 1, summing node isolated   0.1 pF on the summing node   0.4 pF load
* p1m    OTA 1 on its p1 load            0.1 pF                       1.2 pF
* p1ota2 OTA 2 with the ADC              0.1 pF                       3.3 pF
* p2a    assisting capacitor             1.5 pF                       3.0 pF
* p2     rest of p2                      1.5 pF                       0.5 pF
* reset  Cint shorted                    0.1 pF                       1.5 pF
* With the OTA's own input capacitance (0.25 pF a side) beta is about 0.82
* in p1 and 0.48 in p2, below the planned 0.93 and 0.53.
* The reset network is run with its common-mode loop closed, which is harder
* than the real reset, where cmfb is held and the outputs sit at vcm.
xvp1pc   vdd vdd vcm network cload=0.4p phase1=1 vinj=1
xip1pc   vdd vdd vcm network cload=0.4p phase1=1 iinj=1
xcp1pc   vdd vdd vcm network cload=0.4p phase1=1 ictrl=1
xop1pc   vdd vdd vcm network cload=0.4p phase1=1 iout=1

xvp1m    vdd vdd vcm network cload=1.2p phase1=1 vinj=1
xip1m    vdd vdd vcm network cload=1.2p phase1=1 iinj=1
xcp1m    vdd vdd vcm network cload=1.2p phase1=1 ictrl=1
xop1m    vdd vdd vcm network cload=1.2p phase1=1 iout=1

xvp1ota2 vdd vdd vcm network cload=3.3p phase1=1 vinj=1
xip1ota2 vdd vdd vcm network cload=3.3p phase1=1 iinj=1
xcp1ota2 vdd vdd vcm network cload=3.3p phase1=1 ictrl=1
xop1ota2 vdd vdd vcm network cload=3.3p phase1=1 iout=1

xvp2a    vdd vdd vcm network cload=3.0p cbranch=1.4p phase1=0 vinj=1
xip2a    vdd vdd vcm network cload=3.0p cbranch=1.4p phase1=0 iinj=1
xcp2a    vdd vdd vcm network cload=3.0p cbranch=1.4p phase1=0 ictrl=1
xop2a    vdd vdd vcm network cload=3.0p cbranch=1.4p phase1=0 iout=1

xvp2     vdd vdd vcm network cload=0.5p cbranch=1.4p phase1=0 vinj=1
xip2     vdd vdd vcm network cload=0.5p cbranch=1.4p phase1=0 iinj=1
xcp2     vdd vdd vcm network cload=0.5p cbranch=1.4p phase1=0 ictrl=1
xop2     vdd vdd vcm network cload=0.5p cbranch=1.4p phase1=0 iout=1

xvreset  vdd vdd vcm network cload=1.5p phase1=0 shorted=1 vinj=1
xireset  vdd vdd vcm network cload=1.5p phase1=0 shorted=1 iinj=1
xcreset  vdd vdd vcm network cload=1.5p phase1=0 shorted=1 ictrl=1
xoreset  vdd vdd vcm network cload=1.5p phase1=0 shorted=1 iout=1

* gain with the outputs at the ends of the swing, vcm +-0.2 V
xvswing  vdd vdd vcm network cload=3.3p phase1=1 vinj=1 vodd=0.4

* --------------------------------------------------------------------------
* Copy on its own supply for the supply current
* --------------------------------------------------------------------------

vsupplyi vddi  0     {vdd}
xidd     vddi vdd vcm network cload=1.2p cbranch=1.4p phase1=0

* --------------------------------------------------------------------------
* Analyses and figures
* --------------------------------------------------------------------------

.control
op
echo "operating point of each network (output and summing-node common mode)"
foreach n p1pc p1m p1ota2 p2a p2 reset
  let out_cm_$n = (v(xv{$n}.outp)+v(xv{$n}.outn))/2
  let out_dm_mv_$n = 1000*(v(xv{$n}.outp)-v(xv{$n}.outn))
  let sum_cm_$n = (v(xv{$n}.sp)+v(xv{$n}.sn))/2
  print out_cm_$n out_dm_mv_$n sum_cm_$n
end
let vtail_v = v(xvp1ota2.xdut.tail)
print vtail_v

ac dec 50 1 10g

* differential loop, Middlebrook double injection
foreach n p1pc p1m p1ota2 p2a p2 reset
  let tv = -(v(xv{$n}.sp)-v(xv{$n}.sn))/(v(xv{$n}.gp)-v(xv{$n}.gn))
  let ix = i(v.xi{$n}.vbreakn)-i(v.xi{$n}.vbreakp)
  let ti = (1-ix)/ix
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_hz_$n when tdb=0 fall=1
  meas ac ph_$n find tph when tdb=0 fall=1
  let pm_deg_$n = 180+ph_$n
  let fc_mhz_$n = fc_hz_$n/1e6
  print pm_deg_$n fc_mhz_$n
end

* Common-mode loop from the transimpedances between cmfb and the outputs
* cmfb has no series break point inside the cell, so the loop gain is
* -Z(cmfb,out) Z(out,cmfb) / (Z(cmfb,cmfb) Z(out,out)).
foreach n p1pc p1m p1ota2 p2a p2 reset
  let zcc = v(xc{$n}.xdut.cmfb)
  let zoc = (v(xc{$n}.outp)+v(xc{$n}.outn))/2
  let zco = v(xo{$n}.xdut.cmfb)
  let zoo = (v(xo{$n}.outp)+v(xo{$n}.outn))/2
  let t = -zco*zoc/(zcc*zoo)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac cm_fc_hz_$n when tdb=0 fall=1
  meas ac cm_ph_$n find tph when tdb=0 fall=1
  let cm_pm_deg_$n = 180+cm_ph_$n
  let cm_fc_mhz_$n = cm_fc_hz_$n/1e6
  print cm_pm_deg_$n cm_fc_mhz_$n
end

* open-loop gain of the loaded OTA
let a = (v(xvp1ota2.outp)-v(xvp1ota2.outn))/(v(xvp1ota2.gp)-v(xvp1ota2.gn))
let adb = db(a)
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0 fall=1
let gbw_mhz = gbw_hz/1e6
let aswing = db((v(xvswing.outp)-v(xvswing.outn))/(v(xvswing.gp)-v(xvswing.gn)))
meas ac a0_swing_db find aswing at=10

compose pms values pm_deg_p1pc pm_deg_p1m pm_deg_p1ota2 pm_deg_p2a pm_deg_p2 pm_deg_reset
compose cms values cm_pm_deg_p1pc cm_pm_deg_p1m cm_pm_deg_p1ota2 cm_pm_deg_p2a cm_pm_deg_p2 cm_pm_deg_reset
let main_pm_deg = vecmin(pms)
let cm_pm_deg = vecmin(cms)
print a0_db a0_swing_db gbw_mhz main_pm_deg cm_pm_deg

* supply current from a transient
tran 1n 200n
let out_cm = (v(xidd.outp)+v(xidd.outn))/2
meas tran isupply_a avg i(vsupplyi) from=100n to=200n
meas tran out_cm_v avg out_cm from=100n to=200n
let idd_ma = -1000*isupply_a
let vout_cm_v = out_cm_v
print idd_ma vout_cm_v
.endc
.end
