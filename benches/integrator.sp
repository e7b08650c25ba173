* integrator.sp  settling and assisted charge of both integrators

* Two copies of the filter run side by side from one reset release, at
* 20 MHz with 45 % and 55 % clock duty, so that each phase is judged at its
* shortest.

.include ../circuits/biquad.sp
.include ../circuits/bias.sp
.include ../circuits/clock_gen.sp

.param vcm=0.9 vin_cm=0.8
.param release=0.6u stop=1.15u
* 100 mV differential in, the largest step of the input range
.param step=0.1

* --------------------------------------------------------------------------
* Copy of the filter with its own bias, clock generator and ADC load
* --------------------------------------------------------------------------
.subckt copy inps inns vcms reset vdd vss period=50n high=22.5n
vclock   clks  vss   pulse(0 {vdd} 0 1n 1n {high-1n} {period})
rclock   clks  clk   50
* own source resistors and vcm decoupling, as on the macro, so that the
* copies do not kick each other through shared nodes
rcommon  vcms  vcm   100
rplus    inps  inp   100
rminus   inns  inn   100
xdec1    vcm   vss   vss   cap_32
xdec2    vcm   vss   vss   cap_32
xbias    vss ibm1 ibm2 iba1 iba2 iba3 iba4 vdd vss bias
xclock   clk reset p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb p1m p1mb
+        p2a p2ab rst rstb vdd vss clock_gen
xfilter  inp inn outp outn vcm ibm1 ibm2 iba1 iba2 iba3 iba4
+        p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb p1m p1mb p2a p2ab
+        rst rstb vdd vss biquad
* the ADC's 2 pF a side, on the output ports, which float in p2
xadcp    outp  vss   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xadcn    outn  vss   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends copy

* --------------------------------------------------------------------------
* Supplies, input and reset
* --------------------------------------------------------------------------
vsupply  vdd   0     {vdd}
vcommon  vcms  0     {vcm}
vplus    inps  0     {vin_cm+step/2}
vminus   inns  0     {vin_cm-step/2}
vreset   resets 0    pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rreset   resets reset 1k

xshort   inps inns vcms reset vdd 0 copy period=50n  high=22.5n
xlong    inps inns vcms reset vdd 0 copy period=50n  high=27.5n

