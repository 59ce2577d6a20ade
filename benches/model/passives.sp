* model passives
* ------------------------------------------------------------------
* passives.sp -- capacitor array per code, input and loop resistors
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The resistors below repeat the drawn values of the biquad, each with the
* switch or dummy that it carries there.

* supplies
vdda  vdda 0 {vdd}
vcm   cm   0 {vdd/2}

* capacitor array, vg driven at 2 MHz, out held at the common mode
vc0   c0 0 0
vc1   c1 0 0
vc2   c2 0 0
vc3   c3 0 0
vc4   c4 0 0
vvg   vg 0 dc {vdd/2} ac 1
vout  out 0 {vdd/2}
xcap  vg out c0 c1 c2 c3 c4 0 cap_array

* input resistor of one side, 10 mV across it
vg0   g0  0 0
vg1   g1  0 0
vg0n  g0n 0 {vddd}
vg1n  g1n 0 {vddd}
va    a   0 {vdd/2 + 10m}
vvgi  vgi 0 {vdd/2}
xgain a vgi g0 g1 g0n g1n vdda 0 gain_array

* R2 alone, R3 with its dummy switch, RQ with its dummy switch
vr    ra  0 {vdd/2 + 10m}
vr2   r2b 0 {vdd/2}
vr3   r3b 0 {vdd/2}
vrq   rqb 0 {vdd/2}
xr2   ra r2b 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xr3   ra r3m 0 rppd w=1e-6 l=124.28e-6 m=1 b=0
xs3   r3m vdda r3b 0 sg13_lv_nmos w=50u l=0.13u ng=10 m=1
xrq   ra rqm 0 rppd w=1e-6 l=87.70e-6 m=1 b=0
xsq   rqm vdda rqb 0 sg13_lv_nmos w=70u l=0.13u ng=14 m=1

* Open units float on junction leakage alone, so each node gets a shunt.
.options method=gear reltol=1e-5 rshunt=1e12

.control
* The code and the gain setting live in shell variables, because every
* analysis opens a new plot.
let vh = @vg0n[dc]
set vhi = "$&vh"

* capacitance from the virtual ground to the output, every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = $code
  let v4 = floor(k / 16) * $vhi
  let v3 = (floor(k / 8) - 2 * floor(k / 16)) * $vhi
  let v2 = (floor(k / 4) - 2 * floor(k / 8)) * $vhi
  let v1 = (floor(k / 2) - 2 * floor(k / 4)) * $vhi
  let v0 = (k - 2 * floor(k / 2)) * $vhi
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  ac lin 1 2e6 2e6
  let capacitance = imag(i(vout)) / (2 * pi * 2e6)
  echo "c_code_$code = $&capacitance"
end

* input resistor at each gain setting, {g1, g0}
foreach setting 0 1 2 3
  let k = $setting
  let b0 = (k - 2 * floor(k / 2)) * $vhi
  let b1 = floor(k / 2) * $vhi
  let b0n = $vhi - b0
  let b1n = $vhi - b1
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg0n dc = $&b0n
  alter vg1n dc = $&b1n
  op
  let resistance = 10m / abs(i(vvgi))
  echo "r_in_$setting = $&resistance"
end

* loop resistors, from the last operating point
let r2 = 10m / abs(i(vr2))
let r3 = 10m / abs(i(vr3))
let rq = 10m / abs(i(vrq))
echo "r2 = $&r2"
echo "r3 = $&r3"
echo "rq = $&rq"
.endc
.end
