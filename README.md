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
(RESULTS_RUN). Every figure comes from the schematic: no block is drawn or
extracted yet.

RESULTS_TABLE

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
