# Vigla design failures

Each failure met while designing the circuit is kept here with its cause and fix. Notes 1 to 22 come from the first circuit, and notes 23 onward from closing the corners and drawing the OTA.

## 1 Gain switches at the virtual ground

An NMOS switch at vdda/2 with its gate at vdda had 51 kOhm·um of on-resistance at ss_cold (5.9 at tt, 2.5 at ff_hot), because body effect leaves it almost no overdrive at 1.08 V and -40 C. A switch in series with the 3.03 kOhm input resistor would have needed several hundred micrometres for a 0.3% error. Every gain switch is therefore sized to 50 um × 32 kOhm / (1 kOhm + Rin), and R3 and Rq carry always-on dummies of the same kind, so the on-resistance cancels in the gain ratio. The first check of this, with an ideal amplifier, ran on a deck that was not kept. The gain bench gives the steps on transistors (section 40).

## 2 Bias leakage in power-down

The first bias cell drew 0.9 uA at ff_hot in power-down. The mirror PMOS and the K = 4 NMOS each stood alone across the supply once their gates were clamped. A narrow header (PMOS, 4 um) and footer (NMOS, 8 um) now sit in series with every branch, so each off branch is a stack of two devices of one type. The cell now draws 0.2 uA at ff_hot with its loads.

## 3 Control-block state lost between analyses

In the replica search every `tran` opens a new plot, and vectors made with `let` in the previous plot were no longer found, so the first bench read empty figures. The search state and the gain results are now kept in shell variables (`set`).

## 4 Wide single-finger devices

A 60 um single-finger device carried much less current than the same width in fingers in these models (PMOS about 16 times less). Fingers are kept at 10 um or less.

## 5 Common-mode paths between the two OTAs

With a current-source feed-forward path, low outputs turned the first stages off and the filter latched with its outputs near 0 V. The feed-forward current is now a copy of the first-stage load current. A pseudo-differential feed-forward pair then passed input common mode at high gain, and the two OTAs formed a positive common-mode loop that did not settle after wake-up. The feed-forward pair now has its own tail, with level-shifted, AC-coupled gates.

## 6 A second common-mode state

A transient started from an operating point that had not converged fell into a common-mode limit cycle at ss_cold (outputs swinging 0.4 to 0.95 V). Wake-up from power-down settles correctly at all three corners. A larger copy of the first-stage load current made it worse, so the cause is still open. Benches that start from an operating point with the OTAs on set `rshunt=1e12`, which lets Newton converge, and the stability bench checks the output common mode before it prints. The cycle was later reproduced as a circuit fault (note 23).

## 7 OTA loop probe

The CMFB senses inside the OTA cell, so a probe at the OTA's pins missed the CMFB loop. Each output has a 110 Ohm series resistor, and the stability bench injects across it.

## 8 Logic start-up in d_cosim

Verilator did not apply the reset while por_n was low from time zero, because it acts on edges only. The build passes `--x-initial-edge`, and the d_cosim wrapper holds reset until the first clock edge. d_cosim also starts every output at 0, so the bits that reset high (pd, pd_tune, code[4]) leave the logic inverted and kit inverters restore them, which makes the operating point at time zero the reset state.

## 9 Power-on reset threshold

A power-on reset built from diode stacks put its threshold anywhere from 0.6 to 1.07 V over the corners, and at ff_hot it never crossed. The cell now compares a long PMOS at Vsg = vddd against 0.6 of a self-biased reference current, which puts the release near 1.01 V at every corner.

## 10 Gate tunnelling in the power-on reset

The reference's resistor is a chain of NMOS devices with their gates at vddd. At ff_hot their gate tunnelling (5 nA/um^2 at 1.3 V) flowed into the chain and the reference current fell to 6.5 nA. The chain was shortened to four 24 um devices, and every sizing sweep includes gate leakage.

## 11 Early release on fast ramps

The reset released at 0.4 to 0.7 V on fast ramps, because the PMOS mirrors conducted while their bias node lagged the supply and charged the delay capacitor early. The delay is now charged only while the comparator reads a high supply, and it is held clear until a flag shows that the reference is running. A dead reference therefore holds por_n low.

## 12 Power-on reset matching

The first threshold design had a 35 to 40 mV sigma, and 7 of 20 ss_cold samples released below 0.95 V. Its mirrors ran in weak inversion and its sensor was 0.15 um wide. A 32 um^2 PMOS mirror, an 80 um^2 sink diode in moderate inversion and a 0.3 um wide sensor bring the sigma to 9 to 24 mV.

## 13 Comparator kick-back

With the StrongARM's inputs on the replica output, the latch kick moved the integrator output by 20 to 30 mV while the vref side stayed put, and decisions were wrong. The comparator samples both inputs onto 0.49 pF hold caps through switches that open before the latch fires.

## 14 Comparator offset

A NOR latch on the comparator outputs loaded them by an amount that depended on the stored state, which gave 0.3 mV of offset that followed the last decision. Equal inverters now load both outputs ahead of a NAND latch. Charge mismatch of the reset devices and a fast tail gave a sigma of 1.1 to 2 mV. Narrow reset devices released early, equalizers and a limited tail current bring it to 0.75 mV.

## 15 Replica start and offset

At reset release the replica output started at 0 V with its NMOS in triode and jumped, a +0.5% ramp error at ff_hot. The output source now turns on over about 30 ns. A fixed output current left several millivolts of systematic offset at ff_hot, so the output current is now set by a replica of the first-stage mirror.

## 16 Replica reset switch

The Rrep current across the virtual-ground reset switch and its charge injection gave a -0.5% ramp error. The switch is 8 um with a 4 um dummy driven by rstn.

## 17 Replica power-down leakage

