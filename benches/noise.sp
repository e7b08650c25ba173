* noise.sp  sampled noise of both integrators, estimate from .noise and kT/C

.include ../circuits/integrator.sp

.param vcm=0.9 vin_cm=0.8

* KLU breaks .noise in this ngspice, so the sparse solver is forced.
.option sparse
.option method=gear

* --------------------------------------------------------------------------
* Switches frozen on and off
* --------------------------------------------------------------------------

.subckt closed a b vdd
x1 a b vdd 0 vdd 0 tgate
.ends closed

.subckt open a b vdd
x1 a b 0 vdd vdd 0 tgate
.ends open

* --------------------------------------------------------------------------
* Integrator with its DC paths and bias
* --------------------------------------------------------------------------

* The summing nodes and cmfb touch only capacitors and gates in a frozen
* phase, so each gets a DC path. Each Cint has 10 Gohm across it. The
* summing-node common mode, which the branch capacitors return to vcm every
* cycle, is led to vcm through 100 Mohm from sources that follow the
* differential voltage, so that no differential current flows. cmfb is led
* through 10 Mohm to the level at which the switched-capacitor CMFB settles,
* cmref + (output CM - vcm). Through 10 Gohm alone, leakage at 125 C pulled
* the summing nodes 0.13 V under vcm. All of these resistors are noiseless.
.subckt frozen xp xn yp yn fp fn ap an vcm vdd phase1=0
xint     xp xn yp yn fp fn ap an vcm ibm ibap iban
+        p1 p1b p2 p2b 0 vdd 0 vdd vdd 0 integrator
vp1      p1    0     {phase1*vdd}
vp1b     p1b   0     {(1-phase1)*vdd}
vp2      p2    0     {(1-phase1)*vdd}
vp2b     p2b   0     {phase1*vdd}
ibm      vdd   ibm   10u
ibap     vdd   ibap  5u
iban     vdd   iban  5u
rdcp     xp    yp    10g noisy=0
rdcn     xn    yn    10g noisy=0
excmp    xcmp  0     vol='v(vcm)+(v(xp)-v(xn))/2'
excmn    xcmn  0     vol='v(vcm)-(v(xp)-v(xn))/2'
rxcmp    xcmp  xp    100meg noisy=0
rxcmn    xcmn  xn    100meg noisy=0
ecmfb    cmdc  0     vol='v(xint.xota.cmref)+(v(yp)+v(yn))/2-v(vcm)'
rcmfb    cmdc  xint.xota.cmfb 10meg noisy=0
.ends frozen

* --------------------------------------------------------------------------
* Phase networks
* --------------------------------------------------------------------------
* Each network holds the switches and capacitors on its summing nodes and
* outputs. An open switch whose far side belongs to the other integrator has
* that side on vcm. The followers stay in the integrator as loads. Their noise on Ca and on the precharged
* capacitors is overwritten in p1m and p2 and is left out, while what reaches
* the main OTA's nodes through the follower inputs is counted with the OTA.

* integrator 1 in p2, after p2a
.subckt first_p2 vdd vcm vincm
xint     xp xn yp yn fp fn ap an vcm vdd frozen phase1=0
rapdc    ap    vcm   10g noisy=0
randc    an    vcm   10g noisy=0

* Cin on the summing nodes, input plates shorted
xcinp16  tinp  binp  0  cap_16
xcinp4   tinp  binp  0  cap_4
xcinn16  tinn  binn  0  cap_16
xcinn4   tinn  binn  0  cap_4
xsixp    tinp  xp    vdd closed
xsixn    tinn  xn    vdd closed
xsitp    tinp  vcm   vdd open
xsitn    tinn  vcm   vdd open
xsins    binp  binn  vdd closed
xsinp    binp  vincm vdd open
xsinn    binn  vincm vdd open
rbinp    binp  vincm 10g noisy=0
rbinn    binn  vincm 10g noisy=0

