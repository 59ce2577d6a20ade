* noise bench
* ------------------------------------------------------------------
* noise.sp -- input-referred noise at 500 kHz and 18 dB
* ------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/replica_search.inc

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro, and
* the search sets 1e8 Ohm for the operating points after it.
* The search runs at reltol 1e-3 to stay short.
.options method=gear reltol=1e-3 rshunt=1e11

.control
* 18 dB, mixer resistance noiseless in the fixture
alter vg0 dc = $vhi
alter vg1 dc = $vhi
noise v(outp, outn) vsig lin 1 500k 500k
let vin = inoise_spectrum * 1e9
let vout = onoise_spectrum * 1e9
echo "vn_nv = $&vin"
echo "vn_out_nv = $&vout"
.endc
.end
