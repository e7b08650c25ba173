* ==========================================================================
* adc_load.sp    telemetry ADC input as the benches load the macro
* ==========================================================================

.include ../circuits/tgate.sp

* tracking while clk is high, 2 pF MIM per side
.subckt adc_load outp outn adcp adcn clk clkb vdd vss
xsp  outp adcp clk clkb vdd vss tgate
xsn  outn adcn clk clkb vdd vss tgate
xcp  adcp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcn  adcn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends adc_load