.option klu reltol=1e-4
.tran 0.5n {stop}
.control
save v(reset) v(xshort.p1e) v(xshort.p2e) v(xshort.p2a) v(xshort.xfilter.x1p) v(xshort.xfilter.x1n) v(xshort.xfilter.y1p) v(xshort.xfilter.y1n) v(xshort.xfilter.a1p) v(xshort.xfilter.a1n) v(xshort.xfilter.caip) v(xshort.xfilter.cain) v(xshort.xfilter.cafp) v(xshort.xfilter.cafn) v(xshort.xfilter.tinp) v(xshort.xfilter.tinn) v(xshort.xfilter.binp) v(xshort.xfilter.binn) v(xshort.xfilter.t1p) v(xshort.xfilter.t1n) v(xshort.xfilter.b1p) v(xshort.xfilter.b1n) v(xshort.xfilter.t2p) v(xshort.xfilter.t2n) v(xshort.xfilter.b2p) v(xshort.xfilter.b2n) v(xshort.xfilter.x2p) v(xshort.xfilter.x2n) v(xshort.xfilter.y2p) v(xshort.xfilter.y2n) v(xshort.xfilter.a2p) v(xshort.xfilter.a2n) v(xshort.xfilter.cbp) v(xshort.xfilter.cbn) v(xshort.xfilter.cqp) v(xshort.xfilter.cqn) v(xshort.xfilter.tqp) v(xshort.xfilter.tqn) v(xshort.xfilter.bqp) v(xshort.xfilter.bqn) v(xlong.p1e) v(xlong.p2e) v(xlong.p2a) v(xlong.xfilter.x1p) v(xlong.xfilter.x1n) v(xlong.xfilter.y1p) v(xlong.xfilter.y1n) v(xlong.xfilter.a1p) v(xlong.xfilter.a1n) v(xlong.xfilter.caip) v(xlong.xfilter.cain) v(xlong.xfilter.cafp) v(xlong.xfilter.cafn) v(xlong.xfilter.tinp) v(xlong.xfilter.tinn) v(xlong.xfilter.binp) v(xlong.xfilter.binn) v(xlong.xfilter.t1p) v(xlong.xfilter.t1n) v(xlong.xfilter.b1p) v(xlong.xfilter.b1n) v(xlong.xfilter.t2p) v(xlong.xfilter.t2n) v(xlong.xfilter.b2p) v(xlong.xfilter.b2n) v(xlong.xfilter.x2p) v(xlong.xfilter.x2n) v(xlong.xfilter.y2p) v(xlong.xfilter.y2n) v(xlong.xfilter.a2p) v(xlong.xfilter.a2n) v(xlong.xfilter.cbp) v(xlong.xfilter.cbn) v(xlong.xfilter.cqp) v(xlong.xfilter.cqn) v(xlong.xfilter.tqp) v(xlong.xfilter.tqn) v(xlong.xfilter.bqp) v(xlong.xfilter.bqn)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata integrator.txt v(reset)
+ v(xshort.p1e) v(xshort.p2e) v(xshort.p2a) v(xshort.xfilter.x1p) v(xshort.xfilter.x1n) v(xshort.xfilter.y1p)
+ v(xshort.xfilter.y1n) v(xshort.xfilter.a1p) v(xshort.xfilter.a1n) v(xshort.xfilter.caip) v(xshort.xfilter.cain) v(xshort.xfilter.cafp)
+ v(xshort.xfilter.cafn) v(xshort.xfilter.tinp) v(xshort.xfilter.tinn) v(xshort.xfilter.binp) v(xshort.xfilter.binn) v(xshort.xfilter.t1p)
+ v(xshort.xfilter.t1n) v(xshort.xfilter.b1p) v(xshort.xfilter.b1n) v(xshort.xfilter.t2p) v(xshort.xfilter.t2n) v(xshort.xfilter.b2p)
+ v(xshort.xfilter.b2n) v(xshort.xfilter.x2p) v(xshort.xfilter.x2n) v(xshort.xfilter.y2p) v(xshort.xfilter.y2n) v(xshort.xfilter.a2p)
+ v(xshort.xfilter.a2n) v(xshort.xfilter.cbp) v(xshort.xfilter.cbn) v(xshort.xfilter.cqp) v(xshort.xfilter.cqn) v(xshort.xfilter.tqp)
+ v(xshort.xfilter.tqn) v(xshort.xfilter.bqp) v(xshort.xfilter.bqn)
+ v(xlong.p1e) v(xlong.p2e) v(xlong.p2a) v(xlong.xfilter.x1p) v(xlong.xfilter.x1n) v(xlong.xfilter.y1p)
+ v(xlong.xfilter.y1n) v(xlong.xfilter.a1p) v(xlong.xfilter.a1n) v(xlong.xfilter.caip) v(xlong.xfilter.cain) v(xlong.xfilter.cafp)
+ v(xlong.xfilter.cafn) v(xlong.xfilter.tinp) v(xlong.xfilter.tinn) v(xlong.xfilter.binp) v(xlong.xfilter.binn) v(xlong.xfilter.t1p)
+ v(xlong.xfilter.t1n) v(xlong.xfilter.b1p) v(xlong.xfilter.b1n) v(xlong.xfilter.t2p) v(xlong.xfilter.t2n) v(xlong.xfilter.b2p)
+ v(xlong.xfilter.b2n) v(xlong.xfilter.x2p) v(xlong.xfilter.x2n) v(xlong.xfilter.y2p) v(xlong.xfilter.y2n) v(xlong.xfilter.a2p)
+ v(xlong.xfilter.a2n) v(xlong.xfilter.cbp) v(xlong.xfilter.cbn) v(xlong.xfilter.cqp) v(xlong.xfilter.cqn) v(xlong.xfilter.tqp)
+ v(xlong.xfilter.tqn) v(xlong.xfilter.bqp) v(xlong.xfilter.bqn)
rusage all
.endc
.end
