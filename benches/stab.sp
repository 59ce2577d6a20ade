* stab bench
* ------------------------------------------------------------------
* stab.sp -- loop gains of the OTAs and the replica amplifier
* ------------------------------------------------------------------
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* control pins through 100 Ohm, active; code and gain are set in the runs
vpd   pd_s   0 0
vpdn  pdn_s  0 {vddd}
vpdt  pdt_s  0 0
vpdtn pdtn_s 0 {vddd}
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
rpdt  pdt_s  pdt  100
rpdtn pdtn_s pdtn 100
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

* replica integrator as in the tuning block, integrating: reset and strobe low
vref_src vref_s 0 0.3
rref     vref_s vref 1k
vrrst    rrst_s  0 0
vrrstn   rrstn_s 0 {vddd}
vstb     stb_s   0 0
rrrst    rrst_s  rrst  100
rrrstn   rrstn_s rrstn 100
rstb     stb_s   stb   100
xramp  vdda 0 vref rvg ramp_a ibr pdt pdtn rrst rrstn rep_amp
xrarr  rvg ramp c0 c1 c2 c3 c4 0 rep_array
xrr1   rvg  rr1  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr2   rr1  rr2  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr3   rr2  rr3  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr4   rr3  rr4  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr5   rr4  rr5  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr6   rr5  rr6  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr7   rr6  rr7  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr8   rr7  rr8  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr9   rr8  rr9  0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr10  rr9  rr10 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr11  rr10 rr11 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr12  rr11 rr12 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xrr13  rr12 rrb  0 rppd w=1e-6 l=132.45e-6 m=1 b=0
xrrpd  rrb  pdtn 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xrsvg  rvg  rrst vref 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xrsdm  rvg  rrstn rvg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xrso   ramp rrst 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcomp  vdda 0 ramp vref stb cmp cmpn strongarm
xcwvg  rvg  0 cparasitic C=25f
xcwo   ramp 0 cparasitic C=30f
xcwr   vref 0 cparasitic C=30f
* An integrator has no DC operating point of its own. A 100 kOhm rppd
* across Crep holds the output near 1.25 * vref, close to the comparison
* point; it is over 50 times Crep's impedance at the crossover, so it
* leaves the margin alone.
xrhold ramp rvg 0 rppd w=0.5e-6 l=194e-6 m=1 b=0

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
* rep_amp: the same pair of probes at its output pin
vp3   ramp ramp_a dc 0 ac 0
ij3   0 ramp dc 0 ac 0

* The open cap units behind the cap_array switches float on junction
* leakage alone, so every node gets a shunt. At 1e8 Ohm the shunts along
* the feed-forward gates' bias resistors pull those gates low, and the
* operating point at ss_cold_bcs is lost. make stab-shunts runs the bench
* at 1e8 and 1e12 Ohm.
.param shunt=1e10
.csparam shunt=shunt
.options method=gear

.control
set noaskquit

* Newton only. A failed analysis leaves the previous plot current, so
* every analysis is checked for a plot of its own.
optran 1 1 1 0 1u 0
let shunt_ohm = $&shunt
set shunt_ohm = "$&shunt_ohm"
option rshunt=$shunt_ohm
echo "shunt to ground on every node: $shunt_ohm Ohm"

* logic high level, read from an operating point before the runs
op
let vhi = v(vddd)
set vhi = "$&vhi"
destroy $curplot

* results kept in shell variables, because every ac run opens a new plot
set pm_dm = 1000
set pm_cm = 1000
set broken = 0

