# Vigla

Vigla is an analog IP macro on IHP SG13G2: the I-path channel-select filter of a zero-IF automotive broadcast receiver. It is one fully differential active-RC Tow-Thomas biquad with a second-order Butterworth response, a 2.0 MHz cutoff, and 0, 6, 12 or 18 dB of passband gain. Both integrators use a two-stage OTA with feed-forward zero compensation and no Miller capacitor. At every wake-up a replica active-RC integrator, a StrongARM comparator and a five-step binary search set a 5-bit capacitor code against the 32 MHz clock. In power-down the macro draws only leakage. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C.

## 1 Block diagram

```
 mixer        gain_array        cap_array (C1)              cap_array (C2)
 1k/side  inp --[Rin(g)]--+--||--+      R2                  +--||--+
          inn             +-[Rq]-+  +--[R2]--+               |      |
                          +-[ota]---+        +----[ota]------+---> outp/outn
                          |                                  |     (ADC load)
                          +--------------[R3, crossed]-------+

 clk, en --> vigla_ctrl (SystemVerilog, d_cosim) --> pd, pd_tune, code[4:0], rst_rep, strobe, ready
 vref -----> tune: rep_amp, Rrep, rep_array, StrongARM --> cmp
 bias (beta multiplier), vcm_gen (vdda/2), por (vddd)
```

## 2 Results

The figures below come from one sign-off run of a clean clone (`bash .ci/run`, which runs `signoff run` on both configurations), unless a row says otherwise. The OTA is drawn and every bench of the filter simulates its extraction by layout/extract.tcl (fingers merged, capacitance only), which signoff matches against the schematic first. The other cells are simulated from their schematics. `signoff run signoff/ota.toml` ended SIGNOFF PASS: DRC 0 errors, LVS match, 36933 um² and a differential phase margin in the integrator of 65.0, 60.7 and 70.7 deg at tt, ss_cold and ff_hot on signoff's own extraction. `signoff run signoff/vigla.toml` ended with the rows marked open below, each on the pending list, `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Note |
|---|---|---|---|---|---|
| Cutoff after calibration | 1.9 to 2.1 MHz | 2.0973 | 1.9258 | 1.9692 | met |
| Cutoff, 6 mismatch samples at tt | 1.9 to 2.1 MHz | 1.9673 to 2.1005 | | | open: sample 5 |
| Wake-up | at most 10 us | 6.532 | 6.532 | 6.532 | met |
| Active power | at most 3 mW | 1.745 | | | met |
| Response mask margin | at least 0 dB | 0.987 | 0.975 | 0.937 | met |
| In-band IM3 | at most -60 dBc | -71.96 | -74.71 | -55.14 | open at ff_hot (-56.88 on the schematic) |
| Input noise at 500 kHz, 18 dB | at most 25 nV/rtHz | 15.81 | 14.59 | 18.27 | met |
| 6 / 12 / 18 dB steps | within 0.4 dB | 5.999 / 11.999 / 17.999 | no value | 5.975 / 11.926 / 17.830 | open at ss_cold |
| Largest step error, 10 samples | at most 0.4 dB | 0.065 in 7 samples | | | open: 3 samples give no value |
| Power-down current, analog macro | at most 2 uA | 0.211 | 0.196 | 1.353 | met |
| Least DM phase margin | at least 55 deg | 65.4 | 60.1 | 70.7 | met |
| Least CM phase margin | at least 45 deg | 83.1 | 82.1 | 88.2 | met |
| Bias start-up | at most 400 ns | 53.3 | 45.4 | 36.6 | met; single-bench runs at reltol 1e-4 after the sign-off (see below) |
| Recovery (own row) | at most 1 % | 0.148 | 0.491 | 0.171 | met |
| Model cutoff against transistors | within 3 % | +1.272 | no value | +1.614 | open at ss_cold |
| Logic bench failures | 0 | 0 | | | met |
| Reset test unknowns | 0 | 0 | | | met |
| Routed logic, DRC / setup / hold | 0 / at least 0 / at least 0 ns | 0 / 19.28 / 0.091 | | | met, slow and fast Liberty with 5% derate |
| Logic leakage (reported) | none | 46.2 nW | | | typical Liberty, with the interface cells |

The whole macro draws 0.906, 0.823 and 2.807 uA in power-down with its logic (ipd_macro_ua). The model figures come from the model bench (Vigla real-number filter model); every other figure comes from transistors.

The cutoff rows depend on the comparator: at reltol 1e-3 in the whole macro the StrongARM turned +7.3 mV into a 0 at the third search step at tt (Vigla design failures, section 39). The gain steps at ss_cold and in three samples, and the model's transistor run at ss_cold, lose their AC operating point after the replica search. In the sign-off the bias bench's supply-ramp case stopped at ss_cold with "timestep too small" at reltol 1e-3. The bench is back at 1e-4, and `signoff sim signoff/vigla.toml bias --corner tt,ss_cold,ff_hot` then gave the start-up figures in the table, in 6 minutes for the three corners.