* C1 on the summing nodes, input plates at vcm
xc1p4    t1p   b1p   0  cap_4
xc1p1    t1p   b1p   0  cap_unit
xc1n4    t1n   b1n   0  cap_4
xc1n1    t1n   b1n   0  cap_unit
xs1xp    t1p   xp    vdd closed
xs1xn    t1n   xn    vdd closed
xs1tp    t1p   vcm   vdd open
xs1tn    t1n   vcm   vdd open
xs1vp    b1p   vcm   vdd closed
xs1vn    b1n   vcm   vdd closed
xs1fp    b1p   vcm   vdd open
xs1fn    b1n   vcm   vdd open
xs1mp    b1p   vcm   vdd open
xs1mn    b1n   vcm   vdd open

* C2 switches on the outputs, open
xs2mp    vcm   yp    vdd open
xs2mn    vcm   yn    vdd open
.ends first_p2

* integrator 1 in p1m
.subckt first_p1m vdd vcm vincm
xint     xp xn yp yn fp fn ap an vcm vdd frozen phase1=1

* Ca1 behind the follower switches, 50 units
xcap32   ap    vcm   0  cap_32
xcap16   ap    vcm   0  cap_16
xcap2    ap    vcm   0  cap_2
xcan32   an    vcm   0  cap_32
xcan16   an    vcm   0  cap_16
xcan2    an    vcm   0  cap_2

* Cin and C1 switches on the summing nodes, open
xsixp    vcm   xp    vdd open
xsixn    vcm   xn    vdd open
xs1xp    vcm   xp    vdd open
xs1xn    vcm   xn    vdd open

* C2 sampling the output, 14 units
xc2p8    t2p   b2p   0  cap_8
xc2p4    t2p   b2p   0  cap_4
xc2p2    t2p   b2p   0  cap_2
xc2n8    t2n   b2n   0  cap_8
xc2n4    t2n   b2n   0  cap_4
xc2n2    t2n   b2n   0  cap_2
xs2mp    b2p   yp    vdd closed
xs2mn    b2n   yn    vdd closed
xs2tp    t2p   vcm   vdd closed
xs2tn    t2n   vcm   vdd closed
xs2xp    t2p   vcm   vdd open
xs2xn    t2n   vcm   vdd open
xs2vp    b2p   vcm   vdd open
xs2vn    b2n   vcm   vdd open
xs2fp    b2p   fp    vdd open
xs2fn    b2n   fn    vdd open
.ends first_p1m

* integrator 2 in p2, after p2a
.subckt second_p2 vdd vcm vincm
xint     xp xn yp yn fp fn ap an vcm vdd frozen phase1=0
rapdc    ap    vcm   10g noisy=0
randc    an    vcm   10g noisy=0

* C2 on the summing nodes, input plates at vcm
xc2p8    t2p   b2p   0  cap_8
xc2p4    t2p   b2p   0  cap_4
xc2p2    t2p   b2p   0  cap_2
xc2n8    t2n   b2n   0  cap_8
xc2n4    t2n   b2n   0  cap_4
xc2n2    t2n   b2n   0  cap_2
xs2xp    t2p   xp    vdd closed
xs2xn    t2n   xn    vdd closed
xs2tp    t2p   vcm   vdd open
xs2tn    t2n   vcm   vdd open
xs2vp    b2p   vcm   vdd closed
xs2vn    b2n   vcm   vdd closed
xs2mp    b2p   vcm   vdd open
xs2mn    b2n   vcm   vdd open
xs2fp    b2p   vcm   vdd open
xs2fn    b2n   vcm   vdd open

