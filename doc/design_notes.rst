.. ==========================================================================
.. design_notes.rst    design failures met, with cause and fix
.. ==========================================================================

====================
Dalquad design notes
====================

Each note records a failure met while the first cut was designed: what was
seen, its cause and the fix. Figures name the run that showed them.

1. Filter
=========

1.1 ADC load trapped on the second integrator
---------------------------------------------

A scratch run of the whole loop with behavioural OTAs read the cutoff 1.2 %
low, and a fit of the held samples gave k2 and kQ both 15 % low. The ADC
starts tracking at the rising clock edge, about 2 ns before p2 ends inside the
macro, so it loaded the second integrator while its summing node was still
connected to C2 and CQ, and p2e trapped the disturbance on them. The output
ports are now driven through their own switches, from the follower in p1pc
and from the main OTA in p1m, and float in p2. The same run then gave k2 and
kQ within 0.3 % of design.

1.2 Assist pulse taken back by the main OTA
-------------------------------------------

A linear model of one integrator (branch sum 0.88 Cint, assisting capacitor
1.5 to 2 Cint, main OTA transconductance 1.5 to 3 mS) gave an assisted share
of 60 to 76 % when p2a lasts 2 ns, and 45 to 69 % when it lasts 4 ns, because
the main OTA draws back the charge that the assisting capacitor has
delivered once the output passes its final value. p2a was cut to about
1.7 ns at tt, and the integrator bench measures the share in the circuit.

1.3 Follower gain error against the assist
------------------------------------------

The first followers copied each integrator output through native devices
almost open loop, with a gain error of -10 % at tt and -13 % at ss_cold.
The output plate of the assisting capacitor was then held about 0.1 y away
from the output, and in band that error charge is as large as the net
charge of a cycle. Integrator 2 received only 17 to 46 % of its charge from
the assist, and at ss_cold the filter settled slightly better with the
assist disconnected. The follower was rebuilt as a class-AB OTA in unity
feedback (note 5.7). Schematic runs of the integrator bench with the new
follower gave shares of 82 to 110 % and settle_p2 of 0.073 % at ss_cold,
and the distortion bench -75.9 dBc at ss_cold against -59.6 dBc before.

1.4 Sampling in p1 at ss_cold
-----------------------------

The integrator bench read settle_p1 of 0.156 % at ss_cold against the
project's 0.1 % (0.049 % at tt, 0.018 % at ff_hot; schematic runs of the
integrator bench with the rebuilt follower). CQ samples the second
integrator's output after the second follower pair has delivered the C2
part of Ca2, and within p1pc the follower has not yet precharged CQ, C1 and
the ADC, so main OTA 2 starts p1m with a kick of about 30 mV. Seven
recorded variants of the follower were run on the integrator bench at
ss_cold: twice the output current, a wider output stage, zero resistors
of 30 and 20 um, twice the tail with narrow natives, and 5 um natives gave
0.156 to 0.167 %; a native booster coupled onto the output PMOS gate gave
0.073 % at ss_cold but 0.177 % at tt and 0.160 % at ff_hot. None was kept. With
the drawn core and its inputs balanced (note 8.2) the row reads 0.082 %
at ss_cold, 0.088 % at tt and 0.047 % at ff_hot.

2. Switches and clocks
======================

2.1 LVT transmission gate dead at mid-rail
------------------------------------------

An LVT pair of 2/0.15 and 4/0.35 read 12 kohm at 0.9 V at ss, 1.62 V and
-40 C, and even 16 um devices read 1.3 kohm. A native nfet_03v3_nvt 6/0.5 in
parallel keeps the gate under 400 ohm across vcm +-0.25 V at every corner
(tgate bench).

2.2 Kit delay cells in the clock generator
------------------------------------------

The first clock generator was built of kit standard cells. Its drivers and
delay cells hold many parallel fingers, and a transient of the generator
alone cost about 25 s of CPU per simulated microsecond. It was rewritten in
plain static CMOS, one device per position, with long-channel inverter pairs
as delays.

