* aux_ota.sp  follower tracking, supply current and loop phase margin

.include ../circuits/aux_ota.sp
.include ../circuits/tgate.sp

.param vcm=0.9 vin_cm=0.8

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vsupply  vdd     0       {vdd}
vcommon  common  0       {vcm}

* --------------------------------------------------------------------------
* Follower under test
* --------------------------------------------------------------------------
* ammeter in the supply pin, so idd_ua excludes the 5 uA bias
vidd     vdd     vdd_dut 0
ibias    vdd     bias    5u
vin      in      0       dc {vcm} ac 0
xdut     in      out     bias    vdd_dut 0 aux_ota
cout     out     0       50f

* --------------------------------------------------------------------------
* Power-down copy
* --------------------------------------------------------------------------
* no bias current, input and output held at vcm through 1 kohm
vidd_off vdd     vdd_off 0
ibias0   vdd     bias0   0
rin_off  common  in_off  1k
rout_off common  out_off 1k
xoff     in_off  out_off bias0   vdd_off 0 aux_ota

* --------------------------------------------------------------------------
* Loop gain over the load range
* --------------------------------------------------------------------------
* Probe sources sit between the output and the sense node of each core. The
* light load is 0.05 pF on the output, the others hang behind a closed switch.
ibias_l  vdd     bias_l  5u
vin_l    in_l    0       {vcm}
xcore_l  in_l    out_l   sense_l bias_l  vdd 0 aux_ota_core
vt_l     sense_l out_l   dc 0 ac 0
it_l     0       out_l   dc 0 ac 0
cl_l     out_l   0       50f

ibias_a  vdd     bias_a  5u
vin_a    in_a    0       {vcm}
xcore_a  in_a    out_a   sense_a bias_a  vdd 0 aux_ota_core
vt_a     sense_a out_a   dc 0 ac 0
it_a     0       out_a   dc 0 ac 0
xsw_a    out_a   load_a  vdd     0       vdd 0 tgate
cl_a     load_a  0       0.5p

ibias_b  vdd     bias_b  5u
vin_b    in_b    0       {vcm}
xcore_b  in_b    out_b   sense_b bias_b  vdd 0 aux_ota_core
vt_b     sense_b out_b   dc 0 ac 0
it_b     0       out_b   dc 0 ac 0
xsw_b    out_b   load_b  vdd     0       vdd 0 tgate
cl_b     load_b  0       1.5p

ibias_c  vdd     bias_c  5u
vin_c    in_c    0       {vcm}
xcore_c  in_c    out_c   sense_c bias_c  vdd 0 aux_ota_core
vt_c     sense_c out_c   dc 0 ac 0
it_c     0       out_c   dc 0 ac 0
xsw_c    out_c   load_c  vdd     0       vdd 0 tgate
cl_c     load_c  0       3p

ibias_h  vdd     bias_h  5u
vin_h    in_h    0       {vcm}
xcore_h  in_h    out_h   sense_h bias_h  vdd 0 aux_ota_core
vt_h     sense_h out_h   dc 0 ac 0
it_h     0       out_h   dc 0 ac 0
xsw_h    out_h   load_h  vdd     0       vdd 0 tgate
cl_h     load_h  0       6p

.control
set noaskquit

* tracking over vcm +-0.25 V
op
let vc = v(common)
let low = vc - 0.25
let high = vc + 0.25
dc vin $&low $&high 0.005
let error = v(out) - v(in)
let track_error_mv = 1000*vecmax(abs(error))
let last = length(error) - 1
let middle = floor(last/2)
let out_low_v = v(out)[0]
let out_mid_v = v(out)[middle]
let out_high_v = v(out)[last]
let in_span = v(in)[last] - v(in)[0]
let gain_error_pct = 100*abs((out_high_v - out_low_v)/in_span - 1)
let offset_mv = 1000*abs(error[middle])
print track_error_mv out_low_v out_mid_v out_high_v gain_error_pct offset_mv

