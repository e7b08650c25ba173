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

2. Block diagram
================

The macro contains the blocks below. The filter, the bias and the clock
generator are transistor circuits, the sequencer is synthesised onto the
kit's standard cells, and the main OTA core is drawn.

::

             +--------------------------------------------------------------+
    inp ---->|  Cin, Ca1 --> INTEGRATOR 1 --> C2, Ca2 --> INTEGRATOR 2 --+  |
    inn ---->|    ^          main OTA 1,                  main OTA 2,    |  |
             |    |          followers 1                  followers 2    |  |
             |    |                                       CQ (damping)   |  |
             |    +------------------ C1 <-------------------------------+  |
             |                                                           |  |
             |                                           output switches +--+----> outp, outn
    clk ---->|  SEQUENCER --> gclk, reset --> CLOCK GENERATOR --> phases    |
    pd  ---->|     |  (clock gate, count, ready)                            +----> ready
             |     +--> BIAS (constant gm, start-up) --> OTAs, followers    |
    vcm ---->|  CMFB, reset level and bottom plates; 3.4 pF decoupling      |
             +--------------------------------------------------------------+

3. Ports
========

The macro has the ports below.

==========  =========  ==========================================================
Port        Direction  Description
==========  =========  ==========================================================
vdd, vss    supply     1.62 to 1.98 V
inp, inn    input      shunt voltage, common mode 0.6 to 1.1 V, up to 200 mVppd
                       differential in band
outp, outn  output     filtered output, common mode vcm, 800 mVppd differential
                       full scale; valid at the end of each high clock phase,
                       floating while the clock is low and in
                       power-down
vcm         input      common-mode reference, vdd/2
clk         input      20 MHz clock, duty 45 to 55 %
pd          input      power-down, active high, asynchronous; must be high
                       while vdd rises
ready       output     high when the integrators are released
==========  =========  ==========================================================

The sequencer's flops are reset only by pd, so pd must be held high until
vdd is within its range. With pd low during the supply ramp the sequencer
may start in any state.

4. Operation
============

4.1 Capacitors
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

4.2 Clock phases
----------------

The phases below were measured by the clock_gen bench at 45 % clock duty
with estimated switch and wire loads (schematic), in the sign-off run of
commit d7a1ebe.

=========================  ======  =======  ======
Figure                     tt      ss_cold  ff_hot
=========================  ======  =======  ======
p1 to p2 gap (ns)          1.19    1.83     0.90
p2 to p1 gap (ns)          1.29    1.98     0.97
p1e falls before p1 (ns)   0.49    0.67     0.40
p2e falls before p2 (ns)   0.38    0.55     0.31
p1pc (ns)                  3.42    4.65     2.99
p1m (ns)                   17.7    15.7     18.5
p2a (ns)                   1.61    2.12     1.44
=========================  ======  =======  ======

4.3 Power-down and wake-up
--------------------------

While pd is high the bias is off, the clock is stopped ahead of every flop,
the integrators are held in reset and ready is low. Each integrator's reset
switch shorts Cint through two transmission gates in series, whose middle
node is held at vcm while the reset is off, so that the gate on the
summing-node side has no signal across it. When pd falls the bias starts,
the sequencer ungates the clock 18 cycles later (0.9 us) and releases the
integrators and raises ready 2 cycles after that (1.0 us). The table below
gives the sequencer's outputs by rising clk edges after pd falls. A pd
pulse at any time, shorter than a cycle included, resets the count, stops
gclk and lowers ready at once.

==============  ========  =====  =====
clk edges       gclk      reset  ready
==============  ========  =====  =====
pd high         stopped   high   low
0 to 17         stopped   high   low
18 and 19       running   high   low
20 onwards      running   low    high
==============  ========  =====  =====

The counts hold when pd falls while clk is high. When it falls while clk is
low, each step comes one edge later: gclk runs from edge 19 and ready rises
at edge 21. The sequencer testbench in Icarus (sign-off run of commit
199260b, clk at 50 % duty) reads gclk 17.80 cycles and ready 19.80 cycles
after a release in the high phase, and 18.30 and 20.30 cycles after one in
the low phase.

The output is within 1 % of its settled value 3 us after pd falls (wakeup
row in the characteristics).

5. Characteristics
==================

