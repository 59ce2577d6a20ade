.. ------------------------------------------------------------------
.. model.rst -- real-number model of the biquad and its results
.. ------------------------------------------------------------------

================================
Vigla real-number filter model
================================

1 Model
=======

``model/vigla_filter.sv`` is a real-number SystemVerilog model of the
Tow-Thomas biquad. It works on differential voltages with the element values
of one side, and it integrates four states with a fixed forward-Euler step of
10 ps (timescale 1ns/1ps): the voltages across C1 and C2, and the internal
state of each OTA. It compiles in Verilator 5 with ``--timing`` and in Icarus
Verilog 13 (``-g2012``). Icarus warns that ``fc_hz`` is a real variable
driven from ``always_comb``, and runs more than 100 times slower than
Verilator, so the benches use Verilator.

Each OTA is a single pole with output compression. Its state follows
``du/dt = 2 pi fp (-A0 (vx + vn) - u)`` and its output is
``v = u - k3 u^3``, held below the turning point of the cubic so that the
output saturates. The virtual grounds follow from the states, ``vx1 = v1 - q1``
and ``vx2 = vout - q2``, and the node equations are

* ``C1 dq1/dt = -[(vin - vx1)/(Rs + Rin) + (-vout - vx1)/R3 + q1/RQ]``
* ``C2 dq2/dt = -(v1 - vx2)/R2``

with C1 = C2 = C_FIXED + code * C_UNIT. The crossed R3 appears as -vout.
Every resistor except the mixer's carries a white noise source of
sqrt(8kTR) differential, and each OTA an input noise source of OTA_NOISE. The
sources draw from a seeded xorshift generator (NOISE_SEED), so a run repeats
exactly. ``fc_hz`` is the -3 dB frequency against the 200 kHz gain of the
small-signal response of these same equations, found by bisection, and it
follows the code and gain inputs.

The ports are those that the logic testbench instantiates.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Type
     - Description
   * - vin
     - real in
     - differential input at the mixer, V
   * - gain
     - logic [1:0]
     - {g1, g0}: 0, 6, 12, 18 dB
   * - code
     - logic [4:0]
     - capacitor code
   * - pd
     - logic
     - power-down, active high. The states are cleared and vout is 0
   * - vout
     - real out
     - differential output, V. It stays 0 until START_NS after pd falls
   * - fc_hz
     - real out
     - cutoff at the present code and gain, from the model's equations

The parameters are listed below with their defaults. The model bench
overrides every one that a block run gives.

.. list-table::
   :header-rows: 1
   :widths: 22 16 50

   * - Parameter
     - Default
     - Meaning
   * - R_SOURCE
     - 1 kOhm
     - mixer resistance per side, noiseless
   * - R_IN_0DB ... R_IN_18DB
     - 31.0, 15.04, 7.04, 3.03 kOhm
     - gain array with its switch, per setting
   * - R2, R3, RQ
     - 32, 32, 22.6 kOhm
     - loop resistors, R3 and RQ with their dummy switches
   * - C_FIXED, C_UNIT
     - 1.79 pF, 48.25 fF
     - capacitor map, C = C_FIXED + code * C_UNIT
   * - OTA1_GAIN, OTA1_POLE_HZ
     - 2000, 200 kHz
     - OTA1 gain near DC and its pole
   * - OTA2_GAIN, OTA2_POLE_HZ
     - 2000, 200 kHz
     - OTA2 gain near DC and its pole
   * - OTA_CUBIC
     - 0.1 /V^2
     - output compression k3
   * - NOISE_ON, OTA_NOISE, TEMP_C, NOISE_SEED
     - 1, 5 nV/rtHz, 27 C, 1
     - noise sources
   * - START_NS
     - 300 ns
     - bias start after pd falls
   * - STEP_NS
     - 0.01
     - integration step, ns

2 Parameters from block runs
============================

