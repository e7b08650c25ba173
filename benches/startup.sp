* startup.sp  bias start-up after power-down release and after a supply ramp

.include ../circuits/bias.sp
.include ../circuits/main_ota.sp
.include ../circuits/aux_ota.sp

.param vcm=0.9 vin_cm=0.8

* --------------------------------------------------------------------------
* Power-down release after the ramp
* --------------------------------------------------------------------------

vbias_a  vdd_a   0 pwl(0 0 1u {vdd})
vaux_a   vaux_a  0 pwl(0 0 1u {vdd})
vmain_a  vmain_a 0 pwl(0 0 1u {vdd})
vref_a   vcmin_a 0 pwl(0 0 1u {vcm})
rref_a   vcmin_a vcm_a  100
vpd_a    pdin_a  0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
rpd_a    pdin_a  pd_a   1k

xbias_a  pd_a bm1_a bm2_a ba1_a ba2_a ba3_a ba4_a vdd_a 0 bias

* output current probes
vm1_a  bm1_a lm1_a 0
vm2_a  bm2_a lm2_a 0
va1_a  ba1_a la1_a 0
va2_a  ba2_a la2_a 0
va3_a  ba3_a la3_a 0
va4_a  ba4_a la4_a 0

* main OTAs in p2 with reset: p1 low, p2 and rst high
xmain1_a  vcm_a vcm_a outp1_a outn1_a vcm_a lm1_a 0 vmain_a vmain_a 0 vmain_a 0 vmain_a 0 main_ota
xmain2_a  vcm_a vcm_a outp2_a outn2_a vcm_a lm2_a 0 vmain_a vmain_a 0 vmain_a 0 vmain_a 0 main_ota

* followers at vcm, outputs open
xaux1_a   vcm_a fol1_a la1_a vaux_a 0 aux_ota
xaux2_a   vcm_a fol2_a la2_a vaux_a 0 aux_ota
xaux3_a   vcm_a fol3_a la3_a vaux_a 0 aux_ota
xaux4_a   vcm_a fol4_a la4_a vaux_a 0 aux_ota

* --------------------------------------------------------------------------
* Supply ramp with power-down low
* --------------------------------------------------------------------------

vbias_b  vdd_b   0 pwl(0 0 1u {vdd})
vaux_b   vaux_b  0 pwl(0 0 1u {vdd})
vmain_b  vmain_b 0 pwl(0 0 1u {vdd})
vref_b   vcmin_b 0 pwl(0 0 1u {vcm})
rref_b   vcmin_b vcm_b  100
vpd_b    pdin_b  0 0
rpd_b    pdin_b  pd_b   1k

xbias_b  pd_b bm1_b bm2_b ba1_b ba2_b ba3_b ba4_b vdd_b 0 bias

* output current probes
vm1_b  bm1_b lm1_b 0
vm2_b  bm2_b lm2_b 0
va1_b  ba1_b la1_b 0
va2_b  ba2_b la2_b 0
va3_b  ba3_b la3_b 0
va4_b  ba4_b la4_b 0

* main OTAs in p2 with reset: p1 low, p2 and rst high
xmain1_b  vcm_b vcm_b outp1_b outn1_b vcm_b lm1_b 0 vmain_b vmain_b 0 vmain_b 0 vmain_b 0 main_ota
xmain2_b  vcm_b vcm_b outp2_b outn2_b vcm_b lm2_b 0 vmain_b vmain_b 0 vmain_b 0 vmain_b 0 main_ota

* followers at vcm, outputs open
xaux1_b   vcm_b fol1_b la1_b vaux_b 0 aux_ota
xaux2_b   vcm_b fol2_b la2_b vaux_b 0 aux_ota
xaux3_b   vcm_b fol3_b la3_b vaux_b 0 aux_ota
xaux4_b   vcm_b fol4_b la4_b vaux_b 0 aux_ota

* --------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------

* Gear integration: with the default trapezoidal rule the device charge
* currents ring by about 1 % long after the voltages are flat, which alone
* fails a 1 % settling test.
.option method=gear

* The followers' supply current took up to 5 us after release to settle at
* ss_cold, so the run goes on to 12 us and the final values come from its
* last 500 ns.
.tran 0.5n 12u 0 2n

.control
run

* settled values, last 500 ns
foreach case a b
  foreach signal m1 m2 a1 a2 a3 a4
    meas tran final_{$signal}_{$case} avg i(v{$signal}_{$case}) from=11.5u to=12u
    let error_{$signal}_{$case} = abs(i(v{$signal}_{$case})/final_{$signal}_{$case} - 1)
  end
  meas tran final_aux_{$case} avg i(vaux_{$case}) from=11.5u to=12u
  let error_aux_{$case} = abs(i(vaux_{$case})/final_aux_{$case} - 1)
end
meas tran final_main_a avg i(vmain_a) from=11.5u to=12u
let error_main_a = abs(i(vmain_a)/final_main_a - 1)

* worst output error and smallest output of each case, from max(x,y) = (x+y+|x-y|)/2
foreach case a b
  let worst_{$case} = error_m1_{$case}
  let least_{$case} = final_m1_{$case}
  foreach signal m2 a1 a2 a3 a4
    let worst_{$case} = (worst_{$case} + error_{$signal}_{$case} + abs(worst_{$case} - error_{$signal}_{$case}))/2
    let least_{$case} = (least_{$case} + final_{$signal}_{$case} - abs(least_{$case} - final_{$signal}_{$case}))/2
  end
  let all_{$case} = (worst_{$case} + error_aux_{$case} + abs(worst_{$case} - error_aux_{$case}))/2
end

meas tran last_a when all_a=0.01 cross=last
meas tran last_b when all_b=0.01 cross=last
meas tran last_bias_a when worst_a=0.01 cross=last
meas tran last_bias_b when worst_b=0.01 cross=last
meas tran last_main_a when error_main_a=0.01 cross=last
meas tran supply_a avg i(vbias_a) from=11.5u to=12u
meas tran supply_pd_a avg i(vbias_a) from=1.5u to=1.95u

let settle_ns           = (last_a - 2u)*1e9
let ramp_settle_ns      = (last_b - 1u)*1e9
let bias_settle_ns      = (last_bias_a - 2u)*1e9
let bias_ramp_settle_ns = (last_bias_b - 1u)*1e9
let main_settle_ns      = (last_main_a - 2u)*1e9
let ibm1_ua             = final_m1_a*1e6
let ibm2_ua             = final_m2_a*1e6
let iba1_ua             = final_a1_a*1e6
let iba2_ua             = final_a2_a*1e6
let iba3_ua             = final_a3_a*1e6
let iba4_ua             = final_a4_a*1e6
let isupply_ua          = -supply_a*1e6
let ipd_na              = -supply_pd_a*1e9
let iaux_ua             = -final_aux_a*1e6
let imain_ua            = -final_main_a*1e6

* A core that never started shows a flat error, so report the whole window.
if least_a < 1u
  let settle_ns      = 6000
  let bias_settle_ns = 6000
end
if least_b < 1u
  let ramp_settle_ns      = 7000
  let bias_ramp_settle_ns = 7000
end

* settled before the ramp ended
if ramp_settle_ns < 0
  let ramp_settle_ns = 0
end
if bias_ramp_settle_ns < 0
  let bias_ramp_settle_ns = 0
end

print settle_ns ramp_settle_ns bias_settle_ns bias_ramp_settle_ns main_settle_ns
print ibm1_ua ibm2_ua iba1_ua iba2_ua iba3_ua iba4_ua isupply_ua ipd_na iaux_ua imain_ua
.endc

.end
