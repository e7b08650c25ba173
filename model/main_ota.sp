* main_ota.sp  main OTA gain, cubic term and GBW into its heaviest p1 load

.param cint=1.6p cpar=0.1p cload=3.3p

.include ../circuits/capacitors.sp

* --------------------------------------------------------------------------
* OTA in p1 with the second integrator's ADC load
* --------------------------------------------------------------------------
vsupply  vdd   0     {vdd}
vcommon  vcm   0     {vcm}
ibias    vdd   ib    10u
vp1      p1    0     {vdd}
vp1b     p1b   0     0
vp2      p2    0     0
vp2b     p2b   0     {vdd}
vrst     rst   0     0
vrstb    rstb  0     {vdd}

xdut     gp gn outp outn vcm ib p1 p1b p2 p2b rst rstb vdd 0 main_ota

* loop broken at the gates for the open-loop response
vbreakp  gp    sp    dc 0 ac 0.5
vbreakn  gn    sn    dc 0 ac -0.5
cintp    outp  sn    {cint}
cintn    outn  sp    {cint}
csump    sp    vcm   {cpar}
csumn    sn    vcm   {cpar}
cloadp   outp  0     {cload}
cloadn   outn  0     {cload}

* DC path through 10 Gohm, the differential output offset by v(target)
vtarget  target 0    0
efbp     fbp   outp  target 0 -0.5
efbn     fbn   outn  target 0 0.5
rdcp     fbp   sn    10g
rdcn     fbn   sp    10g

* cmfb at its settled switched-capacitor level
ecmfb    cmdc  0     vol='v(xdut.cmref)+(v(outp)+v(outn))/2-v(vcm)'
rcmfb    cmdc  xdut.cmfb 10meg

* --------------------------------------------------------------------------
* Unit of the capacitor arrays
* --------------------------------------------------------------------------
vunit    unit  0     dc 0 ac 1
xunit    unit  0     0     cap_unit

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------
* Tight tolerances: the input that holds the swing is some 50 uV.
.option reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vtarget -0.45 0.45 0.01
let vout = v(outp)-v(outn)
let vin = v(gp)-v(gn)
wrdata ota_dc.txt vout vin
ac dec 50 1 10g
let gain_db = db((v(outp)-v(outn))/(v(gp)-v(gn)))
let unit_f = real(-imag(i(vunit))/(2*pi*real(frequency)))
wrdata ota_ac.txt gain_db unit_f
.endc
.end
