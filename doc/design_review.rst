.. ------------------------------------------------------------------
.. design_review.rst -- review findings and where each is tested
.. ------------------------------------------------------------------

=====================
Vigla design review
=====================

1 Findings on the plan
======================

The plan was reviewed before design work, and each finding below was shown
with a failing case. The table gives the fix that the design carries and the
test or run in this project that covers it. Rows marked *not built* name a
part that is still on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The search kept a trial bit while the replica was fast, so it
       truncated. At ss_cold the exact code 5.97 ended at 5, +2.3% from
       quantisation alone.
     - serious
     - The replica array is half an LSB smaller than the filter's at every
       code, so the search rounds.
     - Rows cutoff (every corner) and cutoff_mismatch (6 samples), cal
       bench. The model's code sweep is not built.
   * - DR2
     - Capacitance on the replica's ramp node (comparator input, junctions,
       floating units) ended the search 1 to 3 codes low at ss_cold.
     - serious
     - Active-RC replica: capacitance on its virtual ground and driven output
       does not enter the ramp.
     - Row cutoff at every corner, cal bench.
   * - DR3
     - Off-switch leakage of wide replica switches stole 3 to 6% of the
       0.8 uA ramp at ff_hot.
     - serious
     - The replica array has its own switches, ten times narrower, on the
       virtual-ground side.
     - Row cutoff at ff_hot, cal bench.
   * - DR4
     - A slow mirror gate delayed the ramp by 1.4 us, and the MSB was
       cleared at ff_hot (code 15, 2.40 MHz, ready high).
     - serious
     - No mirror. The replica settles in rep_amp's own time.
     - Row cutoff at every corner, cal bench.
   * - DR5
     - The logic ran on a free clock in power-down, about 14 uA on vddd.
     - serious
     - A latch-based clock gate stops the clock once the sequencer is off.
     - pd bench, which prints the vddd current with the clock running
       (ivddd_ua) beside the row figure.
   * - DR6
     - With en tied high through a supply ramp, the flops could start in the
       end state with ready high and a wrong code.
     - serious
     - The por cell resets vigla_ctrl until vddd has stayed above its
       threshold for about 1 us. Unused states go to reset.
     - bias bench (por_release_us on a supply ramp); logic bench with a
       random start is not built.
   * - DR7
     - An off PMOS over an off NMOS leaks like the smaller device. The
       macro leaked about 3.5 uA at ff_hot.
     - serious
     - Every branch that is off in power-down has a narrow header or footer
       in series, so two off devices of one type stack.
     - Row powerdown at ff_hot, pd bench.
   * - DR8
     - A 0.1 ns low pulse on en could reset some flops and not others.
     - minor
     - en passes a two-flop synchroniser, and every state change follows
       the synchronised value.
     - Logic bench with runt pulses, not built.
   * - DR9
     - The noise budget referred R2's noise through the wrong gain.
     - minor
     - Budget corrected to 15.4 nV/rtHz at 27 C.
     - Row noise at every corner, noise bench.
   * - DR10
     - The stability bench saw only one state of the ADC switch.
     - minor
     - Loop gains are taken with the switch held open and held closed.
     - Rows stability_dm and stability_cm, stab bench.

2 Cases from a second review
============================

A second reading of the plan raised five cases, none simulated at the time.
Each was run as the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - por had no release voltage. With a 1 ms ramp and en tied high,
       calibration could run at 0.7 V and keep a wrong code with ready high.
     - serious
     - por releases between the lowest supply at which calibration works and
       1.08 V at every corner.
     - por ramp runs, section 3.
   * - R2
     - rep_amp's offset counts twice in the ramp, and its slewing error too,
       taking the cutoff budget past 5%.
     - serious
     - Twice rep_amp's offset combined with the comparator's is held to
       3 mV at 3 sigma. The slewing error is budgeted at +0.64%.
     - Block mismatch runs of the replica, section 3.
   * - R3
     - The power-down row read vdda only, so por and the mixer's current
       into grounded OTA outputs went unjudged.
     - serious
     - ipd_ua is vdda plus the pins' current plus vddd with the clock held
       (por and leakage), at 18 dB. OTA outputs float in power-down.
     - Row powerdown, pd bench.
   * - R4
     - The cal bench removed its DC input at ready, so a slow tail after
       ready could not be seen.
     - serious
     - The DC input is held 13 us past enable. The settled value is the
       mean over the last 1 us of that phase, and the multitone follows.
     - Row wake, cal bench.
   * - R5
     - A clock gate opened by the synchronised en can never see en rise.
       Opened by raw en, a pulse can leave the analog part on with no clock.
     - serious
     - The synchroniser runs on the gated clock. The gate is enabled by raw
       en, either synchroniser flop or a sequencer that is not off, and pd
       is decoded from the sequencer state.
     - Logic runs in Verilator, section 3. The logic bench is not built.

3 Runs outside CI
=================

