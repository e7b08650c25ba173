# Dalquad

Dalquad is a SKY130 hard macro that filters the differential voltage across a
processor core's current-sense shunt before a telemetry ADC. It is a fully
differential switched-capacitor Tow-Thomas biquad with a Butterworth response,
a 1.00 MHz cutoff at a 20 MHz clock and a passband gain of 4 (12.04 dB). Each
integrator's main OTA is assisted by a pair of class-AB followers, which
deliver most of the integration charge through an assisting capacitor at the
start of the transfer phase (switched-current assisting) and precharge the
next stage's sampling capacitors (precharging). It runs from 1.62 to 1.98 V
over -40 to 125 C.

```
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
```

## 1. Results

The table below holds the worst figure of each row at each corner from the
sign-off run of commit 4fe83d5 on 2026-12-24 (`.ci/run` on a clean clone,
SIGNOFF OPEN), with the source of each. The main OTA core is drawn
(layout/main_ota.py), and every bench that holds it simulates its Magic
extraction (capacitance only, fingers merged). The other blocks (bias,
switches, followers, clock generator, and the sequencer as kit cells) are on
their schematics. The real-number model is compared with the transistors by
its own bench, the sequencer is checked in Icarus and routed by the stock
OpenROAD flow, and all four planted faults were caught. In the same run
signoff/main_ota.toml passed DRC, LVS, pex and its row, loop_margin
(SIGNOFF PASS). The rows of the macro that miss are the follower precharge
and HD3 at ff, 125 C and 1.62 V (-59.92 dBc against -60 dBc), and the run
took 72.9 minutes against CI's 30-minute aim; all three are listed in
signoff/pending. The datasheet, doc/datasheet.rst, gives the
figures behind each row.

| Row | Limit | Unit | tt | ss_cold | ff_hot | mismatch | Source |
|---|---|---|---|---|---|---|---|
| Passband gain, untrimmed | >= 11.7 and <= 12.3 | dB | 12.03 | 12.04 | 12.01 |  | transistors, OTA core extracted |
| Passband gain under mismatch, untrimmed | >= 11.7 and <= 12.3 | dB |  |  |  | 12.02 to 12.03 | transistors, OTA core extracted |
| Cutoff frequency (-3 dB), OTA core extracted | >= 0.97 and <= 1.03 | MHz | 0.9974 | 0.9988 | 0.9996 |  | transistors, OTA core extracted |
| HD3, fs/64 tone at 800 mVppd output | <= -60 | dBc | -73.71 | -73.74 | -81.05 |  | transistors, OTA core extracted |
| Input-referred noise to 10 MHz, estimate from .noise | <= 200 | uVrms | 123.6 | 120.9 | 129 |  | transistors, OTA core extracted |
| Active power | <= 4 | mW | 2.493 |  |  |  | transistors, OTA core extracted |
| Output error 3 us after power-down release | <= 1 | % | 0.00609 | 0.004306 | 0.002358 |  | transistors, OTA core extracted |
| Model cutoff against transistors | <= 2 | % | 0.3658 |  |  |  | model against transistors |
| Rejection of a 4.06 MHz tone against the passband, typical | >= 20 | dB | 23.39 |  |  |  | transistors, OTA core extracted |
| Rejection of a 4.06 MHz tone against the passband | >= 20 | dB | 23.39 | 23.37 | 23.35 |  | transistors, OTA core extracted |
| Main OTA loop phase margin, worst phase network | >= 60 | deg | 67.7 | 67.82 | 65.63 |  | transistors, OTA core extracted |
| Main OTA common-mode loop phase margin, worst phase network | >= 45 | deg | 92.44 | 92.88 | 91.91 |  | transistors, OTA core extracted |
| Auxiliary follower phase margin, worst load | >= 45 | deg | 63.78 | 64.4 | 66.37 |  | transistors, OTA core extracted |
| Bias start-up to 1% of final current | <= 700 | ns | 239.1 | 331.9 | 203.2 |  | transistors, OTA core extracted |
| Sequencer self-checking bench failures | <= 0 |  | 0 |  |  |  | logic simulation |
| Sequencer outputs unknown after reset | <= 0 |  | 0 |  |  |  | logic simulation |
| Sequencer setup slack, worst of slow and fast | >= 0 | ns | 7.592 |  |  |  | routed sequencer |
| Sequencer hold slack, worst of slow and fast | >= 0 | ns | 0.167 |  |  |  | routed sequencer |
| Sequencer routing violations | <= 0 |  | 0 |  |  |  | routed sequencer |
| Two-tone IM3 at the band edge, model | <= -66 (stretch) | dBc | -100.4 |  |  |  | model |
| Power-down current, bench clock running | <= 2 (stretch) | uA |  |  | 0.688 |  | transistors, OTA core extracted |
| Share of each integrator's net charge delivered in p2a | >= 50 | % | 91.31 | 106.9 | 84.51 |  | transistors, OTA core extracted |
| Sampled value against its settled value in p1, 45 % and 55 % duty | <= 0.1 | % | 0.08276 | 0.0817 | 0.0347 |  | transistors, OTA core extracted |
| Charge transfer against its settled value in p2, 45 % and 55 % duty | <= 0.1 | % | 0.02153 | 0.09866 | 0.025 |  | transistors, OTA core extracted |
| HD3, fs/64 tone at 800 mVppd output, 1.62 V | <= -60 | dBc |  |  | -59.92 |  | transistors, OTA core extracted |
| Switch on-resistance over vcm +-0.25 V and the input range | <= 600 | ohm | 334.1 | 337.6 | 335.1 |  | transistors, schematic |
| Switch on-resistance at 125 C over vcm +-0.25 V and the input range | <= 600 | ohm | 425.9 | 527.8 | 335.1 |  | transistors, schematic |
| Clock ungated after pd falls, supply ramped with pd held | >= 17.5 and <= 18.5 | cycles | 18.03 | 18.04 | 18.02 |  | transistors, kit cells |
| Integrators released after pd falls, supply ramped with pd held | >= 19.5 and <= 20.5 | cycles | 20.02 | 20.03 | 20.02 |  | transistors, kit cells |
| ready held low through the supply ramp | <= 0.2 | V | 0.08086 | 0.1058 | 0.05258 |  | transistors, kit cells |
| Frozen networks: operating point against a transient from it | <= 10 | mV | 9.5e-05 | 0.000583 | 4.4e-05 |  | transistors, OTA core extracted |
| Noise networks: operating point against a transient from it | <= 10 | mV | 0 | 0.004372 | 1e-06 |  | transistors, OTA core extracted |
| Main OTA input pair tail voltage | >= 0.15 | V | 0.2961 | 0.1644 | 0.4382 |  | transistors, OTA core extracted |
| Main OTA GBW into its heaviest p1 load | >= 80 | MHz | 97.1 | 108.6 | 82.79 |  | transistors, OTA core extracted |
| Main OTA DC gain at the ends of the output swing | >= 50 | dB | 77.6 | 73.36 | 76.27 |  | transistors, OTA core extracted |
| Follower gain error over vcm +-0.25 V | <= 1 | % | 0.04676 | 0.02827 | 0.4195 |  | transistors, schematic |
| Follower offset at vcm | <= 3 | mV | 0.4979 | 1.142 | 0.132 |  | transistors, schematic |
| Follower precharge of its p1 load within p1pc | >= 80 | % | 68.72 | 90.78 | 56.2 |  | transistors, schematic |
| p1m after the precharge at 45 % clock duty | >= 13 | ns | 17.73 | 15.68 | 18.45 |  | transistors, schematic |
| Non-overlap from p1 to p2 | >= 0.5 | ns | 1.186 | 1.826 | 0.8978 |  | transistors, schematic |
| Non-overlap from p2 to p1 | >= 0.5 | ns | 1.288 | 1.979 | 0.9736 |  | transistors, schematic |

