* offsets bench
* ------------------------------------------------------------------
* offsets.sp -- input offsets of rep_amp and the StrongARM
* ------------------------------------------------------------------

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* bias with the loads it has in the core
vpd   pd_s  0 0
vpdn  pdn_s 0 {vddd}
rpd   pd_s  pd  100
rpdn  pdn_s pdn 100
xbias vdda 0 pd pdn ib1 ib2 ib_rep bias
xvcm  vdda 0 pd pdn vcm vcm_gen
xota1 vdda 0 vcm vcm o1p o1n vcm ib1 pd pdn ota
xota2 vdda 0 vcm vcm o2p o2n vcm ib2 pd pdn ota

* rep_amp as a follower at vref, loaded by Rrep
* Rrep carries vref / Rrep from the output as it does from the virtual
* ground in the replica. The offset is out - vref.
vref_src vref_s 0 0.3
rref     vref_s vref 1k
vrst     rst_s  0 0
vrstn    rstn_s 0 {vddd}
rrst     rst_s  rst  100
rrstn    rstn_s rstn 100
xamp  vdda 0 vref out out ib_rep pd pdn rst rstn rep_amp
xrl1  out  rl1  0 rppd w=1e-6 l=405.9e-6 m=1 b=0
xrl2  rl1  rl2  0 rppd w=1e-6 l=405.9e-6 m=1 b=0
xrl3  rl2  rl3  0 rppd w=1e-6 l=405.9e-6 m=1 b=0
xrl4  rl3  0    0 rppd w=1e-6 l=405.9e-6 m=1 b=0

* StrongARM on a slow ramp across vref, strobed every second cycle
* The ramp moves 0.1 mV between decisions, so the first decision of 1 sits
* within 0.1 mV of the offset.
.param span=5m t_span=6.25u
.csparam q_half={vddd / 2}
vcp   cp_s 0 pwl(0 {0.3 - span} {t_span} {0.3 + span})
vcn   cn_s 0 0.3
rcp   cp_s cp 1k
rcn   cn_s cn 1k
vstb  stb_s 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rstb  stb_s stb 50
xcomp vdda 0 cp cn stb q qn strongarm
xload q_buf q vddd 0 sg13g2_buf_1
xwire q 0 cparasitic C=10f

.options method=gear reltol=1e-4 rshunt=1e10
.save v(out) v(vref) v(q) v(cp_s) v(cn_s)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* rep_amp at its operating point
op
let rep = (v(out) - v(vref)) * 1e3
echo "rep_offset_mv = $&rep"

* first decision of 1 on the ramp
tran 0.5n 6.25u 0 2n
meas tran t_flip when v(q)=$&q_half rise=1
meas tran cmp_in find v(cp_s) at=$&t_flip
let cmp = (cmp_in - 0.3) * 1e3
echo "cmp_offset_mv = $&cmp"
.endc
.end
