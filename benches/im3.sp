* im3 bench
* ------------------------------------------------------------------
* im3.sp -- in-band IM3 at 0 dB after calibration, whole macro
* ------------------------------------------------------------------
.include $ROOT/benches/macro_harness.inc

* macro
xdut vdda vddd 0 inp inn outp outn clk vref en g0 g1
+ code0 code1 code2 code3 code4 ready vigla

* two tones of 0.4 Vppd each
* The record is the last 10 us. It starts 0.5 us after ready, which is
* about 1 us after the last code change.
.param supply_start=1 t_ramp=1u clk_run=1 g0v=0 g1v=0 t_en=0.5u t_stop=17.5u f1=0.8e6 f2=0.9e6 tone=0.2
.csparam t_stop=t_stop f1=f1 f2=f2

* mixer voltage
bsig sigd 0 v = {tone} * (sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time + 1.0))

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro.
* reltol is left at ngspice's default of 1e-3. The ADC's sampling and
* reset edges set the time step, and 1e-4 took 1.8 times as long.
.options method=gear reltol=1e-3 rshunt=1e11
.save v(outp) v(outn) v(ready) v(vddd)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* ngspice cuts trtol to 1 once XSPICE devices are present, and it stays at
* 1: at 7 the StrongARM decided 0 on +7.2 mV in cal's third search step
* (failure note 45), and this deck calibrates the same way.

tran 1n $&t_stop 0 2n

* the record must start after ready
let half = v(vddd)[length(time) - 1, length(time) - 1] / 2
meas tran t_ready when v(ready)=$&half rise=1
let start = t_stop - 10u
if t_ready > start
  echo "im3 record starts before ready"
  quit 1
end

let vout = v(outp) - v(outn)
wrdata im3_out.txt vout
echo "f1 = $&f1" > im3_keys.txt
echo "f2 = $&f2" >> im3_keys.txt
echo "record_stop = $&t_stop" >> im3_keys.txt
.endc
.end
