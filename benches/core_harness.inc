* vigla_core harness
* ------------------------------------------------------------------
* core_harness.inc -- vigla_core with mixer, ADC load and pin drivers
* ------------------------------------------------------------------
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/tune.spice
.include $ROOT/spice/vigla_core.spice

* supplies
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
vadc  vadc  0 {vdd}

* mixer, differential source on a vdda/2 common mode
vcm   sn    0 {vdd/2}
vsig  sp    sn dc 0 ac 1
xmix  sp sn inp inn mixer

* comparator reference through its source resistance
vref_src vref_s 0 0.3
rref     vref_s vref 1k

* control pins, each through 100 Ohm
* Each transient starts in power-down with the replica in reset, so Newton
* finds its operating point, and wakes as the logic's first step does: pd
* and pd_tune fall at 100 ns, rst_rep 18 cycles later, and the strobe rises
* 32 cycles after that. A DC value on these sources would replace the
* time-zero value in the transient's operating point, so the search sets
* the state after calibration with alter only when it is done.
vpd    pd_s    0 pwl(0 {vddd} 100n {vddd} 100.5n 0)
vpdt   pdt_s   0 pwl(0 {vddd} 100n {vddd} 100.5n 0)
vg0    g0_s    0 0
vg1    g1_s    0 0
vc0    c0_s    0 0
vc1    c1_s    0 0
vc2    c2_s    0 0
vc3    c3_s    0 0
vc4    c4_s    0 0
vrst   rst_s   0 pwl(0 {vddd} 662.5n {vddd} 663n 0)
vstb   stb_s   0 pwl(0 0 1662.5n 0 1663n {vddd} 1693.75n {vddd} 1694.25n 0)
rpd    pd_s    pd    100
rpdt   pdt_s   pdt   100
rg0    g0_s    g0    100
rg1    g1_s    g1    100
rc0    c0_s    c0    100
rc1    c1_s    c1    100
rc2    c2_s    c2    100
rc3    c3_s    c3    100
rc4    c4_s    c4    100
rrst   rst_s   rst   100
rstb   stb_s   stb   100

xdut vdda vddd 0 inp inn outp outn vref g0 g1 c0 c1 c2 c3 c4 pd pdt rst stb cmp por_n
+ vigla_core

* The comparator's output latch holds a decision in every operating point.
* Left to itself Newton lands on its metastable point (cmp and cmpn both
* near 0.6 V), and the core's operating point at 0 dB then failed in some
* mismatch samples, so the latch starts from a decided state.
.nodeset v(cmp)=0 v(xdut.xtune.cmpn)={vddd}

* ADC sampling load, sampling switches held closed, reset held open
vclk  clk   0 {vdd}
vclkb clkb  0 0
varst arst  0 0
varstb arstb 0 {vdd}
vacm  acm_s 0 {vdd/2}
racm  acm_s acm 50
xadc  outp outn clk clkb arst arstb acm vadc 0 adc_load
