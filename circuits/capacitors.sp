* ==========================================================================
* capacitors.sp    MIM unit capacitor and its binary arrays
* ==========================================================================

* --------------------------------------------------------------------------
* Unit
* --------------------------------------------------------------------------
* 5 x 5 um gives 53 fF at nominal. Every array is built of this one unit,
* each its own instance, so that ratios hold against the edge term and
* mismatch is drawn unit by unit.

.subckt cap_unit top bottom vss
xc      top    bottom  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* bottom plate to substrate, estimate: 2 % of the unit
cbottom bottom vss     1.06f
.ends cap_unit

* --------------------------------------------------------------------------
* Arrays
* --------------------------------------------------------------------------

.subckt cap_2 top bottom vss
x1 top bottom vss cap_unit
x2 top bottom vss cap_unit
.ends cap_2

.subckt cap_4 top bottom vss
x1 top bottom vss cap_2
x2 top bottom vss cap_2
.ends cap_4

.subckt cap_8 top bottom vss
x1 top bottom vss cap_4
x2 top bottom vss cap_4
.ends cap_8

.subckt cap_16 top bottom vss
x1 top bottom vss cap_8
x2 top bottom vss cap_8
.ends cap_16

.subckt cap_32 top bottom vss
x1 top bottom vss cap_16
x2 top bottom vss cap_16
.ends cap_32