foreach code 16 0 31
  * code pins
  foreach bit 0 1 2 3 4
    if ($code eq 31) | (($code eq 16) & ($bit eq 4))
      alter vc{$bit} dc = $vhi
    else
      alter vc{$bit} dc = 0
    end
  end
  foreach gain 0 18
    * gain pins
    if $gain eq 18
      alter vg0 dc = $vhi
      alter vg1 dc = $vhi
      alter vg0n dc = 0
      alter vg1n dc = 0
    else
      alter vg0 dc = 0
      alter vg1 dc = 0
      alter vg0n dc = $vhi
      alter vg1n dc = $vhi
    end
    set case = c{$code}_g{$gain}

    * operating point; an output common mode far from vcm means a wrong one
    alter vclk dc = $vhi
    alter vclkb dc = 0
    setplot const
    op
    strcmp failed $curplot const
    if $failed eq 0
      echo "error: $case, no operating point"
      set broken = 1
    end
    let vcm_ref = v(vcm)
    let o1_cm = (v(xfilter.o1p) + v(xfilter.o1n)) / 2
    let o2_cm = (v(outp) + v(outn)) / 2
    let ivdda = -i(vdda) * 1e3
    echo "vo1_cm_{$case}_v = $&o1_cm"
    echo "vo2_cm_{$case}_v = $&o2_cm"
    let ff_gate = v(xfilter.xota1.fa)
    echo "ivdda_{$case}_ma = $&ivdda"
    echo "vff_gate1_{$case}_v = $&ff_gate"
    if (abs(o1_cm - vcm_ref) > 0.1) | (abs(o2_cm - vcm_ref) > 0.1)
      echo "error: $case, output common mode off vcm, operating point not trusted"
      set broken = 1
    end
    destroy $curplot

    * switch closed (1), then open (0)
    foreach closed 1 0
      if $closed eq 0
        alter vclk dc = 0
        alter vclkb dc = $vhi
        set sw = open
      else
        set sw = closed
      end

      * OTA1, OTA2, and rep_amp once per end code
      foreach k 1 2 3
        set run = 1
        if $k eq 1
          set outp = xfilter.o1p
          set outn = xfilter.o1n
        end
        if $k eq 2
          set outp = outp
          set outn = outn
        end
        if $k eq 3
          if ($code eq 16) | ($gain eq 18) | ($closed eq 0)
            set run = 0
          end
        end
        if $run eq 1
        * differential (-1), then common mode (1); rep_amp is single-ended
        foreach sgn -1 1
          if $sgn eq -1
            set mode = dm
          else
            set mode = cm
          end
          if ($k eq 3) & ($sgn eq 1)
            set run = 0
          end
          if $run eq 1

          * voltage injection, then current injection, into the pin side
          setplot const
          if $k eq 3
            alter vp3 acmag = 1
            ac dec 20 10 10g
            let tv = -v(ramp_a) / v(ramp)
            set pv = $curplot
            alter vp3 acmag = 0
            alter ij3 acmag = 1
            ac dec 20 10 10g
            let il = -i(vp3)
            let ti = -il / (il + 1)
            alter ij3 acmag = 0
            set loop = rep
          else
            alter vp{$k}p acmag = 1
            alter vp{$k}n acmag = $sgn
            ac dec 20 10 10g
            let tv = -(v(xfilter.xota{$k}.dp) + $sgn * v(xfilter.xota{$k}.dn)) / (v($outp) + $sgn * v($outn))
            set pv = $curplot
            alter vp{$k}p acmag = 0
            alter vp{$k}n acmag = 0
            alter ij{$k}p acmag = 1
            alter ij{$k}n acmag = $sgn
            ac dec 20 10 10g
            let il = -(i(vp{$k}p) + $sgn * i(vp{$k}n))
            let ti = -il / (il + 2)
            alter ij{$k}p acmag = 0
            alter ij{$k}n acmag = 0
            set loop = ota{$k}_{$mode}_{$sw}
          end
          strcmp first $pv const
          strcmp second $curplot $pv
          if ($first eq 0) | ($second eq 0)
            echo "error: $loop, $case, ac analysis failed"
            set broken = 1
          end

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
            echo "error: $loop, $case, loop gain never crosses 0 dB"
            set broken = 1
          end
          echo "pm_{$loop}_{$case}_deg = $&pm"
          echo "ugf_{$loop}_{$case}_mhz = $&ugf"
          echo "t1m_{$loop}_{$case}_db = $&t1m"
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
      end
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