The ``model`` bench of ``signoff/vigla.toml`` runs ``scripts/model_bench.py``
at one corner. The script simulates the decks of ``benches/model`` through
the header and netlist that signoff gives it, fits the parameters, builds the
model testbench ``benches/model/model_tb.sv`` in Verilator and prints
``fc_err_pct``. Every run is kept in the bench's folder. The decks are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 70

   * - Deck
     - Content and parameters
   * - passives
     - cap_array at all 32 codes (admittance at 2 MHz, vg at vdda/2), fitted
       by least squares to C_FIXED and C_UNIT. gain_array at each setting,
       and R2, R3 and RQ with their switches, from 10 mV across each
   * - ota1
     - OTA1 in the lossy integrator with C1, RQ and R2 at code 16. Gain from
       its own pins at 1 kHz and 2 MHz gives OTA1_GAIN and OTA1_POLE_HZ
   * - ota2
     - OTA2 with C2, R3, the output wiring and the ADC load. Gain as for
       OTA1, and a static transfer at 26 levels from which k3 is fitted over
       0.4 V of differential output (odd terms, offset removed)
   * - ota_noise
     - one OTA with its own bias cell in a noiseless network, input-referred
       noise at 500 kHz (OTA_NOISE)
   * - wake
     - bias, vcm_gen and both OTAs from an enable edge, until the OTA
       currents are within 5% and vcm within 1% (START_NS)
   * - core
     - vigla_core in the gain bench's harness after its five-step replica
       search, at 0 dB, .ac at 200 points a decade, -3 dB against the
       200 kHz gain

The model's cutoff is taken from a transient of the model, not from its
equations: 5 mV tones at 200 kHz and on every 0.1 MHz bin from 0.8 to 1.25
times the ideal cutoff, a 10 us coherent record after 5 us, and the
quadratic -3 dB fit of ``scripts/spectrum.py``. Noise is off in this run,
because it would read into the tones' gains. ``tests/test_model_bench.py``
holds the known answers of the fits.

3 Agreement with the transistors
================================

The model's cutoff at 0 dB is compared below with vigla_core's at the same
corner and at the code that the core's replica search found. The limit is
the specification's +-3%. The figures come from the model bench of the last
clean-clone sign-off, with the drawn OTA extracted and the other cells as
schematics. ``make model CORNER=c`` repeats the bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 16 14

   * - Corner
     - Code
     - Model, transient (MHz)
     - Transistors (MHz)
     - fc_err_pct
   * - tt
     - 13
     - 2.0404
     - 2.0191
     - +1.054
   * - ss_cold
     - 4
     - 2.0876
     - 2.0650
     - +1.095
   * - ff_hot
     - 23
     - 2.0384
     - 2.0058
     - +1.625

The core deck wakes the core from power-down through the replica search, as
the gain bench does, and Newton alone solves each operating point (Vigla
design failures, sections 40 and 46). Its search ends at codes 4 and 23 at
ss_cold and ff_hot, where the cal bench's whole macro ends at 6 and 24, so
each side of the comparison is taken at the core deck's own code.

The block figures behind these rows are listed below, from the same runs. At
ss_cold R3 reads 1.7 kOhm above R2, from the on-resistance of its dummy
switch.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ff_hot
     - ss_cold
   * - C_FIXED, C_UNIT (fF)
     - 1790.9, 48.24
     - 1613, 43.52
     - 1969.0, 52.95
   * - Capacitor map, largest deviation from the line
     - 0.0002%
     - 0.0003%
     - 0.0003%
   * - R2, R3, RQ (kOhm)
     - 32.00, 32.14, 22.70
     - 29.39, 29.42, 20.78
     - 34.86, 36.60, 25.87
   * - OTA1 gain, pole
     - 367.3, 1.779 MHz
     - 167.0, 2.962 MHz
     - 2024, 326 kHz
   * - OTA2 gain, pole
     - 421.6, 1.669 MHz
     - 184.9, 2.785 MHz
     - 2437, 301 kHz
   * - OTA_CUBIC (1/V^2)
     - 0.163
     - 0.564
     - 0.218
   * - OTA_NOISE (nV/rtHz)
     - 7.60
     - 9.24
     - 6.90
   * - START_NS
     - 199.6
     - 205.3
     - 295.7

