* pd bench
* ------------------------------------------------------------------
* pd.sp -- power-down current, en low, 18 dB
* ------------------------------------------------------------------
.include $ROOT/benches/macro_harness.inc

* en never rises; 18 dB, so the mixer sees the lowest input resistance
.param supply_start=1 t_ramp=1u clk_run=1 g0v=1 g1v=1 t_en=1
vsig sigd 0 0

* macro as its two halves, wired as vigla wires them
* The core's vddd has a source of its own, so the analog macro's current is
* read apart from the logic, whose leakage comes from its Liberty.
vdddc vddd_core 0 pwl(0 {vddd * supply_start} {t_ramp} {vddd})
xcore  vdda vddd_core 0 inp inn outp outn vref g0 g1
+ c0 c1 c2 c3 c4 pd pd_tune rst_rep strobe cmp por_n vigla_core
xlogic vddd 0 clk en cmp por_n c0 c1 c2 c3 c4 pd pd_tune rst_rep strobe
+ code0 code1 code2 code3 code4 ready vigla_logic

* Open cap units and, in power-down, the OTA outputs float on junction
* leakage alone, and Newton fails on them without a shunt. With 1e11 Ohm it
* failed at ss_cold (failure note 52), so 5e10 Ohm per node is set, which
* adds about 40 nA over the macro.
* reltol is left at ngspice's default of 1e-3 to shorten the run.
.options method=gear reltol=1e-3 rshunt=5e10
.save i(vdda) i(vdddc) i(vddd) i(vmp) i(vmn) i(vref_src) v(ready) v(pd)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* clock running, averages after por has released
tran 1n 4u
meas tran ia  avg i(vdda)     from=2u to=4u
meas tran idc avg i(vdddc)    from=2u to=4u
meas tran idl avg i(vddd)     from=2u to=4u
meas tran imp avg i(vmp)      from=2u to=4u
meas tran imn avg i(vmn)      from=2u to=4u
meas tran ir  avg i(vref_src) from=2u to=4u
meas tran pd_low min v(pd)    from=2u to=4u

* the analog macro: vdda, the core's vddd and the pins
let ivdda = abs(ia) * 1e6
let ivddd_core = abs(idc) * 1e6
let ipins = (abs(imp) + abs(imn) + abs(ir)) * 1e6
let analog = ivdda + ivddd_core + ipins
let ivddd_logic = abs(idl) * 1e6
let macro = analog + ivddd_logic
let pd_v = pd_low
echo "pd_min_v = $&pd_v"
echo "ivdda_ua = $&ivdda"
echo "ivddd_core_ua = $&ivddd_core"
echo "ipins_ua = $&ipins"
echo "ivddd_logic_ua = $&ivddd_logic"
echo "ipd_ua = $&analog"
echo "ipd_macro_ua = $&macro"
.endc
.end