2.3 Power-down leakage of the clock generator
---------------------------------------------

A breakdown of the power-down current by block at ff_hot (make powerdown)
found 17.2 uA in the clock generator with static inputs. Every gate whose
output sits low leaked through its 0.15 um PMOS, about 185 nA per um at ff
and 125 C against 1.25 nA per um at 0.18 um. All static-gate PMOS are now
0.18 um long and 1.4 times wider, and the delay stages and complement
pre-drivers were retuned so that every gap, lead and width stays within
0.06 ns of its former value at the three corners. The clock generator now
draws 0.27 uA in power-down.

2.4 Switch resistance at ss, 125 C and 1.62 V
---------------------------------------------

The crossing runs read 605 ohm for the switch at ss, 125 C and 1.62 V,
where the native device loses drive with temperature. Its width went from
6 to 7 um, which gives 528 ohm there, and row tgate_ron_hot keeps the case
at 125 C on every corner.

2.5 Reset switches leaking across Cint
--------------------------------------

At ff, 125 C and 1.62 V (vcm 0.81 V, low passives) the distortion bench
read HD3 of -53.7 dBc against -60 dBc with the main OTA core extracted
(``signoff sim`` of the distortion bench at ff_hot with vdd 1.62 V and vcm
0.81 V, commit 894fd94), and -53.3 dBc with the core on its schematic. Each
integrator reset switch, across Cint, was one transmission gate with the
native device of 2.1. Off, that device leaks 12 nA at this corner when its
output side is 0.2 V under vcm, 0.75 nA at 0.1 V under and 0.14 nA above
vcm, and the OTA integrates that current on Cint in every phase. With the
reset switches built as the LVT pair alone the schematic core read
-65.6 dBc, and with the native device taken out of every switch
-59.4 dBc, so the other switches keep theirs. The LVT pair alone also
raised settle_p2 at ss_cold on the schematic core from 0.106 to 0.116 %.
Each reset switch is now two gates in series whose middle node is held at
vcm while the reset is off (circuits/reset_switch.sp), which keeps the
capacitance that the summing node and the output saw and sends the leakage
into vcm. With it the integrator bench on the extracted core reads
settle_p1 0.083 % and settle_p2 0.022 % at tt, and 0.082 and 0.099 % at
ss_cold (sign-off run of commit 4fe83d5), against 0.088, 0.021, 0.082 and
0.0997 % in the sign-off run of commit d7a1ebe. The distortion bench at ff,
125 C and 1.62 V reads -59.92 dBc in the same run, 0.08 dB short of the
row, and the main OTA's cascode headroom (4.10) sets the rest: on the
schematic core with the LVT-pair reset switches HD3 read -65.6 dBc with the
present pmid and -80.8 dBc with pmid raised by a 4/1 device.

3. Sequencer
============

3.1 Counts skipped at ff and 125 C
----------------------------------

The supply-ramp bench of the sequencer, at transistor level from the kit's
cell netlists, ungated the clock after 16 cycles instead of 18 at ff_hot,
and ready never rose: the counter jumped from 9 to 12 and from 17 to 20.
The synthesised gate that stops the clock (a nor2b_1) drove all nine clock
pins, and its slow edge let the counter's fast paths race the clock. A kit
clock buffer (clkbuf_4) now drives the flops and the clock gate, and the
bench counts 18 and 20 cycles at tt, ss_cold and ff_hot.

3.2 Filter clock stopped for 16 cycles after release
----------------------------------------------------

