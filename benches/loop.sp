* loop bench
* ------------------------------------------------------------------
* loop.sp -- DM loop gain of each OTA in the biquad, one code and gain
* ------------------------------------------------------------------
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice

* The OTA is the block under test. The cells around it are not drawn and
* come in as their schematic netlists, as the filter's own benches have them.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/vcm_gen.spice
.include $ROOT/build/xschem/gain_array.spice
.include $ROOT/build/xschem/cap_array.spice

* capacitor code and gain step (0 to 3 for 0 to 18 dB)
* Code 31 at 0 dB has the least margin of codes 0 and 31 at 0 and 18 dB
* at tt and ff_hot. At ss_cold code 0 at 18 dB finds no operating point.
.param code = 31
.param step = 0
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param gbit0 = {floor(step / 1) - 2 * floor(step / 2)}
.param gbit1 = {floor(step / 2) - 2 * floor(step / 4)}

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* control pins through 100 Ohm
vpd   pd_s   0 0
vpdn  pdn_s  0 {vddd}
vg0   g0_s   0 {vddd * gbit0}
vg1   g1_s   0 {vddd * gbit1}
vg0n  g0n_s  0 {vddd * (1 - gbit0)}
vg1n  g1n_s  0 {vddd * (1 - gbit1)}
vc0   c0_s   0 {vddd * bit0}
vc1   c1_s   0 {vddd * bit1}
vc2   c2_s   0 {vddd * bit2}
vc3   c3_s   0 {vddd * bit3}
vc4   c4_s   0 {vddd * bit4}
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
* diode in place of the replica amplifier's bias input
xmibr ibr ibr vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* mixer, no signal
vmix  sn 0 {vdd/2}
vsig  sp sn 0
xmix  sp sn inp inn mixer

* filter
xfilter vdda 0 inp inn outp outn vcm ib1 ib2 pd pdn g0 g1 g0n g1n
+ c0 c1 c2 c3 c4 biquad

* ADC sampling load, switches held closed or open, reset held open
vclk  clk_s  0 {vddd}
vclkb clkb_s 0 0
rclk  clk_s  clk  100
rclkb clkb_s clkb 100
vrst  arst  0 0
vrstb arstb 0 {vddd}
vacm  acm_s 0 {vdd/2}
racm  acm_s acm 50
xadc  outp outn clk clkb arst arstb acm vdda 0 adc_load

* ------------------------------------------------------------------
* loop probes
* ------------------------------------------------------------------
* The loop is broken as in the stab bench: a 0 V source across each
* 110 Ohm output resistor, from the OTA's drains (dp, dn) to its pin,
* with Tian's series voltage and shunt current injections.
vp1p xfilter.o1p xfilter.xota1.dp dc 0 ac 0
vp1n xfilter.o1n xfilter.xota1.dn dc 0 ac 0
vp2p outp xfilter.xota2.dp dc 0 ac 0
vp2n outn xfilter.xota2.dn dc 0 ac 0
ij1p 0 xfilter.o1p dc 0 ac 0
ij1n 0 xfilter.o1n dc 0 ac 0
ij2p 0 outp dc 0 ac 0
ij2n 0 outn dc 0 ac 0

* open cap units float, see the stab bench
.options method=gear rshunt=1e12

