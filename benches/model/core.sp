* model core
* ------------------------------------------------------------------
* core.sp -- transistor cutoff of vigla_core after a replica search
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/replica_search.inc

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro, and
* the search sets 1e8 Ohm for the operating points after it.
* The search runs at reltol 1e-3 to stay short.
.options method=gear reltol=1e-3 rshunt=1e11

.control
* The search's code is the one that the model is held to.

* output common mode against vcm, at the end of the search's last run
let last = length(time) - 1
let cm = (v(outp)[last] + v(outn)[last]) / 2 - v(xdut.vcm)[last]
echo "core_output_cm_offset = $&cm"

* response against the 200 kHz gain, 200 points a decade, with the search's
* plots dropped so that a failed analysis leaves nothing to measure
destroy all
ac dec 200 100k 20Meg
let gdb = db(v(outp) - v(outn))
meas ac g200_db find gdb at=200k
let target = g200_db - 3
meas ac fc_tr_hz when gdb=$&target fall=1
echo "core_gain_db = $&g200_db"
echo "core_cutoff_hz = $&fc_tr_hz"
.endc
.end
