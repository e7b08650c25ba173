* main_ota_cmfb.sp  output common mode through wake-up and reset release

.include ../circuits/main_ota.sp
.include ../circuits/tgate.sp

.param vcm=0.9 vin_cm=0.8
.param start=0.9u release=1.0u period=50n edge=0.2n

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

vsupply  vdd     0  {vdd}
vsupplyo vddota  0  {vdd}
vcommon  vcm     0  {vcm}
* bias off for the first 100 ns (power-down), full 200 ns later
ibias    vdd     ib pwl(0 0 100n 0 300n 10u)

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------

* Clock stopped with p2 high and p1 low until start, then 24 ns phases with
* a 1 ns gap. Reset is held for two cycles of the running clock.
vp1      p1      0  pulse(0 {vdd} {start+1n} {edge} {edge} {24n-2*edge} {period})
vp1b     p1b     0  pulse({vdd} 0 {start+1n} {edge} {edge} {24n-2*edge} {period})
vp2      p2      0  pulse({vdd} 0 {start} {edge} {edge} {26n-edge} {period})
vp2b     p2b     0  pulse(0 {vdd} {start} {edge} {edge} {26n-edge} {period})
vrst     rst     0  pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vrstb    rstb    0  pwl(0 0 {release} 0 {release+edge} {vdd})
* marks the last nanosecond of each p1, where the outputs are read
vsample  sample  0  pulse(0 1 {start+23.5n} 0.1n 0.1n 0.8n {period})

* --------------------------------------------------------------------------
* Integrator around the OTA
* --------------------------------------------------------------------------

xdut     sump sumn outp outn vcm ib p1 p1b p2 p2b rst rstb vddota 0 main_ota

* integrating capacitors, branch capacitors and summing-node parasitic
cintp    outp    sumn  1.6p
cintn    outn    sump  1.6p
cbranchp sump    vcm   1.4p
cbranchn sumn    vcm   1.4p
cparp    sump    0     0.1p
cparn    sumn    0     0.1p
cloadp   outp    0     1.0p
cloadn   outn    0     1.0p

* integrator reset: Cint shorted, outputs at vcm
xshortp  outp    sumn  rst rstb vdd 0 tgate
xshortn  outn    sump  rst rstb vdd 0 tgate
xholdp   outp    vcm   rst rstb vdd 0 tgate
xholdn   outn    vcm   rst rstb vdd 0 tgate

* --------------------------------------------------------------------------
* Run and figures
* --------------------------------------------------------------------------

.options method=gear
.tran 0.1n 2u
.control
run
let cm = (v(outp)+v(outn))/2
meas tran cm_final find cm at=1.9745u
meas tran vcm_final find v(vcm) at=1.9745u
meas tran isupply_a avg i(vsupplyo) from=1.5u to=2u
meas tran ioff_a avg i(vsupplyo) from=50n to=100n
let offset = abs(cm-v(vcm))
meas tran offset_peak max offset from=1.0u to=2u
let cm_error_mv = 1000*(cm_final-vcm_final)
let cm_peak_mv = 1000*offset_peak
let idd_ma = -1000*isupply_a
let ipd_na = -1e9*ioff_a
* last p1 end after release with the common mode 1 mV or more off its final value
let late = (abs(cm-cm_final) ge 1m)*(v(sample) gt 0.5)
let late_time = late*time
meas tran last_late max late_time from=1.0u to=2u
let cm_settle_ns = 1e9*(last_late gt 1.0u)*(last_late-1.0u)
print cm_error_mv cm_peak_mv cm_settle_ns idd_ma ipd_na
.endc
.end
