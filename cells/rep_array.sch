v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
rep_array.sch -- replica tuning capacitor array
------------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=vg}
C {iopin.sym} -380 -280 0 0 {name=p2 lab=out}
C {ipin.sym} -380 -260 0 0 {name=p3 lab=c0}
C {ipin.sym} -380 -240 0 0 {name=p4 lab=c1}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=c2}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=c3}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=c4}
C {iopin.sym} -380 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ms0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=b0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bit 0 switch: 0.4 um per unit, Ron x C below 0.2 ns} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cb0_0 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=b0}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=out}
T {unit 48.25 fF, bottom plate on the driven output} 340 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Ms1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=b1}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=c1}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=vg}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vss}
T {bit 1 switch} -60 245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=Cb1_0 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l11 lab=b1}
C {lab_pin.sym} 400 230 0 1 {name=l12 lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cb1_1 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 800 230 0 1 {name=l14 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Ms2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=b2}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=c2}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=vg}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=vss}
T {bit 2 switch} -60 445 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=Cb2_0 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l19 lab=b2}
C {lab_pin.sym} 400 430 0 1 {name=l20 lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=Cb2_1 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l21 lab=b2}
C {lab_pin.sym} 800 430 0 1 {name=l22 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Cb2_2 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l23 lab=b2}
C {lab_pin.sym} 1200 430 0 1 {name=l24 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cb2_3 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l25 lab=b2}
C {lab_pin.sym} 1600 430 0 1 {name=l26 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Ms3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=b3}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=c3}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=vg}
C {lab_pin.sym} 20 600 0 1 {name=l30 lab=vss}
T {bit 3 switch} -60 645 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=Cb3_0 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l31 lab=b3}
C {lab_pin.sym} 400 630 0 1 {name=l32 lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Cb3_1 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l33 lab=b3}
C {lab_pin.sym} 800 630 0 1 {name=l34 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cb3_2 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l35 lab=b3}
C {lab_pin.sym} 1200 630 0 1 {name=l36 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cb3_3 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l37 lab=b3}
C {lab_pin.sym} 1600 630 0 1 {name=l38 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=Cb3_4 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l39 lab=b3}
C {lab_pin.sym} 2000 630 0 1 {name=l40 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=Cb3_5 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l41 lab=b3}
C {lab_pin.sym} 2400 630 0 1 {name=l42 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=Cb3_6 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l43 lab=b3}
C {lab_pin.sym} 2800 630 0 1 {name=l44 lab=out}
C {sg13g2_pr/cap_cmim.sym} 3200 600 0 0 {name=Cb3_7 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 1 {name=l45 lab=b3}
C {lab_pin.sym} 3200 630 0 1 {name=l46 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Ms4 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l47 lab=b4}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=c4}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=vg}
C {lab_pin.sym} 20 800 0 1 {name=l50 lab=vss}
T {bit 4 switch} -60 845 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Cb4_0 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l51 lab=b4}
C {lab_pin.sym} 400 830 0 1 {name=l52 lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=Cb4_1 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l53 lab=b4}
C {lab_pin.sym} 800 830 0 1 {name=l54 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=Cb4_2 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l55 lab=b4}
C {lab_pin.sym} 1200 830 0 1 {name=l56 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=Cb4_3 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l57 lab=b4}
C {lab_pin.sym} 1600 830 0 1 {name=l58 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=Cb4_4 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l59 lab=b4}
C {lab_pin.sym} 2000 830 0 1 {name=l60 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=Cb4_5 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l61 lab=b4}
C {lab_pin.sym} 2400 830 0 1 {name=l62 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=Cb4_6 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 1 {name=l63 lab=b4}
C {lab_pin.sym} 2800 830 0 1 {name=l64 lab=out}
C {sg13g2_pr/cap_cmim.sym} 3200 800 0 0 {name=Cb4_7 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 1 {name=l65 lab=b4}
C {lab_pin.sym} 3200 830 0 1 {name=l66 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=Cb4_8 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l67 lab=b4}
C {lab_pin.sym} 400 1030 0 1 {name=l68 lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=Cb4_9 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l69 lab=b4}
C {lab_pin.sym} 800 1030 0 1 {name=l70 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=Cb4_10 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l71 lab=b4}
C {lab_pin.sym} 1200 1030 0 1 {name=l72 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=Cb4_11 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l73 lab=b4}
C {lab_pin.sym} 1600 1030 0 1 {name=l74 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=Cb4_12 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l75 lab=b4}
C {lab_pin.sym} 2000 1030 0 1 {name=l76 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=Cb4_13 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l77 lab=b4}
C {lab_pin.sym} 2400 1030 0 1 {name=l78 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2800 1000 0 0 {name=Cb4_14 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 970 0 1 {name=l79 lab=b4}
C {lab_pin.sym} 2800 1030 0 1 {name=l80 lab=out}
C {sg13g2_pr/cap_cmim.sym} 3200 1000 0 0 {name=Cb4_15 model=cap_cmim w=5.6183e-6 l=5.6183e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 970 0 1 {name=l81 lab=b4}
C {lab_pin.sym} 3200 1030 0 1 {name=l82 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=Cfix model=cap_cmim w=34.2636e-6 l=34.2636e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l83 lab=vg}
C {lab_pin.sym} 400 1230 0 1 {name=l84 lab=out}
T {fixed part Cf - Cu/2 = 1.7665 pF, one square like the filter fixed part so both track over corners} 340 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cpo model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l85 lab=out}
C {lab_pin.sym} 1200 1230 0 1 {name=l86 lab=vss}
T {estimated bottom-plate parasitic of the array} 1140 1245 0 0 0.18 0.18 {}
