* ==========================================================================
* tgate.sp    LVT transmission gate with native NMOS in parallel
* ==========================================================================

.subckt tgate a b on onb vdd vss

* LVT pair
xn  a on  b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp  a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Native device for mid-rail nodes
* Both LVT devices are near threshold at vcm on a 1.62 V supply at ss and
* -40 C, which left about 12 kohm at 0.9 V with a 2 um pair. The native
* device alone holds the gate under 600 ohm across vcm +-0.25 V there.
* 7 um rather than 6: at ss, 125 C and 1.62 V a 6 um device read 605 ohm.
xv  a on  b vss sky130_fd_pr__nfet_03v3_nvt  w=7 l=0.5  ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends tgate
