* wakeup.sp  100 mV DC held, power-down released at 0.5 us

.param vcm=0.9 vin_cm=0.8
.param wake=0.5u stop=6.5u

.include macro_drive.sp

vplus    inps  0     {vin_cm+0.05}
vminus   inns  0     {vin_cm-0.05}

.tran 0.5n {stop}
.control
save v(clk) v(outp) v(outn) v(xdut.gclk) v(ready) v(pd) v(vcm) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let isupply = -i(vsupply)
wrdata wakeup.txt v(clk) v(outp) v(outn) v(xdut.gclk) v(ready) v(pd) v(vcm) isupply
rusage all
.endc
.end