* CQ on the summing nodes, cross-coupled from the own output
xcqp8    tqp   bqp   0  cap_8
xcqp4    tqp   bqp   0  cap_4
xcqp1    tqp   bqp   0  cap_unit
xcqn8    tqn   bqn   0  cap_8
xcqn4    tqn   bqn   0  cap_4
xcqn1    tqn   bqn   0  cap_unit
xsqxp    tqp   xp    vdd closed
xsqxn    tqn   xn    vdd closed
xsqtp    tqp   vcm   vdd open
xsqtn    tqn   vcm   vdd open
xsqvp    bqp   vcm   vdd closed
xsqvn    bqn   vcm   vdd closed
xsqmp    bqp   yn    vdd open
xsqmn    bqn   yp    vdd open
xsqfp    bqp   fn    vdd open
xsqfn    bqn   fp    vdd open

* C1 and output-port switches on the outputs, open
xs1mp    vcm   yn    vdd open
xs1mn    vcm   yp    vdd open
xsomp    vcm   yp    vdd open
xsomn    vcm   yn    vdd open
.ends second_p2

* integrator 2 in p1m, with the ADC tracking
.subckt second_p1m vdd vcm vincm
xint     xp xn yp yn fp fn ap an vcm vdd frozen phase1=1

* Ca2 behind the follower switches, 54 units
xcap32   ap    vcm   0  cap_32
xcap16   ap    vcm   0  cap_16
xcap4    ap    vcm   0  cap_4
xcap2    ap    vcm   0  cap_2
xcan32   an    vcm   0  cap_32
xcan16   an    vcm   0  cap_16
xcan4    an    vcm   0  cap_4
xcan2    an    vcm   0  cap_2

* C2 switches on the summing nodes, open
xs2xp    vcm   xp    vdd open
xs2xn    vcm   xn    vdd open

* CQ sampling the output, 13 units
xcqp8    tqp   bqp   0  cap_8
xcqp4    tqp   bqp   0  cap_4
xcqp1    tqp   bqp   0  cap_unit
xcqn8    tqn   bqn   0  cap_8
xcqn4    tqn   bqn   0  cap_4
xcqn1    tqn   bqn   0  cap_unit
xsqmp    bqp   yn    vdd closed
xsqmn    bqn   yp    vdd closed
xsqtp    tqp   vcm   vdd closed
xsqtn    tqn   vcm   vdd closed
xsqxp    tqp   xp    vdd open
xsqxn    tqn   xn    vdd open
xsqvp    bqp   vcm   vdd open
xsqvn    bqn   vcm   vdd open
xsqfp    bqp   fn    vdd open
xsqfn    bqn   fp    vdd open

* C1 sampling the output, 5 units
xc1p4    t1p   b1p   0  cap_4
xc1p1    t1p   b1p   0  cap_unit
xc1n4    t1n   b1n   0  cap_4
xc1n1    t1n   b1n   0  cap_unit
xs1mp    b1p   yn    vdd closed
xs1mn    b1n   yp    vdd closed
xs1tp    t1p   vcm   vdd closed
xs1tn    t1n   vcm   vdd closed
xs1xp    t1p   vcm   vdd open
xs1xn    t1n   vcm   vdd open
xs1vp    b1p   vcm   vdd open
xs1vn    b1n   vcm   vdd open
xs1fp    b1p   fn    vdd open
xs1fn    b1n   fp    vdd open

* output port and the ADC, 2 pF MIM per side
xsomp    portp yp    vdd closed
xsomn    portn yn    vdd closed
xsofp    portp fp    vdd open
xsofn    portn fn    vdd open
cwportp  portp 0     30f
cwportn  portn 0     30f
xsadcp   portp adcp  vdd closed
xsadcn   portn adcn  vdd closed
xcadcp   adcp  0     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcadcn   adcn  0     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends second_p1m

* --------------------------------------------------------------------------
* Supplies, networks and taps
* --------------------------------------------------------------------------

vsupply  vdd   0     {vdd}
vcommon  vcm   0     {vcm}
vinput   vincm 0     {vin_cm}
vref     ref   0     dc 0 ac 1
rref     ref   0     1k noisy=0

xota1_p2   vdd vcm vincm first_p2
xota1_p1m  vdd vcm vincm first_p1m
xota2_p2   vdd vcm vincm second_p2
xota2_p1m  vdd vcm vincm second_p1m

