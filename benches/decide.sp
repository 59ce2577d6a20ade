* decide bench
* ------------------------------------------------------------------
* decide.sp -- StrongARM decisions and their delay
* ------------------------------------------------------------------

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* the first three search steps of cal at tt, then small inputs of both signs
* The input changes 150 ns before each strobe, through 1 kOhm as in tune.
vcp cp_s 0 pwl(0 0.2838 350n 0.2838 351n 0.3345 600n 0.3345 601n 0.3073
+ 850n 0.3073 851n 0.2900 1100n 0.2900 1101n 0.3073 1350n 0.3073
+ 1351n 0.3020 1600n 0.3020 1601n 0.2980 1850n 0.2980 1851n 0.3073)
vcn cn_s 0 0.3
rcp cp_s cp 1k
rcn cn_s cn 1k
vstb stb_s 0 pulse(0 {vdd} 250n 0.5n 0.5n 30.75n 250n)
rstb stb_s stb 50
xcomp vdda 0 cp cn stb q qn strongarm
xload q_buf q vddd 0 sg13g2_buf_1
xwire q 0 cparasitic C=10f

.param rtol=1e-3
.options method=gear reltol={rtol}
.csparam half={vdd / 2}
.save v(q) v(stb) v(cn) v(xcomp.r1) v(xcomp.s1)

.control
optran 1 1 1 0 1u 0
tran 0.1n 2.3u

* q 30 ns after each strobe; inputs -16.2, +34.5, +7.3, -10, +7.3, +2, -2, +7.3 mV
let k = 0
repeat 8
  let ts = 250n + k * 250n + 30n
  meas tran q_at find v(q) at=$&ts
  let bit = q_at gt half
  echo "decision$&k = $&bit"
  let k = k + 1
end

* delay of every decision, to the first latch inverter that falls
* Exactly one of r1 and s1 falls at each strobe, and q moves only when the
* decision changes, so the delay is taken on the lower of the two.
let rs = (v(xcomp.r1) + v(xcomp.s1) - abs(v(xcomp.r1) - v(xcomp.s1))) / 2
let k = 0
let worst = 0
repeat 8
  let n = k + 1
  meas tran t_dec trig v(stb) val=$&half rise=$&n targ rs val=$&half fall=$&n
  let ns = t_dec * 1e9
  echo "delay$&k = $&ns"
  if ns > worst
    let worst = ns
  end
  let k = k + 1
end
echo "delay_max_ns = $&worst"

* kick on the reference input, through its 1 kOhm
let kick = abs(v(cn) - 0.3) * 1e3
meas tran kick_mv max kick from=200n

* delay from the strobe to the fall of q for -2 mV after +2 mV
meas tran delay_ns trig v(stb) val=$&half rise=7 targ v(q) val=$&half fall=2
let delay = delay_ns * 1e9
echo "fall_delay_ns = $&delay"
.endc
.end