* Every ac run solves the operating point again from the last solution,
* and at ss_cold that fails once the ADC switch has opened and falls
* back to a transient op that lands off the common mode. A nodeset near
* the operating point keeps Newton on it.
.nodeset v(xfilter.o1p)={vdd/2} v(xfilter.o1n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xfilter.xota1.o1a)={0.47*vdd} v(xfilter.xota1.o1b)={0.47*vdd} v(xfilter.xota1.gl)={0.47*vdd}
+ v(xfilter.xota1.hp)={vdd-0.015} v(xfilter.xota1.dp)={vdd/2} v(xfilter.xota1.dn)={vdd/2}
+ v(xfilter.xota1.fa)={0.55*vdd} v(xfilter.xota1.fb)={0.55*vdd} v(xfilter.xota1.nf)={0.55*vdd}
+ v(xfilter.xota1.tail)={0.135*vdd} v(xfilter.xota1.fts)={0.135*vdd} v(xfilter.xota1.cms)={vdd/2}
+ v(xfilter.xota2.o1a)={0.47*vdd} v(xfilter.xota2.o1b)={0.47*vdd} v(xfilter.xota2.gl)={0.47*vdd}
+ v(xfilter.xota2.hp)={vdd-0.015} v(xfilter.xota2.dp)={vdd/2} v(xfilter.xota2.dn)={vdd/2}
+ v(xfilter.xota2.fa)={0.55*vdd} v(xfilter.xota2.fb)={0.55*vdd} v(xfilter.xota2.nf)={0.55*vdd}
+ v(xfilter.xota2.tail)={0.135*vdd} v(xfilter.xota2.fts)={0.135*vdd} v(xfilter.xota2.cms)={vdd/2}

.control
set noaskquit

* operating point
op
let vhi = v(vddd)
set vhi = "$&vhi"
let vcm_ref = v(vcm)
let o1_cm = (v(xfilter.o1p) + v(xfilter.o1n)) / 2
let o2_cm = (v(outp) + v(outn)) / 2
echo "vo1_cm_v = $&o1_cm"
echo "vo2_cm_v = $&o2_cm"

set pm_dm = 1000
set broken = 0
if (abs(o1_cm - vcm_ref) > 0.1) | (abs(o2_cm - vcm_ref) > 0.1)
  echo "error: output common mode off vcm, operating point not trusted"
  set broken = 1
end

* ADC switch closed, then open
foreach closed 1 0
  if $closed eq 0
    alter vclk dc = 0
    alter vclkb dc = $vhi
    set sw = open
  else
    set sw = closed
  end
  foreach k 1 2
    if $k eq 1
      set outp = xfilter.o1p
      set outn = xfilter.o1n
    else
      set outp = outp
      set outn = outn
    end

    * voltage injection, differential
    alter vp{$k}p acmag = 1
    alter vp{$k}n acmag = -1
    ac dec 20 10 10g
    let tv = -(v(xfilter.xota{$k}.dp) - v(xfilter.xota{$k}.dn)) / (v($outp) - v($outn))
    set pv = $curplot
    alter vp{$k}p acmag = 0
    alter vp{$k}n acmag = 0

    * current injection, differential
    alter ij{$k}p acmag = 1
    alter ij{$k}n acmag = -1
    ac dec 20 10 10g
    let il = -(i(vp{$k}p) - i(vp{$k}n))
    let ti = -il / (il + 2)
    alter ij{$k}p acmag = 0
    alter ij{$k}n acmag = 0

    * return ratio, margin at every 0 dB crossing
    let t = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
    let tdb = db(t)
    let f = real(frequency)
    let n = length(tdb)
    let pm = 1000
    let ugf = 0
    let j = 0
    while j < n - 1
      if ((tdb[j] > 0) & (tdb[j+1] <= 0)) | ((tdb[j] <= 0) & (tdb[j+1] > 0))
        let a = tdb[j] / (tdb[j] - tdb[j+1])
        let tc = t[j] + a * (t[j+1] - t[j])
        let margin = 180 - abs(ph(tc)) * 180 / pi
        if margin < pm
          let pm = margin
        end
        let ugf = (f[j] + a * (f[j+1] - f[j])) / 1e6
      end
      let j = j + 1
    end
    if pm > 999
      echo "error: ota{$k}, switch {$sw}, loop gain never crosses 0 dB"
      set broken = 1
    end
    echo "pm_ota{$k}_{$sw}_deg = $&pm"
    echo "ugf_ota{$k}_{$sw}_mhz = $&ugf"
    if pm < $pm_dm
      set pm_dm = "$&pm"
    end
    destroy $pv
    destroy $curplot
  end
end

* the judged figure, left out if any loop has no crossing
if $broken eq 0
  echo "pm_dm_deg = $pm_dm"
end
.endc
.end