The replica's output bias branch leaked 0.37 uA at ff_hot in power-down, because its gate was pulled up while a diode kept conducting. A footer on pdn was added under it.

## 18 Replica to filter offset

With the replica window at exactly 4*pi*R*C, the calibrated cutoff at tt came out at 1.943 MHz. A first correction shortened Rrep by 1.8%, which moved the cutoff the wrong way (a shorter window keeps a larger capacitor): 1.907 MHz at tt, 1.833 at ss_cold and 1.887 at ff_hot. The filter settles 2 to 4% below 1/(2*pi*R*C(code)) over the corners, through OTA bandwidth and the on-resistance of the dummy switch in R3, which is largest at ss_cold. Rrep is now 4% over 4*pi*R, which centres the calibrated cutoff over the three corners.

## 19 Operating point of the whole core

With the OTAs on from time zero, the operating point of the whole core fails in some runs, and ngspice's transient fallback then stops with "timestep too small". In the last sign-off run this hit the noise and gain benches at ss_cold and 2 of 10 gain mismatch samples at tt, with the trouble reported at the power-on reset's reference node or at an input. The reference converges alone, and node sets and other solver options did not cure it in the whole core. The cal, im3 and pd benches start in power-down and do not see it. The core harness now starts every search step in power-down, where Newton converges, and wakes the core as the logic does (note 27).

## 20 Floating cap units at the operating point

With every switch of a cap array open, the top plates of the units float on junction leakage alone, and Newton failed on cap_array by itself. A shunt of 1e11 Ohm per node (`rshunt`) lets it converge and adds about 20 nA over the whole macro. A 1e12 Ohm shunt was not enough.

## 21 Bench deck mistakes

The ten-tone source of the cal bench lost its plus signs, because a `+` at the start of a line is read as a continuation mark. Each operator now ends the line before it. `$&vec[0]` and `vec[0]` on a one-point vector gave no value in this ngspice, so the gain and noise benches read the whole one-point vector. At ff_hot ngspice wrote repeated time points at breakpoints, and the FFT script refused the record as non-monotonic. It now keeps the last of each repeated point and still refuses time that runs backwards.

## 22 Logic build

vlnggen named the library `.so` when it was given only SystemVerilog sources, so the top file is passed to it as a `.v` link.

## 23 Common-mode relaxation cycle after a supply dip

