* model ota2
* ------------------------------------------------------------------
* ota2.sp -- OTA2 in its network, gain and static transfer
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/model/ota_common.inc

* OTA2 with C2 and R3 around it, output wiring and the ADC load
* R3 closes the loop at DC here, so the DC sweep has an inverting gain of 1.
xota2 vdda 0 a2p a2n o2p o2n vcm ib2 pd pdn ota
xi2p  dp a2n 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xi2n  dn a2p 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xc2p  a2n o2p c0 c1 c2 c3 c4 0 cap_array
xc2n  a2p o2n c0 c1 c2 c3 c4 0 cap_array
xr3p  o2p r3p 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xr3n  o2n r3n 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xs3p  r3p vdda a2n 0 sg13_lv_nmos w=50u l=0.13u ng=10 m=1
xs3n  r3n vdda a2p 0 sg13_lv_nmos w=50u l=0.13u ng=10 m=1
xw2p  o2p 0 cparasitic C=50f
xw2n  o2n 0 cparasitic C=50f
vclk  clk  0 {vdd}
vclkb clkb 0 0
varst arst 0 0
varsb arstb 0 {vdd}
vacm  acm  0 {vdd/2}
xadc  o2p o2n clk clkb arst arstb acm vdda 0 adc_load

.nodeset v(o2p)={vdd/2} v(o2n)={vdd/2} v(a2p)={vdd/2} v(a2n)={vdd/2}

.control
* 2ewton only: the transient fallback is switched off, so a missing
* operating point stops the run.
optran 1 1 1 0 1u 0

* operating point
op
let cm = (v(o2p) + v(o2n)) / 2
echo "ota2_output_cm = $&cm"

* gain near DC and at the nominal cutoff, from the OTA's own pins
ac lin 1 1k 1k
let a = mag(v(o2p) - v(o2n)) / mag(v(a2p) - v(a2n))
echo "ota2_gain_dc = $&a"
ac lin 1 2e6 2e6
let a = mag(v(o2p) - v(o2n)) / mag(v(a2p) - v(a2n))
let p = 180 / pi * cph((v(o2p) - v(o2n)) / (v(a2p) - v(a2n)))
echo "ota2_gain_2mhz = $&a"
echo "ota2_phase_2mhz = $&p"

* static transfer for the cubic term, one operating point at each level
* A dc sweep stopped on missed points here, while each op starts from the
* last solution and may step gmin. The sweep runs to one side only, because
* the cell is symmetric and has no mismatch here, so the fit mirrors it.
foreach level 0 -0.02 -0.04 -0.06 -0.08 -0.1 -0.12 -0.14 -0.16 -0.18 -0.2 -0.22 -0.24 -0.26 -0.28 -0.3 -0.32 -0.34 -0.36 -0.38 -0.4 -0.42 -0.44 -0.46 -0.48 -0.5
  alter vdrv dc = $level
  op
  let vout = v(o2p) - v(o2n)
  let vx = v(a2p) - v(a2n)
  echo "transfer $&vout $&vx"
end
.endc
.end
