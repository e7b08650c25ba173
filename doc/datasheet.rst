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

Worst value of each row at each corner, from the schematic, in the
sign-off run of commit f0dc9d5 on 2026-12-23, ``.ci/run`` on a clean clone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - mismatch
   * - Passband gain, untrimmed
     - >= 11.7 and <= 12.3
     - dB
     - 12.08
     - 12.07
     - 12.17
     -  
   * - Passband gain under mismatch, untrimmed
     - >= 11.7 and <= 12.3
     - dB
     -  
     -  
     -  
     - 12.07 to 12.08
   * - Cutoff frequency (-3 dB), OTA core extracted
     - >= 0.97 and <= 1.03
     - MHz
     - 1
     - 0.9982
     - 0.9953
     -  
   * - HD3, fs/64 tone at 800 mVppd output
     - <= -60
     - dBc
     - -85.84
     - -59.55
     - -78.6
     -  
   * - Input-referred noise to 10 MHz, estimate from .noise
     - <= 200
     - uVrms
     - 118.5
     - 114.3
     - 126.1
     -  
   * - Active power
     - <= 4
     - mW
     - 2.303
     -  
     -  
     -  
   * - Output error 3 us after power-down release
     - <= 1
     - %
     - 0.003333
     - 0.003183
     - 0.01218
     -  
   * - Model cutoff against transistors
     - <= 2
     - %
     -  
     -  
     -  
     -  
   * - Rejection of a 4.06 MHz tone against the passband, typical
     - >= 20
     - dB
     - 23.32
     -  
     -  
     -  
   * - Rejection of a 4.06 MHz tone against the passband
     - >= 20
     - dB
     - 23.32
     - 23.41
     - 23.33
     -  
   * - Main OTA loop phase margin, worst phase network
     - >= 60
     - deg
     - 63.5
     - 63.51
     - 62.49
     -  
   * - Main OTA common-mode loop phase margin, worst phase network
     - >= 45
     - deg
     - 88.5
     - 93.74
     - 85.53
     -  
   * - Auxiliary follower phase margin, worst load
     - >= 45
     - deg
     - 52.22
     - 54.98
     - 70.82
     -  
   * - Bias start-up to 1% of final current
     - <= 700
     - ns
     - 340.1
     - 437.1
     - 293.2
     -  
   * - Sequencer self-checking bench failures
     - <= 0
     -  
     -  
     -  
     -  
     -  
   * - Sequencer outputs unknown after reset
     - <= 0
     -  
     -  
     -  
     -  
     -  
   * - Sequencer setup slack, worst of slow and fast
     - >= 0
     - ns
     -  
     -  
     -  
     -  
   * - Sequencer hold slack, worst of slow and fast
     - >= 0
     - ns
     -  
     -  
     -  
     -  
   * - Sequencer routing violations
     - <= 0
     -  
     -  
     -  
     -  
     -  
   * - Two-tone IM3 at the band edge, model
     - <= -66 (stretch)
     - dBc
     -  
     -  
     -  
     -  
   * - Power-down current, bench clock running
     - <= 2 (stretch)
     - uA
     -  
     -  
     - 124.1
     -  
   * - Switch on-resistance over vcm +-0.25 V and the input range
     - <= 600
     - ohm
     - 382.3
     - 389
     - 377.5
     -  
   * - Clock ungated after pd falls, supply ramped with pd held
     - >= 17.5 and <= 18.5
     - cycles
     - 18.03
     - 18.04
     - 18.02
     -  
   * - Integrators released after pd falls, supply ramped with pd held
     - >= 19.5 and <= 20.5
     - cycles
     - 20.02
     - 20.03
     - 20.02
     -  
   * - ready held low through the supply ramp
     - <= 0.2
     - V
     - 0.08086
     - 0.1058
     - 0.05258
     -  
   * - Frozen networks: operating point against a transient from it
     - <= 10
     - mV
     - 9.3e-05
     - 0.000574
     - 4.4e-05
     -  
   * - Noise networks: operating point against a transient from it
     - <= 10
     - mV
     - 0.000867
     - 0.004339
     - 0
     -  
   * - Main OTA input pair tail voltage
     - >= 0.15
     - V
     - 0.2961
     - 0.1644
     - 0.4382
     -  
   * - Main OTA GBW into its heaviest p1 load
     - >= 80
     - MHz
     - 98.58
     - 109.8
     - 84.22
     -  
   * - Main OTA DC gain at the ends of the output swing
     - >= 50
     - dB
     - 77.6
     - 73.36
     - 76.27
     -  
   * - Follower precharge of its p1 load within p1pc
     - >= 80
     - %
     - 92.22
     - 81.82
     - 78.93
     -  
   * - Share of each integrator's net charge delivered in p2a
     - >= 50
     - %
     - 46.09
     - 35.64
     - 16.56
     -  
   * - Sampled value against its settled value in p1, 45 % and 55 % duty
     - <= 0.1
     - %
     - 0.03754
     - 0.1874
     - 0.0264
     -  
   * - Charge transfer against its settled value in p2, 45 % and 55 % duty
     - <= 0.1
     - %
     - 0.01725
     - 0.1279
     - 0.00845
     -  
   * - p1m after the precharge at 45 % clock duty
     - >= 13
     - ns
     - 17.69
     - 15.71
     - 18.46
     -  
   * - Non-overlap from p1 to p2
     - >= 0.5
     - ns
     - 1.18
     - 1.817
     - 0.9119
     -  
   * - Non-overlap from p2 to p1
     - >= 0.5
     - ns
     - 1.265
     - 1.989
     - 0.9841
     -

.. figure:: plots/step_tt.png

   Held output of the step bench at tt (same run).

.. figure:: plots/response_tt.png

   Response from the step at tt (same run).

.. figure:: plots/wakeup_tt.png

   Output after power-down release at tt (same run).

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

Run time, from the same run (ngspice's analysis time from ``rusage all``,
one thread a run; scripts/run_times.py): the whole-circuit benches take 77
to 107 s of CPU per simulated microsecond (step 84 to 107, distortion 90 to
99, function 77 to 92, wakeup 81 to 88), and the integrator bench 263 to
308. They take 209 CPU minutes in all. The whole of ``.ci/run`` took 1838 s
(30.6 minutes) of wall time on the 8-core design machine, just over the
30-minute aim.

6. Open items
=============

Rows not met and parts not built are listed, with their figures, in
signoff/pending, which CI prints.
