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

The OTA is drawn (`make layout`) and signed off alone by `signoff run signoff/ota.toml`, which ended SIGNOFF PASS in a clean clone: DRC 0 errors, LVS match (57 devices), 1335 fF of wiring, 345 x 107 um, and a differential phase margin in the integrator of 65.0, 60.7 and 70.7 deg at tt, ss_cold and ff_hot on the extracted OTA. Every bench of signoff/vigla.toml now simulates the extracted OTA. The figures of the filter below come from single-bench runs (`signoff sim signoff/vigla.toml BENCH --corner C`) on the schematic, with the OTA at its present sizes, unless a row says otherwise. The clean-clone sign-off of the filter had not finished when these figures were written, so no figure below comes from it. Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| In-band IM3 | at most -60 dBc | | -79.26 | | im3, schematic |
| Input noise at 500 kHz, 18 dB | at most 25 nV/rtHz | 15.80 | 14.58 | 18.27 | noise, extracted OTA, clean-clone run |
| 6 / 12 / 18 dB steps | within 0.4 dB | 5.999 / 11.998 / 17.998 | 6.013 / 12.048 / 18.131 | 5.975 / 11.926 / 17.831 | gain; tt extracted OTA, clean-clone run; other corners schematic before the last OTA resizing |
| Largest step error, 10 samples | at most 0.4 dB | 0.067 | | | gain, schematic before the last OTA resizing |
| Power-down current, analog macro | at most 2 uA | 0.212 | 0.196 | 1.355 | pd, schematic before the last OTA resizing |
| Least DM phase margin | at least 55 deg | | 60.1 | | stab, schematic (rep_amp at code 31) |
| Least CM phase margin | at least 45 deg | | 76.2 | | stab, schematic |
| Recovery (own row) | at most 1 % | 0.105 | 81.1 | 0.124 | recovery, schematic |
| Cutoff, wake-up, power, mask | | 2.019 MHz, 6.53 us, 1.789 mW, 0.968 dB | | | cal, schematic before the last OTA resizing |

The whole macro draws 0.906, 0.830 and 2.799 uA in power-down with its logic (ipd_macro_ua). The cal bench took 26 minutes at tt and im3 20 minutes on a loaded machine, and their limits are 60 and 45 minutes. The cal and im3 runs of the whole macro dominate the sign-off, so CI takes well over its 30-minute aim. The model, the logic bench and the logic's OpenROAD flow are not built yet.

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