4 Sweeps on the model
=====================

The runs below are too long for CI and are carried by the model alone, with
the parameters that the model bench fitted at tt. ``make model-sweeps
CORNER=tt`` writes them to ``build/model_sweeps_tt``. Every figure in this
section comes from the model. The parameters of these runs and of section 5
were fitted before the extraction change of Vigla design failures, section
50, when the OTAs' poles at tt read 1.600 and 1.496 MHz against 1.779 and
1.669 MHz now, and the sweeps were not run again after it.

4.1 Cutoff over the codes
-------------------------

The cutoff at 0 dB over all 32 codes is given below, from the model's
equations and from a transient of the model. At tt the codes span 1.50 to
2.76 MHz, and 2.0 MHz lies at code 14 (2.001 MHz). The transient reads
0.1% below the equations at every code.

.. list-table::
   :header-rows: 1
   :widths: 10 14 20 20

   * - Code
     - C (pF)
     - fc, equations (MHz)
     - fc, transient (MHz)
   * - 0
     - 1.7909
     - 2.7594
     - 2.7565
   * - 1
     - 1.8391
     - 2.6869
     - 2.6841
   * - 2
     - 1.8874
     - 2.6181
     - 2.6153
   * - 3
     - 1.9356
     - 2.5528
     - 2.5501
   * - 4
     - 1.9839
     - 2.4906
     - 2.4879
   * - 5
     - 2.0321
     - 2.4314
     - 2.4288
   * - 6
     - 2.0803
     - 2.3749
     - 2.3724
   * - 7
     - 2.1286
     - 2.3210
     - 2.3185
   * - 8
     - 2.1768
     - 2.2695
     - 2.2671
   * - 9
     - 2.2251
     - 2.2202
     - 2.2179
   * - 10
     - 2.2733
     - 2.1731
     - 2.1707
   * - 11
     - 2.3216
     - 2.1279
     - 2.1256
   * - 12
     - 2.3698
     - 2.0845
     - 2.0822
   * - 13
     - 2.4180
     - 2.0428
     - 2.0407
   * - 14
     - 2.4663
     - 2.0028
     - 2.0007
   * - 15
     - 2.5145
     - 1.9644
     - 1.9623
   * - 16
     - 2.5628
     - 1.9274
     - 1.9253
   * - 17
     - 2.6110
     - 1.8917
     - 1.8897
   * - 18
     - 2.6592
     - 1.8574
     - 1.8554
   * - 19
     - 2.7075
     - 1.8242
     - 1.8223
   * - 20
     - 2.7557
     - 1.7923
     - 1.7903
   * - 21
     - 2.8040
     - 1.7614
     - 1.7596
   * - 22
     - 2.8522
     - 1.7316
     - 1.7298
   * - 23
     - 2.9005
     - 1.7028
     - 1.7009
   * - 24
     - 2.9487
     - 1.6749
     - 1.6731
   * - 25
     - 2.9969
     - 1.6479
     - 1.6462
   * - 26
     - 3.0452
     - 1.6218
     - 1.6201
   * - 27
     - 3.0934
     - 1.5965
     - 1.5948
   * - 28
     - 3.1417
     - 1.5720
     - 1.5703
   * - 29
     - 3.1899
     - 1.5482
     - 1.5466
   * - 30
     - 3.2381
     - 1.5251
     - 1.5235
   * - 31
     - 3.2864
     - 1.5027
     - 1.5011

4.2 IM3 against tone amplitude
------------------------------