### 2.1 Run time

The filter's sign-off spent 3026 s in its spec stage and 501 s on its planted faults on 8 cores, and the whole of `bash .ci/run` took 60 minutes, against CI's aim of 30. In single-bench runs at tt with a few other runs beside them, cal took 12 to 17 minutes (it runs nine times with its mismatch samples), im3 15 minutes (three runs), gain about 3 minutes (13 runs), and every other bench 5 to 10 minutes; with eight runs on eight cores each run takes up to twice as long. The whole-macro transients set the time: the ADC's sampling and reset edges hold the time step near 0.5 ns over 19.5 us (cal) and 17.5 us (im3). Records too long for CI (the cutoff over all codes, IM3 against amplitude, the gain steps over codes) come from the model through `make model-sweeps`.

## 3 Ports

The macro has the ports below. Digital pins swing between vss and vddd.

| Port | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies, 1.08 to 1.32 V, and ground |
| inp, inn | input | from the mixer, 1 kOhm per side, common mode vdda/2 |
| outp, outn | output | to the ADC sampling load |
| clk | input | 32 MHz reference |
| vref | input | comparator reference, 0.30 V nominal |
| en | input | 1 = active, 0 = power-down; asynchronous. por holds the logic in reset until vddd has passed about 1.01 V |
| gain0, gain1 | input | 0, 6, 12, 18 dB |
| code0 to code4 | output | capacitor code found at the last wake-up |
| ready | output | 1 once the code is final and the output has settled |

## 4 Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (0.3.0), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, xschem, ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Magic, KLayout with its Python module, netgen, Python 3 with NumPy and pytest, and the sign-off tool `signoff`. signoff judges every row of the specification over the corners and mismatch samples, and runs DRC, LVS and extraction of the drawn OTA. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

The main job, the calibration bench of the whole macro at the typical corner:

    make cal CORNER=tt

The tests and the whole sign-off, as CI runs them from a fresh clone:

    bash .ci/run

`make netlist` netlists the xschem cells into `build/xschem`, `make layout` draws the OTA into `build/layout` and extracts it with its fingers merged, `make rtl` builds the logic for d_cosim, and `make BENCH CORNER=c` runs one bench (cal, im3, noise, gain, pd, stab, bias) at one corner. `make model CORNER=c` runs the model bench, `make logic` the Verilator bench and the Icarus reset test, and `make flow` takes vigla_ctrl through the stock OpenROAD flow. `make test` runs the Python tests and `signoff run` on both configurations, signoff/ota.toml (the drawn OTA alone) and signoff/vigla.toml (the whole filter, the model, the logic and its flow).

The runs below are kept outside CI, and the design review records their results.

| Target | Run |
|---|---|
| `make crossings` | stab, bias, gain and recovery at the four crossings of the ranges (benches/crossings.toml) |
| `make por-ramp` | por alone on 1 ms and 10 us supply ramps at tt, ss_cold and ff_hot |
| `make offsets` | rep_amp and StrongARM input offsets, 20 fixed-seed samples at tt |
| `make ramp` | the whole macro on a 20 us supply ramp with en tied high |
| `make decide` | StrongARM decisions and decision delay on the inputs of the first search steps at tt |
| `make headroom` | margins of the OTAs' feed-forward pair and tail at a 0.2 V output peak, from the operating point at tt, ss_cold and ff_hot on the schematic |
| `make plot` | renews doc/ota_layout.png from the drawn OTA |
| `make model-sweeps CORNER=c` | the model's cutoff over all 32 codes, IM3 against tone amplitude and the gain steps over codes (doc/model.rst) |
| `make noise-density` | input-referred noise density at 18 dB from 10 kHz to 20 MHz at tt |
| `make wake-trace` | a wake-up of vigla_ctrl around the model, traced for the datasheet |
| `make datasheet` | renews the curves of doc/datasheet.rst from the three runs above at tt |

## 5 Layout

```
cells/        xschem leaf cells (ota, bias, vcm_gen, gain_array, cap_array,
              rep_amp, rep_array, strongarm, por)
layout/       Magic Tcl script of the OTA, its extraction, EXTBlock pass, picture
spice/        hand-written levels: biquad, tune, vigla_core, vigla
rtl/          vigla_ctrl, its clock gate and its d_cosim wrapper
model/        real-number SystemVerilog model of the biquad
flow/         OpenROAD flow settings and constraints of vigla_ctrl
benches/      ngspice decks and fixtures, model/ (block runs of the model
              bench), logic/ (Verilator bench, Icarus reset test),
              configurations kept outside CI
scripts/      FFT figures, model bench and sweeps, flow figures
tests/        tests of the scripts, planted faults in tests/faults, inputs
              in tests/cases
signoff/      configurations, locked limits copies, pending list
doc/          datasheet, design review, design failures, model, layout
              picture
```
