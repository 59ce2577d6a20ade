* model ota_noise
* ------------------------------------------------------------------
* ota_noise.sp -- input-referred noise of one OTA at 500 kHz
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/model/ota_common.inc

* OTA3 in a noiseless network of the same values, for its own noise, with
* a bias cell of its own whose spare outputs carry diode loads
* The probe in series with one input refers the output noise to the OTA.
xbia3 vdda 0 pd pdn ib4 ib5 ib6 bias
xmib6 ib6 ib6 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xmib5 ib5 ib5 0 0 sg13_lv_nmos w=2.5u l=0.25u ng=1 m=1
xota3 vdda 0 a3pp a3n o3p o3n vcm ib4 pd pdn ota
vprb  a3pp a3p dc 0 ac 1
ri3p  dp  a3n 32k noisy=0
ri3n  dn  a3p 32k noisy=0
rf3p  o3p a3n 32k noisy=0
rf3n  o3n a3p 32k noisy=0
cf3p  o3p a3n 2.5p
cf3n  o3n a3p 2.5p
cl3p  o3p 0 1p
cl3n  o3n 0 1p

.nodeset v(o3p)={vdd/2} v(o3n)={vdd/2} v(a3p)={vdd/2} v(a3n)={vdd/2}

.control
optran 1 1 1 0 1u 0

* input-referred noise at 500 kHz, differential
noise v(o3p, o3n) vprb lin 1 500k 500k
let density = inoise_spectrum
echo "ota_noise = $&density"
.endc
.end