The step bench at tt (sign-off run of the commit that parked the follower's
down-side gate at vss) read a gain of 12.36 dB against 11.7 to 12.3: the
held output froze at -181 mV from 1.6 to 2.35 us while clk ran. The saved
sequencer nodes showed the counter at its release count of 18 jump to 31 at
one clock edge, with a steady 0 on the D pins of the three flops that rose;
it then wrapped to 0, and the clock gate, enabled by count[4] alone, stopped
the gated clock until the count reached 16 again. The same deck with
trtol=1 counted correctly, so the upset came from the solver's time step of
about 0.25 ns across the buffered clock edge rather than from the logic; it
also came and went with the simulator's compatibility mode and the saved
vectors. trtol=1 cost 2.8 times the run time (742 s against 263 s), which
would put one distortion run past its 30-minute limit. Two changes make the
filter independent of such an upset: the clock gate's enable is now
count[4] or the sticky released flop, so that no state of the counter can
stop the clock after release, and every whole-circuit measurement fails
unless the gated clock rises once in each clock cycle after ready rises and
ready stays high. The step bench at tt then read 12.071 dB and 1.00015 MHz,
against 12.076 dB and 1.0002 MHz with trtol=1 and the old enable. The count
skips of note 3.1 may have had the same numerical cause; the clock buffer
stays, as it does no harm.

The ten mismatch samples of the same bench then lost one run: in sample 5
the gated clock ran for 11 cycles and ready never rose, so the counter had
left its count before release, where the sticky enable does not help. The
generated netlist carried no wiring, so a flop's output reached the D pins
of its neighbours within one time step of the clock edge. With gear
integration the sequencer alone showed the same fault (counts 1 to 3 and 9
to 11). Each internal net of the generated netlist now carries an estimated
wire load of 1.5 fF plus 0.5 fF for each pin after the first, and with them
the sequencer alone counts 0 to 18 under gear integration.

In the whole circuit the wire loads were not enough: samples 1 and 4 then
released 1.0 and 1.3 us late after counter skips, and read 12.25 and
11.87 dB. The time-step control judges each step by the charge error
against chgtol, 10 fC by default, while a kit cell's internal node holds
about 2 fC, so a flop could switch inside one step unseen. With
chgtol=1e-15 both samples released at 1.05 us and read 12.083 and
12.078 dB, for about 10 % more run time (303 and 327 s against 300 s).
Every whole-circuit bench and the sequencer's supply-ramp bench now set
chgtol=1e-15.

4. Main OTA
===========

4.1 Low gain from LVT folding sources
-------------------------------------

LVT PMOS folding sources reach only 8 to 16 kohm at 0.3 V of drain-source
voltage, which gave 48 to 55 dB. The sources are standard-threshold devices
(three to four times the output resistance), and each PMOS cascode has a
20 uA gain booster. The main_ota bench reads 75 to 79 dB at the three
corners.

4.2 Cascode gate following its source
-------------------------------------

On the high-impedance booster output the cascode gate followed the folding
node through Cgs, which cost about 10 deg of margin. Each cascode gate has
0.1 pF to vdd.

4.3 Slow booster settling
-------------------------

Boosters at 5 uA with 0.2 pF left a 10 ns tail of 0.7 % small-signal and 3 %
on a large step. They run at 20 uA with 0.1 pF.

4.4 Power-down leakage of the sources
-------------------------------------

LVT PMOS folding sources drew 1.24 uA at ff_hot with their gates at vdd.
Standard-threshold sources draw 8 nA.

4.5 Common-mode error set by the CMFB reference
-----------------------------------------------

The switched-capacitor CMFB copies its reference's error to the outputs. A
plain sink replica gave 7 to 17 mV from the tail mirror's drain voltage and
single-finger model bins. The reference is now a one-eighth half-circuit
replica in the same bin, and the output common mode is within 2 mV.

4.6 Margin of the first OTA in p1pc
-----------------------------------

In p1pc the first OTA's output is almost unloaded, because C2 hangs on the
follower, so its loop crossed at 400 to 550 MHz with 54 to 56 deg (stability
bench, all three corners). Each output now carries 0.25 pF of MIM, and the
stability bench reads 62.5 deg or more.

