* openloop bench
* ------------------------------------------------------------------
* openloop.sp -- open-loop gain, bandwidth and offset of one OTA
* ------------------------------------------------------------------

* Run under signoff/ota.toml the OTA is the only library cell, so the bias
* and vcm cells come in as their schematic netlists, as in the loop bench.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/vcm_gen.spice

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* references, active
vpd   pd_s  0 0
vpdn  pdn_s 0 {vddd}
rpd   pd_s  pd  100
rpdn  pdn_s pdn 100
xbias vdda 0 pd pdn ib1 ib2 ibr bias
xvcm  vdda 0 pd pdn vcm vcm_gen
* diode in place of the replica amplifier's bias input
xmibr ibr ibr vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
* second OTA as the load of ib2
xload vdda 0 vcm vcm lp ln vcm ib2 pd pdn ota

* OTA under test, 1 pF of cap_cmim per side as at the ADC
xota  vdda 0 inp inn outp outn vcm ib1 pd pdn ota
xclp  outp 0 cap_cmim w=25.77e-6 l=25.77e-6 m=1
xcln  outn 0 cap_cmim w=25.77e-6 l=25.77e-6 m=1

* DC feedback, open above 1 Hz
* Each output returns to the opposite input through 1 GH, so the operating
* point is the unity-gain one and the input difference is the offset. The
* signal reaches the inputs through 1 F.
lfbp  outp inn 1g
lfbn  outn inp 1g
vsp   sp 0 dc 0 ac 0.5
vsn   sn 0 dc 0 ac -0.5
cinp  sp inp 1
cinn  sn inn 1

.options method=gear reltol=1e-4

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* operating point
op
let cm = (v(outp) + v(outn)) / 2
let cm_offset = (cm - v(vcm)) * 1e3
let offset = (v(inn) - v(inp)) * 1e6
echo "vo_cm_v = $&cm"
echo "vo_cm_offset_mv = $&cm_offset"
echo "offset_uv = $&offset"

* gain at 1 kHz, unity-gain frequency and the phase there
ac dec 50 1k 10g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase = cph(gain)
let dc = gain_db[0]
echo "gain_db = $&dc"
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf / 1e6
let margin = 180 + phase_ugf * 180 / pi
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&margin"
.endc
.end