* differential taps for .noise
etap1x   ota1_p2_x  0  xota1_p2.xp  xota1_p2.xn  1
etap1y   ota1_p2_y  0  xota1_p2.yp  xota1_p2.yn  1
etap2x   ota2_p2_x  0  xota2_p2.xp  xota2_p2.xn  1
etap2y   ota2_p2_y  0  xota2_p2.yp  xota2_p2.yn  1
etap1m   ota1_p1m_y 0  xota1_p1m.yp xota1_p1m.yn 1
etap2m   ota2_p1m_y 0  xota2_p1m.yp xota2_p1m.yn 1

* charge on the branch capacitors of each p2 network over Cint, in volts
btap1q   ota1_p2_q  0  v='(20*(v(xota1_p2.tinp)-v(xota1_p2.binp)-v(xota1_p2.tinn)+v(xota1_p2.binn))
+        + 5*(v(xota1_p2.t1p)-v(xota1_p2.b1p)-v(xota1_p2.t1n)+v(xota1_p2.b1n)))/30'
btap2q   ota2_p2_q  0  v='(14*(v(xota2_p2.t2p)-v(xota2_p2.b2p)-v(xota2_p2.t2n)+v(xota2_p2.b2n))
+        + 13*(v(xota2_p2.tqp)-v(xota2_p2.bqp)-v(xota2_p2.tqn)+v(xota2_p2.bqn)))/30'

* --------------------------------------------------------------------------
* Kit checks
* --------------------------------------------------------------------------

* temperature, unit capacitance and the poly resistance
btemp    tempc 0     v=temper
iunit    0     unit  dc 0 ac 1
xunit    unit  0     0  cap_unit
runit    unit  0     1g noisy=0
ipoly    0     poly  dc 0 ac 1
xpoly    poly  0     0  sky130_fd_pr__res_high_po w=0.35 l=10

* kT/C behind a closed switch and behind the native device alone
* The kit's MOS models give less than 4kT/R in triode, about 0.4 of it for
* the native device, so .noise reads switch kT/C low. The estimate takes
* every switch's noise as analytic kT/C instead.
xswitch  vcm   swcap vdd closed
xswcap   swcap 0     0  cap_16
xnative  vcm   vdd   natcap 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnatcap  natcap 0    0  cap_16

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
option numdgt=8

* operating point against the end of a short transient from it
tran 0.1n 200n
set points = ( )
foreach net ota1_p2 ota1_p1m ota2_p2 ota2_p1m
  foreach node yp yn xp xn
    let {$net}_{$node}_start = v(x{$net}.{$node})[0]
    let {$net}_{$node}_end = v(x{$net}.{$node})[length(time)-1]
    set points = ( $points {$net}_{$node}_start {$net}_{$node}_end )
  end
end
print $points > noise_operating.txt
destroy all

* temperature, vcm, unit capacitance and poly resistance
op
let temp_c = v(tempc)
let vcm_v = v(vcm)
print temp_c vcm_v > noise_kit.txt
ac lin 1 1meg 1meg
let unit_f = 1/(2*pi*1e6*mag(v(unit)))
print unit_f >> noise_kit.txt
ac lin 1 1k 1k
let poly_ohm = real(v(poly))
print poly_ohm >> noise_kit.txt
noise v(poly) vref dec 1 1k 10k
setplot previous
let poly_density = onoise_spectrum[0]
print poly_density >> noise_kit.txt
destroy all

* kT/C of the switch checks
foreach tap swcap natcap
  noise v({$tap}) vref dec 20 1k 10g
  setplot previous
  let total = onoise_spectrum
  wrdata noise_{$tap}.txt total
  destroy all
end

