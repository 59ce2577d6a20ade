v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
strongarm.sch -- PMOS-input StrongARM comparator with SR latch
------------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -380 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -240 0 0 {name=p4 lab=inn}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=clk}
C {opin.sym} -380 -200 0 0 {name=p6 lab=q}
C {opin.sym} -380 -180 0 0 {name=p7 lab=qn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xIa VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=clkn}
T {opens the sampling switches first} -60 45 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xIb VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=clkn}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=clkd}
T {dummy switch drive} 340 45 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 0 0 0 {name=xIe VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=clkd}
C {lab_pin.sym} 840 0 0 1 {name=l6 lab=clke}
T {releases the reset devices} 740 45 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xIf VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=clke}
C {lab_pin.sym} 1240 0 0 1 {name=l8 lab=clkf}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 0 0 0 {name=xIg VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1560 0 0 0 {name=l9 lab=clkf}
C {lab_pin.sym} 1640 0 0 1 {name=l10 lab=clkg}
T {releases the equalizers} 1540 45 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=xIh VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l11 lab=clkg}
C {lab_pin.sym} 2040 0 0 1 {name=l12 lab=clkh}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2400 0 0 0 {name=xIc VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 0 0 0 {name=l13 lab=clkh}
C {lab_pin.sym} 2440 0 0 1 {name=l14 lab=clkb}
T {tail drive, last phase} 2340 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Msp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=hp}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=clkn}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vss}
T {sampling switch: the latch kick lands on the hold capacitor, not on the integrator output} -60 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Msn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=hn}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=clkn}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 420 200 0 1 {name=l22 lab=vss}
T {sampling switch, reference side} 340 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=hp}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=clkd}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=hp}
C {lab_pin.sym} 820 200 0 1 {name=l26 lab=vss}
T {half-size dummy takes up the switch charge} 740 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l27 lab=hn}
C {lab_pin.sym} 1180 200 0 0 {name=l28 lab=clkd}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=hn}
C {lab_pin.sym} 1220 200 0 1 {name=l30 lab=vss}
T {half-size dummy} 1140 245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Chp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l31 lab=hp}
C {lab_pin.sym} 1600 230 0 1 {name=l32 lab=vss}
T {hold capacitor 0.49 pF} 1540 245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=Chn model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l33 lab=hn}
C {lab_pin.sym} 2000 230 0 1 {name=l34 lab=vss}
T {hold capacitor 0.49 pF} 1940 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mt l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=clkb}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=vdda}
T {tail: limits the current, so that the pair's gain ahead of the latch hides the latch mismatch} -60 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M1 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=hp}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l42 lab=tail}
T {input pair: 128 um2 for its own offset, W/L 32 for a fast decision on the small tail} 340 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 780 400 0 0 {name=l44 lab=hn}
C {lab_pin.sym} 820 370 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 820 400 0 1 {name=l46 lab=tail}
T {input pair} 740 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=o1}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=o2}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=x1}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vdda}
T {cross-coupled PMOS: small, so that the x nodes integrate with high gain} -60 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=o2}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=o1}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=x2}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vdda}
T {cross-coupled PMOS} 340 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l55 lab=o1}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=o2}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vss}
T {cross-coupled NMOS: small, because a larger one engages later and refers more of its mismatch to the input} 740 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l59 lab=o2}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=o1}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l62 lab=vss}
T {cross-coupled NMOS} 1140 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l63 lab=x1}
C {lab_pin.sym} -20 800 0 0 {name=l64 lab=clke}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l66 lab=vss}
T {reset: narrow to keep its charge mismatch small} -60 845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l67 lab=x2}
C {lab_pin.sym} 380 800 0 0 {name=l68 lab=clke}
C {lab_pin.sym} 420 830 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l71 lab=o1}
C {lab_pin.sym} 780 800 0 0 {name=l72 lab=clke}
C {lab_pin.sym} 820 830 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Mr4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l75 lab=o2}
C {lab_pin.sym} 1180 800 0 0 {name=l76 lab=clke}
C {lab_pin.sym} 1220 830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mqx l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l79 lab=x1}
C {lab_pin.sym} -20 1000 0 0 {name=l80 lab=clkg}
C {lab_pin.sym} 20 1030 0 1 {name=l81 lab=x2}
C {lab_pin.sym} 20 1000 0 1 {name=l82 lab=vss}
T {equalizer: removes the reset charge imbalance} -60 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mqo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l83 lab=o1}
C {lab_pin.sym} 380 1000 0 0 {name=l84 lab=clkg}
C {lab_pin.sym} 420 1030 0 1 {name=l85 lab=o2}
C {lab_pin.sym} 420 1000 0 1 {name=l86 lab=vss}
T {equalizer} 340 1045 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1200 0 0 {name=xIp VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1200 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 40 1200 0 1 {name=l88 lab=r1}
T {equal loads on both latch outputs} -60 1245 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1200 0 0 {name=xIn VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 1200 0 0 {name=l89 lab=o2}
C {lab_pin.sym} 440 1200 0 1 {name=l90 lab=s1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 1200 0 0 {name=xNa VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1180 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 740 1220 0 0 {name=l92 lab=qn}
C {lab_pin.sym} 860 1200 0 1 {name=l93 lab=q}
T {set-reset latch holds the decision while clk is low} 740 1245 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1200 0 0 {name=xNb VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 1180 0 0 {name=l94 lab=r1}
C {lab_pin.sym} 1140 1220 0 0 {name=l95 lab=q}
C {lab_pin.sym} 1260 1200 0 1 {name=l96 lab=qn}
