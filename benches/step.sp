* step.sp  differential step response of the whole macro

.param vcm=0.9 vin_cm=0.8
.param wake=50n step_at=2.9025u stop=4.7u

.include macro_drive.sp

* -50 mV held, then +50 mV differential
vplus    inps  0 pwl(0 {vin_cm-0.025} {step_at} {vin_cm-0.025} {step_at+1n} {vin_cm+0.025})
vminus   inns  0 pwl(0 {vin_cm+0.025} {step_at} {vin_cm+0.025} {step_at+1n} {vin_cm-0.025})

.tran 0.5n {stop}
.control
save v(clk) v(outp) v(outn) v(ready) v(xdut.gclk) v(inp) v(inn)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata step.txt v(clk) v(outp) v(outn) v(ready) v(xdut.gclk) v(inp) v(inn)
rusage all
.endc
.end
