* ==========================================================================
* reset_switch.sp    integrator reset switch across Cint
* ==========================================================================

.subckt reset_switch a b on onb vcm vdd vss

* Two gates in series, their middle node held at vcm while the reset is off
* Off, a gate's native device leaks 12 nA at ff and 125 C when its output
* side sits 0.2 V under vcm on a 1.62 V supply, and across Cint the OTA
* would integrate that current in every phase. The output-side gate leaks
* into vcm instead, and the summing-node gate (a) has only the summing
* node's offset from vcm across it.
xa   a    mid  on   onb  vdd vss tgate
xb   mid  b    on   onb  vdd vss tgate

* Middle node to vcm, minimum size as it carries only the leakage
xhold mid onb  vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends reset_switch
