* model ota1
* ------------------------------------------------------------------
* ota1.sp -- OTA1 in the lossy integrator, gain near DC and at 2 MHz
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/model/ota_common.inc

* OTA1 as the lossy integrator, R2 to a held virtual ground
xota1 vdda 0 a1p a1n o1p o1n vcm ib1 pd pdn ota
xi1p  dp a1n 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xi1n  dn a1p 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xc1p  a1n o1p c0 c1 c2 c3 c4 0 cap_array
xc1n  a1p o1n c0 c1 c2 c3 c4 0 cap_array
xrqp  o1p rqp 0 rppd w=1e-6 l=87.70e-6 m=1 b=0
xrqn  o1n rqn 0 rppd w=1e-6 l=87.70e-6 m=1 b=0
xsqp  rqp vdda a1n 0 sg13_lv_nmos w=70u l=0.13u ng=14 m=1
xsqn  rqn vdda a1p 0 sg13_lv_nmos w=70u l=0.13u ng=14 m=1
xr2p  o1p cm 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xr2n  o1n cm 0 rppd w=1e-6 l=124.28e-6 m=1 b=0

.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(a1p)={vdd/2} v(a1n)={vdd/2}

.control
* 1ewton only: the transient fallback is switched off, so a missing
* operating point stops the run.
optran 1 1 1 0 1u 0

* operating point
op
let cm = (v(o1p) + v(o1n)) / 2
echo "ota1_output_cm = $&cm"

* gain near DC and at the nominal cutoff, from the OTA's own pins
ac lin 1 1k 1k
let a = mag(v(o1p) - v(o1n)) / mag(v(a1p) - v(a1n))
echo "ota1_gain_dc = $&a"
ac lin 1 2e6 2e6
let a = mag(v(o1p) - v(o1n)) / mag(v(a1p) - v(a1n))
let p = 180 / pi * cph((v(o1p) - v(o1n)) / (v(a1p) - v(a1n)))
echo "ota1_gain_2mhz = $&a"
echo "ota1_phase_2mhz = $&p"
.endc
.end
