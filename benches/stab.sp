* stab bench
* ------------------------------------------------------------------
* stab.sp -- loop gain of both OTAs in place, DM and CM
* ------------------------------------------------------------------
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* control pins through 100 Ohm: active, 0 dB, code 16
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
* Each OTA's drains (net dp, dn) reach its pin through a 110 Ohm
* isolation resistor, and the CMFB sense taps the pin side. A 0 V
* source across that resistor splits the node into the output devices
* and everything they drive, so every DM and CM loop of the OTA,
* its own CMFB included, is broken at this one place. The source
* shorts the 110 Ohm, which removes a zero near 1 GHz and makes the
* margins slightly pessimistic. Tian's double injection follows:
* a series voltage run and a shunt current run into the pin side.
vp1p xfilter.o1p xfilter.xota1.dp dc 0 ac 0
vp1n xfilter.o1n xfilter.xota1.dn dc 0 ac 0
vp2p outp xfilter.xota2.dp dc 0 ac 0
vp2n outn xfilter.xota2.dn dc 0 ac 0
ij1p 0 xfilter.o1p dc 0 ac 0
ij1n 0 xfilter.o1n dc 0 ac 0
ij2p 0 outp dc 0 ac 0
ij2n 0 outn dc 0 ac 0

* The cap arrays leave floating nodes behind their open switches, and
* without a shunt the operating point falls back to a pseudo-transient
* that stops before the feed-forward gates settle.
.options method=gear rshunt=1e12

.control
set noaskquit

* operating point
op
let vhi = v(vddd)
set vhi = "$&vhi"
let vcm_ref = v(vcm)
let o1_cm = (v(xfilter.o1p) + v(xfilter.o1n)) / 2
let o2_cm = (v(outp) + v(outn)) / 2
echo "vcm_v = $&vcm_ref"
echo "vo1_cm_v = $&o1_cm"
echo "vo2_cm_v = $&o2_cm"
let ivdda = -i(vdda) * 1e3
echo "ivdda_ma = $&ivdda"

* results kept in shell variables, because every ac run opens a new plot
set pm_dm = 1000
set pm_cm = 1000
set broken = 0

* an output common mode far from vcm means a wrong operating point
if (abs(o1_cm - vcm_ref) > 0.1) | (abs(o2_cm - vcm_ref) > 0.1)
  echo "error: output common mode off vcm, operating point not trusted"
  set broken = 1
end

* switch closed (1), then open (0)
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
    * differential (-1), then common mode (1)
    foreach sgn -1 1
      if $sgn eq -1
        set mode = dm
      else
        set mode = cm
      end

      * voltage injection
      alter vp{$k}p acmag = 1
      alter vp{$k}n acmag = $sgn
      ac dec 20 10 10g
      let tv = -(v(xfilter.xota{$k}.dp) + $sgn * v(xfilter.xota{$k}.dn)) / (v($outp) + $sgn * v($outn))
      set pv = $curplot
      alter vp{$k}p acmag = 0
      alter vp{$k}n acmag = 0

      * current injection
      alter ij{$k}p acmag = 1
      alter ij{$k}n acmag = $sgn
      ac dec 20 10 10g
      let il = -(i(vp{$k}p) + $sgn * i(vp{$k}n))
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
      let t1m = 0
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
        if (f[j] <= 1e6) & (f[j+1] > 1e6)
          let t1m = tdb[j] + (tdb[j+1] - tdb[j]) * (1e6 - f[j]) / (f[j+1] - f[j])
        end
        let j = j + 1
      end
      if pm > 999
        echo "error: ota{$k} {$mode}, switch {$sw}, loop gain never crosses 0 dB"
        set broken = 1
      end
      echo "pm_ota{$k}_{$mode}_{$sw}_deg = $&pm"
      echo "ugf_ota{$k}_{$mode}_{$sw}_mhz = $&ugf"
      echo "t1m_ota{$k}_{$mode}_{$sw}_db = $&t1m"
      if $sgn eq -1
        if pm < $pm_dm
          set pm_dm = "$&pm"
        end
      else
        if pm < $pm_cm
          set pm_cm = "$&pm"
        end
      end
      destroy $pv
      destroy $curplot
    end
  end
end

* the two judged figures, left out if any loop has no crossing
if $broken eq 0
  echo "pm_dm_deg = $pm_dm"
  echo "pm_cm_deg = $pm_cm"
end
.endc
.end
