* ------------------------------------------------------------------
* ota_common.inc -- supplies, references and drive of the OTA decks
* ------------------------------------------------------------------

* supplies and references, active
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpd   pd   0 0
vpdn  pdn  0 {vddd}
xbias vdda 0 pd pdn ib1 ib2 ib3 bias
xvcm  vdda 0 pd pdn vcm vcm_gen
xmibr ib3 ib3 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* capacitor code 16 in every network
vc0   c0 0 0
vc1   c1 0 0
vc2   c2 0 0
vc3   c3 0 0
vc4   c4 0 {vddd}

* differential drive on a vdda/2 common mode
vcmr  cm  0 {vdd/2}
vdrv  drv 0 dc 0 ac 1
edp   dp  cm drv 0 0.5
edn   dn  cm drv 0 -0.5

* Open units float on junction leakage alone, so each node gets a shunt.
.options method=gear reltol=1e-4 rshunt=1e10 itl1=500