* quiescent and power-down supply current
tran 1n 400n
meas tran idd_avg avg i(vidd) from=300n to=400n
meas tran ipd_avg avg i(vidd_off) from=300n to=400n
let idd_ua = 1e6*idd_avg
let ipd_ua = 1e6*ipd_avg
print idd_ua ipd_ua

* input capacitance at 10 MHz
alter vin acmag=1
ac lin 1 10meg 10meg
let cin_ff = -1e15*imag(i(vin))/(2*pi*1e7)
print cin_ff
alter vin acmag=0

* loop gain by voltage and current injection
alter vt_l acmag=1
alter vt_a acmag=1
alter vt_b acmag=1
alter vt_c acmag=1
alter vt_h acmag=1
ac dec 20 1e5 1e10
let tv_l = -v(out_l)/v(sense_l)
let tv_a = -v(out_a)/v(sense_a)
let tv_b = -v(out_b)/v(sense_b)
let tv_c = -v(out_c)/v(sense_c)
let tv_h = -v(out_h)/v(sense_h)
set voltage_plot = $curplot
alter vt_l acmag=0
alter it_l acmag=1
alter vt_a acmag=0
alter it_a acmag=1
alter vt_b acmag=0
alter it_b acmag=1
alter vt_c acmag=0
alter it_c acmag=1
alter vt_h acmag=0
alter it_h acmag=1
ac dec 20 1e5 1e10
let ti_l = -(1 + i(vt_l))/i(vt_l)
let tv_l = {$voltage_plot}.tv_l
let loop_l = (tv_l*ti_l - 1)/(tv_l + ti_l + 2)
let gain_l = db(loop_l)
let phase_l = 180/pi*cph(loop_l)
meas ac ugf_l when gain_l=0
meas ac cross_l find phase_l when gain_l=0
let ti_a = -(1 + i(vt_a))/i(vt_a)
let tv_a = {$voltage_plot}.tv_a
let loop_a = (tv_a*ti_a - 1)/(tv_a + ti_a + 2)
let gain_a = db(loop_a)
let phase_a = 180/pi*cph(loop_a)
meas ac ugf_a when gain_a=0
meas ac cross_a find phase_a when gain_a=0
let ti_b = -(1 + i(vt_b))/i(vt_b)
let tv_b = {$voltage_plot}.tv_b
let loop_b = (tv_b*ti_b - 1)/(tv_b + ti_b + 2)
let gain_b = db(loop_b)
let phase_b = 180/pi*cph(loop_b)
meas ac ugf_b when gain_b=0
meas ac cross_b find phase_b when gain_b=0
let ti_c = -(1 + i(vt_c))/i(vt_c)
let tv_c = {$voltage_plot}.tv_c
let loop_c = (tv_c*ti_c - 1)/(tv_c + ti_c + 2)
let gain_c = db(loop_c)
let phase_c = 180/pi*cph(loop_c)
meas ac ugf_c when gain_c=0
meas ac cross_c find phase_c when gain_c=0
let ti_h = -(1 + i(vt_h))/i(vt_h)
let tv_h = {$voltage_plot}.tv_h
let loop_h = (tv_h*ti_h - 1)/(tv_h + ti_h + 2)
let gain_h = db(loop_h)
let phase_h = 180/pi*cph(loop_h)
meas ac ugf_h when gain_h=0
meas ac cross_h find phase_h when gain_h=0
let pm_0p05_deg = 180 + cross_l
let pm_0p5_deg = 180 + cross_a
let pm_1p5_deg = 180 + cross_b
let pm_3_deg = 180 + cross_c
let pm_6_deg = 180 + cross_h
let aux_pm_deg = min(min(min(pm_0p05_deg, pm_0p5_deg), min(pm_1p5_deg, pm_3_deg)), pm_6_deg)
let ugf_light_mhz = ugf_l/1e6
let ugf_heavy_mhz = ugf_h/1e6
let loop_dc_db = gain_l[0]
print pm_0p05_deg pm_0p5_deg pm_1p5_deg pm_3_deg pm_6_deg aux_pm_deg
print ugf_light_mhz ugf_heavy_mhz loop_dc_db
.endc

.end
