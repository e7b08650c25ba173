* ==========================================================================
* macro_drive.sp    supplies, clock, power-down and ADC around the macro
* ==========================================================================
* Included by the whole-circuit benches, which define the input sources
* inps and inns and the power-down release time wake.

.include ../circuits/dalquad.sp
.include adc_load.sp

* supplies and reference
vsupply  vdd   0     {vdd}
vcommon  vcms  0     {vcm}
rcommon  vcms  vcm   100

* inputs, 100 ohm each side
rplus    inps  inp   100
rminus   inns  inn   100

* clock and its complement for the ADC switch, 50 ohm and 1 ns edges
vclock   clks  0     pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock   clks  clk   50
vclockb  clkbs 0     pulse({vdd} 0 0 1n 1n 24n 50n)
rclockb  clkbs clkb  50

* power-down released at wake, through 1 kohm
vpd      pds   0     pwl(0 {vdd} {wake} {vdd} {wake+1n} 0)
rpd      pds   pd    1k

* macro and its loads
xdut     inp inn outp outn vcm clk pd ready vdd 0 dalquad
xadc     outp outn adcp adcn clk clkb vdd 0 adc_load
cready   ready 0     10f

* chgtol=1e-15: at the default of 10 fC the time-step control does not see a
* kit cell's internal node switch (about 2 fC), and the sequencer's flops
* mis-took clock edges crossed in one 0.25 ns step
.option klu chgtol=1e-15
