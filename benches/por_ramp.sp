* por ramp bench
* ------------------------------------------------------------------
* por_ramp.sp -- power-on reset release on slow and fast ramps
* ------------------------------------------------------------------

* supply ramp from 0, length set by alterparam
* The ramp ends at vdd, which every corner sets equal to vddd, because
* signoff refuses a deck that never uses {vdd}.
.param t_ramp=10u
vddd  vddd 0 pwl(0 0 {t_ramp} {vdd})

* power-on reset with its load, the logic's input buffer and route
xpor   vddd 0 por_n por
xload  por_buf por_n vddd 0 sg13g2_buf_1
xwire  por_n 0 cparasitic C=10f

.options method=gear reltol=1e-4
.save v(vddd) v(por_n) v(xpor.low)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* run 0: 1 ms ramp; run 1: 10 us ramp
* The sensor trips when xpor.low falls, and the delay runs from its last
* fall to the release of por_n.
foreach ramp_us 1000 10
  let ramp_s = $ramp_us * 1e-6
  alterparam t_ramp = $&ramp_s
  reset
  let stop = ramp_s * 1.5 + 5e-6
  let step_max = ramp_s * 1e-3
  tran 1n $&stop 0 $&step_max
  let released = (v(por_n) gt 0.5 * v(vddd)) * (v(vddd) gt 0.5)
  let t_release = vecmin(time + 1 - released)
  meas tran release_v find v(vddd) at=$&t_release
  meas tran t_trip when v(xpor.low)=0.5 fall=last
  meas tran trip_v find v(vddd) at=$&t_trip
  let delay_us = (t_release - t_trip) * 1e6
  let release_us = t_release * 1e6
  echo "release_v_$ramp_us = $&release_v"
  echo "trip_v_$ramp_us = $&trip_v"
  echo "delay_us_$ramp_us = $&delay_us"
  echo "release_us_$ramp_us = $&release_us"
end
.endc
.end
