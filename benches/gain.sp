* gain bench
* ------------------------------------------------------------------
* gain.sp -- gain steps at 200 kHz after a replica search
* ------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/replica_search.inc

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. 1e11 Ohm per node adds about 20 nA over the macro, and
* the search sets 1e8 Ohm for the operating points after it.
* The search runs at reltol 1e-3 to stay short.
.options method=gear reltol=1e-3 rshunt=1e11

.control
* gain at 200 kHz for each setting, each kept in a shell variable
* The plots are dropped before each analysis, so that a failed one leaves no
* vector behind to be read as its result.
foreach setting 0 6 12 18
  let level0 = ($setting / 6 - 2 * floor($setting / 12)) * $vhi
  let level1 = floor($setting / 12) * $vhi
  alter vg0 dc = $&level0
  alter vg1 dc = $&level1
  destroy all
  ac lin 1 200k 200k
  let points = length(frequency)
  if points > 0
    let gdb = db(v(outp) - v(outn))
    set gain = "$&gdb"
  else
    echo "gain: no operating point at the $setting dB setting"
    quit 1
  end
  if $setting = 0
    set g_0 = "$gain"
  end
  if $setting = 6
    set g_6 = "$gain"
  end
  if $setting = 12
    set g_12 = "$gain"
  end
  if $setting = 18
    set g_18 = "$gain"
  end
end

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