Two tones at 0.8 and 0.9 MHz, each of the amplitude given, are applied at
0 dB and code 16. After 10 us the output is recorded for 40 us, and IM3 is
taken on each 10 us window on the 0.1 MHz bin. The first table has the noise
off, as the transistor transients have.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - Tones (Vppd each)
     - 0-10 us
     - 10-20 us
     - 20-30 us
     - 30-40 us
     - Worst (dBc)
   * - 0.10
     - -116.04
     - -116.04
     - -116.04
     - -116.04
     - -116.04
   * - 0.20
     - -103.88
     - -103.88
     - -103.88
     - -103.88
     - -103.88
   * - 0.30
     - -96.64
     - -96.64
     - -96.64
     - -96.64
     - -96.64
   * - 0.40
     - -91.35
     - -91.35
     - -91.35
     - -91.35
     - -91.35
   * - 0.50
     - -87.08
     - -87.08
     - -87.08
     - -87.08
     - -87.08
   * - 0.60
     - -83.38
     - -83.38
     - -83.38
     - -83.38
     - -83.38

The noise-free figures rise by 12 dB for each doubling of the tones, as a
cubic term gives. At 0.4 Vppd each the model reads -91.35 dBc, where the im3
bench on transistors gave -85.86 dBc at tt in the last clean-clone sign-off,
so the model reads 5.5 dB low. The model's only nonlinearity is OTA2's cubic
term, fitted to its static transfer. Since the OTA's CMFB and output sinks
were changed (Vigla design failures, section 44) that fit gives 0.163 /V^2
at tt, about half of its earlier value, while the transistors' IM3 stayed
near -86 dBc. The gap was not traced. The model leaves out OTA1's
nonlinearity, the dynamic part of OTA2's and that of the array switches, and
IM3 is judged on the transistors alone.

With the noise on, the third-order bins hold the noise of the record and
not the distortion, so these figures fall as the tones grow. The record is
sampled every 2.5 ns, so the model's wideband noise, which extends to the
OTAs' bandwidth, folds into the band. Section 5 compares the model's noise
density with the noise bench.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - Tones (Vppd each)
     - 0-10 us
     - 10-20 us
     - 20-30 us
     - 30-40 us
     - Worst (dBc)
   * - 0.10
     - -61.34
     - -61.49
     - -59.70
     - -57.93
     - -57.93
   * - 0.20
     - -67.33
     - -67.45
     - -65.79
     - -63.89
     - -63.89
   * - 0.30
     - -70.77
     - -70.81
     - -69.48
     - -67.25
     - -67.25
   * - 0.40
     - -73.08
     - -72.97
     - -72.33
     - -69.41
     - -69.41
   * - 0.50
     - -74.63
     - -74.30
     - -74.86
     - -70.78
     - -70.78
   * - 0.60
     - -75.43
     - -74.87
     - -76.10
     - -71.49
     - -71.49

4.3 Gain steps over the codes
-----------------------------

