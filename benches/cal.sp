* cal bench
* ------------------------------------------------------------------
* cal.sp -- wake-up, calibrated cutoff and mask, whole macro
* ------------------------------------------------------------------
.include $ROOT/benches/macro_harness.inc

* macro
xdut vdda vddd 0 inp inn outp outn clk vref en g0 g1
+ code0 code1 code2 code3 code4 ready vigla

* timing
* The DC input is held 13 us past enable, so a slow tail after ready shows.
* The tones then settle for 1 us, to below 2e-4 of the DC step, before the
* 5 us record.
.param supply_start=1 t_ramp=1u clk_run=1 g0v=0 g1v=0 t_en=0.5u t_tones=13.5u t_stop=19.5u
.csparam t_en=t_en t_tones=t_tones t_stop=t_stop
.param dc_in=0.1 tone=0.02

* mixer voltage: DC, then eight tones on 0.2 MHz bins with Schroeder phases
bsig sigd 0 v = time < {t_tones} ? {dc_in} : {tone} * (
+ sin(2*pi*0.2e6*time + 0.393) + sin(2*pi*1.0e6*time + 1.571) +
+ sin(2*pi*1.6e6*time + 3.534) + sin(2*pi*1.8e6*time + 6.283) +
+ sin(2*pi*2.0e6*time + 9.817) + sin(2*pi*2.2e6*time + 14.137) +
+ sin(2*pi*2.4e6*time + 19.242) + sin(2*pi*8.0e6*time + 25.133))

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro.
* reltol is left at ngspice's default of 1e-3. The ADC's sampling and
* reset edges set the time step, and 1e-4 took 1.8 times as long.
.options method=gear reltol=1e-3 rshunt=1e11
.save v(outp) v(outn) v(sigd) v(ready) i(vdda) i(vddd) v(vdda) v(vddd)
+ v(code0) v(code1) v(code2) v(code3) v(code4)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* ngspice cuts trtol to 1 once XSPICE devices are present, and it is left
* there. With trtol at 7 the StrongARM's regeneration was integrated too
* coarsely, and it decided 0 on +7 mV at the third search step.

tran 1n $&t_stop 0 2n

* ready and code
let half = v(vddd)[length(time) - 1, length(time) - 1] / 2
meas tran t_ready when v(ready)=$&half rise=1
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
let code = code + 8 * (v(code3) gt half) + 16 * (v(code4) gt half)
let code_end = code[length(code) - 1]
echo "code = $&code_end"

* active power after calibration, macro supplies only
let from = t_stop - 10u
let supply_power = -(i(vdda) * v(vdda) + i(vddd) * v(vddd))
meas tran pwr avg supply_power from=$&from to=$&t_stop
let power = pwr * 1e3
echo "power_mw = $&power"

* records for the FFT script
let vout = v(outp) - v(outn)
let vin = v(sigd)
wrdata cal_out.txt vout
wrdata cal_in.txt vin
let settled = t_tones - 1u
echo "t_enable = $&t_en" > cal_keys.txt
echo "t_ready = $&t_ready" >> cal_keys.txt
echo "settled_start = $&settled" >> cal_keys.txt
echo "settled_stop = $&t_tones" >> cal_keys.txt
echo "record_stop = $&t_stop" >> cal_keys.txt
* the ADC holds its sample as clk starts to fall, once a period
echo "sample_period = 31.25e-9" >> cal_keys.txt
echo "sample_phase = 15.625e-9" >> cal_keys.txt
echo "setting_db = 0" >> cal_keys.txt
echo "bin_hz = 0.2e6" >> cal_keys.txt
echo "tone01 = 0.2e6" >> cal_keys.txt
echo "tone02 = 1.0e6" >> cal_keys.txt
echo "tone03 = 1.6e6" >> cal_keys.txt
echo "tone04 = 1.8e6" >> cal_keys.txt
echo "tone05 = 2.0e6" >> cal_keys.txt
echo "tone06 = 2.2e6" >> cal_keys.txt
echo "tone07 = 2.4e6" >> cal_keys.txt
echo "tone08 = 8.0e6" >> cal_keys.txt
.endc
.end