With the filter enabled at ss_cold, a dip of vdda to 0.3 V for 2 us left the output common mode cycling between about 0.40 and 0.96 V with a period near 3.5 us, and the differential output moved by 30% with it. OTA2's output common mode reaches its own input through C2. Pulled low, the first-stage tail starves (0.13 to 0.18 V across it at ss_cold), the self-biased load turns the PMOS common source off, and the feed-forward tail, a copy of the load current, falls with it. Pulled high, the input pair enters triode and turns the common source hard on. In both directions the first stage moves the pull-up by more than the CMFB's whole range, which is its tail current times its mirrors into the output sinks. The CMFB tail (MCT) and the controlled sinks (MCSA, MCSB) were doubled, and the dip now recovers at tt, ss_cold and ff_hot. With the outputs released from vdda at ss_cold the cycle still starts. Re-centring the CMFB brought the cycle back, and a ratio of feed-forward copy to common-source mirror closer to each other (MPR 4.6 um) did not cure it in one trial. The output common mode now sits 29 mV (ss_cold) to 54 mV (tt) below vcm. In the clean-clone sign-off after the changes of section 37 (the project's own extraction of the OTA, reltol 1e-3), the vdda-start case recovered at every corner, to 0.491 % at ss_cold. On the present design the recovery bench at reltol 1e-4, with every case 6 us longer, settles within 0.070 % at tt, ss_cold and ff_hot on the OTA's schematic and within 0.063 % on its extraction (`make recovery-fine RECOVERY_VIEW=--schematic` and `make recovery-fine`), so the cycle did not start in any of those runs.

## 24 Recovery and stability deck mistakes

`optran 1 1 1 1n 0 0` is an ngspice error that voids the run, and `optran 1 1 1 0 0 0` switches the fallback off cleanly. An enable pulse at 1 ns turned the reference window into a wake-up. A string test (`$rail eq low`) silently took the else branch and left the supply dip on in the hold cases. The stability bench read `v(vddd)` before any analysis and lost its figures at tt and ff_hot. Each was fixed in the deck.

## 25 Duplicate source name

The ADC reset sources in the core harness were named vrst, as the replica reset is, and ngspice stopped with "device already exists", so the gain and noise benches gave no value at any corner. They are now varst and varstb.

## 26 DC value at time zero

A PWL source with a DC value uses that value for the transient's operating point, so the replica search started with the core on. The DC values are set with `alter` only after the search.

## 27 Silent transient fallback

When Newton fails, ngspice falls back to a transient operating point, which can leave a node floating or a latch undecided. Every bench now sets `optran` so that the fallback is off and a failed operating point stops the run. The logs show gmin stepping and no transient operating point.

## 28 Bias leakage around the footer

The bias cell's clamps and start-up device returned to vss, so the off K = 4 branch leaked 0.13 uA at ff_hot around its footer. They now return to the footer node, and the cell draws 0.055 uA there. The footer node then floated in power-down and Newton failed at ss_cold in the bias bench, which now carries the same 1e11 Ohm shunt as the other benches.

## 29 Truncation tolerance with XSPICE

ngspice sets trtol to 1 whenever XSPICE devices are present, which cost the cal and im3 benches 1.6 times more time points. They set xtrtol to 7, the usual default.

## 30 Power-down stacks under wide devices

A wide header over a wide PMOS at Vsg near 0 leaves the middle node within about 20 mV of vdda, so the stack gives little. At ff_hot each OTA still leaks about 250 nA (the 60 um header 83 nA, each common source 63 nA) and rep_amp about 200 nA. The analog macro meets its 2 uA limit at ff_hot, but the 1 uA goal is not met.

## 31 ADC reset kick and the wake-up measure

Once the ADC load reset its hold capacitors in every hold phase, the filter output carried a kick of -17/+7 mV on a 99 mV level in every cycle, and a settling test on the raw record never came within 1% (wake-up read 12.985 us at tt). The kick has decayed by the next sampling instant. The wake-up is now judged on the output at the ADC's sampling instants.

## 32 Resistors missing in LVS

Magic writes its GDS without EXTBlock over rppd, so the kit's deck saw no resistor and counted the OTA's output resistors as shorts. layout/extblock.py adds the layer over the resistor bodies after Magic.

## 33 Output resistor shorted by its own wire

For a single-segment resistor, the wire from its lower end rose over its own upper head and shorted ROP and RON. The wire now rises beside the segment. The planted layout fault puts the slip back.

## 34 Loop margins at ss_cold

Each `ac` solves the operating point again from the last one. At ss_cold that failed, fell back to a transient operating point off the common mode and gave a wrong margin. The loop bench now sets a nodeset near the operating point.

## 35 Coupling between differential tracks

The first drawing lost 7 deg of margin at ss_cold (58.8 deg against 66.9 deg on the schematic). Adjacent channel tracks of one differential pair coupled by about 35 fF, which counts twice in differential mode. Wider gaps around the differential tracks and short local buses per group bring it to 65.0 deg.

## 36 Stale nodeset in the loop bench

After the CMFB tail and the output sinks were doubled, the loop bench found no operating point at ss_cold, because its nodeset still held the voltages of the earlier sizes. The nodeset now holds the new operating point (tail and fts at 0.135 of vdd, the feed-forward gates at 0.55 of vdd).

## 37 Sign-off longer than CI's time limit

The landing of the drawn OTA did not finish CI within its two hours. cal (24.5 us of the whole macro, run at three corners and six mismatch samples) and im3 (17.5 us, three corners) took 26 and 20 minutes a run alone and about twice as long with eight runs sharing the machine's eight cores and 8 MB of cache. The filter's benches simulated the OTA as signoff extracts it, with every finger a device of its own: 241 transistors an OTA against 48 once parallel fingers are merged, and 781 in the whole macro. Every transient ran at reltol 1e-4. The ADC's sampling and reset edges set the time step, about 60 points a clock period.

The filter's benches now simulate the project's own extraction of the same layout (layout/extract.tcl, fingers merged), which signoff matches against the schematic before use. Every transient bench runs at ngspice's default reltol of 1e-3, and the cal multitone lies on 0.2 MHz bins with a 5 us record (19.5 us in all). In single-bench runs at tt (`signoff sim signoff/vigla.toml BENCH --corner tt --samples 0`) with other runs beside them, cal went from 51 to 17 minutes (reltol alone: 51 to 29), im3 from over 45 to 15, gain from 11.5 to 3.3, noise from 11 to 5, pd from 19 to 6.4, bias from 19 to 6.1, recovery from over 15 to 5.2 and stab from 22 to 9.3. cal at tt gave the same code (13), 2.0197 against 2.0198 MHz and 0.978 against 0.985 dB of mask margin at reltol 1e-4 and 1e-3. The bias bench is the exception: at 1e-3 its supply-ramp run stopped at ss_cold with "timestep too small" on the por's bias node, so it stays at 1e-4.

## 38 Junction areas in a hierarchical extraction

The first own extraction of the OTA read its GDS with the PCells as subcells. Magic then gave some fingers the diffusion area of a whole strip (980 um² of drain on one input device, none on its neighbour), which lowered the OTA's unity-gain frequency in open loop and moved the calibrated code at tt from 13 to 11 (2.099 MHz). layout/extract.tcl now flattens the cell before extraction. The open-loop deck of that comparison was not kept, and it ran the OTA before the changes of section 44.

`make openloop` (benches/openloop.sp) now compares the three netlists of the present OTA at tt without mismatch. One OTA is biased by the bias and vcm cells, each output carries 1 pF of cap_cmim, and each output returns to the opposite input through 1 GH, so the operating point is the unity-gain one and the input difference there is the offset. Signoff's own extraction, which signoff/ota.toml simulates, comes from benches/ota_outside_ci.toml. The run gives the figures below.

| Netlist | DC gain, dB | Output CM against vcm, mV | Offset, uV | Unity-gain frequency, MHz | Phase margin, deg |
|---|---|---|---|---|---|
| schematic | 53.84 | -13.83 | 0.0 | 294.5 | 63.5 |
| project's extraction | 53.86 | -13.97 | 0.0 | 257.3 | 62.2 |
| signoff's extraction | 53.86 | -13.97 | 20.0 | 267.9 | 62.2 |

The earlier deck had given signoff's extraction about 12 dB more DC gain than the other two, and the present design shows no such difference. Signoff's extraction still has a 20 uV offset that the others lack and 4% more unity-gain frequency than the project's, and the cause of both was not found.

## 39 A comparator decision that follows the netlist

With the OTA's own extraction in place of signoff's, cal at tt calibrated to code 11 (2.097 MHz) instead of 13 (2.020 MHz). The two netlists of the OTA share their layout and their capacitance, and the replica's ramp at each strobe was the same in both runs. At the third step the StrongARM decided 1 with one netlist and 0 with the other, 14 ns after the strobe, against 7.3 mV of input. A shortened copy of cal at reltol 1e-4 decided 1 there. The decks that printed the ramp and ran at 1e-4 were not kept, and the comparator that they ran has since been resized (section 43). `make strobes` prints the ramp and the decision at each strobe of the present design (section 45). The StrongARM alone at reltol 1e-3, fed from 1 kOhm sources (`make decide`), decides every input from -16 to +34 mV correctly, down to 2 mV of either sign, and takes 11.7 ns to decide -2 mV. The comparator regenerates slowly (its decision comes 14 to 20 ns after the strobe, from a 1/1 um tail), so in the whole macro, whose time step the ADC's edges set, the solver's relative tolerance of 1e-3 is enough to turn a decision of a few millivolts. cal on the schematic at tt calibrated to code 11 (2.107 MHz) at reltol 1e-3. The fix is a comparator that decides within a few nanoseconds, which was not made in this work. The case stays on the pending list with the cutoff rows that it moves. A wider tail later made the comparator decide within about 5 ns and brought cal at tt back to code 13, at the cost of a larger offset (section 43).

## 40 AC operating point at ss_cold after the replica search

In the clean-clone sign-off the gain bench gave no value at ss_cold and in 3 of its 10 mismatch samples at tt, and the model bench's core run none at ss_cold. Each ran the five-step search (code 4 at ss_cold) and then lost the AC operating point in Newton, gmin and source stepping. The gain bench had reached it at ss_cold on signoff's extraction at reltol 1e-4. The cause was neither the OTA's netlist alone nor the looser tolerance.

The failing operating point was the core's at 0 dB, the first setting that the gain bench and the model's core run take. 6, 12 and 18 dB converged in every case, and every operating point starts from scratch (a settled transient just before it did not help). With ngspice's transient fallback switched off, dynamic and true gmin stepping ran node voltages to NaN through the rppd models, and source stepping stopped where the ramped vddd crossed the por's threshold. Three things were found in operating-point probes of mismatch sample 5 at tt and of ss_cold. They ran on copies of the bench's deck, before the two changes below, and those copies were not kept.

- The project's extraction of the OTA gave each rppd body a node of its own that only capacitors reach (65 nodes, 252 fF, 231 fF of it to vss). The kit's rppd model already carries that capacitance to its bn pin, so layout/extract.tcl now drops those capacitors. The devices are unchanged.
- The comparator's output latch holds its decision in every operating point, and Newton found it at its metastable point, with cmp and cmpn equal. core_harness.inc now sets it to a decided state with a nodeset.
- Even so the point at 0 dB failed in some samples with 1e11 or 1e10 Ohm of shunt on every node and converged with 1e9 Ohm. The 10 gain mismatch samples with 1e10 Ohm throughout also lost the power-down operating point at time zero of a search step in sample 5, and the failed measure read as a 0, so the search went on to code 7 and the bench printed figures.

replica_search.inc now stops the deck when a step has no decision and sets the shunt to 1e9 Ohm only after the search, for the small-signal operating points. The gain bench and the model's core run drop every plot before an analysis, so that a failed one can no longer be read as the previous result (sample 6 had printed a 6 dB step of 0 dB that way). A first version retried a failed point with 1e9 and then 1e8 Ohm. It printed every figure in the clean-clone sign-off, but signoff judged the runs whose first try had failed (tt and three samples) without a value, because their logs hold ngspice's error, so the retry was taken out. `signoff sim signoff/vigla.toml gain --corner tt,ss_cold,ff_hot --samples 10 -j 4` then converged at once at each corner (steps 5.999, 11.999 and 17.999 dB at tt, 6.022, 12.066 and 18.155 dB at ss_cold, 5.975, 11.926 and 17.831 dB at ff_hot), and `signoff sim signoff/vigla.toml model --corner tt,ss_cold,ff_hot` gave fc_err_pct of 1.325, 1.235 and 1.620.

## 41 IM3 at ff_hot

The clean-clone sign-off read -55.14 dBc at ff_hot on the OTA's own extraction, and `signoff sim signoff/vigla.toml im3 --corner ff_hot --samples 0 --schematic` read -56.88 dBc on the schematic, against -60. IM3 at ff_hot had not been run since the CMFB tail and the output sinks were doubled (section 23) and the ADC load began to reset its hold capacitors. The cause was not worked on, and the row stays on the pending list.

## 42 Logic bench on the model's fine step

With the model at its 10 ps forward-Euler step, the Verilator logic bench had not finished after ten minutes. It only needs the model's cutoff, so it instantiates the model at a 0.5 ns step with its noise off and runs in about 75 s. The bench does not look at the model's output at that step.

## 43 StrongARM decision time and offset

The StrongARM of section 39 took 11 to 15 ns from its strobe to a decision at tt and 12 to 19 ns at ss_cold. As the tail turns on, the channels of the 24/3 um input devices form and draw part of their charge from the x nodes, which fall below vss until the tail current brings them back. With the 1/1 um tail this took most of the time that -2 mV needed at ss_cold. The deck that showed it was not kept.

The tail PMOS is now 16/0.5 um in two fingers, and the rest of the cell is unchanged. `make decide` now also prints the delay of every decision, from the strobe to the first latch inverter that falls, and the peak kick on the reference input. Run at each corner with `signoff sim benches/outside_ci.toml decide --corner C --samples 0`, it decides all eight inputs correctly with the delays below (q fell 11.7 ns after the strobe at tt with the old tail).

| Corner | -2 mV after +2 mV, ns | q falls, ns | Slowest of eight, ns |
|---|---|---|---|
| tt | 3.33 | 3.49 | 3.43 |
| ss_cold | 4.82 | 5.11 | 5.44 |
| ff_hot | 2.95 | 3.07 | 2.95 |

Other tail and latch sizes were tried on decks that were not kept. The kick on the 1 kOhm reference input as the sampling switches close peaks at 108 mV at tt, 40 mV at ss_cold and 193 mV at ff_hot, within 2% of the old tail's, and settles to 0.2 mV within 70 ns. The off tail leaks more in power-down, and the pd bench at ff_hot (`signoff sim signoff/vigla.toml pd --corner ff_hot --samples 0`) gives 1.372 uA for the analog macro against 1.353 uA before.

With the OTA's own extraction at reltol 1e-3, cal at tt (`signoff sim signoff/vigla.toml cal --corner tt --samples 0`) now calibrates to code 13, 2.0144 MHz and 0.986 dB of mask margin, where it gave code 11. The same run gives code 6 (1.9701 MHz, 0.975 dB) at ss_cold and code 24 (1.9692 MHz, 0.937 dB) at ff_hot. The mismatch samples of cal were not run.

The stronger tail raises the comparator's offset. `make offsets` stopped at the operating point in all 20 samples, at a node of the OTA's own extraction that only capacitors reach. The cal deck sets rshunt, and the offsets deck does not. The same 20 samples were therefore run with `--schematic`, where the OTAs only load the bias (`signoff sim benches/outside_ci.toml offsets --corner tt --samples 20 -j 1 --schematic`). The StrongARM's offset has a sigma of 1.39 mV there (mean +0.49 mV, -1.54 to +4.16 mV) and rep_amp's 0.43 mV, so the 3-sigma offset of the two is 4.4 mV against the 3 mV of the cutoff budget. Copies of sample 3's deck that differed only in the tail, which were not kept, showed the offset growing with the tail. The sigma of the old tail was not measured.

The sizing that followed was chosen from the device shares of the offset, found on a deck of the StrongARM alone that was not kept, with the 16/0.5 um tail and with other sizes of the tail, latch and input pair. The latch dominated there, but larger latch devices made it worse. Its share fell instead with a smaller tail, and with a wider input pair of the same length.

The input pair is now 64/2 um in eight fingers (128 um²) on a 4/0.5 um tail, and the latch, reset devices and equalizers are unchanged. `make shares` (benches/shares.sp) gives the shares of this design at tt, on the schematic and without mismatch. It ramps the input over 8 mV at 0.1 mV a decision and shifts one device's threshold at a time through the model's delvto, by 2 mV on M1, 5 mV on M3 and M5 and 20 mV on the others, so each share is good to one ramp step (0.05 on M1, 0.02 on the latch, 0.005 on the rest). The sigma of each pair follows from the kit's mismatch parameters (2.2 mV um for sg13_lv_pmos and 3.9 mV um for sg13_lv_nmos, over the root of the gate area). The run gives the figures below, with an offset of +0.06 mV before any shift.

| Pair | W/L, um | Offset per mV of threshold | Sigma of the pair, mV |
|---|---|---|---|
| M1, M2 | 64/2 | 1.00 | 0.28 |
| M3, M4 | 2/0.5 | 0.12 | 0.37 |
| M5, M6 | 2/0.5 | 0.06 | 0.33 |
| Mr1, Mr2 | 0.3/0.13 | below 0.005 | below 0.14 |

A 20 mV shift on Mr1, Mr3, Mqx, Mqo or Msp moved the offset by less than the 0.1 mV step. The root sum of the table is 0.57 mV against the 0.81 mV of the 20 samples below, and the current factor and the width and length terms of the mismatch model were not separated. `signoff sim benches/outside_ci.toml decide --corner C --samples 0 --out build/dec_C` decides all eight inputs correctly at each corner with the delays and kick below.

| Corner | -2 mV after +2 mV, ns | q falls, ns | Slowest of eight, ns | Kick, mV |
|---|---|---|---|---|
| tt | 4.76 | 4.92 | 5.81 | 113.3 |
| ss_cold | 6.08 | 6.37 | 8.55 | 41.6 |
| ff_hot | 4.37 | 4.48 | 4.76 | 204.5 |

The slowest decision is the first one (-16.2 mV), whose strobe comes 250 ns after the start of the run. The kick is 5% above that of the 16/0.5 um tail at tt and ss_cold and 6% above at ff_hot. Its settling was not measured again.

The offsets bench now sets rshunt (1e10 Ohm), as the filter benches do, and reaches its operating point on the OTA's own extraction. `make offsets` (`signoff sim benches/outside_ci.toml offsets --corner tt --samples 20 -j 2 --out build/offsets`) takes about 4.5 minutes for each pair of samples and gives the figures below over its 20 samples.

| Offset over 20 samples | Mean, mV | Sigma, mV | Range, mV |
|---|---|---|---|
| StrongARM | -0.04 | 0.81 | -1.94 to +1.46 |
| rep_amp | -0.09 | 0.29 | -1.01 to +0.39 |

The 3-sigma offset of the two combined is 2.59 mV, and 3.01 mV with twice rep_amp's sigma, against the 3 mV of the cutoff budget. The sigma of 20 samples is itself uncertain by about a sixth. The cutoff rows with mismatch judge the result, and the clean-clone sign-off met them (2.0031 to 2.0469 MHz in six samples at tt). cal, the pd bench and mismatch samples at the other corners were not run with this comparator.

## 44 Feed-forward pair out of saturation at ff_hot

The IM3 row at ff_hot (section 41) was lost in the output stage of the OTAs. Each output swings 0.2 V either side of its common mode at the bench's peak, and at the low peak the feed-forward pair (MFA, MFB) must still hold its drain a saturation voltage above its source (fts). At ff_hot two effects took that room away. The CMFB's sense pair was 1:1, but the output sinks and the feed-forward share need only about a quarter of the CMFB tail from the sense side, so the pair balanced with the outputs below vcm, by 30 mV at ss_cold, 54 mV at tt and 94 mV at ff_hot. The level shift that sets fts is MPS's current in RLS, and that current follows the bias current, so fts rose from 0.14 V at ss_cold to 0.34 V at ff_hot.

RLS is now 72 um (37 kOhm, from 95 um and 49 kOhm). A shorter RLS would take the feed-forward tail (MFT) out of saturation at ss_cold, where about 9 mV is left. MC2 was first made three times MC1 (30 um in 6 fingers), which centred the outputs on vcm at every corner, and then twice MC1 (20 um in 4 fingers), which is the present design. The CMFB's tail and mirrors are unchanged, and the sense side carried about the same share of the tail before, so its range and loop gain stay as they were and only its balance point moved. layout/ota.tcl draws the same sizes.

`make headroom` (benches/headroom.sp) takes the operating point of the filter on the schematic at code 16 and 0 dB and prints what is left at the low peak. The figures of OTA2 are given below for the three designs. OTA1 differs from OTA2 by less than 5 mV in every column.

| Corner | Design | Output CM against vcm | fts | Pair margin at the low peak | Tail (MFT) margin |
|---|---|---|---|---|---|
| tt | before | -53.9 mV | 0.224 V | -10.7 mV | 72.1 mV |
| tt | MC2 3 x MC1 | +4.0 mV | 0.191 V | 82.1 mV | 37.5 mV |
| tt | MC2 2 x MC1 | -13.7 mV | 0.188 V | 67.3 mV | 34.7 mV |
| ss_cold | before | -30.2 mV | 0.144 V | 68.2 mV | 31.0 mV |
| ss_cold | MC2 3 x MC1 | +8.9 mV | 0.124 V | 128.0 mV | 10.2 mV |
| ss_cold | MC2 2 x MC1 | -3.6 mV | 0.122 V | 117.2 mV | 8.6 mV |
| ff_hot | before | -94.4 mV | 0.342 V | -163.1 mV | 137.4 mV |
| ff_hot | MC2 3 x MC1 | -4.7 mV | 0.291 V | -17.3 mV | 84.1 mV |
| ff_hot | MC2 2 x MC1 | -31.3 mV | 0.286 V | -39.3 mV | 79.4 mV |

Each bench below ran alone at one corner with `signoff sim signoff/vigla.toml BENCH --corner CORNER --samples 0`, on the OTA's own extraction unless the row says schematic. The "before" figures come from the last clean-clone sign-off, except the schematic figure of im3, which is section 41's. A dash marks a run that was not made.

| Row | Corner | Before | MC2 3 x MC1 | MC2 2 x MC1 |
|---|---|---|---|---|
| im3 | ff_hot | -55.14 dBc (-56.88 on the schematic) | -69.26 dBc | -67.36 dBc |
| im3 | tt | -71.96 dBc | -69.51 dBc | -71.18 dBc |
| im3 | ss_cold | -74.71 dBc | -64.78 dBc | -69.94 dBc |
| stab, least DM and CM margin | ss_cold | 60.1 and 82.1 deg | 59.92 and 79.24 deg | 59.90 and 80.31 deg |
| noise | ff_hot | 18.27 nV/rtHz | 18.30 nV/rtHz | - |
| pd | ff_hot | 1.353 uA | 1.353 uA | - |
| recovery | ss_cold | 0.491 % | 0.143 % | 0.168 % |
| power (cal) | tt | 1.745 mW | 1.806 mW on the schematic | - |
| OTA loop (signoff/ota.toml), DM margin at tt, ss_cold, ff_hot | | 65.0, 60.7, 70.7 deg | 63.39, 59.63, 67.36 deg | 63.52, 59.60, 67.60 deg |

With MC2 three times MC1, IM3 at ss_cold lost 10 dB and missed the stretch row there, and the cause was not found. IM3 at ss_cold is steep in the output common mode. With MC2 twice MC1 the outputs sit a little below vcm, and IM3 at ss_cold comes back to -69.94 dBc for 1.9 dB at ff_hot. `signoff run signoff/ota.toml` passed with zero DRC errors and an LVS match for both designs. On the OTA's extraction with MC2 three times MC1 the cal bench at tt stopped at 3.23 us, during the search, with "timestep too small" at node inp, so its extracted figures are missing. On the schematic it calibrated to code 13 (2.0198 MHz, 6.532 us wake-up, 0.976 dB of mask margin). The cal bench was not run with the present design. Mismatch samples, the gain and bias benches, the model bench and the other corners of cal, stab, noise, pd and recovery were not run.

## 45 Truncation tolerance and the third search step

With the StrongARM of section 43 (4/0.5 um tail, 64/2 um input pair), which decides -2 mV within 6.1 ns at ss_cold on its own, cal at tt on the OTA's own extraction still calibrated to code 11 (2.0949 MHz) where the gain bench's search found 13. The cal deck had raised trtol to 7 to save time points, because ngspice cuts it to 1 whenever XSPICE devices are present.

`make strobes` (benches/strobes.sp) runs cal's wake-up at tt to 7 us, past the fifth strobe, and prints the trial code, the replica output against vref, the decision and its delay at each strobe, once with trtol at 1 and once at 7. The run gives the figures below.

| Strobe | trtol 1: trial | Margin, mV | Decision | trtol 7: trial | Margin, mV | Decision |
|---|---|---|---|---|---|---|
| 1 | 16 | -16.43 | 0 | 16 | -16.34 | 0 |
| 2 | 8 | +34.34 | 1 | 8 | +34.44 | 1 |
| 3 | 12 | +7.08 | 1 | 12 | +7.19 | 0 |
| 4 | 14 | -4.95 | 0 | 10 | +20.24 | 1 |
| 5 | 13 | +0.93 | 1 | 11 | +13.58 | 1 |

At trtol 7 the comparator decided 0 on +7.2 mV at trial 12 and the search ended at code 11. At trtol 1 it decided 1 there and ended at code 13. Every decision came 4.9 to 6.4 ns after its strobe. An earlier copy of the cal deck, which was not kept, had given the same decisions. The cal and im3 benches now leave trtol at 1.

## 46 Operating point at 0 dB in mismatch sample 10

With 1e9 Ohm of shunt after the search, mismatch sample 10 at tt still lost the core's operating point at 0 dB in the gain bench, and the row step_mismatch had no value in the clean-clone sign-off. replica_search.inc now sets 1e8 Ohm after the search, and the point converges in dynamic gmin stepping. In the next clean-clone sign-off all 10 samples gave a value, the largest step error 0.065 dB in sample 10, and the steps at tt moved by less than 0.0002 dB.

## 47 IM3 and the truncation tolerance

The im3 bench had raised ngspice's truncation tolerance to 7, like cal before section 45. With the tolerance left at 1, `make im3 CORNER=tt` gave -86.35 dBc at tt, where the clean-clone sign-off at 7 had given -70.70 dBc. The third-order products at 7 were the integration error of the two-tone transient, not the filter's distortion. The model, whose only nonlinearity is OTA2's static cubic term, reads -85.7 dBc for the same tones, so the 14 dB gap between the model and the transistors of the model document came from the same error. The bench now keeps the tolerance at 1, which takes about twice as long. The next clean-clone sign-off read -85.78, -69.85 and -72.15 dBc at tt, ss_cold and ff_hot.

With the StrongARM of section 43 (4/0.5 um tail, 64/2 um input pair), which decides -2 mV within 6.1 ns at ss_cold on its own, cal at tt on the OTA's own extraction still calibrated to code 11 (2.0949 MHz) where the gain bench's search found 13. A copy of the cal deck stopped at 7 us, which prints the replica output against vref at each strobe (a scratch deck, not kept), gave -16.3, +34.4, +7.2, +20.1 and +13.6 mV at trials 16, 8, 12, 10 and 11, and the comparator decided 0 on the +7.2 mV of trial 12. The same copy with trtol at 1 in place of 7 decided 1 there, on +7.1 mV. The cal deck had raised trtol to 7 to save time points, because ngspice cuts it to 1 whenever XSPICE devices are present. It now leaves trtol at 1. The im3 bench still sets 7, so its search may land one or two codes from the right one. What that does to IM3 was not checked.

## 48 Stability bench operating point and rep_amp's margin at ss_cold_bcs

The stab bench ran with 1e12 Ohm of shunt and with ngspice's transient fallback left on, and at ss_cold_bcs the first ten operating points (code 16 at 0 dB) converged only through the fallback. The bench now switches the fallback off with `optran 1 1 1 0 1u 0`, takes its shunt from the parameter shunt (1e10 Ohm), and checks that every operating point and ac analysis opens a plot of its own, because a failed one leaves the previous plot current. `make stab-shunts` runs it at 1e8 and 1e12 Ohm. The figures below come from that target and from `signoff sim signoff/vigla.toml stab --corner tt --samples 0` at 1e10 Ohm, all after the extraction change of section 50.

| Corner | Shunt (Ohm) | OTA1 feed-forward gate, code 16, 0 dB (V) | Supply current (mA) | Least DM (deg) | Least CM (deg) |
|---|---|---|---|---|---|
| tt | 1e8 | 0.5072 | 1.777 | 60.85 | 81.30 |
| tt | 1e10 | 0.5796 | 1.812 | 63.51 | 79.18 |
| tt | 1e12 | 0.5804 | 1.813 | 63.53 | 79.15 |
| ss_cold_bcs | 1e8 | no operating point | | | |
| ss_cold_bcs | 1e12 | 0.5807 | 1.133 | 58.57 | 79.23 |

Each OTA's feed-forward gates are biased through a 300 kOhm rppd, which the extraction splits into segments, and at 1e8 Ohm the shunts on the segment and model nodes pull the gates 73 mV low at tt, so the margins move by 2.7 deg. At ss_cold_bcs that shunt loses the operating point in gmin and source stepping. Between 1e10 and 1e12 Ohm no margin moves by more than 0.03 deg at tt.

The least DM margin at ss_cold_bcs was not an OTA's. It was rep_amp's loop at code 31 (54.72 deg), while OTA1's least was 58.93 deg (code 31, 0 dB, switch open or closed) and OTA2's 66.03 deg. rep_amp is a two-stage Miller amplifier with a nulling resistor. The bcs capacitors shrink its Miller capacitor, which raises the loop's unity-gain frequency (68.6 MHz against 56.8 MHz at ss_cold), and the slow, cold second stage (1.38 mS) with the bcs nulling resistor gives less phase back. Code 31 puts the largest Crep in the feedback path and so has the largest feedback factor.

The Miller capacitor is raised from 18 to 20 um square (0.49 to 0.60 pF). The OTA, the biquad and the probes are unchanged. The lower unity-gain frequency slows the replica's settling a little, which the cal bench's cutoff rows judge in the sign-off. The OTA's loop bench does not contain rep_amp.

The bench figures before and after both changes are below. The figures before at tt and ss_cold_bcs come from the same commands on the previous deck, and those at ss_cold and ff_hot from the last whole sign-off. After the change every run's log shows 107 operating points, each converged in gmin or source stepping, and no transient operating point.

| Corner | Least DM before (deg) | Least DM after (deg) | Least DM loop after | Least CM before (deg) | Least CM after (deg) |
|---|---|---|---|---|---|
| tt | 63.92 | 63.89 | OTA1, code 31, 0 dB | 81.15 | 81.17 |
| ss_cold | 59.9 | 59.87 | OTA1, code 31, 0 dB | 80.2 | 80.21 |
| ff_hot | 68.1 | 68.05 | OTA1, code 31, 0 dB | 85.9 | 85.89 |
| ss_cold_bcs | 54.72 | 58.90 | OTA1, code 31, 0 dB | 80.85 | 80.89 |

rep_amp's least margin is now 74.41 deg at tt, 66.17 deg at ss_cold, 75.80 deg at ff_hot and 60.76 deg at ss_cold_bcs. The figures after come from these commands, on the extraction before section 50:

    make stab CORNER=tt        (and CORNER=ss_cold, CORNER=ff_hot)
    make crossings CROSSING_BENCHES=stab CROSSINGS=ss_cold_bcs

The whole `make crossings` run that followed gave least DM margins of 69.92, 68.95 and 59.44 deg at the other three crossings (section 49).

## 49 Power-down operating point at the fast, cold crossing

The first whole run of `make crossings` on the present design, with 1e11 Ohm of shunt on every node at every crossing, stopped the gain bench at ff -40 C 1.32 V with bcs passives. The fourth step of the replica search (trial code 26) starts, as every step does, from the operating point of the power-down state, and Newton, gmin stepping and source stepping all failed on it. In power-down the nodes of bias, vcm_gen and rep_amp are held only by leakage, which at -40 C is small beside the 1e-11 S of the shunt. The search now takes its shunt from the parameter search_shunt (1e11 Ohm in CI), and benches/crossings.toml sets 3e10 Ohm at this crossing alone, because 1e10 Ohm had lost the same state in gain mismatch sample 5 at tt (section 40). With it the search found code 25 and the steps read 5.963, 11.891 and 17.750 dB, 0.250 dB from their settings at the worst:

    make crossings CROSSING_BENCHES=gain CROSSINGS=ff_cold_high CROSSING_CORES=1 CROSSING_OUT=build/crossings_gain_ffc

A power-down state whose inner nodes are held at a rail would remove the dependence on the shunt. It was not built.

## 50 Overlap capacitance counted twice in the project's extraction

In the open-loop bench at tt the project's extraction of the OTA gave 257 MHz of unity-gain frequency where signoff's extraction of the same layout gave 268 MHz. The kit's transistor models take pre_layout=1 by default, which adds an allowance for the drawn overlaps and the gate's fringe to the charge model. signoff's extraction sets pre_layout=0 on every transistor, because the extracted capacitance already holds them, and the project's extraction did not, so the filter's benches counted that capacitance twice. A second fault was found on the way: Magic's merged instance carries the junction areas and perimeters of one finger times M, and the edge fingers of a strip have more diffusion than the inner ones, so o1b carried 62.2 pm² of drain area against 47.2 on o1a. layout/extract.tcl now writes pre_layout=0 and shares the areas and perimeters of an unmerged pass evenly over M, which gives every net the same totals as signoff's extraction. The project's extraction now reads 267.99 MHz, 62.20 deg and 53.86 dB, against 267.93 MHz, 62.20 deg and 53.86 dB for signoff's (`make openloop`). The input offset without mismatch, -0.04 uV against +20 uV, is the one difference left, and its cause was not found.

## 51 Start-up leaker of the power-on reset on a fast ramp

`make crossings` stopped the bias bench at ff -40 C 1.32 V with bcs passives with "timestep too small" at 2.04 us on the por's node pbias, so por_n was never released and the start-up row has no value there. The start-up's pull-up for a dead reference is one PMOS of 0.15/280 um with its gate at vss. The kit's model is quasi-static, so it shares the channel charge between source and drain as if the channel followed its terminals at once. A 280 um channel takes microseconds to fill, and on the bench's 1 us ramp part of its 0.7 pF of gate charge was drawn from the drain. That drove start_src to -3.9 V, and through MSW it held start near 0.27 V while the reference was still off, so running read high with no current in the reference. The kick came only at 1.95 us, as the ramp's effect on start_src faded, and the bench lost its time step there. Copies of the por alone at that crossing, which were not kept, showed start_src above 0 V with the same channel in 8 or 16 series segments, and a dip to -0.26 V with the single device in the kit's non-quasi-static mode (rfmode=1). In each of them the reference was running 1.5 us into the run and held its state.

A trial of the cell with the leaker as eight 0.15/35 um segments in series ran the bias bench through at all four crossings and at tt, ss_cold and ff_hot (release at ff_cold_high 5.15 us after the ramp, start-up unchanged within 0.05 ns), and left the power-down current at ff_hot at 1.3565 uA. It also stopped `make por-ramp` at tt on the 10 us ramp with "timestep too small" at 14.59 us on pbias, as the output stage switches, where the present cell releases at 15.55 us, and at ss 125 C 1.08 V it moved the release in the bias bench past the bench's 16 us window (16.7 us after the ramp in a copy of the por alone). The earlier release there, 6.99 us after the ramp, came from the same false running flag. The trial was not taken into the cell, because its stop at tt was not explained and the whole macro was not run with it. The case stays on the pending list. `make por-ramp` itself had stopped at signoff's check that a deck uses {vdd}, and its ramp now ends at vdd, which every corner sets equal to vddd.

## 52 Power-down operating point at ss_cold after the extraction change

In the clean-clone sign-off after section 50 the pd bench lost its operating point at ss_cold: Newton, gmin stepping and source stepping all failed on the power-down state with 1e11 Ohm of shunt on every node, and the row powerdown had no value there. In power-down the OTA outputs and the open cap units float on leakage alone, as in section 49. The bench now sets 5e10 Ohm, which adds about 40 nA over the macro to the figure, so the reading errs high. `signoff sim signoff/vigla.toml pd --corner tt,ss_cold,ff_hot --samples 0` then gives 0.2136, 0.1974 and 1.3587 uA.