4.7 Common-mode injection read as differential margin
-----------------------------------------------------

With the extracted core the stability bench read 13 deg for the main loop
at tt. It ran the differential and common-mode injections in one AC run,
which is exact only for a perfectly symmetric OTA, and the extracted core
is not. Each injection now has its own AC run, and the bench reads 61 deg
on the same netlist.

4.8 Margin lost to the extracted folding nodes
----------------------------------------------

The extraction adds about 45 fF to each folding node, most of it coupling
from the contact straps inside the device arrays, and with the rebuilt
followers, whose input capacitance is half the old one, main OTA 1 in p1pc
read 59.6 deg at ff_hot. A larger compensation capacitor bought 1 deg for
each 0.05 pF and took GBW into the heavy p1 load below 80 MHz at ff_hot.
A res_high_po of 1.2 kohm in series with each 0.25 pF compensation
capacitor places a zero near 0.5 GHz, which raised the margin to 65.6 deg
at ff_hot on the extracted core and left GBW unchanged.

4.9 Run time of the per-finger extraction
-----------------------------------------

Magic extracts each finger as its own transistor, 145 against 52 in the
schematic, and a whole-circuit step at tt took 610 s of analysis time
against 460 s with the schematic core. The fingers of each device are now
merged back into one multi-finger instance after extraction
(scripts/merge_fingers.py), which keeps every parasitic capacitor and took
474 s. signoff's pex check holds the merged netlist against the schematic
and Magic's capacitance.

4.10 Cascodes out of saturation at ff, 125 C and 1.62 V
-------------------------------------------------------

At ff, 125 C and 1.62 V the 1.5/1 triode device puts pmid 0.51 V under
vdd, 0.27 V more than the folding sources need, and leaves each PMOS
cascode 0.13 V of drain-source voltage against its 0.21 V saturation
voltage with the output at 1.00 V (DC run of the schematic core). On the
main_ota bench at that corner the gain falls from 74.8 dB to 66.1 dB with
the outputs at vcm +-0.2 V (``signoff sim`` at commit 894fd94, extracted
core), and in the whole circuit the summing-node error at the
end of p2 has a cubic part of 1.58 mV at the 380 mV peak output (schematic
core). Raising pmid alone left HD3 there at -53.8 dBc (3/1 and 4/1 devices,
and 4/1 with 50 um cascodes), because the reset switches set it (2.5).

Three changes that keep the cascodes saturated were run, each with pmid
raised by a 3/1 device (0.37 V under vdd at ff, 125 C, 1.62 V and 0.29 V
at ss_cold, leaving the cascodes 0.25 V against 0.18 V). The sources'
output conductance rises at the lower drain voltage (12 to 21 uS at ff_hot)
and takes signal current from the cascodes, so the 3/1 device alone cost
1.3 % of GBW, which the main OTA's bench at ff_hot with high passives
cannot spare. With the tail at 300 uA and the sources at 200 uA (same
current density) GBW rose 3.6 % over the present core, HD3 at ff, 125 C
and 1.62 V read -77.3 dBc with the reset switches as the LVT pair alone,
and the core passed DRC, LVS and pex, but the integrator bench read
settle_p1 0.111 % at tt and settle_p2 0.115 % at ss_cold. With 290 and
195 uA it read 0.111 and 0.111 %, and with the old currents 0.101 and
0.103 % (extracted cores, reset switches of 2.5). None was kept. The
headroom stays an open item in signoff/pending, and so does the HD3 row at
that corner, 0.08 dB short with the reset switches of 2.5.

5. Followers
============

5.1 Input range at 1.62 V and -40 C
-----------------------------------

NMOS-input and flipped-voltage-follower designs had no headroom at the low
end of vcm +-0.25 V at ss_cold. The follower copies its input with native
devices and senses its output with common-gate devices.

5.2 Native DIBL
---------------

