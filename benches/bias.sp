* bias bench
* ------------------------------------------------------------------
* bias.sp -- bias start-up from enable and from a supply ramp
* ------------------------------------------------------------------
.param tedge=200n tramp=1u

* supplies, stepped by alterparam between the two runs
.param ramp=0
vdda  vdda 0 pwl(0 {vdd*(1-ramp)} {tedge} {vdd*(1-ramp)} {tedge+tramp} {vdd})
vddd  vddd 0 pwl(0 {vddd*(1-ramp)} {tedge} {vddd*(1-ramp)} {tedge+tramp} {vddd})

* enable edge through kit inverters, as in vigla_core
* en tied high through the ramp run, a clean edge in the other
ven   en_s 0 pwl(0 0 {tedge} 0 {tedge+0.5n+ramp*(tramp-0.5n)} {vddd})
ren   en_s en 100
xinv1 pd  en  vddd 0 sg13g2_inv_1
xinv2 pdn pd  vddd 0 sg13g2_inv_2

* bias and its loads, each current through a meter
xbias vdda 0 pd pdn m1 m2 m3 bias
vm1   m1 ib1 0
vm2   m2 ib2 0
vm3   ib3 m3 0
xvcm  vdda 0 pd pdn vcm vcm_gen
xota1 vdda 0 vcm vcm o1p o1n vcm ib1 pd pdn ota
xota2 vdda 0 vcm vcm o2p o2n vcm ib2 pd pdn ota
xrep  vdda 0 rp rn ro ib3 pd pdn 0 vddd rep_amp
vrp   rp 0 0.3
rrf   ro rn 100k

* power-on reset on the same supply
xpor  vddd 0 por_n por

* In power-down the footer node of the bias floats on leakage alone, and
* Newton failed on it at ss_cold without a shunt (1e11 Ohm per node).
* At reltol 1e-3 the por's bias node stopped the run at ss_cold with
* "timestep too small", so this bench keeps 1e-4.
.options method=gear reltol=1e-4 rshunt=1e11

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0


* run 0: en edge on a steady supply; run 1: supply ramp with en tied high
* Start time is the last moment a load current lies outside 5% of its final
* value, from the en edge or from the end of the ramp.
foreach ramp 0 1
  alterparam ramp=$ramp
  reset
  tran 1n 16u
  let t_ref = 200n + $ramp * 1u
  let late = 0
  foreach meter vm1 vm2 vm3
    let current = i($meter)
    let final = mean(current[length(time) - 50, length(time) - 1])
    let last = vecmax((abs(current - final) gt 0.05 * abs(final)) * time)
    if last > late
      let late = last
    end
  end
  let start = (late - t_ref) * 1e9
  if $ramp = 0
    set edge_ns = "$&start"
    let ib_ota_ua = mean(i(vm1)[length(time) - 50, length(time) - 1]) * 1e6
    let ib_rep_ua = mean(i(vm3)[length(time) - 50, length(time) - 1]) * 1e6
    echo "ib_ota_ua = $&ib_ota_ua"
    echo "ib_rep_ua = $&ib_rep_ua"
  else
    set ramp_ns = "$&start"
    let released = (v(por_n) gt 0.5 * v(vddd)) * (v(vddd) gt 0.5)
    let t_por = vecmin(time + 1 - released)
    let por_us = (t_por - t_ref) * 1e6
    meas tran por_release_v find v(vddd) at=$&t_por
    echo "por_release_us = $&por_us"
  end
end

echo "start_edge_ns = $edge_ns"
echo "start_ramp_ns = $ramp_ns"
let worst = $edge_ns
if $ramp_ns > worst
  let worst = $ramp_ns
end
echo "start_ns = $&worst"
.endc
.end
