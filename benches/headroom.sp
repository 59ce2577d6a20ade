* headroom bench
* ------------------------------------------------------------------
* headroom.sp -- output-stage headroom of the OTAs in the filter
* ------------------------------------------------------------------
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* control pins through 100 Ohm, active, code 16 and 0 dB
vpd   pd_s   0 0
vpdn  pdn_s  0 {vddd}
vg0   g0_s   0 0
vg1   g1_s   0 0
vg0n  g0n_s  0 {vddd}
vg1n  g1n_s  0 {vddd}
vc0   c0_s   0 0
vc1   c1_s   0 0
vc2   c2_s   0 0
vc3   c3_s   0 0
vc4   c4_s   0 {vddd}
rpd   pd_s   pd   100
rpdn  pdn_s  pdn  100
rg0   g0_s   g0   100
rg1   g1_s   g1   100
rg0n  g0n_s  g0n  100
rg1n  g1n_s  g1n  100
rc0   c0_s   c0   100
rc1   c1_s   c1   100
rc2   c2_s   c2   100
rc3   c3_s   c3   100
rc4   c4_s   c4   100

* references
xbias vdda 0 pd pdn ib1 ib2 ibr bias
xvcm  vdda 0 pd pdn vcm vcm_gen

* mixer, no signal
vmix  sn 0 {vdd/2}
vsig  sp sn 0
xmix  sp sn inp inn mixer

* filter
xfilter vdda 0 inp inn outp outn vcm ib1 ib2 pd pdn g0 g1 g0n g1n
+ c0 c1 c2 c3 c4 biquad

* ADC sampling load, switches held closed, reset held open
vclk  clk  0 {vddd}
vclkb clkb 0 0
vrst  arst  0 0
vrstb arstb 0 {vddd}
vacm  acm_s 0 {vdd/2}
racm  acm_s acm 50
xadc  outp outn clk clkb arst arstb acm vdda 0 adc_load

* The cap arrays leave floating nodes behind their open switches.
.options method=gear rshunt=1e12

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0
op

* Each output swings 0.2 V either side of its common mode at the IM3
* bench's peak. The feed-forward pair's drain then falls to the common
* mode less 0.2 V, and its margin is what is left of that above its
* source (fts) and its saturation voltage.
let vcm_ref = v(vcm)
echo "vcm_v = $&vcm_ref"
foreach k 1 2
  if $k eq 1
    let cm = (v(xfilter.o1p) + v(xfilter.o1n)) / 2
  else
    let cm = (v(outp) + v(outn)) / 2
  end
  let offset = (cm - vcm_ref) * 1e3
  let fts = v(xfilter.xota{$k}.fts)
  let vdss = @n.xfilter.xota{$k}.xmfb.nsg13_lv_nmos[vdss]
  let margin = (cm - 0.2 - fts - vdss) * 1e3
  let tail = (fts - v(xfilter.xota{$k}.ftf) - @n.xfilter.xota{$k}.xmft.nsg13_lv_nmos[vdss]) * 1e3
  echo "cm_ota{$k}_v = $&cm"
  echo "cm_offset_ota{$k}_mv = $&offset"
  echo "fts_ota{$k}_v = $&fts"
  echo "ff_pair_vdss_ota{$k}_v = $&vdss"
  echo "ff_pair_margin_ota{$k}_mv = $&margin"
  echo "ff_tail_margin_ota{$k}_mv = $&tail"
end
.endc
.end
