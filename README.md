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

The figures below come from one sign-off run of a clean clone (`bash .ci/run`, which runs `signoff run` on both configurations), which ended SIGNOFF PASS on both. The OTA is drawn, and every bench of the filter simulates the project's extraction of it (extracted); the other analog cells are simulated from their schematics. Every row is met at every corner and in its mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Note |
|---|---|---|---|---|---|
| Cutoff after calibration | 1.9 to 2.1 MHz | 2.0174 | 1.9700 | 1.9781 | extracted, cal, codes 13, 6 and 24 |
| Cutoff, 6 mismatch samples at tt | 1.9 to 2.1 MHz | 2.0086 to 2.0525 | | | extracted, cal |
| Wake-up | at most 10 us | 6.532 | 6.532 | 6.532 | extracted, cal |
| Active power | at most 3 mW | 1.788 | | | extracted, cal |
| Response mask margin | at least 0 dB | 0.972 | 0.977 | 0.924 | extracted, cal |
| In-band IM3 | at most -60 dBc | -85.86 | -70.24 | -72.78 | extracted, im3; the -66 dBc stretch is met too |
| Input noise at 500 kHz, 18 dB | at most 25 nV/rtHz | 15.81 | 14.63 | 18.28 | extracted, noise |
| 6 / 12 / 18 dB steps | within 0.4 dB | 5.999 / 11.999 / 17.998 | 6.022 / 12.066 / 18.154 | 5.975 / 11.926 / 17.830 | extracted, gain |
| Largest step error, 10 samples | at most 0.4 dB | 0.006 to 0.065 | | | extracted, gain |
| Power-down current, analog macro | at most 2 uA | 0.214 | 0.197 | 1.359 | extracted, pd |
| Least DM phase margin | at least 55 deg | 63.5 | 59.6 | 67.6 | extracted, stab |
| Least CM phase margin | at least 45 deg | 79.2 | 78.4 | 83.8 | extracted, stab |
| Bias start-up | at most 400 ns | 53.0 | 45.4 | 35.9 | schematic, bias |
| Recovery (own row) | at most 1 % | 0.143 | 0.169 | 0.042 | extracted, recovery |
| Model cutoff against transistors | within 3 % | +1.054 | +1.095 | +1.625 | model against extracted, model |
| Logic bench failures | 0 | 0 | | | RTL, Verilator |
| Reset test unknowns | 0 | 0 | | | RTL, Icarus |
| Routed logic, DRC / setup / hold | 0 / at least 0 / at least 0 ns | 0 / 19.28 / 0.091 | | | routed, slow and fast Liberty with 5% derate |
| Logic leakage (reported) | none | 46.2 nW | | | typical Liberty, with the interface cells |

The OTA alone (`signoff run signoff/ota.toml`, signoff's own extraction) ended SIGNOFF PASS: DRC and LVS clean, and its loop row met. The four planted faults are caught. The items still open are project items, listed in `signoff/pending` and in section 7 of the datasheet.

### 2.1 Run time

The clean clone's `bash .ci/run` took 74 minutes on 8 cores with nothing else running, against CI's aim of 30 minutes. The filter's sign-off spent 3797 s in its spec stage and 563 s on its planted faults. The whole-macro transients set the time. Each cal run took 26 to 31 minutes (nine runs with the mismatch samples, limit 75) and each im3 run 22 to 24 minutes (three runs, limit 60). Both keep ngspice's truncation tolerance at 1, where the tolerance of 7 that had halved their time turned comparator decisions and gave IM3 that was integration error (Vigla design failures, sections 45 and 47). The ADC's sampling and reset edges hold cal's time step near 0.26 ns on average over 19.5 us. stab took 10 to 14 minutes a run (limit 30), gain 4 to 5 minutes (13 runs), model 5 to 6 (limit 15), and every other bench under 7 minutes. Records too long for CI (the cutoff over all codes, IM3 against amplitude, the gain steps over codes) come from the model through `make model-sweeps`, and the crossings, supply ramps and recovery at reltol 1e-4 from the targets of section 4.

## 3 Ports

The macro has the ports below. Digital pins swing between vss and vddd.

| Port | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies, 1.08 to 1.32 V, and ground |
| inp, inn | input | from the mixer, 1 kOhm per side, common mode vdda/2 |
| outp, outn | output | to the ADC sampling load |
| clk | input | 32 MHz reference |
| vref | input | comparator reference, 0.30 V nominal |
| en | input | 1 = active, 0 = power-down; asynchronous. On a supply ramp from 0 V, por holds vigla_ctrl in reset until vddd has passed about 1.01 V (`make por-ramp`). por does not detect a brown-out: after vddd dips to 0.3 V and comes back, it gives no new reset |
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
| `make ramp CORNER=c` | the whole macro on a 20 us supply ramp with en tied high |
| `make decide` | StrongARM decisions and decision delay on the inputs of the first search steps at tt |
| `make headroom` | margins of the OTAs' feed-forward pair and tail at a 0.2 V output peak, from the operating point at tt, ss_cold and ff_hot on the schematic |
| `make strobes` | the replica output against vref, the decision and its delay at each of cal's five strobes at tt, with ngspice's truncation tolerance at 1 and at 7 |
| `make shares` | the StrongARM's offset per millivolt of threshold shift on each device, and the sigma of each pair, at tt on the schematic |
| `make openloop` | one OTA in open loop at tt on its schematic, the project's extraction and signoff's own |
| `make recovery-fine` | the recovery bench at reltol 1e-4 with every case 6 us longer at tt, ss_cold and ff_hot (`RECOVERY_VIEW=--schematic` for the OTA's schematic) |
| `make stab-shunts` | the stab bench with 1e8 and 1e12 Ohm of shunt on every node at tt and at slow -40 C 1.08 V with bcs passives |
| `make plates` | leakage of one cap array's open plates against their level at ss_cold and ff_hot |
| `make im3-plates CORNER=c` | the im3 bench with the open banks' plates pulled to vss (or `PLATE_LEVEL=v`) before the record |
| `make plot` | renews doc/ota_layout.png from the drawn OTA |
| `make model-sweeps CORNER=c` | the model's cutoff over all 32 codes, IM3 against tone amplitude and the gain steps over codes (doc/model.rst) |
| `make model-noise CORNER=c` | the model's input-referred noise density at 500 kHz and 18 dB against its own equations (doc/model.rst) |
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
