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
 inp/inn --> [Cin, Ca1] --> INTEGRATOR 1 --> [C2, Ca2] --> INTEGRATOR 2 --> output switches --> outp/outn
              ^              main OTA 1,                    main OTA 2,                  |
              |              followers 1                    followers 2, CQ              |
              +---------------------- C1 (gain 4 with Cin) <------------------------------+
 clk --> SEQUENCER (clock gate, reset, ready) --> CLOCK GENERATOR --> phases of every switch
 pd  --> BIAS (constant gm, start-up) --> main OTAs and followers       vcm --> CMFB, reset, plates
```

## 1. Results

The table below holds the figures of the sign-off run at the typical corner
(sign-off run of commit f0dc9d5 on 2026-12-23, `.ci/run` on a clean clone). Every figure comes from the schematic: no block is drawn or
extracted yet.

| Row | Limit | Unit | tt | ss_cold | ff_hot | mismatch |
|---|---|---|---|---|---|---|
| Passband gain, untrimmed | >= 11.7 and <= 12.3 | dB | 12.08 | 12.07 | 12.17 |  |
| Passband gain under mismatch, untrimmed | >= 11.7 and <= 12.3 | dB |  |  |  | 12.07 to 12.08 |
| Cutoff frequency (-3 dB), OTA core extracted | >= 0.97 and <= 1.03 | MHz | 1 | 0.9982 | 0.9953 |  |
| HD3, fs/64 tone at 800 mVppd output | <= -60 | dBc | -85.84 | -59.55 | -78.6 |  |
| Input-referred noise to 10 MHz, estimate from .noise | <= 200 | uVrms | 118.5 | 114.3 | 126.1 |  |
| Active power | <= 4 | mW | 2.303 |  |  |  |
| Output error 3 us after power-down release | <= 1 | % | 0.003333 | 0.003183 | 0.01218 |  |
| Model cutoff against transistors | <= 2 | % |  |  |  |  |
| Rejection of a 4.06 MHz tone against the passband, typical | >= 20 | dB | 23.32 |  |  |  |
| Rejection of a 4.06 MHz tone against the passband | >= 20 | dB | 23.32 | 23.41 | 23.33 |  |
| Main OTA loop phase margin, worst phase network | >= 60 | deg | 63.5 | 63.51 | 62.49 |  |
| Main OTA common-mode loop phase margin, worst phase network | >= 45 | deg | 88.5 | 93.74 | 85.53 |  |
| Auxiliary follower phase margin, worst load | >= 45 | deg | 52.22 | 54.98 | 70.82 |  |
| Bias start-up to 1% of final current | <= 700 | ns | 340.1 | 437.1 | 293.2 |  |
| Sequencer self-checking bench failures | <= 0 |  |  |  |  |  |
| Sequencer outputs unknown after reset | <= 0 |  |  |  |  |  |
| Sequencer setup slack, worst of slow and fast | >= 0 | ns |  |  |  |  |
| Sequencer hold slack, worst of slow and fast | >= 0 | ns |  |  |  |  |
| Sequencer routing violations | <= 0 |  |  |  |  |  |
| Two-tone IM3 at the band edge, model | <= -66 (stretch) | dBc |  |  |  |  |
| Power-down current, bench clock running | <= 2 (stretch) | uA |  |  | 124.1 |  |
| Switch on-resistance over vcm +-0.25 V and the input range | <= 600 | ohm | 382.3 | 389 | 377.5 |  |
| Clock ungated after pd falls, supply ramped with pd held | >= 17.5 and <= 18.5 | cycles | 18.03 | 18.04 | 18.02 |  |
| Integrators released after pd falls, supply ramped with pd held | >= 19.5 and <= 20.5 | cycles | 20.02 | 20.03 | 20.02 |  |
| ready held low through the supply ramp | <= 0.2 | V | 0.08086 | 0.1058 | 0.05258 |  |
| Frozen networks: operating point against a transient from it | <= 10 | mV | 9.3e-05 | 0.000574 | 4.4e-05 |  |
| Noise networks: operating point against a transient from it | <= 10 | mV | 0.000867 | 0.004339 | 0 |  |
| Main OTA input pair tail voltage | >= 0.15 | V | 0.2961 | 0.1644 | 0.4382 |  |
| Main OTA GBW into its heaviest p1 load | >= 80 | MHz | 98.58 | 109.8 | 84.22 |  |
| Main OTA DC gain at the ends of the output swing | >= 50 | dB | 77.6 | 73.36 | 76.27 |  |
| Follower precharge of its p1 load within p1pc | >= 80 | % | 92.22 | 81.82 | 78.93 |  |
| Share of each integrator's net charge delivered in p2a | >= 50 | % | 46.09 | 35.64 | 16.56 |  |
| Sampled value against its settled value in p1, 45 % and 55 % duty | <= 0.1 | % | 0.03754 | 0.1874 | 0.0264 |  |
| Charge transfer against its settled value in p2, 45 % and 55 % duty | <= 0.1 | % | 0.01725 | 0.1279 | 0.00845 |  |
| p1m after the precharge at 45 % clock duty | >= 13 | ns | 17.69 | 15.71 | 18.46 |  |
| Non-overlap from p1 to p2 | >= 0.5 | ns | 1.18 | 1.817 | 0.9119 |  |
| Non-overlap from p2 to p1 | >= 0.5 | ns | 1.265 | 1.989 | 0.9841 |  |

Figures at every corner, and the rows still open, are in doc/datasheet.rst
and signoff/pending.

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

The tools come with the design machine: ngspice, Yosys, the sky130A PDK
under PDK_ROOT, and signoff. .ci/run installs the Python packages of
requirements.txt into build/venv.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one for each bench of signoff/dalquad.toml |
| measure/ | Python measurements read by the benches, with their tests |
| scripts/ | the capacitor-ratio design, the assist model, the sequencer netlister |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
| tests/ | cases written for the tests |
