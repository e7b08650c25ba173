* function.sp  passband and stopband tones through the whole macro

.param vcm=0.9 vin_cm=0.8
.param wake=50n stop=5.4u
* 40 mVppd differential of each tone, fs/64 and 13 fs/64
.param amplitude=0.01 low=312.5k high=4.0625meg

.include macro_drive.sp

* the two tones in series on each side
vplus    inps  mp    sin({vin_cm} {amplitude} {low})
vplush   mp    0     sin(0 {amplitude} {high})
vminus   inns  mn    sin({vin_cm} {-amplitude} {low})
vminush  mn    0     sin(0 {-amplitude} {high})

* chgtol=1e-15: at the default of 10 fC the time-step control does not see a
* kit cell's internal node switch (about 2 fC), and the sequencer's flops
* mis-took clock edges crossed in one 0.25 ns step
.option klu chgtol=1e-15
.tran 0.5n {stop}
.control
save v(clk) v(adcp) v(adcn) v(xdut.gclk) v(ready) v(vdd) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let isupply = -i(vsupply)
wrdata function.txt v(clk) v(adcp) v(adcn) v(xdut.gclk) v(ready) v(vdd) isupply
rusage all
.endc
.end