Figures at every corner, the crossings, the power-down breakdown and the
assist-off comparison are in doc/datasheet.rst; the rows still open are in
signoff/pending.

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on the design
machine. It runs the benches in signoff/ at the corners of the
specification, with mismatch where it is asked for, and judges each figure
against the locked limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending.

## 3. Commands

Build every generated view and run the whole circuit at the typical corner:

    make typical

Build everything, run the measurement tests and run `signoff run` on each
configuration in signoff/ (this is what CI runs, through .ci/run):

    make test

The generated views are the sequencer's netlist, the main OTA core's GDS
(drawn by layout/main_ota.py with KLayout's Python module) and its
extraction (Magic's, through `signoff extract`, with each multi-finger
device merged back by scripts/merge_fingers.py). None of them is committed.

The sequencer through the stock OpenROAD flow, with its synthesised netlist,
routed DEF and GDS in build/flow (the flow bench runs the same script):

    make flow

Sweeps that run outside CI, each writing its results into build/sweeps/ for
the datasheet:

    make crossings       every block bench and the step bench at the crossings of supply, temperature and passives
    make assist-off      integrator and distortion benches at ss_cold with and without the assist
    make powerdown       supply current of each block in power-down at ff_hot
    make hd3-amplitude   distortion bench at tt over four output amplitudes

Datasheet pictures, after a sign-off run and the sweeps (plots need matplotlib):

    make plots
    make sweep-plots
    make layout-plot

The tools come with the design machine: ngspice, Yosys, Icarus Verilog,
OpenROAD and its flow scripts under FLOW_HOME, KLayout with its Python
module, Magic and netgen (used by signoff), the sky130A PDK under PDK_ROOT,
and signoff. .ci/run installs the Python packages of
requirements.txt into build/venv.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the macro and its command bench, with their tests |
| tb/ | the sequencer's self-checking testbench and reset test in Icarus, with the bench script |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| layout/ | the KLayout script that draws the main OTA core |
| benches/ | ngspice decks, one for each bench of signoff/dalquad.toml and signoff/main_ota.toml |
| measure/ | Python measurements read by the benches, with their tests |
| scripts/ | the capacitor-ratio design, the assist estimate, the sequencer netlister, the finger merger, tables and plots |
| sweeps/ | the make targets that run outside CI, with their tests |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
| tests/ | cases written for the tests, and the planted faults |
