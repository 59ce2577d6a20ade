* strobes bench
* ------------------------------------------------------------------
* strobes.sp -- replica output against vref at each strobe
* ------------------------------------------------------------------
.include $ROOT/benches/macro_harness.inc

* macro
xdut vdda vddd 0 inp inn outp outn clk vref en g0 g1
+ code0 code1 code2 code3 code4 ready vigla

* cal's wake-up, stopped after the fifth strobe
.param supply_start=1 t_ramp=1u clk_run=1 g0v=0 g1v=0 t_en=0.5u t_stop=7u
.param dc_in=0.1 trtol=1
.csparam t_stop=t_stop trtol=trtol
bsig sigd 0 v = {dc_in}

.options method=gear reltol=1e-3 rshunt=1e11
.save v(vddd) v(vref) v(xdut.strobe) v(xdut.cmp) v(xdut.xcore.xtune.out)
+ v(xdut.xcore.xtune.xcomp.r1) v(xdut.xcore.xtune.xcomp.s1)
+ v(code0) v(code1) v(code2) v(code3) v(code4)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* cal leaves trtol at 1, where ngspice puts it once XSPICE devices are
* present. trtol=7 repeats the setting that cal had before. ngspice reads
* xtrtol only as it loads the circuit, so the circuit is loaded again.
if trtol > 1
  set xtrtol = $&trtol
  reset
end

tran 1n $&t_stop 0 2n

* trial code, replica margin, decision and its delay at each strobe
* Exactly one of the latch nodes r1 and s1 falls at a strobe, so the delay
* is taken on the lower of the two, as in the decide bench.
let half = v(vddd)[length(time) - 1, length(time) - 1] / 2
let margin = (v(xdut.xcore.xtune.out) - v(vref)) * 1e3
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
let code = code + 8 * (v(code3) gt half) + 16 * (v(code4) gt half)
let r1 = v(xdut.xcore.xtune.xcomp.r1)
let s1 = v(xdut.xcore.xtune.xcomp.s1)
let rs = (r1 + s1 - abs(r1 - s1)) / 2
let least = 1000
let k = 1
repeat 5
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&k
  meas tran trial find code at=$&t_strobe
  meas tran margin_mv find margin at=$&t_strobe
  let t_read = t_strobe + 20n
  meas tran cmp_v find v(xdut.cmp) at=$&t_read
  let bit = cmp_v gt half
  meas tran t_dec trig v(xdut.strobe) val=$&half rise=$&k targ rs val=$&half fall=$&k
  let delay = t_dec * 1e9
  set step = "$&k"
  echo "trial{$step} = $&trial"
  echo "margin{$step}_mv = $&margin_mv"
  echo "decision{$step} = $&bit"
  echo "delay{$step}_ns = $&delay"
  if abs(margin_mv) < least
    let least = abs(margin_mv)
  end
  let k = k + 1
end
echo "least_margin_mv = $&least"

* code after the fifth decision
let code_end = code[length(code) - 1]
echo "code = $&code_end"
.endc
.end