Worst value of each row at each corner in the sign-off run of commit
4fe83d5 on 2026-12-24 (``.ci/run`` on a clean clone, SIGNOFF OPEN; table
written by scripts/results_table.py from that run's values.csv). The last
column gives the source of each row. Every bench that holds the main OTA
simulates its drawn core as Magic extracted it (capacitance only, fingers
merged), and the bias, switches, followers, clock generator and sequencer
(as kit cells) are on their schematics. The model's rows come from the
model bench, the sequencer's from Icarus and the flow's from the routed
sequencer. Two rows are not met, and are listed in signoff/pending: the
follower precharge, and HD3 at ff, 125 C and 1.62 V (hd3_low_supply_hot,
the ff_hot column), which fails at -59.92 dBc against -60 dBc. The two
stretch rows, IM3 on the model and the power-down current, are met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - mismatch
     - Source
   * - Passband gain, untrimmed
     - >= 11.7 and <= 12.3
     - dB
     - 12.03
     - 12.04
     - 12.01
     -  
     - transistors, OTA core extracted
   * - Passband gain under mismatch, untrimmed
     - >= 11.7 and <= 12.3
     - dB
     -  
     -  
     -  
     - 12.02 to 12.03
     - transistors, OTA core extracted
   * - Cutoff frequency (-3 dB), OTA core extracted
     - >= 0.97 and <= 1.03
     - MHz
     - 0.9974
     - 0.9988
     - 0.9996
     -  
     - transistors, OTA core extracted
   * - HD3, fs/64 tone at 800 mVppd output
     - <= -60
     - dBc
     - -73.71
     - -73.74
     - -81.05
     -  
     - transistors, OTA core extracted
   * - Input-referred noise to 10 MHz, estimate from .noise
     - <= 200
     - uVrms
     - 123.6
     - 120.9
     - 129
     -  
     - transistors, OTA core extracted
   * - Active power
     - <= 4
     - mW
     - 2.493
     -  
     -  
     -  
     - transistors, OTA core extracted
   * - Output error 3 us after power-down release
     - <= 1
     - %
     - 0.00609
     - 0.004306
     - 0.002358
     -  
     - transistors, OTA core extracted
   * - Model cutoff against transistors
     - <= 2
     - %
     - 0.3658
     -  
     -  
     -  
     - model against transistors
   * - Rejection of a 4.06 MHz tone against the passband, typical
     - >= 20
     - dB
     - 23.39
     -  
     -  
     -  
     - transistors, OTA core extracted
   * - Rejection of a 4.06 MHz tone against the passband
     - >= 20
     - dB
     - 23.39
     - 23.37
     - 23.35
     -  
     - transistors, OTA core extracted
   * - Main OTA loop phase margin, worst phase network
     - >= 60
     - deg
     - 67.7
     - 67.82
     - 65.63
     -  
     - transistors, OTA core extracted
   * - Main OTA common-mode loop phase margin, worst phase network
     - >= 45
     - deg
     - 92.44
     - 92.88
     - 91.91
     -  
     - transistors, OTA core extracted
   * - Auxiliary follower phase margin, worst load
     - >= 45
     - deg
     - 63.78
     - 64.4
     - 66.37
     -  
     - transistors, OTA core extracted
   * - Bias start-up to 1% of final current
     - <= 700
     - ns
     - 239.1
     - 331.9
     - 203.2
     -  
     - transistors, OTA core extracted
   * - Sequencer self-checking bench failures
     - <= 0
     -  
     - 0
     -  
     -  
     -  
     - logic simulation
   * - Sequencer outputs unknown after reset
     - <= 0
     -  
     - 0
     -  
     -  
     -  
     - logic simulation
   * - Sequencer setup slack, worst of slow and fast
     - >= 0
     - ns
     - 7.592
     -  
     -  
     -  
     - routed sequencer
   * - Sequencer hold slack, worst of slow and fast
     - >= 0
     - ns
     - 0.167
     -  
     -  
     -  
     - routed sequencer
   * - Sequencer routing violations
     - <= 0
     -  
     - 0
     -  
     -  
     -  
     - routed sequencer
   * - Two-tone IM3 at the band edge, model
     - <= -66 (stretch)
     - dBc
     - -100.4
     -  
     -  
     -  
     - model
   * - Power-down current, bench clock running
     - <= 2 (stretch)
     - uA
     -  
     -  
     - 0.688
     -  
     - transistors, OTA core extracted
   * - Share of each integrator's net charge delivered in p2a
     - >= 50
     - %
     - 91.31
     - 106.9
     - 84.51
     -  
     - transistors, OTA core extracted
   * - Sampled value against its settled value in p1, 45 % and 55 % duty
     - <= 0.1
     - %
     - 0.08276
     - 0.0817
     - 0.0347
     -  
     - transistors, OTA core extracted
   * - Charge transfer against its settled value in p2, 45 % and 55 % duty
     - <= 0.1
     - %
     - 0.02153
     - 0.09866
     - 0.025
     -  
     - transistors, OTA core extracted
   * - HD3, fs/64 tone at 800 mVppd output, 1.62 V
     - <= -60
     - dBc
     -  
     -  
     - -59.92
     -  
     - transistors, OTA core extracted
   * - Switch on-resistance over vcm +-0.25 V and the input range
     - <= 600
     - ohm
     - 334.1
     - 337.6
     - 335.1
     -  
     - transistors, schematic
   * - Switch on-resistance at 125 C over vcm +-0.25 V and the input range
     - <= 600
     - ohm
     - 425.9
     - 527.8
     - 335.1
     -  
     - transistors, schematic
   * - Clock ungated after pd falls, supply ramped with pd held
     - >= 17.5 and <= 18.5
     - cycles
     - 18.03
     - 18.04
     - 18.02
     -  
     - transistors, kit cells
   * - Integrators released after pd falls, supply ramped with pd held
     - >= 19.5 and <= 20.5
     - cycles
     - 20.02
     - 20.03
     - 20.02
     -  
     - transistors, kit cells
   * - ready held low through the supply ramp
     - <= 0.2
     - V
     - 0.08086
     - 0.1058
     - 0.05258
     -  
     - transistors, kit cells
   * - Frozen networks: operating point against a transient from it
     - <= 10
     - mV
     - 9.5e-05
     - 0.000583
     - 4.4e-05
     -  
     - transistors, OTA core extracted
   * - Noise networks: operating point against a transient from it
     - <= 10
     - mV
     - 0
     - 0.004372
     - 1e-06
     -  
     - transistors, OTA core extracted
   * - Main OTA input pair tail voltage
     - >= 0.15
     - V
     - 0.2961
     - 0.1644
     - 0.4382
     -  
     - transistors, OTA core extracted
   * - Main OTA GBW into its heaviest p1 load
     - >= 80
     - MHz
     - 97.1
     - 108.6
     - 82.79
     -  
     - transistors, OTA core extracted
   * - Main OTA DC gain at the ends of the output swing
     - >= 50
     - dB
     - 77.6
     - 73.36
     - 76.27
     -  
     - transistors, OTA core extracted
   * - Follower gain error over vcm +-0.25 V
     - <= 1
     - %
     - 0.04676
     - 0.02827
     - 0.4195
     -  
     - transistors, schematic
   * - Follower offset at vcm
     - <= 3
     - mV
     - 0.4979
     - 1.142
     - 0.132
     -  
     - transistors, schematic
   * - Follower precharge of its p1 load within p1pc
     - >= 80
     - %
     - 68.72
     - 90.78
     - 56.2
     -  
     - transistors, schematic
   * - p1m after the precharge at 45 % clock duty
     - >= 13
     - ns
     - 17.73
     - 15.68
     - 18.45
     -  
     - transistors, schematic
   * - Non-overlap from p1 to p2
     - >= 0.5
     - ns
     - 1.186
     - 1.826
     - 0.8978
     -  
     - transistors, schematic
   * - Non-overlap from p2 to p1
     - >= 0.5
     - ns
     - 1.288
     - 1.979
     - 0.9736
     -  
     - transistors, schematic

.. figure:: plots/step_tt.png

   Output of the step bench at tt, sampled before the ADC's switch opens,
   against the ideal ratios (same run; scripts/plots.py).

.. figure:: plots/model_response_tt.png

   Response of the transistors and of the model from the model bench's
   released step at tt, 29 samples after release, against the ideal ratios,
   with each one's departure from the ideal below (same run).

.. figure:: plots/wakeup_tt.png

   Output after power-down release at tt (same run).

6. Real-number model
====================

model/dalquad.sv is a real-number SystemVerilog model of the macro with
the macro's ports (inp, inn, vcm, outp and outn as real values in volts).
It contains the sequencer's RTL, so power-down, the wake-up count and
ready are those of the logic. Both integrators take their p2 charge at the
falling edge of the gated clock (the start of p2), settled as far as p2's
width allows, and the next stage samples them at its rising edge (p1). For each integrator the charge on the summing node s is
kept from the end of p1 to the end of p2, while the branch capacitors Cb
bring in the voltages v that they sampled::

    Cint (s - y) + (Cb_in + Cb_fb + Csum) s = Cint (s0 - y0) + Csum s0 - (Cb_in v_in + Cb_fb v_fb)
    s = -(y / A0) (1 + a3 y^2)

The assisting capacitors move the output by charge sharing at the start of
p2, and the main OTA settles what remains with a time constant of
1 / (2 pi GBW beta) within the p2 width, where
beta = Cint / (Cint + Cb_in + Cb_fb + Csum). Each output is sampled by the
next stage after settling within p1m. The model gives no credit for the
followers' precharge, and its distortion holds only the main OTA's static
cubic term a3.

The model bench (model/bench.py, the command bench named model in
signoff/dalquad.toml) reads every parameter at the corner that signoff
gives: A0 and a3 from a DC sweep of the main OTA core's output over
+-0.45 V, GBW from its AC response into its heaviest p1 load (3.3 pF), the
MIM unit from an AC run, the unit counts and wire loads from the
whole-circuit deck that it simulates, and the p1m and p2 widths from that
transistor run. The whole circuit and the model then take the same input:
100 mV differential held through the power-down release, so that the
integrators leave reset into a constant input. Both cutoffs come from the
DTFT of the first difference of the output sampled as the step bench
samples it, over the 29 samples after release, and the row compares the
two. The bench also drives the model with two tones of 0.996 and
1.035 MHz (51 and 53 cycles in 1024 samples), each 400 mVppd at the
output, and prints the larger third-order product.

The figures below come from the model bench: at tt in the sign-off run
named in section 5, where its row is judged, and at ss_cold and ff_hot by
``signoff sim`` at commit 048504f, whose circuits differ from the present
ones only in the integrator reset switches, one gate each then (main OTA
core extracted in both).

==============================  =============  =============  =============
Figure                          tt             ss_cold        ff_hot
==============================  =============  =============  =============
A0 (dB)                         79.02          75.60          77.60
GBW into the p1 load (MHz)      97.07          108.58         82.78
a3 (1/V^2)                      0.346          0.566          0.324
MIM unit (fF)                   53.05          61.35          45.48
p1m / p2 widths (ns)            20.31 / 23.94  18.14 / 23.63  21.05 / 24.21
Cutoff, transistors (MHz)       1.0006         1.0005         1.0017
Cutoff, model (MHz)             1.0041         1.0041         1.0038
Cutoff error (%)                0.354          0.357          0.203
Gain, transistors / model (dB)  12.016/12.021  12.029/12.018  12.001/12.020
IM3 at the band edge (dBc)      -100.97        -93.92         -99.98
==============================  =============  =============  =============

Both cutoffs come from a record that stops 29 samples after release, on
which the ideal ratios read 1.0044 MHz against the design's 1.0008 MHz.
On that record the model reads 0.03 % under the ideal ratios and the
transistors 0.38 % under them, in line with the transistors' 0.9974 MHz on
the step bench's longer record. The model's IM3 covers the main OTA's cubic
term alone. The transistors' HD3 at 800 mVppd (section 5) is some 27 dB
higher, so the switches, the followers and the precharge, which the model
leaves out, set the macro's distortion, and the IM3 row on the model is a
bound from the main OTA only.

The planted circuit fault puts CQ's top-plate switches on p1pc instead of
p1e (tests/faults/cq_top_plate_phase.patch). The transistors' cutoff then
moves to 1.336 MHz while the model, which reads only capacitors and OTA
figures, stays at 1.004 MHz, and the model row fails with an error of
24.8 % (the fault's run in the sign-off run of section 5).

7. Sequencer
============

rtl/sequencer.sv gates the clock with a latch-based kit clock gate,
synchronises the release of pd in two flops, counts to 18 and releases the
integrators with a flop of its own, so that reset and ready come from a
register. pd clears every flop asynchronously and stops the clock ahead of
them. For the whole-circuit benches it is synthesised by Yosys onto the
kit's cells (scripts/sequencer_netlist.py, committed as
circuits/sequencer.sp with estimated wire loads, and rebuilt and compared
by sign-off).

The sequencer bench (tb/sequencer_bench.py) runs two Icarus simulations of
the RTL with the kit's functional cell models. The self-checking testbench
(tb/sequencer_tb.sv) contains the sequencer and the real-number model. It
checks a supply start with only pd defined, power-down held for 40 cycles
with the clock running, releases in either clock phase, pd pulses of 1 to
45 ns, pulses in the middle of the count, and pd asserted while running.
At every clock edge it checks that nothing moves in power-down, that reset
is the complement of ready and that gclk follows clk after release; every
wake-up must ungate gclk 17.5 to 18.5 cycles and raise ready 19.5 to
20.5 cycles after pd falls, and the model's outputs must hold in
power-down and reach 0.2 to 0.6 V differential 3 us after release with
100 mV in. The reset test (tb/sequencer_reset.sv) starts from unknown
state on every net and fails on any unknown output after pd has reset the
sequencer. The planted logic fault (the released flop on a synchronous
reset, tests/faults/sequencer_released_sync_reset.patch) leaves ready
unknown after reset, and the reset test counted 123 unknown outputs in the
fault's run of the same sign-off run.

flow/sequencer_flow.py runs the stock OpenROAD flow of the design machine
on the sequencer for sky130hd, with the slow and fast corners of the kit's
library (ss_n40C_1v60 and ff_100C_1v95, the views nearest to ss_cold and
ff_hot; the library has no 125 C view), a 5 % derate early and late, and
clock-tree timing repair from the constraints after the tree is built.
pd is bounded at 10 ns with no hold check, because it acts asynchronously
and is synchronised, and reset and ready have a 10 ns output budget. The
routed block in the same sign-off run:

==================================  ==========  ==========
Figure                              slow        fast
==================================  ==========  ==========
Worst setup slack (ns)              7.592       9.199
Worst hold slack (ns)               0.637       0.167
==================================  ==========  ==========

It has 59 cells (555.5 um2 of cells, 16 of them taps) on a
60 x 60 um die, and 0 routing violations.

8. Main OTA core layout
=======================

.. figure:: plots/main_ota_layout.png
   :width: 40%

   The main OTA core with its CMFB, drawn by layout/main_ota.py and
   rendered from the built GDS by scripts/render_layout.py
   (``make layout-plot``).

The core measures 42.40 x 108.09 um (4583 um2, the area figure of the
sign-off run). From the top: the PMOS folding sources, interdigitated as
ABBA units between dummies, with the PMOS cascodes, bias replicas and
booster loads in an n-well ring; then the NMOS rows inside a vss ring: the
input pair as one row of 16 fingers in ABBA units with a dummy at each end,
flanked by the boosters and bias mirrors; the tail; the NMOS cascodes; the
CMFB-controlled sinks, interdigitated like the sources; the CMFB switches
with their PMOS in a well of their own; and the MIM capacitors: the CMFB
pairs and the compensation capacitors mirrored about the centre line (one
plate a side, not split into common-centroid units, an open item), the
booster gate capacitors, and the lead resistors under them. Every port is
labelled on metal in the top cell, and so are cmref and cmfb, which benches
probe.

inn's gate strap has a metal-1 apron under a vss plate of metal 2 over a
tap strip, so that both inputs carry the same wiring capacitance (12.76 and
12.79 fF in Magic's extraction). Without it inp carried 2.1 fF more, and
the integrators kept a constant differential residue each cycle (design
notes, Pedestal from unequal input capacitance).

signoff/main_ota.toml judges the core: zero errors in the kit's KLayout
deck and in Magic's rules, an LVS match against circuits/main_ota.sp, the
pex check of the merged extraction against the schematic and Magic's
capacitance, the main_ota bench on the extracted netlist at its corners,
and the planted layout fault (a replica sink drawn with its gate on cmfb),
which LVS must catch.

9. Power-down current
=====================

Current of each block with pd high and the bench clock running, at ff_hot,
from ``make powerdown`` (sweeps/powerdown.py, which gives every block its
own supply sense source; run of commit 217d012 on 2026-12-24, when each
integrator reset switch was one gate, main OTA core extracted, every other
block on its schematic). Currents are averages from 0.5 to 1.5 us, in uA,
positive into a block from vdd and out of it into vss. The whole macro with
the bench ADC's switches draws 0.685 uA, within the 2 uA stretch row; the
sequencer's and the clock generator's leakage make 0.52 uA of it.

.. list-table::
   :header-rows: 1

   * - Block
     - vdd (uA)
     - vss (uA)
   * - bias
     - 0.0008249
     - 0.0005442
   * - sequencer
     - 0.2516
     - 0.2515
   * - clock generator
     - 0.2675
     - 0.2674
   * - filter wiring
     - 0
     - -6.665e-05
   * - integrator 1 wiring
     - 0
     - -1.491e-06
   * - main OTA 1
     - 0.01026
     - 0.01138
   * - follower 1p
     - 0.03644
     - 0.0375
   * - follower 1n
     - 0.03644
     - 0.0375
   * - integrator 1 capacitors
     -  
     - -4.556e-07
   * - integrator 1 switches
     - 0.000145
     - 0.0006665
   * - integrator 2 wiring
     - 0
     - -1.222e-06
   * - main OTA 2
     - 0.01026
     - 0.01138
   * - follower 2p
     - 0.03644
     - 0.0375
   * - follower 2n
     - 0.03644
     - 0.0375
   * - integrator 2 capacitors
     -  
     - -5.118e-07
   * - integrator 2 switches
     - 0.000145
     - 0.0006665
   * - filter capacitors
     -  
     - -2.306e-06
   * - filter switches
     - 0.001012
     - 0.00382
   * - vcm decoupling
     -  
     - -7.37e-06
   * - bench ADC switches
     - -0.002512
     -  
   * - whole macro and ADC switches (vsupply)
     - 0.685
     -  
   * - vdd not assigned to a block
     - 1.392e-17
     -  
   * - vcm source
     - 0.01098
     -  

10. Crossings
=============

``make crossings`` (sweeps/crossings.py with sweeps/crossings.toml) runs
each block's shortest bench and the whole-circuit step and distortion
benches at ss, 125 C, 1.62 V (ss_hot_1v62), ff, 125 C, 1.62 V
(ff_hot_1v62), ss, -40 C, 1.62 V with low resistors and capacitors
(ss_cold_low_rc), and ff, 125 C, 1.98 V with high ones (ff_hot_high_rc), by
``signoff sim`` with no mismatch (main OTA core extracted, every other
block on its schematic). Each cell holds the worst figure of the row at
that crossing and its verdict. The two HD3 rows come from the distortion
bench at commit 4fe83d5, where hd3_low_supply_hot sets the supply to 1.62 V
and vcm to 0.81 V at each crossing, and every other row from the run of
commit 217d012 on 2026-12-24, when each integrator reset switch was one
gate. hd3_low_supply_hot was not run at ff_hot_high_rc (ff, 125 C and 1.62
V with high passives there): its run was stopped to leave the machine to
the sign-off run. HD3 is met at every crossing that was run. The misses are
listed in signoff/pending and are not mended yet: the main OTA's GBW falls
0.8 % short at 125 C and 1.62 V on its bench, which feeds it an ideal 10
uA; the follower's precharge misses as it does at tt and ff_hot; and the
integrators' settling rows miss at three crossings each, with errors that
grow with the output level at 125 C and 1.62 V, and that shrink with a
longer phase at ff_hot with high passives. Gain and cutoff are met at every
crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - ss_hot_1v62
     - ff_hot_1v62
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - gain
     - >= 11.7 and <= 12.3
     - dB
     - 12.02 met
     - 12.02 met
     - 12.02 met
     - 12.02 met
   * - cutoff
     - >= 0.97 and <= 1.03
     - MHz
     - 0.9972 met
     - 0.9985 met
     - 0.9966 met
     - 0.9991 met
   * - startup
     - <= 700
     - ns
     - 240.9 met
     - 242.4 met
     - 242.9 met
     - 295.8 met
   * - tgate_ron
     - <= 600
     - ohm
     - 527.8 met
     - 426.1 met
     - 337.6 met
     - 335.1 met
   * - tgate_ron_hot
     - <= 600
     - ohm
     - 527.8 met
     - 426.1 met
     - 527.8 met
     - 335.1 met
   * - main_ota_tail
     - >= 0.15
     - V
     - 0.236 met
     - 0.2809 met
     - 0.1644 met
     - 0.4382 met
   * - main_ota_gbw
     - >= 80
     - MHz
     - 79.34 missed
     - 79.3 missed
     - 111.6 met
     - 80.37 met
   * - main_ota_gain
     - >= 50
     - dB
     - 65.99 met
     - 66.11 met
     - 73.36 met
     - 76.27 met
   * - aux_gain_error
     - <= 1
     - %
     - 0.06658 met
     - 0.4856 met
     - 0.02827 met
     - 0.4195 met
   * - aux_offset
     - <= 3
     - mV
     - 0.2081 met
     - 1.67 met
     - 1.142 met
     - 0.132 met
   * - precharge
     - >= 80
     - %
     - 61 missed
     - 64.36 missed
     - 90.69 met
     - 55.26 missed
   * - assist_share
     - >= 50
     - %
     - 97.08 met
     - 91.99 met
     - 67.61 met
     - 95.33 met
   * - settling_p1
     - <= 0.1
     - %
     - 0.1095 missed
     - 0.1785 missed
     - 0.01367 met
     - 0.2312 missed
   * - settling_p2
     - <= 0.1
     - %
     - 0.12 missed
     - 0.1594 missed
     - 0.1357 missed
     - 0.03606 met
   * - clock_p1m
     - >= 13
     - ns
     - 15.4 met
     - 16.92 met
     - 15.68 met
     - 18.45 met
   * - clock_gap
     - >= 0.5
     - ns
     - 1.609 met
     - 1.225 met
     - 1.826 met
     - 0.8978 met
   * - clock_gap_back
     - >= 0.5
     - ns
     - 1.734 met
     - 1.323 met
     - 1.979 met
     - 0.9736 met
   * - hd3
     - <= -60
     - dBc
     - -68.63 met
     - -69.27 met
     - -70.12 met
     - -79.09 met
   * - hd3_low_supply_hot
     - <= -60
     - dBc
     - -68.63 met
     - -69.27 met
     - -70.12 met
     - not run

11. Assist disconnected
=======================

``make assist-off`` runs the integrator and distortion benches at ss_cold
on the project and on a copy patched by sweeps/assist_off.patch, whose
assisting capacitors are never connected to the integrator outputs (run of
commit 217d012 on 2026-12-24, when each integrator reset switch was one
gate, main OTA core extracted). With the assist off the shares fall to
about 1 %, settle_p2 reads 0.0951 % against 0.0997 % assisted, settle_p1
0.089 % against 0.082 %, and HD3 -74.59 against -74.16 dBc. At ss_cold,
with the present main OTA, the assist gains 0.007 % of settle_p1 and costs
0.005 % of settle_p2 and 0.4 dB of HD3: it does not carry the settling
there.

.. list-table::
   :header-rows: 1

   * - Figure
     - assisted
     - assist off
   * - integrator.settle_p2_pct
     - 0.099702
     - 0.095134
   * - integrator.settle_p1_pct
     - 0.081982
     - 0.088536
   * - integrator.static_p2_pct_per_v
     - 0.21008
     - 0.21003
   * - integrator.share_pct
     - 106.96
     - 1.1512
   * - integrator.share1_pct
     - 110.4
     - 1.1512
   * - integrator.share2_pct
     - 106.96
     - 1.8772
   * - distortion.hd3_dbc
     - -74.155
     - -74.594
   * - distortion.hd2_dbc
     - -103.22
     - -105.12
   * - distortion.out_mvppd
     - 796.41
     - 796.21

.. figure:: plots/assist_off_ss_cold.png

   Differential summing node of integrator 1 over the first three cycles
   after release at ss_cold, 45 % duty, with and without the assist (the
   same runs; ``make sweep-plots``). The assist cuts the kick at the start
   of p2, and the main OTA settles both within p2.

12. HD3 against output amplitude
================================

``make hd3-amplitude`` runs the distortion bench at tt with the input
amplitude swept, by ``signoff sim`` with no mismatch (run of commit 1c8a7db
on 2026-12-24, when each integrator reset switch was one gate, main OTA
core extracted, every other block on its schematic). HD3 rises by about 2
dB for each dB of output, as a cubic term does, and stays 10 dB inside the
limit at 1000 mVppd.

======================  =======  =======  =======  =======
Output (mVppd)          400.1    599.9    799.6    999.1
HD3 (dBc)               -84.10   -78.47   -73.69   -70.07
HD2 (dBc)               -98.09   -98.05   -100.14  -98.09
======================  =======  =======  =======  =======

.. figure:: plots/hd3_amplitude_tt.png

   HD3 of the fs/64 tone against the output amplitude at tt
   (``make hd3-amplitude``, then ``make sweep-plots``).

13. Views delivered
===================

The macro is delivered as the views below. The generated ones are built
from the committed sources by ``make views`` and ``make flow`` and are not
committed.

===============================  ===========================================  ==========================
View                             Files                                        Made by
===============================  ===========================================  ==========================
SPICE netlist of the macro       circuits/dalquad.sp and the block files      hand-written
Sequencer RTL                    rtl/sequencer.sv                             hand-written
Sequencer on kit cells (SPICE)   circuits/sequencer.sp                        scripts/sequencer_netlist.py
Main OTA core layout (GDS)       build/layout/main_ota.gds                    layout/main_ota.py
Main OTA core extraction         build/extracted/main_ota_merged.spice        Magic through signoff
Real-number model                model/dalquad.sv                             hand-written
Synthesised sequencer            build/flow/results/.../1_2_yosys.v           ``make flow``
Routed sequencer (DEF, GDS)      build/flow/results/.../6_final.def, .gds     ``make flow``
===============================  ===========================================  ==========================

14. Verification
================

Every row is judged by `signoff run signoff/dalquad.toml` at the corners
below, with 10 fixed-seed mismatch samples of the step bench at tt, and the
drawn core by `signoff run signoff/main_ota.toml` at the same corners.

==========  =======  ======  ======  =======  ======  =======
Corner      Process  Supply  Temp    Passive  vcm     vin_cm
==========  =======  ======  ======  =======  ======  =======
tt          tt       1.80 V  27 C    typical  0.90 V  0.80 V
ss_cold     ss       1.62 V  -40 C   high     0.81 V  0.60 V
ff_hot      ff       1.98 V  125 C   low      0.99 V  1.10 V
==========  =======  ======  ======  =======  ======  =======

Row hd3_low_supply_hot runs the distortion bench at ff_hot with the supply
at 1.62 V and vcm at 0.81 V, the corner where the switches' native devices
leak most and the main OTA's cascodes have the least headroom.

Each bench is a plain ngspice deck in benches/. The whole-circuit benches
(step, distortion, function, wakeup) run the macro with the sequencer as kit
cells at transistor level, drive it through 100 ohm per input and on vcm,
50 ohm on clk and 1 kohm on pd with 1 ns edges, and load it with the ADC's
kit-device switch and 2 pF MIM per side, closed while clk is high. Their
measurements read the macro's output over the nanosecond before the ADC's
switch opens, take the clock period from the recorded clock, and fail
unless ready rises once and stays high and the macro's gated clock rises
once in every clock cycle after it. The noise figure is an estimate from
.noise of frozen networks and analytic kT/C terms, because ngspice has no
periodic noise analysis.

Run time, from the same run (ngspice's analysis time from ``rusage all``,
one thread a run; scripts/run_times.py):

=============  ==========================  ==============  =================  ========
Bench          Run                         Simulated (us)  Analysis CPU (s)   s per us
=============  ==========================  ==============  =================  ========
step           ff_hot                      4.7             845                180
step           ss_cold                     4.7             884                188
step           tt                          4.7             813                173
step           tt_sample_1                 4.7             854                182
step           tt_sample_10                4.7             728                155
step           tt_sample_2                 4.7             819                174
step           tt_sample_3                 4.7             842                179
step           tt_sample_4                 4.7             826                176
step           tt_sample_5                 4.7             818                174
step           tt_sample_6                 4.7             767                163
step           tt_sample_7                 4.7             725                154
step           tt_sample_8                 4.7             679                144
step           tt_sample_9                 4.7             740                157
distortion     ff_hot                      9.5             1624               171
distortion     ff_hot_vcm_0.81_vdd_1.62    9.5             1229               129
distortion     ss_cold                     9.5             1806               190
distortion     tt                          9.5             1624               171
function       ff_hot                      5.4             776                144
function       ss_cold                     5.4             989                183
function       tt                          5.4             1029               191
wakeup         ff_hot                      6.5             1115               172
wakeup         ss_cold                     6.5             1239               191
wakeup         tt                          6.5             1201               185
integrator     ff_hot                      1.15            554                482
integrator     ss_cold                     1.15            648                563
integrator     tt                          1.15            605                526
model          tt                          2.56            455                178
=============  ==========================  ==============  =================  ========

The whole-circuit runs, the model bench's transistor step among them, took
129 to 191 s of CPU per simulated microsecond with the extracted core, the
integrator bench 482 to 563, and 421 CPU minutes in all, the distortion
run of hd3_low_supply_hot included. The whole of ``.ci/run`` took 4371 s
(72.9 minutes) of wall time on the 8-core design machine, against the
30-minute aim. The machine also ran HD3 sweeps at the crossings for most of
that time, and runs slower than earlier the same day: the step bench at tt
took 440 s of analysis in the sign-off run of commit d299d3e, when the
whole of ``.ci/run`` took 1955 s without the model, the sequencer's
benches, the flow and two of the faults.

15. Open items
==============

The items below are open. Each stands in signoff/pending with its figures,
and CI prints that list.

- Follower precharge (row precharge): 68.7 % at tt and 56.2 % at ff_hot
  against 80 %, after the attempts recorded in the design notes (Precharge
  within p1pc). The class-AB output stage slews on the 6 to 10 uA that the
  folded cascode gives its gate nodes.
- HD3 at ff, 125 C and 1.62 V (row hd3_low_supply_hot): HD3 fails there
  at -59.92 dBc against -60 dBc. The integrator reset switches no longer
  leak across Cint, which was worth 6 dB, and the rest is the main OTA's
  cascode headroom (next item).
- Main OTA cascode headroom: at ff, 125 C and 1.62 V the PMOS cascodes
  leave saturation at the top of the 800 mVppd swing, and the gain falls
  from 74.8 dB at zero to 66.1 dB at vcm +-0.2 V. Three ways of raising
  pmid kept them saturated but took the integrators' settling over its
  rows at tt and ss_cold (design notes, Cascodes out of saturation at ff,
  125 C and 1.62 V).
- CI wall time: 72.9 minutes in the sign-off run of section 5 against the
  30-minute aim. The rows need 421 CPU minutes of whole-circuit transients
  at that run's 129 to 191 s of CPU per simulated microsecond (about
  240 minutes at the 84 to 104 s of earlier runs), and the model's planted
  fault repeats the model bench after the rows. A longer maximum step, trtol=14, gear
  integration and device bypass were run and dropped (design notes, Faster
  integration tried and dropped).
- CMFB capacitors in common centroid: drawn and dropped, because the
  integrators' p1 settling missed its row with them (design notes, CMFB
  capacitors in common centroid).
- Crossings (section 10): the main OTA's GBW on its bench, the precharge
  and the integrators' settling miss at three crossings each.
- Assist at ss_cold (section 11): the assist does not improve the settling
  there.
- The main OTA's CMFB start-up bench (main_ota_cmfb) has no row, so signoff
  does not run it; the macro's output common mode after wake-up is
  printed by the wakeup bench (outcm_error_mv).
