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
