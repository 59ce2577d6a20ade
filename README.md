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

Every figure below comes from one run of `signoff run signoff/vigla.toml` on the schematics (every cell as transistors and kit devices, the logic running in d_cosim), with the design as committed. The OTAs are not drawn yet, so no figure comes from an extracted layout. Mismatch figures are the six (cutoff) and ten (gain) fixed-seed samples at tt. Rows still open are listed in `signoff/pending` with their reasons.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|---|
| Cutoff after calibration | cal | 1.9 to 2.1 MHz | 2.020 | 1.963 | 1.979 | yes |
| Cutoff, 6 mismatch samples at tt | cal | 1.9 to 2.1 MHz | 2.017 to 2.025 | | | yes |
| In-band IM3, 0.8 and 0.9 MHz, 0.4 Vppd each | im3 | at most -60 dBc | -89.26 | -58.06 | -66.38 | no, ss_cold |
| Input noise at 500 kHz, 18 dB | noise | at most 25 nV/rtHz | 15.85 | no value | 18.43 | no value at ss_cold |
| 6 dB step at 200 kHz | gain | 5.6 to 6.4 dB | 5.999 | no value | 5.975 | no value at ss_cold |
| 12 dB step | gain | 11.6 to 12.4 dB | 11.998 | no value | 11.926 | no value at ss_cold |
| 18 dB step | gain | 17.6 to 18.4 dB | 17.998 | no value | 17.831 | no value at ss_cold |
| Largest step error, 10 mismatch samples | gain | at most 0.4 dB | 0.054 (8 samples) | | | 2 samples without value |
| Wake-up | cal | at most 10 us | 6.53 | 6.53 | 6.53 | yes |
| Power-down current | pd | at most 2 uA | 0.196 | 0.189 | 2.017 | no, ff_hot |
| Active power | cal | at most 3 mW at tt | 1.79 | | | yes |
| Response inside its mask (margin) | cal | at least 0 dB | 0.971 | 0.936 | 0.905 | yes |
| Least DM phase margin, ADC switch open and closed | stab | at least 55 deg | 69.9 | 67.9 | 73.7 | yes |
| Least CM phase margin | stab | at least 45 deg | 94.9 | 99.7 | 94.4 | yes |
| Bias start-up | bias | at most 400 ns | 34.2 | 45.3 | 28.0 | yes |

The calibrated codes were 13 at tt, 6 at ss_cold and 24 at ff_hot. The pd bench also prints the vddd current with the clock running (0.88, 0.82 and 1.77 uA), which includes the logic's clock input. "No value" marks a run whose operating point did not converge (failure 19 of the design failure notes). The model, the logic bench and the logic's OpenROAD flow are not built yet.

One run of each bench at tt took the times below, measured in that sign-off run, where eight simulations shared the 8 cores. The whole sign-off took 33 minutes (1993 s for the spec check), so CI runs for about 35 minutes. Most of it goes to the cal and im3 transients of the whole macro, nine and three runs.

| Bench | cal | im3 | noise | gain | pd | stab | bias |
|---|---|---|---|---|---|---|---|
| Time at tt | 18 min | 13 min | 67 s | 78 s | 3.1 min | 13 s | 2.1 min |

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

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (0.3.0), xschem, ngspice 45 with d_cosim, Verilator, Magic, KLayout with its Python module, netgen, Python 3 with NumPy and pytest, and the sign-off tool `signoff`. signoff judges every row of the specification over the corners and mismatch samples, and runs DRC, LVS and extraction of the drawn OTA. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

The main job, the calibration bench of the whole macro at the typical corner:

    make cal CORNER=tt

The tests and the whole sign-off, as CI runs them from a fresh clone:

    bash .ci/run

`make netlist` netlists the xschem cells into `build/xschem`, `make layout` draws the OTA into `build/layout`, `make rtl` builds the logic for d_cosim, and `make BENCH CORNER=c` runs one bench (cal, im3, noise, gain, pd, stab, bias) at one corner. `make test` runs the FFT tests and `signoff run` on both configurations, signoff/ota.toml (the drawn OTA alone) and signoff/vigla.toml (the whole filter).

The runs below are kept outside CI, and the design review records their results.

| Target | Run |
|---|---|
| `make crossings` | stab, bias, gain and recovery at the four crossings of the ranges (benches/crossings.toml) |
| `make por-ramp` | por alone on 1 ms and 10 us supply ramps at tt, ss_cold and ff_hot |
| `make offsets` | rep_amp and StrongARM input offsets, 20 fixed-seed samples at tt |
| `make ramp` | the whole macro on a 20 us supply ramp with en tied high |
| `make plot` | renews doc/ota_layout.png from the drawn OTA |

## 5 Layout

```
cells/        xschem leaf cells (ota, bias, vcm_gen, gain_array, cap_array,
              rep_amp, rep_array, strongarm, por)
layout/       Magic Tcl script of the OTA, EXTBlock pass, layout picture
spice/        hand-written levels: biquad, tune, vigla_core, vigla
rtl/          vigla_ctrl and its d_cosim wrapper
benches/      ngspice decks, fixtures, configurations kept outside CI
scripts/      spectrum.py, the FFT and settling figures of the cal and im3 benches
tests/        tests of spectrum.py; planted faults in tests/faults
signoff/      configurations, locked limits copies, pending list
doc/          design review, design failures, layout picture
```
