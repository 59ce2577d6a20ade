* replica search
* ------------------------------------------------------------------
* replica_search.inc -- five-step code search in the control block
* ------------------------------------------------------------------
* Needs the code sources vc0..vc4 and vddd, a wake from power-down whose
* strobe rises at 1662.5 ns, and a cmp node. Leaves the code on the sources,
* the core on and the replica off for .ac and .noise, and the code and the
* supply in the shell variables code and vhi.

* Every node's shunt during the search. In power-down at the start of each
* step the bias, vcm_gen and rep_amp nodes hang on leakage alone, and at the
* fast, cold, high-supply crossing Newton found that state only with a
* stronger shunt than the 1e11 Ohm of the corners (failure note 49).
.param search_shunt=1e11
.csparam search_shunt=search_shunt

.control
* Newton only: the transient fallback is switched off, so an operating point
* that Newton (with gmin and source stepping) cannot find stops the run.
optran 1 1 1 0 1u 0
let shunt_ohm = $&search_shunt
set shunt_ohm = "$&shunt_ohm"
option rshunt=$shunt_ohm
echo "shunt to ground on every node during the search: $shunt_ohm Ohm"

* five-step search over the replica, MSB first
* Search state lives in shell variables, because every tran opens a new plot.
let vh = @vddd[dc]
set vhi = "$&vh"
set code = 0
set bit = 16
repeat 5
  let trial = $code + $bit
  set trialv = "$&trial"
  let v4 = floor(trial / 16) * vh
  let v3 = (floor(trial / 8) - 2 * floor(trial / 16)) * vh
  let v2 = (floor(trial / 4) - 2 * floor(trial / 8)) * vh
  let v1 = (floor(trial / 2) - 2 * floor(trial / 4)) * vh
  let v0 = (trial - 2 * floor(trial / 2)) * vh
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  tran 0.5n 1.725u
  let decision = -1
  meas tran decision find v(cmp) at=1.72u

  * a step without a decision stops the deck, so that no code is made up
  if decision < 0
    echo "replica search: no decision at trial $trialv"
    quit 1
  end
  if decision > $vhi / 2
    set code = $trialv
  end
  let half = $bit / 2
  set bit = "$&half"
end
echo "code = $code"

* final code on the arrays
let final = $code
let v4 = floor(final / 16) * vh
let v3 = (floor(final / 8) - 2 * floor(final / 16)) * vh
let v2 = (floor(final / 4) - 2 * floor(final / 8)) * vh
let v1 = (floor(final / 2) - 2 * floor(final / 4)) * vh
let v0 = (final - 2 * floor(final / 2)) * vh
alter vc4 dc = $&v4
alter vc3 dc = $&v3
alter vc2 dc = $&v2
alter vc1 dc = $&v1
alter vc0 dc = $&v0

* state after calibration: core on, replica off and out of reset
alter vpd dc = 0
alter vpdt dc = $vhi
alter vrst dc = 0
alter vstb dc = 0

* The core's operating point at 0 dB failed in Newton at ss_cold and in
* some mismatch samples with 1e11 or 1e10 Ohm of shunt on every node, and
* the power-down state at time zero of a search step failed with 1e10 Ohm
* in another, so a lower shunt is set only after the search. At 1e9 Ohm
* mismatch sample 10 at tt still failed at 0 dB with code 13, where codes 0
* and 31 converged; 1e8 Ohm converges there and moves the gain steps at tt
* by 0.0001 dB (failure note 46).
option rshunt=1e8
.endc