Each run below is a make target over decks kept in the project, outside
CI. The runs of the first circuit whose decks were not kept (por on 1 ms
and 10 us ramps at five corners with 20 seeds, replica and comparator
offsets with 20 seeds, the five-step search of the replica alone, the logic
in Icarus and Verilator) are no longer cited.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Run
     - Result
   * - R1, DR6
     - por alone on a 1 ms and a 10 us supply ramp, ``make por-ramp``
       (tt, ss_cold, ff_hot).
     - Release on the 1 ms ramp at 1.0159, 1.0104 and 1.0053 V, 1.04,
       0.97 and 1.37 us after the threshold. On the 10 us ramp the release
       comes at full supply, 15.6, 17.8 and 15.0 us after the ramp's start
       (3.7 us after the crossing at ff_hot, not looked into). No mismatch
       seeds were run.
   * - R2
     - rep_amp and StrongARM input offsets, ``make offsets`` (tt, 20
       fixed-seed samples).
     - On the present comparator all 20 samples finished. The StrongARM's
       sigma is 0.81 mV (-1.94 to +1.46 mV) and rep_amp's 0.29 mV (-1.01
       to +0.39 mV), so 3 sigma of the comparator with twice rep_amp's
       offset is 3.01 mV, at the 3 mV budget (Vigla design failures,
       section 43).
   * - R1, DR6
     - The whole macro with its logic on a 20 us supply ramp from 0 V with
       en tied to vddd (``make ramp CORNER=ss_cold`` and ``CORNER=ff_hot``,
       70 and 95 minutes beside other runs). Run on the project's
       extraction before its change of Vigla design failures, section 50.
       tt ran with the first circuit and an earlier replica window.
     - por_n released at full supply at both corners, 25.2 us (1.08 V) at
       ss_cold and 22.3 us (1.32 V) at ff_hot. ready rose at 31.75 and
       28.88 us with codes 6 and 24, the codes that the cal bench finds at
       those corners on a steady supply. At tt por_n released at 22.8 us
       and ready rose at 29.4 us with the cal bench's code.
   * - Crossings
     - Each block's shortest bench (stab, bias, gain with its replica
       search, recovery) at slow -40 C 1.08 V with bcs passives, fast
       125 C 1.08 V with wcs passives, slow 125 C 1.08 V and fast -40 C
       1.32 V (``make crossings``, on the extraction before section 50 of
       Vigla design failures). The gain bench at the last crossing was
       rerun with its own search shunt (``make crossings
       CROSSING_BENCHES=gain CROSSINGS=ff_cold_high CROSSING_CORES=1
       CROSSING_OUT=build/crossings_gain_ffc``, design failure 49).
     - The replica search ended at codes 25, 3, 3 and 25, so the code keeps
       three codes of room at the hot, low-supply crossings, where one code
       moves the cutoff by about 2.5%. Least DM margins 58.90, 69.92, 68.95
       and 59.44 deg, least CM 71.71 deg. Largest step error 0.234, 0.219,
       0.225 and 0.250 dB. Bias start-up 42.3, 42.1 and 49.3 ns. Recovery
       0.055, 0.255, 0.264 and 0.228 %. At fast -40 C 1.32 V the bias
       bench stopped on its supply ramp at the por's pbias node (design
       failure 51), which is on the pending list.
   * - Recovery at reltol 1e-4
     - The recovery bench at reltol 1e-4 with every case 6 us longer, on
       the OTA's schematic and on its extraction, at tt, ss_cold and ff_hot
       (``make recovery-fine RECOVERY_VIEW=--schematic`` and ``make
       recovery-fine``).
     - Every case settled. The worst error was 0.070 % on the schematic and
       0.063 % on the extraction, both with the outputs released from
       vdda, so the cycle of design failure 23 did not start at any corner.
   * - Cap-array plates
     - The open banks' plates pulled to a set level 0.7 us before the im3
       bench's record (``make im3-plates CORNER=ss_cold`` and ``make
       im3-plates CORNER=ff_hot PLATE_LEVEL=0.37``), and the leakage of one
       array with its switches off (``make plates``).
     - Leakage pulls the plates down, to 0.08 V at ss_cold and 0.37 V at
       ff_hot, where the switch's channel current from vg balances the
       junction. IM3 read -69.94 dBc at ss_cold with the plates at vss and
       -71.04 dBc at ff_hot with them at 0.37 V, against -69.85 and -72.15
       dBc in the sign-off of the same extraction, before design failure
       50. At ff_hot a pull to vss cannot hold, because the
       switch lifts the plates from their side within 20 ns.
   * - Node shunts in the stability bench
     - The stab bench at 1e8 and 1e12 Ohm of shunt on every node, at tt and
       slow -40 C 1.08 V with bcs passives (``make stab-shunts``).
     - Figures in design failure 48. 1e12 Ohm moves no margin by more than
       0.03 deg at tt against the 1e10 Ohm of CI.
   * - Open-loop OTA
     - One OTA in open loop on its schematic, the project's extraction and
       signoff's extraction at tt (``make openloop``).
     - After design failure 50 the two extractions agree: 267.99 and
       267.93 MHz, 62.20 deg and 53.86 dB. The schematic reads 294.49 MHz.