The steps at 200 kHz against the 0 dB setting are given below for every
code. The specification's limit is 0.4 dB from nominal. The largest error
is 0.0018 dB (18 dB step, code 31). The model holds the measured resistance
of each gain setting and no mismatch, so this sweep shows the finite OTA
gain and the code alone. The gain bench on transistors gave 5.999, 11.999
and 17.999 dB at tt in the last clean-clone sign-off.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 16

   * - Code
     - 0 dB gain (dB)
     - 6 dB step (dB)
     - 12 dB step (dB)
     - 18 dB step (dB)
   * - 0
     - -0.0316
     - 6.0004
     - 11.9999
     - 17.9999
   * - 1
     - -0.0317
     - 6.0004
     - 11.9999
     - 17.9998
   * - 2
     - -0.0317
     - 6.0004
     - 11.9999
     - 17.9998
   * - 3
     - -0.0317
     - 6.0004
     - 11.9999
     - 17.9998
   * - 4
     - -0.0317
     - 6.0004
     - 11.9999
     - 17.9997
   * - 5
     - -0.0317
     - 6.0004
     - 11.9998
     - 17.9997
   * - 6
     - -0.0318
     - 6.0004
     - 11.9998
     - 17.9997
   * - 7
     - -0.0318
     - 6.0004
     - 11.9998
     - 17.9996
   * - 8
     - -0.0318
     - 6.0004
     - 11.9998
     - 17.9996
   * - 9
     - -0.0319
     - 6.0004
     - 11.9998
     - 17.9996
   * - 10
     - -0.0319
     - 6.0003
     - 11.9998
     - 17.9995
   * - 11
     - -0.0319
     - 6.0003
     - 11.9997
     - 17.9995
   * - 12
     - -0.0320
     - 6.0003
     - 11.9997
     - 17.9994
   * - 13
     - -0.0320
     - 6.0003
     - 11.9997
     - 17.9994
   * - 14
     - -0.0321
     - 6.0003
     - 11.9997
     - 17.9993
   * - 15
     - -0.0321
     - 6.0003
     - 11.9997
     - 17.9993
   * - 16
     - -0.0322
     - 6.0003
     - 11.9996
     - 17.9992
   * - 17
     - -0.0322
     - 6.0003
     - 11.9996
     - 17.9991
   * - 18
     - -0.0323
     - 6.0003
     - 11.9996
     - 17.9991
   * - 19
     - -0.0323
     - 6.0003
     - 11.9996
     - 17.9990
   * - 20
     - -0.0324
     - 6.0003
     - 11.9995
     - 17.9990
   * - 21
     - -0.0325
     - 6.0003
     - 11.9995
     - 17.9989
   * - 22
     - -0.0325
     - 6.0003
     - 11.9995
     - 17.9988
   * - 23
     - -0.0326
     - 6.0002
     - 11.9994
     - 17.9988
   * - 24
     - -0.0327
     - 6.0002
     - 11.9994
     - 17.9987
   * - 25
     - -0.0328
     - 6.0002
     - 11.9994
     - 17.9986
   * - 26
     - -0.0329
     - 6.0002
     - 11.9994
     - 17.9986
   * - 27
     - -0.0329
     - 6.0002
     - 11.9993
     - 17.9985
   * - 28
     - -0.0330
     - 6.0002
     - 11.9993
     - 17.9984
   * - 29
     - -0.0331
     - 6.0002
     - 11.9993
     - 17.9983
   * - 30
     - -0.0332
     - 6.0002
     - 11.9992
     - 17.9982
   * - 31
     - -0.0333
     - 6.0002
     - 11.9992
     - 17.9982

5 Noise against the noise bench
===============================

``make model-noise CORNER=tt`` runs ``scripts/model_noise.py`` on the
parameters of the model bench. It runs the model with its noise on and no
input at 18 dB and the code of the core deck's replica search (13 at tt), as
the noise bench does. A 1 ms record is taken, in which each 2.5 ns sample is
the mean of vout over its interval, so the noise above 200 MHz does not fold
into the band. The density is found by Welch averaging (Hann window, 50 us
segments, half overlap) over 400 to 600 kHz and referred to the input by the
model's gain at 500 kHz, from a noiseless tone run. The script also gives the
density of the model's own linearised equations and the share of each
source. The target took 3 min 46 s.

.. list-table::
   :header-rows: 1
   :widths: 40 16

   * - Figure at tt, 500 kHz, 18 dB
     - nV/rtHz
   * - Model, averaged record
     - 17.07
   * - Model, point-sampled record
     - 17.40
   * - Model's equations
     - 16.71
   * - Noise bench on transistors, last clean-clone sign-off
     - 15.81

The model reads 0.67 dB above the transistors, and the spread of a 1 ms
record is about 0.3 dB. In the equations the input resistor gives 36% of the
power, OTA1 35%, R2 13%, RQ 9%, R3 6% and OTA2 1%. ss_cold (14.62) and
ff_hot (18.28) were not run on the model.

6 Planted fault
===============

``tests/faults/c2_code_reversed.patch`` reverses the code bus on both C2
arrays in the biquad, a bus-order slip. The block runs see no change, because
each cap_array is correct, while the filter's C2 falls to one unit above its
fixed part at code 16. At tt the patched bench printed a transistor cutoff of
2.5732 MHz against the model's 1.9259 MHz, an fc_err_pct of -25.157, so the
row model_cutoff fails. The unpatched bench printed +0.946. The fault was run
at tt only, as a single-bench run with the patch applied to the working
copy, and signoff's own fault stage was not run.
