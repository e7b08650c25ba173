* step.sp  macro released from power-down into a held 100 mV differential input

.param wake=35n stop=2.56u

.include ../benches/macro_drive.sp

* pd falls in the middle of a low clock phase, clear of a clock edge
vplus    inps  0     {vin_cm+0.05}
vminus   inns  0     {vin_cm-0.05}

.tran 0.5n {stop}
.control
save v(clk) v(outp) v(outn) v(ready) v(xdut.gclk) v(inp) v(inn) v(xdut.p1m) v(xdut.p2)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata step.txt v(clk) v(outp) v(outn) v(ready) v(xdut.gclk) v(inp) v(inn) v(xdut.p1m) v(xdut.p2)
rusage all
.endc
.end
