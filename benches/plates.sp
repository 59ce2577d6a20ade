* plates bench
* ------------------------------------------------------------------
* plates.sp -- leakage on the open plates of one cap array
* ------------------------------------------------------------------

* supplies and the array's two sides at the common mode
vdda  vdda 0 {vdd}
vvg   vg   0 {vdd/2}
vout  out  0 {vdd/2}

* every switch off
xarr  vg out 0 0 0 0 0 0 cap_array

* all five plates on one swept source, each through its own ammeter
vplate plate 0 0
vt0 xarr.t0 plate 0
vt1 xarr.t1 plate 0
vt2 xarr.t2 plate 0
vt3 xarr.t3 plate 0
vt4 xarr.t4 plate 0

* gmin and abstol are lowered so that they stay well under the device
* leakage at -40 C, which is below a picoampere. No node floats here, so no
* shunt is needed.
.options gmin=1e-18 abstol=1e-18
.csparam vhalf={vdd/2}

.control
dc vplate -0.3 $&vhalf 1m

* i(vtN) is the current that the devices drive into plate N, and
* from_vg the part of it that the channels take from the virtual ground
let up0 = i(vt0)
let up4 = i(vt4)
let from_vg = -i(vvg)

* the im3 bench's shunt of 1e11 Ohm on every node
let up0_shunt = up0 - v(plate) / 1e11
let up4_shunt = up4 - v(plate) / 1e11

* level that each plate settles to on leakage alone
meas dc plate_level_v       when up4=0 fall=1
meas dc plate_level_1u_v    when up0=0 fall=1
meas dc shunt_level_v       when up4_shunt=0 fall=1
meas dc shunt_level_1u_v    when up0_shunt=0 fall=1

* current into the 16-unit plate at vss, at the virtual ground and below vss
meas dc up_at_vss     find up4 at=0
meas dc up_below_100m find up4 at=-0.1
meas dc up_below_200m find up4 at=-0.2
meas dc up_below_300m find up4 at=-0.3
meas dc up_near_vg    find up4 at=$&vhalf

* channel current from the virtual ground, all five switches
meas dc vg_at_vss     find from_vg at=0
meas dc vg_below_100m find from_vg at=-0.1
meas dc vg_below_200m find from_vg at=-0.2
meas dc vg_below_300m find from_vg at=-0.3

let up_at_vss_pa     = up_at_vss * 1e12
let up_below_100m_pa = up_below_100m * 1e12
let up_below_200m_pa = up_below_200m * 1e12
let up_below_300m_pa = up_below_300m * 1e12
let up_near_vg_pa    = up_near_vg * 1e12
let vg_at_vss_pa     = vg_at_vss * 1e12
let vg_below_100m_pa = vg_below_100m * 1e12
let vg_below_200m_pa = vg_below_200m * 1e12
let vg_below_300m_pa = vg_below_300m * 1e12
print up_at_vss_pa up_below_100m_pa up_below_200m_pa up_below_300m_pa up_near_vg_pa
print vg_at_vss_pa vg_below_100m_pa vg_below_200m_pa vg_below_300m_pa

wrdata plates_sweep.txt up4 up0 from_vg
.endc
.end
