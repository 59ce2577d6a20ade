* im3 bench, open plates set low
* ------------------------------------------------------------------
* im3_plates.sp -- in-band IM3 with the open cap-array plates at vss
* ------------------------------------------------------------------
.include $ROOT/benches/macro_harness.inc

* macro
xdut vdda vddd 0 inp inn outp outn clk vref en g0 g1
+ code0 code1 code2 code3 code4 ready vigla

* two tones of 0.4 Vppd each, as in the im3 bench
.param supply_start=1 t_ramp=1u clk_run=1 g0v=0 g1v=0 t_en=0.5u t_stop=17.5u f1=0.8e6 f2=0.9e6 tone=0.2
.csparam t_stop=t_stop f1=f1 f2=f2
bsig sigd 0 v = {tone} * (sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time + 1.0))

* open plates
* After the last code change (about 6.53 us) every plate whose bank is off
* is pulled for 200 ns to plate_level plus its output's signal, then
* released, so it floats at plate_level on average. The replica search
* leaves the plates near the virtual ground, and leakage moves them far
* more slowly than this run. The pull draws only on the OTA outputs, and it
* ends 0.7 us before the record.
* At ff_hot an off switch conducts from a plate taken below vss and lifts
* it by more than 10 mV within 20 ns of the release, so the level check
* stops a run at plate_level=0 there.
.param plate_level=0 g_clamp={1/30k} t_clamp=6.6u t_release=6.8u
.csparam plate_level=plate_level t_clamp=t_clamp t_release=t_release
vclamp clamp 0 pwl(0 0 {t_clamp} 0 {t_clamp + 20n} 1 {t_release - 20n} 1 {t_release} 0)
bplate_1p_0 xdut.xcore.xfilter.xc1_p.t0 0 i = {g_clamp} * v(clamp) * (1 - v(code0) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_p.t0) - v(xdut.xcore.xfilter.o1p) + v(xdut.xcore.vcm) - {plate_level})
bplate_1p_1 xdut.xcore.xfilter.xc1_p.t1 0 i = {g_clamp} * v(clamp) * (1 - v(code1) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_p.t1) - v(xdut.xcore.xfilter.o1p) + v(xdut.xcore.vcm) - {plate_level})
bplate_1p_2 xdut.xcore.xfilter.xc1_p.t2 0 i = {g_clamp} * v(clamp) * (1 - v(code2) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_p.t2) - v(xdut.xcore.xfilter.o1p) + v(xdut.xcore.vcm) - {plate_level})
bplate_1p_3 xdut.xcore.xfilter.xc1_p.t3 0 i = {g_clamp} * v(clamp) * (1 - v(code3) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_p.t3) - v(xdut.xcore.xfilter.o1p) + v(xdut.xcore.vcm) - {plate_level})
bplate_1p_4 xdut.xcore.xfilter.xc1_p.t4 0 i = {g_clamp} * v(clamp) * (1 - v(code4) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_p.t4) - v(xdut.xcore.xfilter.o1p) + v(xdut.xcore.vcm) - {plate_level})
bplate_1n_0 xdut.xcore.xfilter.xc1_n.t0 0 i = {g_clamp} * v(clamp) * (1 - v(code0) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_n.t0) - v(xdut.xcore.xfilter.o1n) + v(xdut.xcore.vcm) - {plate_level})
bplate_1n_1 xdut.xcore.xfilter.xc1_n.t1 0 i = {g_clamp} * v(clamp) * (1 - v(code1) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_n.t1) - v(xdut.xcore.xfilter.o1n) + v(xdut.xcore.vcm) - {plate_level})
bplate_1n_2 xdut.xcore.xfilter.xc1_n.t2 0 i = {g_clamp} * v(clamp) * (1 - v(code2) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_n.t2) - v(xdut.xcore.xfilter.o1n) + v(xdut.xcore.vcm) - {plate_level})
bplate_1n_3 xdut.xcore.xfilter.xc1_n.t3 0 i = {g_clamp} * v(clamp) * (1 - v(code3) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_n.t3) - v(xdut.xcore.xfilter.o1n) + v(xdut.xcore.vcm) - {plate_level})
bplate_1n_4 xdut.xcore.xfilter.xc1_n.t4 0 i = {g_clamp} * v(clamp) * (1 - v(code4) / {vddd})
+ * (v(xdut.xcore.xfilter.xc1_n.t4) - v(xdut.xcore.xfilter.o1n) + v(xdut.xcore.vcm) - {plate_level})
bplate_2p_0 xdut.xcore.xfilter.xc2_p.t0 0 i = {g_clamp} * v(clamp) * (1 - v(code0) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_p.t0) - v(outp) + v(xdut.xcore.vcm) - {plate_level})
bplate_2p_1 xdut.xcore.xfilter.xc2_p.t1 0 i = {g_clamp} * v(clamp) * (1 - v(code1) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_p.t1) - v(outp) + v(xdut.xcore.vcm) - {plate_level})
bplate_2p_2 xdut.xcore.xfilter.xc2_p.t2 0 i = {g_clamp} * v(clamp) * (1 - v(code2) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_p.t2) - v(outp) + v(xdut.xcore.vcm) - {plate_level})
bplate_2p_3 xdut.xcore.xfilter.xc2_p.t3 0 i = {g_clamp} * v(clamp) * (1 - v(code3) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_p.t3) - v(outp) + v(xdut.xcore.vcm) - {plate_level})
bplate_2p_4 xdut.xcore.xfilter.xc2_p.t4 0 i = {g_clamp} * v(clamp) * (1 - v(code4) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_p.t4) - v(outp) + v(xdut.xcore.vcm) - {plate_level})
bplate_2n_0 xdut.xcore.xfilter.xc2_n.t0 0 i = {g_clamp} * v(clamp) * (1 - v(code0) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_n.t0) - v(outn) + v(xdut.xcore.vcm) - {plate_level})
bplate_2n_1 xdut.xcore.xfilter.xc2_n.t1 0 i = {g_clamp} * v(clamp) * (1 - v(code1) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_n.t1) - v(outn) + v(xdut.xcore.vcm) - {plate_level})
bplate_2n_2 xdut.xcore.xfilter.xc2_n.t2 0 i = {g_clamp} * v(clamp) * (1 - v(code2) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_n.t2) - v(outn) + v(xdut.xcore.vcm) - {plate_level})
bplate_2n_3 xdut.xcore.xfilter.xc2_n.t3 0 i = {g_clamp} * v(clamp) * (1 - v(code3) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_n.t3) - v(outn) + v(xdut.xcore.vcm) - {plate_level})
bplate_2n_4 xdut.xcore.xfilter.xc2_n.t4 0 i = {g_clamp} * v(clamp) * (1 - v(code4) / {vddd})
+ * (v(xdut.xcore.xfilter.xc2_n.t4) - v(outn) + v(xdut.xcore.vcm) - {plate_level})

