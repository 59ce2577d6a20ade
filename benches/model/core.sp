* model core
* ------------------------------------------------------------------
* core.sp -- transistor cutoff of vigla_core at code 16 and 0 dB
* ------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/core_harness.inc

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro.
.options method=gear reltol=1e-4 rshunt=1e11

.control
* The transient fallback stays on, because Newton, gmin and source stepping
* found no operating point at ff_hot. Where the fallback lands off the
* common mode, the script rejects the run by its output common mode and
* its 200 kHz gain.

* state after calibration at code 16: core on, replica off and out of reset
let vh = @vddd[dc]
alter vpd dc = 0
alter vpdt dc = $&vh
alter vrst dc = 0
alter vstb dc = 0
alter vc4 dc = $&vh

* output common mode, against vcm
op
let cm = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
echo "core_output_cm_offset = $&cm"

* response against the 200 kHz gain, 200 points a decade
ac dec 200 100k 20Meg
let gdb = db(v(outp) - v(outn))
meas ac g200_db find gdb at=200k
let target = g200_db - 3
meas ac fc_tr_hz when gdb=$&target fall=1
echo "core_gain_db = $&g200_db"
echo "core_cutoff_hz = $&fc_tr_hz"
.endc
.end