* Each network's noise without its own switches, whose sampling and
* transfer noise is the analytic kT/C part of the estimate. Switches of the
* other networks contribute nothing, so every list is subtracted every time.
set nfet = x1.xn.msky130_fd_pr__nfet_01v8_lvt
set pfet = x1.xp.msky130_fd_pr__pfet_01v8_lvt
set native = x1.xv.msky130_fd_pr__nfet_03v3_nvt
set switches = ( )
set switches = ( $switches xota1_p2.xsixp xota1_p2.xsixn xota1_p2.xsitp xota1_p2.xsitn xota1_p2.xsins xota1_p2.xsinp )
set switches = ( $switches xota1_p2.xsinn xota1_p2.xs1xp xota1_p2.xs1xn xota1_p2.xs1tp xota1_p2.xs1tn xota1_p2.xs1vp )
set switches = ( $switches xota1_p2.xs1vn xota1_p2.xs1fp xota1_p2.xs1fn xota1_p2.xs1mp xota1_p2.xs1mn xota1_p2.xs2mp )
set switches = ( $switches xota1_p2.xs2mn )
set switches = ( $switches xota1_p1m.xsixp xota1_p1m.xsixn xota1_p1m.xs1xp xota1_p1m.xs1xn xota1_p1m.xs2mp xota1_p1m.xs2mn )
set switches = ( $switches xota1_p1m.xs2tp xota1_p1m.xs2tn xota1_p1m.xs2xp xota1_p1m.xs2xn xota1_p1m.xs2vp xota1_p1m.xs2vn )
set switches = ( $switches xota1_p1m.xs2fp xota1_p1m.xs2fn )
set switches = ( $switches xota2_p2.xs2xp xota2_p2.xs2xn xota2_p2.xs2tp xota2_p2.xs2tn xota2_p2.xs2vp xota2_p2.xs2vn )
set switches = ( $switches xota2_p2.xs2mp xota2_p2.xs2mn xota2_p2.xs2fp xota2_p2.xs2fn xota2_p2.xsqxp xota2_p2.xsqxn )
set switches = ( $switches xota2_p2.xsqtp xota2_p2.xsqtn xota2_p2.xsqvp xota2_p2.xsqvn xota2_p2.xsqmp xota2_p2.xsqmn )
set switches = ( $switches xota2_p2.xsqfp xota2_p2.xsqfn xota2_p2.xs1mp xota2_p2.xs1mn xota2_p2.xsomp xota2_p2.xsomn )
set switches = ( $switches xota2_p1m.xs2xp xota2_p1m.xs2xn xota2_p1m.xsqmp xota2_p1m.xsqmn xota2_p1m.xsqtp xota2_p1m.xsqtn )
set switches = ( $switches xota2_p1m.xsqxp xota2_p1m.xsqxn xota2_p1m.xsqvp xota2_p1m.xsqvn xota2_p1m.xsqfp xota2_p1m.xsqfn )
set switches = ( $switches xota2_p1m.xs1mp xota2_p1m.xs1mn xota2_p1m.xs1tp xota2_p1m.xs1tn xota2_p1m.xs1xp xota2_p1m.xs1xn )
set switches = ( $switches xota2_p1m.xs1vp xota2_p1m.xs1vn xota2_p1m.xs1fp xota2_p1m.xs1fn xota2_p1m.xsomp xota2_p1m.xsomn )
set switches = ( $switches xota2_p1m.xsofp xota2_p1m.xsofn xota2_p1m.xsadcp xota2_p1m.xsadcn )
foreach tap ota1_p2_x ota1_p2_y ota1_p2_q ota2_p2_x ota2_p2_y ota2_p2_q ota1_p1m_y ota2_p1m_y
  noise v({$tap}) vref dec 20 1k 10g 1
  setplot previous
  let switch_noise = 0*onoise_spectrum
  foreach path $switches
    let switch_noise = switch_noise + onoise.m.{$path}.{$nfet} + onoise.m.{$path}.{$pfet} + onoise.m.{$path}.{$native}
  end
  let amplifiers = onoise_spectrum - switch_noise
  let total = onoise_spectrum
  wrdata noise_{$tap}.txt amplifiers total
  destroy all
end
.endc

.end
