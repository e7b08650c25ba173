.. ==========================================================================
.. design_review.rst    review findings on the plan and how each is covered
.. ==========================================================================

===========================
Dalquad design review table
===========================

The plan was reviewed before design work by reviewers who had no part in it
(findings R1 to R13), and a second reading of the plan and the
specification gave three more cases (S1 to S3). The first whole circuit was
then reviewed in the same way (findings V1 to V8). The table below gives each
failing case, its severity, the fix taken and the test or run that covers
it. A run named here is a bench of signoff/dalquad.toml; its figures are in
the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain 4 and a 1 MHz Butterworth at 20 MHz need branch sums near
       0.9 Cint, so the single-branch assist bound Cs/Cint <= 0.5 cannot
       hold in both integrators.
     - fatal
     - Bound dropped. Ratios from the exact z-domain loop (Cin 20, C1 5,
       Cint 30, C2 14, CQ 13 units, 0.833 and 0.900 Cint), assisting
       capacitors sized for a share of the net charge.
     - scripts/capacitor_ratios.py; step bench (cutoff); integrator bench
       (assist_share)
   * - R2
     - Assisting one branch leaves the main OTA the other branch's charge
       and moves the cutoff 3 to 6 %.
     - fatal
     - Each assisting capacitor is split in the ratio of its integrator's
       branches (40 + 10 and 28 + 26 units), each part sampling the opposite
       signal of its branch.
     - integrator bench (share of each integrator); step bench; make
       assist-off at ss_cold, recorded in the datasheet (there the assist
       gains 0.007 % of settle_p1 and costs 0.005 % of settle_p2)
   * - R3
     - The main OTA's p1 load was in no budget; weak followers leave 3 to
       5 % on C2 at ss_cold.
     - serious
     - Assisting input plates driven by the followers only; GBW budget set
       into the p1 load; follower precharge judged directly.
     - main_ota bench (gbw_mhz); aux_ota_step bench (precharge);
       integrator bench (settling_p1)
   * - R4
     - Stability shown only in p2; in p1pc the first OTA is almost
       unloaded and its loop crosses several times higher.
     - serious
     - Every loop measured in every phase network. p1pc read 54 to 56 deg,
       so each main OTA output carries 0.25 pF of compensation.
     - stability bench (main, common-mode and follower margins)
   * - R5
     - Headroom is tightest hot with low resistors, not only at ss_cold.
     - serious
     - Wide-swing cascode bias from replicas that track the overdrive.
     - main_ota bench at ff_hot (main_ota_gain); make crossings, which
       runs every block bench and the step bench at ss and ff, 125 C,
       1.62 V and at the passive corners, recorded in the datasheet with
       its misses listed in signoff/pending
   * - R6
     - Flops on the free-running clock take about 2 uA in power-down at
       ff_hot.
     - minor
     - The clock is stopped by pd ahead of every flop, and the
       synchroniser is held in reset.
     - wakeup bench (ipd_ua, powerdown stretch row at ff_hot)
   * - R7
     - The settling residual at ss_cold is 0.44 % against 0.1 % with the
       GBW stated at tt.
     - minor
     - GBW budget stated at ss_cold into the p1 load.
     - integrator bench at ss_cold, 45 % and 55 % duty (settling_p1,
       settling_p2)
   * - R8
     - OTA noise integrated only to 10 MHz reads about five times low.
     - minor
     - The OTA terms are integrated from 1 kHz to 10 GHz, so that they fold
       into the Nyquist band; the figure is reported as an estimate.
     - noise bench; measure/tests/test_noise.py (folding of a known white
       source)
   * - R9
     - Frozen networks have no operating point, and ngspice falls back to a
       transient one with a saturated OTA.
     - serious
     - DC paths across every floating capacitor, printed operating points,
       and a transient from the operating point; the noise post also fails
       on nodes more than 50 mV from vcm.
     - stability and noise benches (stability_operating_point,
       noise_operating_point); test cases with a saturated operating point
   * - R10
     - The follower's input range and the main pair's tail are short at
       ss_cold.
     - serious
     - Follower with a native input pair, folded into PMOS cascodes; main
       pair 80/0.5 LVT.
     - aux_ota bench (aux_gain_error and aux_offset over vcm +-0.25 V);
       main_ota bench (main_ota_tail)
   * - R11
     - The wake-up bench had no defined settled value.
     - serious
     - Run to 6.5 us; the settled value is the mean of the tail from 4.5 to
       6.0 us after release.
     - wakeup bench; measure/tests/test_wakeup_tones.py
   * - R12
     - Ca1 carries vin_cm and would inject common-mode charge each cycle.
     - minor
     - Ca1's input plates facing the filter input are shorted in p2a, as
       Cin's are in p2.
     - step and function benches at ss_cold and ff_hot
   * - R13
     - A short step record biases gain and cutoff; a cross-coupled C1 gives
       a gain of 2.
     - minor
     - 1.75 us before and after the step; C1 wired like Cin.
     - step bench; measure/tests/test_filter.py (truncated record)
   * - S1
     - The input plates of Cin and C1, shorted in p2 and tied to nothing,
       leave the summing nodes of integrator 1 without a common-mode
       reference.
     - serious
     - C1's input plates go to vcm in p2; only Cin's are shorted. The gain
       stays Cin/C1.
     - step bench (gain); stability bench (sum_cm of each network)
   * - S2
     - Where a branch sum exceeds Cint, the main OTA takes back the assist
       charge before p2a ends, and no row sees it.
     - serious
     - Both branch sums are kept under Cint (0.833 and 0.900), p2a is cut
       to about 1.7 ns, and a row of the project's own fails under 50 %.
     - integrator bench (assist_share); scripts/assist_share.py
   * - S3
     - Supply rising with pd low leaves the sequencer in any state.
     - serious
     - The ports table requires pd high until vdd is in range; the flops
       are reset by pd.
     - sequencer_ramp bench (ramp with pd held, then the wake-up count);
       sequencer bench (supply start from unknown state with pd alone
       defined, logic_bench and logic_reset)
   * - V1
     - The first followers copied the output with -10 to -13 % gain error,
       so the assisting capacitor stored an error charge as large as the
       net charge, integrator 2 got 17 to 46 % of its charge from the
       assist, and at ss_cold the filter settled better with the assist
       disconnected.
     - serious
     - Follower rebuilt as a class-AB OTA in unity feedback (native
       folded-cascode input, Monticelli output), gain error <= 1 % and
       offset <= 3 mV over vcm +-0.25 V.
     - aux_ota bench (aux_gain_error, aux_offset); integrator bench
       (assist_share at every corner); make assist-off (ss_cold, recorded
       in the datasheet)
   * - V2
     - HD3 at ss_cold was -59.6 dBc against -60 dBc.
     - serious
     - V1; with the rebuilt follower no block needed a further change.
     - distortion bench at every corner (hd3)
   * - V3
     - Whole-circuit runs cost twice the planned CPU time, CI took 30.6
       minutes, and a loaded machine timed out a distortion run.
     - serious
     - Each long bench states its own time limit with its reason; the
       extracted core is simulated with its fingers merged, which brought
       its cost from 33 % to 3 % over the schematic core.
     - run times of the sign-off run in the datasheet; CI wall time
       (52.9 minutes with the model, the sequencer's benches, the flow and
       four planted faults, listed in signoff/pending)
   * - V4
     - The precharge figure was judged against the follower's own final
       value, which hid its gain error.
     - minor
     - The follower step bench judges the precharge against the follower's
       input.
     - aux_ota_step bench (precharge)
   * - V5
     - The gain was read after the bench ADC's switch had added its own
       charge, about 0.7 % of the output.
     - minor
     - The measurements read the macro's output over the nanosecond before
       the ADC's switch opens.
     - step bench; measure/tests/test_filter.py (a record whose ADC
       columns carry 0.7 % more gain)
   * - V6
     - The step measurement assumed a 20 MHz clock.
     - minor
     - The period comes from the recorded clock.
     - measure/tests/test_filter.py (synthetic records at 10 and 5 MHz)
   * - V7
     - Power-down current was 124 uA at ff_hot against the 2 uA stretch
       row, of unknown cause.
     - minor
     - A breakdown by block (make powerdown) found 26.5 uA in each first
       follower and 17.2 uA of 0.15 um PMOS leakage in the clock
       generator. The rebuilt follower has a supply switch, and the clock
       generator's PMOS are 0.18 um long.
     - wakeup bench (powerdown stretch row at ff_hot); make powerdown,
       recorded in the datasheet
   * - V8
     - HD3 -53.7 dBc at ff, 125 C, 1.62 V: the off reset switches' native
       devices leaked across Cint.
     - major
     - Reset switches as two gates with a vcm-held middle node; cascode
       headroom left open.
     - distortion bench (hd3_low_supply_hot)
