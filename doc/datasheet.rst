.. ------------------------------------------------------------------
.. datasheet.rst -- Vigla channel-select filter macro datasheet
.. ------------------------------------------------------------------

====================================
Vigla channel-select filter macro
====================================

1 Description
=============

Vigla is the I-path channel-select filter of a zero-IF automotive broadcast
receiver, an analog macro on IHP SG13G2 with sg13_lv devices only. One fully
differential active-RC Tow-Thomas biquad gives a second-order Butterworth
low-pass response with a 2.0 MHz cutoff and 0, 6, 12 or 18 dB of passband
gain. Both integrators use a two-stage OTA with feed-forward zero
compensation. A feed-forward transconductor from the inputs to the outputs
places a left-half-plane zero on the second pole, so the OTA needs no Miller
capacitor and keeps its loop gain high at the band edge.

The cutoff is calibrated at every wake-up. A replica active-RC integrator,
whose current is set by vref across its resistor, ramps for 32 clock cycles,
and a StrongARM comparator then compares the ramp with vref. A five-step
binary search in the control logic sets the 5-bit code of the filter's
capacitor arrays from these decisions. In power-down every bias is off, the
logic's clock is gated and the macro draws only leakage.

The blocks and the signal path are shown below.

::

   mixer        gain_array        cap_array (C1)              cap_array (C2)
   1k/side  inp --[Rin(g)]--+--||--+      R2                  +--||--+
            inn             +-[Rq]-+  +--[R2]--+               |      |
                            +-[ota]---+        +----[ota]------+---> outp/outn
                            |                                  |     (ADC load)
                            +--------------[R3, crossed]-------+

   clk, en --> vigla_ctrl --> pd, pd_tune, code[4:0], rst_rep, strobe, ready
   vref -----> tune: rep_amp, Rrep, rep_array, StrongARM --> cmp
   bias (beta multiplier), vcm_gen (vdda/2), por (vddd) --> por_n

The main elements of the biquad are listed below. With R2 = R3 = R and
C1 = C2 = C the cutoff is 1/(2 pi R C), and Q = Rq/R.

.. list-table::
   :header-rows: 1
   :widths: 22 30 40

   * - Element
     - Value
     - Form
   * - R2, R3
     - 32 kOhm
     - rppd, R3 with a dummy switch
   * - Rq
     - 22.6 kOhm (Q = 0.707)
     - rppd with a dummy switch
   * - Rin at 0, 6, 12, 18 dB
     - 31.0, 15.04, 7.04, 3.03 kOhm
     - rppd array, switches at the virtual-ground end
   * - C1, C2
     - 2.49 pF nominal, 0.72 to 1.32 of it in 31 steps of 1.94%
     - cap_cmim, 5-bit binary array with a fixed part

2 Pins
======

The macro has the pins below. Digital pins swing between vss and vddd.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdda
     - supply
     -
     - analog supply
   * - vddd
     - supply
     -
     - logic supply, tied to vdda on the board
   * - vss
     - ground
     -
     - common ground
   * - inp, inn
     - analog input
     - vdda
     - differential input from the mixer (1 kOhm per side), common mode vdda/2
   * - outp, outn
     - analog output
     - vdda
     - differential output to the ADC sampling load
   * - vref
     - analog input
     - vdda
     - reference of the replica and the comparator, 0.30 V
   * - clk
     - digital input
     - vddd
     - 32 MHz reference clock
   * - en
     - digital input
     - vddd
     - 1 = active, 0 = power-down. Asynchronous, synchronised inside
   * - gain0, gain1
     - digital input
     - vddd
     - passband gain, {gain1, gain0} = 00, 01, 10, 11 for 0, 6, 12, 18 dB.
       Not synchronised, and no calibration is needed after a change
   * - code0 to code4
     - digital output
     - vddd
     - capacitor code of the last calibration, code4 the MSB
   * - ready
     - digital output
     - vddd
     - 1 once the code is final and the output has settled

3 Operating conditions
======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdda and vddd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 32
     -
     - MHz
   * - Reference, vref
     -
     - 0.30
     -
     - V
   * - Source resistance, per side
     -
     - 1
     -
     - kOhm
   * - Load per side, ADC sampling switch and cap_cmim at 32 MHz
     -
     - 1
     -
     - pF

The transistor figures of section 4 are judged at the three corners below.
Mismatch samples are drawn at tt with fixed seeds. The passives follow the
kit's worst-case (wcs) and best-case (bcs) resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 18 20

   * - Corner
     - Process
     - vdda, vddd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 125
     - bcs

4 Electrical characteristics
============================

