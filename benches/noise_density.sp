* noise density bench
* ------------------------------------------------------------------
* noise_density.sp -- input-referred noise density at 18 dB
* ------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/replica_search.inc

* shunt and reltol as in the noise bench
.options method=gear reltol=1e-3 rshunt=1e11

.control
* 18 dB, mixer resistance noiseless in the fixture
alter vg0 dc = $vhi
alter vg1 dc = $vhi

* density over frequency, in nV/rtHz
* A sweep leaves its integrated noise as the current plot, and the
* spectrum is the plot before it.
noise v(outp, outn) vsig dec 10 10k 20meg
setplot previous
let vin = inoise_spectrum * 1e9
let vout = onoise_spectrum * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt vin vout
let points = length(vin)
echo "points = $&points"

* single point at 500 kHz, to compare with the noise bench
noise v(outp, outn) vsig lin 1 500k 500k
let vin500 = inoise_spectrum * 1e9
echo "vn_nv = $&vin500"
.endc
.end
