* gain bench
* ------------------------------------------------------------------
* gain.sp -- gain steps at 200 kHz after a replica search
* ------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/replica_search.inc

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro.
* reltol is left at ngspice's default of 1e-3 to shorten the search.
.options method=gear reltol=1e-3 rshunt=1e11

.control
* gain settings, each kept in a shell variable for the same reason
alter vg0 dc = 0
alter vg1 dc = 0
ac lin 1 200k 200k
let gdb = db(v(outp) - v(outn))
set g_0 = "$&gdb"
alter vg0 dc = $vhi
ac lin 1 200k 200k
let gdb = db(v(outp) - v(outn))
set g_6 = "$&gdb"
alter vg0 dc = 0
alter vg1 dc = $vhi
ac lin 1 200k 200k
let gdb = db(v(outp) - v(outn))
set g_12 = "$&gdb"
alter vg0 dc = $vhi
ac lin 1 200k 200k
let gdb = db(v(outp) - v(outn))
set g_18 = "$&gdb"

let step6  = $g_6 - $g_0
let step12 = $g_12 - $g_0
let step18 = $g_18 - $g_0
let worst = abs(step6 - 6)
if abs(step12 - 12) > worst
  let worst = abs(step12 - 12)
end
if abs(step18 - 18) > worst
  let worst = abs(step18 - 18)
end
echo "gain0_db = $g_0"
echo "step6_db = $&step6"
echo "step12_db = $&step12"
echo "step18_db = $&step18"
echo "step_err_db = $&worst"
.endc
.end