A native source follower against a native diode differed by 112 mV at
ff_hot. A native cascode holds the follower at the diode's drain voltage.

5.3 Quiescent current running away
----------------------------------

The class-AB control current came from a gate-voltage difference between a
native and a PMOS sense device, and at ff_hot it ran to 0.25 to 1.5 mA. It
is now set as a difference of mirrored currents, with the PMOS sense device
mirrored from a diode tied to the output, which leaves a fixed 6 uA in the
class-AB pair.

5.4 Second topology dropped after the whole-circuit run
-------------------------------------------------------

A second follower, with an HVT output PMOS, diode level shifts on both drive
nodes, unit-finger mirrors and a one-shot that bypasses its hold resistor
after power-down, met every block target but precharge at the ss, 125 C,
1.62 V crossing (76.6 %) and cut the power-down current at ff_hot from
17.7 uA to 3.6 nA. In the whole circuit (sign-off run of the commit that
added it) four of the ten mismatch samples of the step bench failed, one
with no output at all (-101 dB), and HD3 fell to -39.2 dBc at ff_hot and
-73.5 dBc at tt. A second DC state that its anti-latch device does not
remove under mismatch was taken as the cause, and the first topology was
restored, with the change of 5.5. Those runs came before the fix of note
3.2, and the second topology was not run again after it, so some of these
failures may have been the counter upset of that note rather than the
follower. Its file is in the history of the project.

5.5 Slow wake-up of the follower
--------------------------------

The follower's down-side gate was clamped to the output level in
power-down and afterwards fell to its working level at about 0.45 V/us,
pulled only by a 2/10 sink of about 0.2 uA, which held the startup row at 850 ns at
ss_cold. It now parks at vss, and the diode from the output lifts it within
tens of ns; the startup bench reads 437 ns at ss_cold, 340 ns at tt and
293 ns at ff_hot.

5.6 A margin read at the wrong load
-----------------------------------

Scratch loop-gain runs that changed the load with alterparam in a loop read
73 deg at 6 pF; one instance per load gave 42 deg. The bench keeps one
instance per load, and the compensation has zero resistors.

5.7 Follower rebuilt as a class-AB OTA
--------------------------------------

The follower is now a native-NMOS pair folded into LVT PMOS cascodes with a
unity NMOS mirror, driving a class-AB output stage with Monticelli
control and Miller compensation. The native pair keeps its tail 0.41 V
above vss at the 0.56 V end of the range at ss_cold, and both native drains
sit at the same voltage, so their DIBL gives no offset. Three failures were
met on the way. A PMOS mirror load was pushed towards triode at ff_hot,
where the LVT output PMOS needs only about 0.18 V of gate-source voltage,
and gave 3.6 to 9 mV of offset, so the pair was folded into cascodes. A
1:2 mirror turned the change of tail current over the input range into
0.26 % of gain error and 1.6 mV of offset at tt, so the mirror is unity
with separate current sources. The LVT class-AB device leaked 0.25 uA at
ff_hot in power-down, so it is 1 um long and pbias is clamped. The follower
bench reads a gain error of 0.05 % at tt and 0.42 % at ff_hot.

5.8 Power-down current of the first followers
---------------------------------------------

The power-down breakdown at ff_hot found 26.5 uA in each first follower:
the 50/0.35 LVT output PMOS leaked with its gate at vdd, and the sense
devices, parked at vss with their sources on the output, pulled the output
to 0.32 V and drew current from vcm through the switches. The rebuilt
follower has a standard-threshold supply switch above its output PMOS and
holds its output at its input, and the wake-up bench read 17.6 uA for the
whole macro at ff_hot against 124 uA.

5.9 Precharge within p1pc
-------------------------

