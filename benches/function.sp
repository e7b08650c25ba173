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

.tran 0.5n {stop}
.control
save v(clk) v(outp) v(outn) v(xdut.gclk) v(ready) v(vdd) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let isupply = -i(vsupply)
wrdata function.txt v(clk) v(outp) v(outn) v(xdut.gclk) v(ready) v(vdd) isupply
rusage all
.endc
.end
