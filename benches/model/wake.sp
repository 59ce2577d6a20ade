* model wake
* ------------------------------------------------------------------
* wake.sp -- bias, vcm and both OTAs from power-down to settled
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* enable edge at 200 ns through kit inverters, as in vigla_core
ven   en_s 0 pwl(0 0 200n 0 200.5n {vddd})
ren   en_s en 100
xinv1 pd  en  vddd 0 sg13g2_inv_1
xinv2 pdn pd  vddd 0 sg13g2_inv_2

* bias and its loads, each OTA current through a meter
xbias vdda 0 pd pdn m1 m2 ibr bias
vm1   m1 ib1 0
vm2   m2 ib2 0
xmibr ibr ibr vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xvcm  vdda 0 pd pdn vcm vcm_gen
* each OTA closes its own loop, outputs crossed to the inputs
xota1 vdda 0 o1n o1p o1p o1n vcm ib1 pd pdn ota
xota2 vdda 0 o2n o2p o2p o2n vcm ib2 pd pdn ota

.options method=gear reltol=1e-4 rshunt=1e11

.control
optran 1 1 1 0 1u 0
tran 1n 3u

* Start time is the last moment that a bias current lies outside 5% of its
* final value, or vcm outside 1%, after the edge.
let late = 200n
foreach meter vm1 vm2
  let current = i($meter)
  let final = mean(current[length(time) - 50, length(time) - 1])
  let last = vecmax((abs(current - final) gt 0.05 * abs(final)) * time)
  if last > late
    let late = last
  end
end
foreach node vcm
  let level = v($node)
  let final = mean(level[length(time) - 50, length(time) - 1])
  let last = vecmax((abs(level - final) gt 0.01 * abs(final)) * time)
  if last > late
    let late = last
  end
end
let start = (late - 200n) * 1e9
echo "start_ns = $&start"
.endc
.end