The follower step bench reads a precharge of 68.7 % at tt and 56.2 % at
ff_hot against the project's 80 % (90.8 % at ss_cold; sign-off run of
commit d299d3e), judged against the value that the load must reach.
The output slews: the class-AB stage is driven through its two gate nodes
by the folded cascode's 6 to 10 uA, and the Miller capacitors hold those
nodes back. Scratch runs of the follower
step and follower benches at tt and ff_hot, one variant each:

- a larger tail (12 and 17 um natives): 70.4 % at tt, 57.4 and 57.9 % at
  ff_hot;
- smaller or single Miller capacitors and other zero resistors: 67 to 69 %
  at tt, 54 to 58 % at ff_hot;
- compensation at the cascode nodes: 56.5 to 74.3 % at tt;
- an ideal current of up to 40 uA into both gate nodes while the output
  lags its input by more than 30 mV (measurement only): 99.7 % at tt and
  84.5 % at ff_hot, which is the reach of a slew booster here;
- transistor boosters driven from the input and the sensed output through
  coupling capacitors: at best 88.0 % at tt and 69.4 % at ff_hot, with the
  gain error up to 0.79 % and the offset to 2.4 mV.

None meets the row at ff_hot without the booster's ideal current, and the
row stays open with the present follower's figures.

6. Bias
=======

6.1 NMOS-type core starved at ss_cold
-------------------------------------

The PMOS diode of an NMOS-type constant-gm core needs about 1.3 V at ss_cold
and 1.62 V, which left the degenerated NMOS about 0.2 V. The core is of the
PMOS type, with 0.67 V on the degenerated device.

6.2 Start-up latch woke in the run state
----------------------------------------

On a supply ramp the latch's output rose with vdd through its coupling
capacitance, so the latch came up in the run state with the core off. A
device that sets the latch whenever the core is off was added; ramps of
10 ns, 1 us and 100 us start at every corner and crossing.

6.3 Power-down leakage of short PMOS switches
---------------------------------------------

A 0.84/0.15 PMOS in the power-down inverter leaked 145 nA at ff_hot. Every
PMOS switch is 0.5 um long, and the bias draws 0.9 nA in power-down.

7. Benches
==========

7.1 Floating nodes of frozen networks
-------------------------------------

With 10 Gohm across each Cint, the input pair's gate current and switch
leakage held the summing nodes 25 to 130 mV off the outputs, and a transient
from the operating point carried the same leak, so the comparison did not
see it. The stability and noise benches use 100 Mohm paths, far below every
crossover, and the noise bench also fails when a node is more than 50 mV
from vcm.

7.2 Switch noise read low
-------------------------

The kit's MOS models give 0.3 to 0.9 of kT/C behind a closed switch in
.noise. The noise bench takes every switch's noise as the analytic 4kT/C
term and subtracts the devices' own from the networks.

7.3 One reference copy that misbehaved
--------------------------------------

The first integrator bench compared each sample with a copy clocked five
times slower. Its long phases let one output of the first integrator drift
0.17 V, so the reference was not a settled copy of the fast one. The bench
now reads each copy against its own static values, and each copy has its
own vcm and input resistors with the macro's decoupling, because through
shared nodes one copy's p2a disturbed the other's p1 sampling by 0.3 %.

7.4 Gain read through the bench ADC's switch
--------------------------------------------

The whole-circuit measurements read the bench ADC's held value, which
carries the charge that the ADC's own switch injects when it opens, about
0.7 % of the output. They now read the macro's output over the 1 ns that
ends 1 ns before clk falls, while the ADC's switch is still closed. A single
point is not used because ngspice's trapezoidal steps leave an alternation
of about 20 uV from one point to the next, which moved HD3 at tt between
-72 and -93 dBc as the point moved. The step bench at tt read 12.029 dB and
1.0000 MHz this way against 12.076 dB and 1.0002 MHz from the ADC.

7.5 Clock period assumed
------------------------

