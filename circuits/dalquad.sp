* ==========================================================================
* dalquad.sp    Dalquad top level
* ==========================================================================

.include biquad.sp
.include bias.sp
.include clock_gen.sp
.include sequencer.sp

.subckt dalquad inp inn outp outn vcm clk pd ready vdd vss

* --------------------------------------------------------------------------
* Bias, sequencer and phases
* --------------------------------------------------------------------------
xbias  pd ibm1 ibm2 iba1 iba2 iba3 iba4 vdd vss bias
xseq   clk pd gclk reset ready vdd vss sequencer
xclock gclk reset p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb p1m p1mb
+      p2a p2ab rst rstb vdd vss clock_gen

* --------------------------------------------------------------------------
* Filter
* --------------------------------------------------------------------------
xfilter inp inn outp outn vcm ibm1 ibm2 iba1 iba2 iba3 iba4
+       p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb p1m p1mb p2a p2ab
+       rst rstb vdd vss biquad

* --------------------------------------------------------------------------
* vcm decoupling, 64 units (3.4 pF)
* --------------------------------------------------------------------------
xdec1  vcm vss vss cap_32
xdec2  vcm vss vss cap_32

* --------------------------------------------------------------------------
* Wire loads, estimate
* --------------------------------------------------------------------------
cwclk  gclk  vss 20f
cwrst  rst   vss 40f
cwrstb rstb  vss 40f
cwout  outp  vss 30f
cwoutn outn  vss 30f

.ends dalquad