4 Review of the first circuit
=============================

The first circuit was read as netlists and run on clean clones. Each fault
below was shown by a run or a reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The filter alone, enabled, with vdda dipping to 0.3 V for 2 us, did
       not recover at ss_cold. Its output common mode cycled between 0.44
       and 0.94 V with a period near 4 us.
     - serious
     - The CMFB tail and the controlled output sinks were doubled, so the
       CMFB's range exceeds the pull-up change that the first stage causes.
       The dip now recovers at every corner. With the outputs released from
       vdda at ss_cold the cycle still started on the schematic of that
       time. On the present design every case settles at every corner, on
       the OTA's schematic and on its extraction, at reltol 1e-4 with each
       case 6 us longer (section 3, design failure 23).
     - Row recovery (project's own), recovery bench: outputs released from
       vss and from vdda and a supply dip, each within 1% of the
       undisturbed output, at every corner.
   * - F2
     - IM3 at ss_cold was -58.06 dBc against -60, with OTA2's loop gain at
       1 MHz at 39.5 dB.
     - serious
     - The same CMFB change. It was first checked on a filter-only
       two-tone deck at ss_cold, which was not kept. At ff_hot the
       feed-forward pair then left saturation at the output's low peak
       (-55.14 dBc). The CMFB's reference side is now twice its
       sense side and RLS is 72 um, so the outputs sit near vcm and the
       pair keeps its headroom (``make headroom``, Vigla design failures,
       section 44). The last clean-clone sign-off, with the im3 bench at a
       truncation tolerance of 1, reads -85.86, -70.24 and -72.78 dBc at
       tt, ss_cold and ff_hot (Vigla design failures, section 47).
     - Rows im3 and im3_stretch, im3 bench.
   * - F3
     - The ADC load's hold capacitors kept their last sample, so the OTA
       never supplied a sampling charge.
     - serious
     - Each hold capacitor is returned to the common mode through kit
       transmission gates in every hold phase, 2 ns clear of the sampling
       edges. The wake-up is judged at the ADC's sampling instants, because
       the reset kick has decayed by then (design failure 31).
     - stab, im3 and cal benches with the new load; tests of the sampled
       settling in tests/test_spectrum.py.
   * - F4
     - The powerdown row counted the logic's cells and interface buffers.
     - serious
     - The pd bench places vigla_core and the logic side by side. ipd_ua is
       vdda, the core's own vddd, and the current into inp, inn and vref.
       The whole macro is printed beside it as ipd_macro_ua. The bias
       cell's clamps now return to its footer node (design failure 28).
     - Row powerdown, pd bench. The 1 uA goal at ff_hot is not met.
   * - F5
     - The gain and bias benches reached their operating point only
       through ngspice's transient fallback.
     - serious
     - Every bench switches the fallback off with optran, so a failed
       operating point stops the run. The replica search starts each step
       in power-down and wakes as the logic does, with 1e11 Ohm of shunt
       (3e10 Ohm at fast -40 C 1.32 V), and sets 1e8 Ohm for the
       small-signal operating points after it. The stab bench sets
       1e10 Ohm and checks that every analysis opens a plot of its own
       (Vigla design failures, sections 40, 46, 48 and 49).
     - The logs of every bench; rows noise, step6 to step18 at every corner
       and step_mismatch with 10 samples, all given a value in the last
       clean-clone sign-off.
   * - F6
     - Stability was shown at code 16 and 0 dB only.
     - serious
     - The stab bench takes each OTA's DM and CM loop at codes 0, 16 and 31,
       at 0 and 18 dB, with the ADC switch open and closed, and rep_amp's
       loop at codes 0 and 31.
     - Rows stability_dm and stability_cm, stab bench; row
       ota_stability_dm on the drawn OTA, loop bench.
   * - F7
     - Four schematics were written by scripts, one of them into a path
       outside the project.
     - minor
     - The writers were removed. The schematics are the sources and are
       edited as schematics.
     - None needed.
   * - F8
     - cap_array's binary banks were single instances with m=2 to 16, which
       share one mismatch draw.
     - minor
     - Every unit is its own instance, 31 units and the fixed part per
       array.
     - Rows cutoff_mismatch and step_mismatch.
   * - F9
     - Runs that the documents cited had no kept decks.
     - minor
     - Kept decks with make targets (por-ramp, offsets, ramp, crossings,
       decide, headroom, strobes, shares, openloop, recovery-fine,
       stab-shunts, plates, im3-plates), section 3. Runs of
       decks that were not kept are no longer cited with figures.
     - Section 3.
   * - F10
     - The datasheet read por as a brown-out reset, the recovery row's dip
       as reaching vddd and the calibrated cutoff as holding over
       temperature. No bench runs those cases.
     - minor
     - The datasheet and README state each condition.
     - None needed.