The step and tone measurements assumed a 20 MHz clock, so at 10 and 5 MHz
they still printed a cutoff near 1 MHz. The period now comes from the
recorded clock, and a measurement that finds fewer than nine edges or a
period more than 1 % off the median fails.

7.6 Faster integration tried and dropped
----------------------------------------

To bring the whole-circuit runs back under the CI budget, the step bench
at tt was run with a 2 ns maximum step, with trtol=14 and with gear
integration. The maximum step changed nothing, because the clock edges
set the step, and gear ran more than twice as long. trtol=14 cut the
analysis time by 38 % but moved the gain by 0.08 dB and the cutoff by
0.5 %, so the default is kept.

ngspice's device bypass (``.option bypass=1``), which skips a device's
evaluation while its terminal voltages move less than the tolerances, was
run on the step deck of the sign-off run of commit d299d3e at tt, cut to
2.2 us. It took 119 s of analysis against 150 s without it, but its
sampled output differed by up to 1.3 mV on 210 mV (0.6 %) within 0.6 us of
the release, so bypass stays off.

8. Layout
=========

8.1 Drawing faults of the main OTA core
---------------------------------------

The first drafts of layout/main_ota.py failed on the following, each
fixed in the script. Local interconnect did not cover every mcon, because
mcon and licon pitches differ (ct.4). Dummy gate pads stood 0.12 um from
their tied strips on metal 1. The script's own check, which refuses to
write a GDS when two nets touch, caught gate stubs drawn across diffusion,
an output route on metal 3 over the vss bottom plates, and a switch well
that overlapped a vss ring. Via arrays at L-shaped crossings came too
close, and a crossing with no room still received a cut. LVS found opens
where straps stopped short of the guard-ring taps.

8.2 Pedestal from unequal input capacitance
-------------------------------------------

With the main OTA core first extracted, the integrator bench (signoff
sim, one run a corner) read settle_p2 of 0.132, 0.220 and 0.122 % and
settle_p1 of 0.320, 0.240 and 0.237 % at tt, ss_cold and ff_hot, against
0.024 and 0.039 % at tt with the same core on its schematic. A fit with a
constant term, run on the recorded waveforms outside the measurement,
found a constant 50 to 65 uV on the second summing node each cycle and 35
to 110 uV between each output and the plate that samples it in p1; the
first cycles after the release, with outputs of 30 to 70 mV, made most of
the p1 figure. Three variants of the extracted core at tt (twice the
booster current, booster inputs four times as wide, a tenth of the lead
resistance) read 0.117, 0.110 and 0.117 % for settle_p2. Scratch runs on
edited copies of the extracted netlist then located the cause: with every
parasitic capacitor of the core made equal between its two halves the
figures were 0.023 and 0.079 %; with only those of inp and inn made equal,
0.021 and 0.087 %; with those of the clocks, the CMFB capacitors, the
boosters or the outputs made equal, no better than 0.089 %. inp had 12.6 fF
of wiring capacitance against 10.5 fF for inn: its gate strap runs 0.4 um
under the guard-ring rung and under the folding-node buses, while inn's
strap lies in open field. The common-mode charge that the switches put on
the summing nodes therefore left a differential residue each cycle. inn's
strap now has a metal-1 apron under a vss plate of metal 2 over a tap
strip, which brings the two inputs to 12.76 and 12.79 fF; the integrator
bench then read settle_p2 of 0.021, 0.0997 and 0.027 % and settle_p1 of
0.088, 0.082 and 0.047 %.

8.3 CMFB capacitors in common centroid
--------------------------------------