* Open cap units float on junction leakage alone, and Newton fails on them
* without a shunt. The options are those of the im3 bench.
.options method=gear reltol=1e-3 rshunt=1e11
.save v(outp) v(outn) v(ready) v(vddd)
.save v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(xdut.xcore.vcm) v(xdut.xcore.xfilter.o1p) v(xdut.xcore.xfilter.o1n)
.save v(xdut.xcore.xfilter.xc1_p.t0) v(xdut.xcore.xfilter.xc1_p.t1) v(xdut.xcore.xfilter.xc1_p.t2) v(xdut.xcore.xfilter.xc1_p.t3) v(xdut.xcore.xfilter.xc1_p.t4)
.save v(xdut.xcore.xfilter.xc1_n.t0) v(xdut.xcore.xfilter.xc1_n.t1) v(xdut.xcore.xfilter.xc1_n.t2) v(xdut.xcore.xfilter.xc1_n.t3) v(xdut.xcore.xfilter.xc1_n.t4)
.save v(xdut.xcore.xfilter.xc2_p.t0) v(xdut.xcore.xfilter.xc2_p.t1) v(xdut.xcore.xfilter.xc2_p.t2) v(xdut.xcore.xfilter.xc2_p.t3) v(xdut.xcore.xfilter.xc2_p.t4)
.save v(xdut.xcore.xfilter.xc2_n.t0) v(xdut.xcore.xfilter.xc2_n.t1) v(xdut.xcore.xfilter.xc2_n.t2) v(xdut.xcore.xfilter.xc2_n.t3) v(xdut.xcore.xfilter.xc2_n.t4)

.control
* Newton only, so a failed operating point stops the run
optran 1 1 1 0 1u 0

* truncation tolerance left at 1, as in the im3 bench
tran 1n $&t_stop 0 2n

* the record must start after ready
let half = v(vddd)[length(time) - 1, length(time) - 1] / 2
meas tran t_ready when v(ready)=$&half rise=1
let start = t_stop - 10u
if t_ready > start
  echo "im3 record starts before ready"
  quit 1
end

* each plate's level with its output's signal taken out
let out_xc1_p = v(xdut.xcore.xfilter.o1p) - v(xdut.xcore.vcm)
let out_xc1_n = v(xdut.xcore.xfilter.o1n) - v(xdut.xcore.vcm)
let out_xc2_p = v(outp) - v(xdut.xcore.vcm)
let out_xc2_n = v(outn) - v(xdut.xcore.vcm)
let before = t_clamp - 1n
let after  = t_release + 20n
let last   = t_stop - 1n

* The code must be final when the pull starts, and every open plate must
* have reached its level when it ends.
set failed = 0
echo "array bank bit before_v start_v end_v mean_v min_v max_v" > plates.txt
foreach arr xc1_p xc1_n xc2_p xc2_n
  foreach bank 0 1 2 3 4
    let level = v(xdut.xcore.xfilter.{$arr}.t{$bank}) - out_{$arr}
    meas tran bit_then find v(code{$bank}) at=$&t_clamp
    meas tran bit_now  find v(code{$bank}) at=$&last
    if abs(bit_then - bit_now) > half
      echo "code{$bank} changed after the pull started"
      set failed = 1
    end
    let bit = bit_now gt half
    meas tran lv_before find level at=$&before
    meas tran lv_after  find level at=$&after
    meas tran lv_start  find level at=$&start
    meas tran lv_end    find level at=$&last
    meas tran lv_mean avg v(xdut.xcore.xfilter.{$arr}.t{$bank}) from=$&start to=$&t_stop
    meas tran lv_min  min v(xdut.xcore.xfilter.{$arr}.t{$bank}) from=$&start to=$&t_stop
    meas tran lv_max  max v(xdut.xcore.xfilter.{$arr}.t{$bank}) from=$&start to=$&t_stop
    if bit = 0
      if abs(lv_after - plate_level) > 0.01
        echo "plate {$arr}.t{$bank} did not reach its level"
        set failed = 1
      end
    end
    echo "{$arr} {$bank} $&bit $&lv_before $&lv_start $&lv_end $&lv_mean $&lv_min $&lv_max" >> plates.txt
  end
end
if $failed = 1
  quit 1
end

let vout = v(outp) - v(outn)
wrdata im3_out.txt vout
echo "f1 = $&f1" > im3_keys.txt
echo "f2 = $&f2" >> im3_keys.txt
echo "record_stop = $&t_stop" >> im3_keys.txt
.endc
.end
