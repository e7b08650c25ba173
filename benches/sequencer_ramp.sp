* sequencer_ramp.sp  supply ramp with pd held, then the wake-up count

.include ../circuits/sequencer.sp

.param ramp=1u wake=2u stop=3.2u

* supply ramps with pd asserted, as the ports table requires
vsupply  vdd   0     pwl(0 0 {ramp} {vdd})
vpd      pds   0     pwl(0 0 {ramp} {vdd} {wake} {vdd} {wake+1n} 0)
rpd      pds   pd    1k
vclock   clks  0     pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock   clks  clk   50

xseq     clk pd gclk reset ready vdd 0 sequencer
cgclk    gclk  0     50f
creset   reset 0     50f
cready   ready 0     10f

* chgtol=1e-15, as in the whole-circuit benches: at the default of 10 fC the
* time-step control does not see a kit cell's internal node switch
.option chgtol=1e-15
.tran 0.5n {stop}
.meas tran ready_early_v max v(ready) from=1n to={wake}
.meas tran gclk_early_v  max v(gclk)  from=1n to={wake}
.meas tran ready_at      when v(ready)={vdd/2} rise=1
.meas tran gclk_at       when v(gclk)={vdd/2} rise=1
.meas tran cycles_to_ready param='(ready_at-wake)/50n'
.meas tran cycles_to_clock param='(gclk_at-wake)/50n'
.end
