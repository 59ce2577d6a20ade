* vigla harness
* ------------------------------------------------------------------
* macro_harness.inc -- mixer, ADC load, clock and pins of vigla
* ------------------------------------------------------------------
* The deck places the macro (xdut, or its core and logic apart), sets the
* differential mixer voltage on node sigd and the parameters t_en (enable
* edge, en follows vddd after it), g0v and g1v (gain pins, 0 or 1), clk_run
* (1 runs the clock, 0 holds it low), and supply_start and t_ramp (supplies
* ramp from supply_start * vdd).
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/tune.spice
.include $ROOT/spice/vigla_core.spice
.include $ROOT/spice/vigla.spice

* supplies, flat unless the deck ramps them from supply_start
vdda  vdda 0 pwl(0 {vdd * supply_start} {t_ramp} {vdd})
vddd  vddd 0 pwl(0 {vddd * supply_start} {t_ramp} {vddd})
vadc  vadc 0 {vdd}

* mixer on a vdda/2 common mode
bsp sp_s 0 v = {vdd / 2} + 0.5 * v(sigd)
bsn sn_s 0 v = {vdd / 2} - 0.5 * v(sigd)
vmp sp_s sp 0
vmn sn_s sn 0
xmix sp sn inp inn mixer

* reference and pins through their source resistance
vref_src vref_s 0 0.3
rref     vref_s vref 1k
ben   en_s 0 v = v(vddd) * min(max((time - {t_en}) / 0.5n, 0), 1)
ren   en_s en 100
vg0   g0_s 0 {g0v * vddd}
vg1   g1_s 0 {g1v * vddd}
rg0   g0_s g0 100
rg1   g1_s g1 100
xclk  clk clkb clock32 run={clk_run}

* ADC sampling load at 32 MHz, reset to its common mode in every hold phase
xarst arst arstb reset32 run={clk_run}
vacm  acm_s 0 {vdd/2}
racm  acm_s acm 50
xadc  outp outn clk clkb arst arstb acm vadc 0 adc_load
