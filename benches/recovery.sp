* recovery bench
* ------------------------------------------------------------------
* recovery.sp -- filter recovery from forced outputs and a supply dip
* ------------------------------------------------------------------
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/biquad.spice

* case selection: supply dip, outputs held at vss, outputs held at vdda
.param dip=0 hold_low=0 hold_high=0
.param t_dip=1.5u v_dip=0.3
* Outside CI (make recovery-fine): fine=1 runs at reltol 1e-4, and extra
* lengthens every case, so that a slow cycle has room to show.
.param fine=0 extra=0
.csparam fine=fine extra=extra

* ------------------------------------------------------------------
* supplies and pins
* ------------------------------------------------------------------
* vdda falls to v_dip in 100 ns, stays there for 2 us and returns in 100 ns
vdda_src vdda_s 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + 100n} {vdd - dip * (vdd - v_dip)}
+ {t_dip + 2.1u} {vdd - dip * (vdd - v_dip)} {t_dip + 2.2u} {vdd})
rdda     vdda_s vdda 1
vddd     vddd   0 {vddd}
vadc     vadc   0 {vdd}

* held enabled: pd low, pdn high, 0 dB, code 16, each through 100 Ohm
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

* ------------------------------------------------------------------
* filter with its references and loads
* ------------------------------------------------------------------
xbias vdda 0 pd pdn ib1 ib2 ibr bias
xvcm  vdda 0 pd pdn vcm vcm_gen
* diode in place of the replica amplifier's bias input
xmibr ibr ibr vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* mixer, 0.1 V differential held
vmix  sn 0 {vdd/2}
vsig  sp sn 0.1
xmix  sp sn inp inn mixer

xfilter vdda 0 inp inn outp outn vcm ib1 ib2 pd pdn g0 g1 g0n g1n
+ c0 c1 c2 c3 c4 biquad

* ADC sampling load at 32 MHz on its own supply
xclk  clk clkb clock32
xarst arst arstb reset32
vacm  acm_s 0 {vdd/2}
racm  acm_s acm 50
xadc  outp outn clk clkb arst arstb acm vadc 0 adc_load

* ------------------------------------------------------------------
* output hold devices
* ------------------------------------------------------------------
* Kit switches hold both outputs at a rail through the operating point
* and let go 200 ns into the run with 5 ns edges. Off, they load each
* output with a few femtofarads.
vhl   hl_s 0 pwl(0 {vddd * hold_low} 200n {vddd * hold_low} 205n 0)
vhh   hh_s 0 pwl(0 {vdd * (1 - hold_high)} 200n {vdd * (1 - hold_high)} 205n {vdd})
rhl   hl_s hl 100
rhh   hh_s hh 100
xhlp  outp hl 0    0    sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xhln  outn hl 0    0    sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xhhp  outp hh vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 m=1
xhhn  outn hh vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 m=1

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt.
* reltol is left at ngspice's default of 1e-3 to shorten the run.
.options method=gear reltol=1e-3 rshunt=1e11
.save v(outp) v(outn)

.control
set noaskquit

* No transient fallback for the operating point: each run starts from
* Newton's solution or stops with an error.
optran 1 1 1 0 0 0
set fine_run = $&fine
echo "recovery at reltol 1e-4: $fine_run (1 = yes)"
let dip_stop = 6.5e-6 + $&extra
let dip_mid = dip_stop - 0.5e-6
let dip_from = dip_stop - 1e-6
let rail_stop = 3.5e-6 + $&extra
let rail_mid = rail_stop - 0.5e-6
let rail_from = rail_stop - 1e-6
set dip_stop = "$&dip_stop"
set dip_mid = "$&dip_mid"
set dip_from = "$&dip_from"
set rail_stop = "$&rail_stop"
set rail_mid = "$&rail_mid"
set rail_from = "$&rail_from"

* Every window is a whole number of clock periods (16 or 32), so the ADC
* load's kicks average out.
* Each case is judged on two windows in a row, which also catches a slow
* cycle that happens to average right.

* ------------------------------------------------------------------
* supply dip, from the undisturbed operating point
* ------------------------------------------------------------------
alterparam dip=1
reset
if $fine_run > 0
  option reltol=1e-4
end
tran 2n $dip_stop 0 5n
echo "start of the dip case: Newton operating point, outputs free"
let vod = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2
meas tran vod_ref avg vod from=0.5u to=1.5u
meas tran cm_ref  avg vcmo from=0.5u to=1.5u
meas tran vod_a avg vod from=$dip_from to=$dip_mid
meas tran vod_b avg vod from=$dip_mid to=$dip_stop
meas tran cm_a  avg vcmo from=$dip_from to=$dip_mid
meas tran cm_b  avg vcmo from=$dip_mid to=$dip_stop
let err = max(abs(vod_a - vod_ref), abs(vod_b - vod_ref))
let err = max(err, max(abs(cm_a - cm_ref), abs(cm_b - cm_ref)))
let err_dip = 100 * err / abs(vod_ref)
set vod_ref = "$&vod_ref"
set cm_ref = "$&cm_ref"
set err_dip = "$&err_dip"
echo "vod_ref_v = $vod_ref"
echo "vcm_ref_v = $cm_ref"
echo "err_dip_pct = $err_dip"
destroy all

* ------------------------------------------------------------------
* outputs released from vss, then from vdda
* ------------------------------------------------------------------
set worst = $err_dip
alterparam dip=0
foreach rail 0 1
  if $rail eq 0
    alterparam hold_low=1
    alterparam hold_high=0
    set name = vss
  else
    alterparam hold_low=0
    alterparam hold_high=1
    set name = vdda
  end
  reset
  if $fine_run > 0
    option reltol=1e-4
  end
  tran 2n $rail_stop 0 5n
  echo "start of the $name case: Newton operating point, outputs held at $name"
  let vod = v(outp) - v(outn)
  let vcmo = (v(outp) + v(outn)) / 2
  meas tran vod_a avg vod from=$rail_from to=$rail_mid
  meas tran vod_b avg vod from=$rail_mid to=$rail_stop
  meas tran cm_a  avg vcmo from=$rail_from to=$rail_mid
  meas tran cm_b  avg vcmo from=$rail_mid to=$rail_stop
  let err = max(abs(vod_a - $vod_ref), abs(vod_b - $vod_ref))
  let err = max(err, max(abs(cm_a - $cm_ref), abs(cm_b - $cm_ref)))
  let err_case = 100 * err / abs($vod_ref)
  echo "err_{$name}_pct = $&err_case"
  if err_case > $worst
    set worst = "$&err_case"
  end
  destroy all
end

echo "err_pct = $worst"
.endc
.end
