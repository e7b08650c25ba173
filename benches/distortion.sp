* distortion.sp  fs/64 tone at 800 mVppd output, 128 held samples

.param vcm=0.9 vin_cm=0.8
.param wake=50n stop=9.5u
* 200 mVppd differential in for 800 mVppd out
.param amplitude=0.05 tone=312.5k

.include macro_drive.sp

vplus    inps  0 sin({vin_cm} {amplitude} {tone})
vminus   inns  0 sin({vin_cm} {-amplitude} {tone})

.tran 0.5n {stop}
.control
save v(clk) v(outp) v(outn) v(xdut.gclk) v(ready)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata distortion.txt v(clk) v(outp) v(outn) v(xdut.gclk) v(ready)
rusage all
.endc
.end
