* fixtures
* ------------------------------------------------------------------
* fixtures.spice -- mixer source, ADC sampling load, clocks
* ------------------------------------------------------------------

* mixer output, 1 kOhm per side
* The source resistance is noiseless, so .noise leaves out its contribution.
.subckt mixer sigp sign outp outn
rs_p sigp outp 1k noisy=0
rs_n sign outn 1k noisy=0
.ends mixer

* ADC sampling load, kit transmission gates and 1 pF per side
* Each hold capacitor is returned to the common mode in the hold phase, as a
* SAR's sampling array is, so the OTA supplies a charge at every sample.
.subckt adc_load inp inn clk clkb rst rstb cm vdda vss
xsn_p inp clk  hold_p vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsp_p inp clkb hold_p vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xch_p hold_p vss cap_cmim w=25.77e-6 l=25.77e-6 m=1
xrn_p cm  rst  hold_p vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xrp_p cm  rstb hold_p vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xsn_n inn clk  hold_n vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsp_n inn clkb hold_n vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xch_n hold_n vss cap_cmim w=25.77e-6 l=25.77e-6 m=1
xrn_n cm  rst  hold_n vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xrp_n cm  rstb hold_n vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
.ends adc_load

* 32 MHz clock pair, 0.5 ns edges through 50 Ohm; run=0 holds it low
.subckt clock32 clk clkb run=1
vclk  src  0 pulse(0 {vddd * run} 0 0.5n 0.5n 15.125n 31.25n)
vclkb srcb 0 pulse({vddd} {vddd * (1 - run)} 0 0.5n 0.5n 15.125n 31.25n)
rclk  src  clk  50
rclkb srcb clkb 50
.ends clock32

* ADC reset phase, inside the low half of the 32 MHz clock
* It starts 2 ns after clk has fallen and ends 2.6 ns before it rises again,
* so the sampling and reset switches never conduct together.
.subckt reset32 rst rstb run=1
vrst  src  0 pulse(0 {vddd * run} 18.125n 0.5n 0.5n 10n 31.25n)
vrstb srcb 0 pulse({vddd} {vddd * (1 - run)} 18.125n 0.5n 0.5n 10n 31.25n)
rrst  src  rst  50
rrstb srcb rstb 50
.ends reset32
