.. ==========================================================================
.. datasheet.rst    Dalquad switched-capacitor biquad, datasheet
.. ==========================================================================

=======================================================
Dalquad: SC Tow-Thomas lowpass biquad for shunt sensing
=======================================================

1. Description
==============

Dalquad filters the differential voltage across a processor core's
current-sense shunt before a telemetry ADC. It is a fully differential
switched-capacitor Tow-Thomas biquad with a maximally flat response, a
cutoff of 1.00 MHz at a 20 MHz clock and a passband gain of 4 (12.04 dB),
on SKY130 from one supply of 1.62 to 1.98 V over -40 to 125 C.

Both integrators sample in p1 and integrate in p2. Each has a folded-cascode
main OTA with switched-capacitor common-mode feedback and a pair of class-AB
followers. In p1 the followers hold one plate of the assisting capacitor Ca
at a copy of the output and precharge the next stage's sampling capacitors
(p1pc) before the main OTA is connected to them (p1m). In the first part of
p2 (p2a) Ca is switched onto the output and delivers part of the
integrator's net charge, so that the main OTA corrects the rest. Ca is split
in the ratio of its integrator's two branches and each part samples the
opposite signal of its branch, so that the assist follows the net charge.
A constant-gm bias feeds every OTA, a clock generator makes the phases, and
a sequencer gates the clock and holds the integrators in reset after
power-down until the bias has settled.

2. Ports
========

The macro has the ports below.

=========  =========  ==========================================================
Port       Direction  Description
=========  =========  ==========================================================
vdd, vss   supply     1.62 to 1.98 V
inp, inn   input      shunt voltage, common mode 0.6 to 1.1 V, up to 200 mVppd
                      differential in band
outp, outn output     filtered output, common mode vcm, 800 mVppd differential
                      full scale; valid at the end of each high clock phase,
                      floating while the clock is low
vcm        input      common-mode reference, vdd/2
clk        input      20 MHz clock, duty 45 to 55 %
pd         input      power-down, active high, asynchronous; must be high
                      while vdd rises
ready      output     high when the integrators are released
=========  =========  ==========================================================

The sequencer's flops are reset only by pd, so pd must be held high until
vdd is within its range. With pd low during the supply ramp the sequencer
may start in any state.

3. Operation
============

3.1 Capacitors
--------------

Every capacitor is an array of one cap_mim_m3_1 unit of 5 x 5 um (53 fF at
nominal), each unit its own instance. The ratios come from the z-domain
loop (scripts/capacitor_ratios.py) and are listed below.

===========  =====  =====================================================
Capacitor    Units  Role
===========  =====  =====================================================
Cin          20     input branch; input plates shorted in p2
C1           5      feedback from the output, gain Cin/C1 = 4
Cint1, 2     30     integrating capacitors
C2           14     integrator 1 to integrator 2
CQ           13     damping of integrator 2
Ca1          40+10  assist of integrator 1, against Cin and C1
Ca2          28+26  assist of integrator 2, against C2 and CQ
vcm decap    64     decoupling of vcm on the macro
===========  =====  =====================================================

The design loop has k_in = 0.667, k1 = 0.167, k2 = 0.467 and kQ = 0.433,
a cutoff of 1.0008 MHz, a peaking of 0.0006 dB and equal swing within 6 %
at the two integrator outputs.

3.2 Clock phases
----------------

The phases below were measured by the clock_gen bench at 45 % clock duty
with estimated switch and wire loads (schematic).

=====================  ======  =======  ======
Figure                 tt      ss_cold  ff_hot
=====================  ======  =======  ======
p1 to p2 gap (ns)      1.18    1.82     0.91
p2 to p1 gap (ns)      1.26    1.99     0.98
early phase lead (ns)  0.46    0.66     0.38
p1pc (ns)              3.45    4.66     3.01
p1m (ns)               17.7    15.7     18.5
p2a (ns)               1.63    2.14     1.44
=====================  ======  =======  ======

3.3 Power-down and wake-up
--------------------------

While pd is high the bias is off, the clock is stopped ahead of every flop,
the integrators are held in reset and ready is low. When pd falls the bias
starts, the sequencer ungates the clock 18 cycles later (0.9 us) and
releases the integrators and raises ready 2 cycles after that (1.0 us).

4. Characteristics
==================

CHARACTERISTICS

5. Verification
===============

Every row is judged by `signoff run signoff/dalquad.toml` at the corners
below, with 10 fixed-seed mismatch samples of the step bench at tt.

==========  =======  ======  ======  =======  ======  =======
Corner      Process  Supply  Temp    Passive  vcm     vin_cm
==========  =======  ======  ======  =======  ======  =======
tt          tt       1.80 V  27 C    typical  0.90 V  0.80 V
ss_cold     ss       1.62 V  -40 C   high     0.81 V  0.60 V
ff_hot      ff       1.98 V  125 C   low      0.99 V  1.10 V
==========  =======  ======  ======  =======  ======  =======

Each bench is a plain ngspice deck in benches/. The whole-circuit benches
(step, distortion, function, wakeup) run the macro with the sequencer as kit
cells at transistor level, drive it through 100 ohm per input and on vcm,
50 ohm on clk and 1 kohm on pd with 1 ns edges, and load it with the ADC's
kit-device switch and 2 pF MIM per side, closed while clk is high. Their
measurements fail unless ready rises once and stays high, and the macro's
gated clock rises once in every clock cycle after it. The
noise figure is an estimate from .noise of frozen networks and analytic
kT/C terms, because ngspice has no periodic noise analysis.

RUNTIME

6. Open items
=============

Rows not met and parts not built are listed, with their figures, in
signoff/pending, which CI prints.
