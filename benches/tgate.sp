* tgate.sp  switch on-resistance across the mid-rail and input ranges

.include ../circuits/tgate.sp

.param vcm=0.9 vin_cm=0.8
.param low={min(vcm-0.25, vin_cm-0.05)} high={max(vcm+0.25, vin_cm+0.05)}

vsupply  vdd 0 {vdd}
vcommon  c   0 {vcm}
vplus    a   c 1m
vminus   c   b 1m

xdut a b vdd 0 vdd 0 tgate

.dc vcommon {low} {high} 0.01
.meas dc ron_max_ohm max par('0.002/abs(i(vminus))')
.meas dc ron_min_ohm min par('0.002/abs(i(vminus))')
.end
