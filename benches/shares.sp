* shares bench
* ------------------------------------------------------------------
* shares.sp -- StrongARM offset per device threshold shift
* ------------------------------------------------------------------

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* slow ramp across vref, strobed every second cycle
* The ramp moves 0.1 mV between decisions, so the first decision of 1 sits
* within 0.1 mV of the offset.
.param span=4m t_span=5u
.csparam q_half={vddd / 2} t_span=t_span
vcp   cp_s 0 pwl(0 {0.3 - span} {t_span} {0.3 + span})
vcn   cn_s 0 0.3
rcp   cp_s cp 1k
rcn   cn_s cn 1k
vstb  stb_s 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rstb  stb_s stb 50
xcomp vdda 0 cp cn stb q qn strongarm
xload q_buf q vddd 0 sg13g2_buf_1
xwire q 0 cparasitic C=10f

* Pelgrom coefficients of the kit's mismatch model, mV um
.csparam avt_pmos=2.2 avt_nmos=3.9

.options method=gear reltol=1e-4
.save v(q) v(cp_s)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* offset without a shift
tran 0.5n $&t_span 0 2n
meas tran t_flip when v(q)=$&q_half rise=1
meas tran cp_flip find v(cp_s) at=$&t_flip
let base = (cp_flip - 0.3) * 1e3
echo "offset_mv = $&base"
set base = "$&base"
set root_sum = 0

* one device shifted at a time, in mV, then put back
* Each group has one shift. It is kept small where the device moves the
* offset most, so the offset stays on the ramp.
foreach group 1 2 3 4
  if $group eq 1
    set devices = ( m1 )
    set type = pmos
    set shift = 2
  end
  if $group eq 2
    set devices = ( m3 )
    set type = pmos
    set shift = 5
  end
  if $group eq 3
    set devices = ( m5 )
    set type = nmos
    set shift = 5
  end
  if $group eq 4
    set devices = ( mr1 mr3 mqx mqo msp )
    set type = nmos
    set shift = 20
  end
  foreach dev $devices
    alter @n.xcomp.x{$dev}.nsg13_lv_{$type}[delvto] = {$shift}m
    tran 0.5n $&t_span 0 2n
    meas tran t_flip when v(q)=$&q_half rise=1
    meas tran cp_flip find v(cp_s) at=$&t_flip
    alter @n.xcomp.x{$dev}.nsg13_lv_{$type}[delvto] = 0

    * share, and the pair's sigma from its gate area
    let share = abs((cp_flip - 0.3) * 1e3 - $base) / $shift
    let area = @n.xcomp.x{$dev}.nsg13_lv_{$type}[w] * @n.xcomp.x{$dev}.nsg13_lv_{$type}[l] * 1e12
    let sigma = share * sqrt(2) * avt_{$type} / sqrt(area)
    let root_sum = $root_sum + sigma * sigma
    set root_sum = "$&root_sum"
    echo "share_{$dev} = $&share"
    echo "sigma_{$dev}_mv = $&sigma"
  end
end
let root_sum = sqrt($root_sum)
echo "sigma_sum_mv = $&root_sum"
.endc
.end
