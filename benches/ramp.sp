* ramp bench
* ------------------------------------------------------------------
* ramp.sp -- supply ramp with en tied high, whole macro
* ------------------------------------------------------------------
.include $ROOT/benches/macro_harness.inc

* macro
xdut vdda vddd 0 inp inn outp outn clk vref en g0 g1
+ code0 code1 code2 code3 code4 ready vigla

* 20 us ramp from 0; en follows vddd from the start
.param supply_start=0 t_ramp=20u clk_run=1 g0v=0 g1v=0 t_en=0
vsig sigd 0 0

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro.
.options method=gear reltol=1e-4 rshunt=1e11
.save v(vddd) v(ready) v(xdut.por_n) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

tran 1n 40u 0 5n

* supply at por release and at ready
let released = (v(xdut.por_n) gt 0.5 * v(vddd)) * (v(vddd) gt 0.3)
let t_por = vecmin(time + 1 - released)
meas tran vddd_por find v(vddd) at=$&t_por
let half = v(vddd)[length(time) - 1, length(time) - 1] / 2
meas tran t_ready when v(ready)=$&half rise=1
meas tran vddd_ready find v(vddd) at=$&t_ready
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
let code = code + 8 * (v(code3) gt half) + 16 * (v(code4) gt half)
let code_end = code[length(code) - 1, length(code) - 1]
let t_por_us = t_por * 1e6
let t_ready_us = t_ready * 1e6
echo "por_release_us = $&t_por_us"
echo "por_release_v = $&vddd_por"
echo "ready_us = $&t_ready_us"
echo "ready_vddd_v = $&vddd_ready"
echo "code = $&code_end"
.endc
.end
