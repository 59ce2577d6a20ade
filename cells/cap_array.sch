v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
cap_array.sch -- integrating capacitor, 5-bit binary code
------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {C(code) = Cf + code * Cu, Cu = 48.25 fF, Cf = 1.79 pF} -40 -300 0 0 0.25 0.25 {}
T {Switches sit at the virtual-ground side, 4 um per unit at L = 0.13 um.
Near vdda/2 the NMOS has only about 0.1 V of overdrive at ss_cold, so Ron*C of every bit
is about 0.6 ns there and under 0.1 ns at tt, small against the 80 ns time constant.} -40 -260 0 0 0.2 0.2 {}

C {iopin.sym} 0 -160 0 0 {name=p1 lab=vg}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=c0}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=c1}
C {ipin.sym} 0 -80 0 0 {name=p5 lab=c2}
C {ipin.sym} 0 -60 0 0 {name=p6 lab=c3}
C {ipin.sym} 0 -40 0 0 {name=p7 lab=c4}
C {iopin.sym} 0 -20 0 0 {name=p8 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=Cfix model=cap_cmim w=34.50e-6 l=34.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=vg}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=out}
T {fixed part, 0.72 of nominal} 220 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l3 lab=vg}
C {lab_pin.sym} 380 100 0 0 {name=l4 lab=c0}
C {lab_pin.sym} 420 100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l6 lab=t0}
C {sg13g2_pr/cap_cmim.sym} 420 220 0 0 {name=C0 model=cap_cmim w=5.618e-6 l=5.618e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l7 lab=t0}
C {lab_pin.sym} 420 250 0 0 {name=l8 lab=out}
T {one unit} 440 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=vg}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 620 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l12 lab=t1}
C {sg13g2_pr/cap_cmim.sym} 620 220 0 0 {name=C1[1:0] model=cap_cmim w=5.618e-6 l=5.618e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l13 lab=t1}
C {lab_pin.sym} 620 250 0 0 {name=l14 lab=out}
T {two units} 640 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l15 lab=vg}
C {lab_pin.sym} 780 100 0 0 {name=l16 lab=c2}
C {lab_pin.sym} 820 100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 130 0 1 {name=l18 lab=t2}
C {sg13g2_pr/cap_cmim.sym} 820 220 0 0 {name=C2[3:0] model=cap_cmim w=5.618e-6 l=5.618e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l19 lab=t2}
C {lab_pin.sym} 820 250 0 0 {name=l20 lab=out}
T {four units} 840 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=vg}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=c3}
C {lab_pin.sym} 1020 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l24 lab=t3}
C {sg13g2_pr/cap_cmim.sym} 1020 220 0 0 {name=C3[7:0] model=cap_cmim w=5.618e-6 l=5.618e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l25 lab=t3}
C {lab_pin.sym} 1020 250 0 0 {name=l26 lab=out}
T {eight units} 1040 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l27 lab=vg}
C {lab_pin.sym} 1180 100 0 0 {name=l28 lab=c4}
C {lab_pin.sym} 1220 100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l30 lab=t4}
C {sg13g2_pr/cap_cmim.sym} 1220 220 0 0 {name=C4[15:0] model=cap_cmim w=5.618e-6 l=5.618e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l31 lab=t4}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=out}
T {sixteen units} 1240 210 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1400 220 0 0 {name=Cbot model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1400 250 0 0 {name=l34 lab=vss}
T {bottom plates and wiring, estimate} 1420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 220 0 0 {name=Ctop model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 190 0 0 {name=l35 lab=vg}
C {lab_pin.sym} 1600 250 0 0 {name=l36 lab=vss}
T {virtual-ground wiring, estimate} 1620 210 0 0 0.2 0.2 {}