The CMFB capacitors were redrawn with each one split into two equal units
(4.9 um and 3.49 um squares), the p and n units of each pair on the
diagonals of two cross-quads, with trunks of equal length on both sides.
The core passed DRC, LVS and pex (42.40 x 113.29 um) and the loop margins
moved by less than 0.3 degrees, but the integrator bench at tt (signoff
sim, one run, redrawn core extracted, the rest schematic) read settle_p1 of
0.127 % against 0.088 % with the mirrored plates, and
0.127 to 0.199 % over five orders of the CMFB's metal-2 lines. The worst
value falls in the second cycle of the 45 % duty copy, where the output is
31 mV and a near-constant 20 to 40 uV between CQ's held charge and the
output sets the ratio. Swapping parasitic capacitances between the two
extractions in scratch copies of the netlist brought it back to 0.093 %
only with the old output and cmfb couplings, and to 0.104 % with the old
unequal coupling of the cmref trunk onto outp, so the mirrored drawing's
figure seems to rest on couplings that partly cancel. The mirrored plates
are kept, and the common-centroid drawing waits for the core's remaining
unequal couplings (ncas to outp 1.15 fF against 2.44 fF to outn, for
example) to be evened out.

9. Model
========

9.1 Sequencer left unknown in the model
---------------------------------------

The sequencer's flops clear on the rising edge of pd, as the kit's
asynchronous-reset flops are modelled. A model testbench that held pd high
from time zero gave no edge, and ready stayed unknown. The model bench
raises pd 10 ps after time zero, and the sequencer's testbenches start pd
unknown, so that pd alone resets the logic as it does at a supply start.

9.2 Model record ahead of the bench clock
-----------------------------------------

The step measurement rejected the first model record because its gated
clock rose before the bench clock crossed mid-supply. Points were stamped
at the start of a simulation step and sampled half a step later. The
model's logic clock now lags the recorded clock by one step, as the clock
buffer does in the macro, and points are recorded in the middle of a step.

9.3 MIM unit read as zero
-------------------------

ngspice's wrdata writes a complex AC vector as two columns of one name,
and the reader kept the imaginary column, which is zero. The OTA deck now
writes real() of the capacitor's current.

9.4 Schematic core brought back by an include
---------------------------------------------

circuits/integrator.sp includes circuits/main_ota.sp, so a deck that
included the filter's files after the sign-off netlist would have put the
schematic core back over the extracted one. The model bench inlines the
deck's includes and leaves out every file that defines a cell of the
sign-off netlist.

9.5 Integrators left charged in power-down
------------------------------------------

The first model cleared its integrators at the next rising edge of the
gated clock while reset was high. With pd asserted while running, the
clock stops at once and the states were kept, while in the macro the reset
switches short every Cint as soon as reset rises. The model now clears
both integrators on the rising edge of reset. The output port keeps its
value, as it does on the bench ADC's capacitors with p1m open.

10. Sequencer logic and flow
============================

10.1 Unknown read from a concatenation in Icarus
------------------------------------------------

The reset test first counted 211 unknown outputs on outputs that were all
0 or 1: Icarus 13 returns true for $isunknown of a concatenation of nets
whatever their values. Each output is now tested on its own.

10.2 Testbench stalled after the first release
----------------------------------------------

The self-checking testbench read the release time in the same time step
in which its monitor wrote it, so the wait for the next check came out
negative and the run stopped advancing. The check now waits 1 ps first
and fails if no release was recorded.

10.3 Clock cells held apart from the supply
-------------------------------------------

The RTL's clock buffer and clock gate were first marked dont_touch for the
flow. The flow then left both out of the global power connection
(ODB-0383), and clock tree synthesis stopped (ODB-0370). Neither cell is
marked now.

10.4 Clock buffer removed by placement
--------------------------------------

Timing-driven global placement removes buffers before it starts, and it
took out the RTL's clkbuf_4 (RSZ-0026). The flow runs global placement
without timing, which costs a block of 43 logic cells nothing, and the
clock tree is built below the buffer as in the RTL.

10.5 Slack of each corner
-------------------------

This OpenROAD has no corner option on report_worst_slack, and the flow's
own report gives the worst of both corners to two decimals. A hook after
the final report writes the worst setup and hold slack of each corner,
and the flow script checks them against the flow's metrics.