The table below holds every row of the specification and the project's
recovery row, with its limit and its figure at each corner. The figures come
from one sign-off of a clean clone (``bash .ci/run``, which runs
``signoff run signoff/vigla.toml`` and ``signoff run signoff/ota.toml``),
from the bench named in the last column, unless a note says otherwise. That sign-off ended SIGNOFF PASS on both
configurations. An empty cell is a corner at which the row is not judged. A
figure outside its
limit, or a run that gave none, is marked unmet.

The source column names the view that gave the figure:

* extracted: every analog block on transistors, the OTA from the project's
  extraction of its layout (fingers merged, capacitance only) and the other
  cells from their schematics
* signoff extraction: the OTA alone, extracted by signoff
* model: the real-number model, with parameters from block runs at the
  corner
* RTL: vigla_ctrl simulated as RTL (Verilator and Icarus)
* routed: vigla_ctrl after the stock OpenROAD flow

.. sign-off figures, kept in this table only

.. list-table::
   :header-rows: 1
   :widths: 14 34 14 12 12 12 12 10

   * - Row
     - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
   * - cutoff
     - Cutoff after calibration
     - 1.9 to 2.1 MHz
     - 2.0174
     - 1.9700
     - 1.9781
     - extracted
     - cal
   * - cutoff_mismatch
     - Cutoff after calibration, 6 mismatch samples
     - 1.9 to 2.1 MHz
     - 2.0086 to 2.0525
     -
     -
     - extracted
     - cal
   * - im3
     - In-band IM3 at 0 dB gain, two tones of 0.4 Vppd at 0.8 and 0.9 MHz
     - at most -60 dBc
     - -85.86
     - -70.24
     - -72.78
     - extracted
     - im3
   * - im3_stretch
     - In-band IM3, stretch goal (gates nothing)
     - at most -66 dBc
     - -85.86
     - -70.24
     - -72.78
     - extracted
     - im3
   * - noise
     - Input-referred noise at 500 kHz and 18 dB gain, source resistance
       excluded
     - at most 25 nV/rtHz
     - 15.81
     - 14.63
     - 18.28
     - extracted
     - noise
   * - step6
     - 6 dB step at 200 kHz against 0 dB
     - 5.6 to 6.4 dB
     - 5.999
     - 6.022
     - 5.975
     - extracted
     - gain
   * - step12
     - 12 dB step at 200 kHz against 0 dB
     - 11.6 to 12.4 dB
     - 11.999
     - 12.066
     - 11.926
     - extracted
     - gain
   * - step18
     - 18 dB step at 200 kHz against 0 dB
     - 17.6 to 18.4 dB
     - 17.998
     - 18.154
     - 17.830
     - extracted
     - gain
   * - step_mismatch
     - Largest gain-step error, 10 mismatch samples
     - at most 0.4 dB
     - 0.006 to 0.065
     -
     -
     - extracted
     - gain
   * - wake
     - Wake-up, en to ready and output within 1% with a DC input
     - at most 10 us
     - 6.532
     - 6.532
     - 6.532
     - extracted
     - cal
   * - power
     - Active power
     - at most 3 mW
     - 1.788
     -
     -
     - extracted
     - cal
   * - powerdown
     - Power-down current of the analog macro
     - at most 2 uA
     - 0.214
     - 0.197
     - 1.359
     - extracted
     - pd
   * - printed
     - Power-down current of the macro with its logic
     - none (uA)
     - 0.910
     - 0.826
     - 2.814
     - extracted
     - pd
   * - function_tt
     - Calibrated response inside its mask, whole macro with logic
     - at least 0 dB
     - 0.972
     -
     -
     - extracted
     - cal
   * - function
     - Calibrated response inside its mask, whole macro with logic
     - at least 0 dB
     - 0.972
     - 0.977
     - 0.924
     - extracted
     - cal
   * - stability_dm
     - Least differential phase margin of every amplifier loop
     - at least 55 deg
     - 63.5
     - 59.6
     - 67.6
     - extracted
     - stab
   * - stability_cm
     - Least common-mode phase margin of every CMFB loop
     - at least 45 deg
     - 79.2
     - 78.4
     - 83.8
     - extracted
     - stab
   * - ota_stability_dm
     - Differential phase margin of one OTA in an integrator's feedback
       network, worst code and gain
     - at least 55 deg
     - 63.5
     - 59.6
     - 67.6
     - signoff extraction
     - loop [#ota]_
   * - startup
     - Bias start-up from en or a supply ramp, to within 5% of final
     - at most 400 ns
     - 53.0
     - 45.4
     - 35.9
     - extracted
     - bias
   * - recovery
     - Output back within 1% of its undisturbed value after outputs held
       at either rail and a dip of vdda alone to 0.3 V, with vddd held
     - at most 1 %
     - 0.143
     - 0.169
     - 0.042
     - extracted
     - recovery
   * - model_cutoff
     - Model cutoff against the transistors at the same corner and code
     - within +-3 %
     - +1.054
     - +1.095
     - +1.625
     - model and extracted
     - model
   * - logic_bench
     - Failures of the self-checking logic bench around the model
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - logic_reset
     - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - flow_drc
     - Routed logic, DRC violations
     - 0
     - 0
     -
     -
     - routed
     - flow
   * - flow_setup
     - Worst setup slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 19.28
     -
     -
     - routed
     - flow
   * - flow_hold
     - Worst hold slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.091
     -
     -
     - routed
     - flow
   * - logic_leakage
     - Logic leakage from the typical Liberty, with the interface cells
     - none (nW)
     - 46.2
     -
     -
     - routed
     - flow

.. [#ota] From ``signoff run signoff/ota.toml``, which ended SIGNOFF PASS.

The cutoff is the -3 dB frequency against the 200 kHz gain, taken from a
multitone after calibration. The mask of rows function_tt and function holds
the gain within 1 dB of the setting at 200 kHz, within -2 to +1 dB of it at
1 MHz, and at least 20 dB below it at 8 MHz. The noise figure is an estimate
from .noise with the ADC's sampling switches held closed, because ngspice has
no periodic noise analysis. Power-down current is taken with en low, the
clock running and 18 dB set, so that the mixer sees the lowest input
resistance. The model's cutoff is compared at 0 dB and at the code that the
transistors' own replica search found.

The crossings of the ranges (slow transistors at -40 C and 1.08 V with bcs
passives, fast at 125 C and 1.08 V with wcs passives, slow at 125 C and
1.08 V, fast at -40 C and 1.32 V with bcs passives) are run outside CI with
``make crossings``. There the replica search ends at codes 25, 3, 3 and 25,
the least DM margin is 58.90 deg, the largest gain-step error 0.250 dB,
bias start-up at most 49.3 ns and recovery error at most 0.264 %, on the
extraction before its last change. The bias bench at the last crossing is an
open item (section 7).

5 Calibration and power-down timing
===================================

On a supply ramp from 0 V, por holds vigla_ctrl in reset until vddd has
passed about 1.01 V (``make por-ramp``). por does not detect a brown-out:
after vddd dips to 0.3 V and comes back, it gives no new reset. In reset pd
is high, ready is low and the code is 16. en may rise at any time after
that, or be tied high, in which case calibration starts when por releases.

The wake-up sequence is listed below in cycles of the 32 MHz clock. Every
output of vigla_ctrl is registered, and each change falls on a rising edge.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Phase
     - Cycles
     - Action
   * - Enable synchroniser
     - 2 to 3
     - en passes two flops, and pd falls on the third rising edge after en
   * - Bias start
     - 16
     - bias, vcm_gen and both OTAs start, and rst_rep holds the replica in
       reset
   * - Search step, five times, MSB first
     - 35 each
     - The trial bit is set (code 16 at the first step) and goes to the
       filter's arrays. rst_rep is high for 2 cycles, the replica integrates
       for 32 cycles (1.000 us), and strobe is high for 1 cycle. The
       comparator latches its decision on the rising strobe, and the bit is
       kept when the ramp has passed vref
   * - Settle
     - 16
     - pd_tune is high, so the replica and the comparator are off. The
       final code holds
   * - Ready
     -
     - ready rises on the 210th rising edge after en, 6.53 to 6.56 us
       after it

The wake figure of section 4 is measured by the cal bench from en to the
later of ready and the output within 1% of its final value, with a DC input
held. The code pins follow the search, so they are valid only while ready is
high. The code found at a wake-up is held until the next one, so the cutoff
then follows temperature. To recalibrate after a large temperature change,
cycle en.

A falling en is synchronised in the same way, and on the third edge pd and
pd_tune rise and ready falls. The clock gate then stops the logic's clock
once the sequencer is off and both synchroniser flops are low. If en falls
during the search, the code returns to 16. If it falls after the search, the
code pins keep the last code until the next search starts. A runt pulse on
en is seen either as a whole power-down or not at all. The gain bits
go straight to the gain arrays and can change at any time.

With en tied high through a 20 us supply ramp from 0 V (``make ramp``),
por_n is released only at full supply, 25.2 us after the ramp starts at ss_cold and
22.3 us at ff_hot, and ready rises at 31.75 and 28.88 us with codes 6 and
24, the codes of a wake-up on a steady supply.

6 Typical characteristics
=========================

The curves below are at tt. ``make datasheet`` draws them with
scripts/datasheet_figures.py from the outputs of ``make model-sweeps
CORNER=tt``, ``make noise-density`` and ``make wake-trace``, and it runs
those targets first when their outputs are missing. The curves were
drawn before the extraction change of Vigla design failures, section 50, and
not again after it.

6.1 Response over the codes
---------------------------

The cutoff at 0 dB and the gain at 200 kHz at every code and gain setting
are shown below. They come from the model with the parameters that the model
bench fitted at tt (``make model-sweeps CORNER=tt``), and the same figures
are tabulated in Vigla real-number filter model, section 4. The codes span
1.50 to 2.76 MHz, and code 14 gives 2.0007 MHz in the model's transient. The
gain at 200 kHz stays within 0.034 dB of its setting at every code.

.. image:: response_codes.png
   :alt: cutoff and 200 kHz gain against the capacitor code, from the model
   :width: 80%

6.2 IM3 against tone amplitude
------------------------------

The worst IM3 of two tones at 0.8 and 0.9 MHz, at 0 dB and code 16, is
shown below against the amplitude of each tone. It comes from the model with
its noise off (``make model-sweeps CORNER=tt``). The model reads -91.35 dBc
at 0.4 Vppd, where the im3 bench on transistors gives -85.86 dBc at tt
(section 4), so the curve's level is the model's and reads 5.5 dB low. The
model's only nonlinearity is a cubic term fitted to OTA2's static transfer
(Vigla real-number filter model, section 4.2).

.. image:: im3_amplitude.png
   :alt: IM3 against tone amplitude, from the model
   :width: 80%

6.3 Noise density
-----------------

The noise density at 18 dB is shown below, referred to the input and at the
output, from 10 kHz to 20 MHz. It comes from a .noise sweep on transistors,
in the extracted view of section 4 and at the code that the replica search
found (13), from ``make noise-density`` (``signoff sim benches/outside_ci.toml noise_density
--corner tt --samples 0``). The mixer's resistance is noiseless, and the
ADC's sampling switches are held closed as in the noise bench. The same run
gives 15.81 nV/rtHz at 500 kHz, the noise bench's figure. The input-referred
density falls to 15.4 nV/rtHz near 1 MHz, and it rises above the cutoff
because the gain falls there.

.. image:: noise_density.png
   :alt: input-referred and output noise density against frequency
   :width: 80%

6.4 Wake-up sequence
--------------------

A wake-up of vigla_ctrl around the model, with a DC input of 0.1 V at 0 dB,
is shown below (``make wake-trace``, benches/logic/vigla_wake_tb.sv, in
Verilator). The comparator decides from the model's cutoff at each trial
code against 2.0 MHz, in place of the replica. The model runs with its
default parameters, so the final code (14) is the model's and not a
transistor figure. ready rises 6.548 us after en.

.. image:: wake_sequence.png
   :alt: en, pd, pd_tune, rst_rep, strobe, cmp, ready, code and output over a wake-up
   :width: 90%

6.5 OTA layout
--------------

The drawn OTA with its CMFB is shown below (``make plot``, from
``build/layout/ota.gds``). Its input and feed-forward pairs are
common-centroid with dummies. ``signoff run signoff/ota.toml`` found no DRC
error and an LVS match, on 36933 um².

.. image:: ota_layout.png
   :alt: layout of the OTA with its common-mode feedback
   :width: 100%

7 Open items
============

The items below stand on the pending list (``signoff/pending``). None of them
is a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 24 70

   * - Item
     - State
   * - Power-down goal
     - The 2 uA limit is met. A goal of 1 uA at ff_hot is not, because each
       OTA leaks about 250 nA through its wide header and common-source
       devices, rep_amp about 200 nA and por 220 nA.
   * - Power-on reset on a fast ramp
     - At fast transistors, -40 C and 1.32 V with bcs passives the bias
       bench stops on its 1 us supply ramp (``make crossings``), so bias
       start-up has no figure there. The kit's quasi-static model of the
       0.15/280 um start-up leaker drives one of its nodes to -3.9 V on that
       ramp. A leaker in eight segments runs that case through but stops
       the por's own 10 us ramp run at tt, so it was not taken into the
       cell. Every row is met at the three corners, and the crossings'
       benches meet their rows at the other three crossings.
   * - Offset budget
     - Over 20 samples (``make offsets``) 3 sigma of the comparator's offset
       with twice rep_amp's is 3.01 mV, at the 3 mV budget of the cutoff.
       The cutoff rows with mismatch are met.
