v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
rep_amp.sch -- replica integrator op-amp, PMOS input
------------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -380 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -380 -220 0 0 {name=p5 lab=out}
C {iopin.sym} -380 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=pd}
C {ipin.sym} -380 -160 0 0 {name=p8 lab=pdn}
C {ipin.sym} -380 -140 0 0 {name=p9 lab=rst}
C {ipin.sym} -380 -120 0 0 {name=p10 lab=rstn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mhb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=hb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {diode header: matches the tail and output headers, off in power-down} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mpb l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=hb}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
T {bias diode: 10 uA unit, 5 um fingers shared by every mirror} 340 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mpu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pdn}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdda}
T {holds the bias gate at vdda in power-down} 740 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mht l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=ht}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdda}
T {tail header: second off device in power-down} -60 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mt l=1u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=ht}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vdda}
T {tail: 70 uA, seven units} 340 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=1u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=tail}
T {input pair: weak inversion at 35 uA, 150 um2 for 0.25 mV sigma; body at source for headroom at 1.08 V} -60 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M2 l=1u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l25 lab=nd}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 420 370 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=tail}
T {input pair, inverting side (virtual ground)} 340 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=6u w=48u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=nd}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=nd}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
T {mirror: 288 um2 and moderate inversion keep its offset share near 0.2 mV} -60 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M4 l=6u w=48u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=nd}
C {lab_pin.sym} 420 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=vss}
T {mirror output} 340 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 820 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l40 lab=vss}
T {holds the output stage gate low in power-down} 740 645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mhr l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=hr}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vdda}
T {replica header} -60 845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Mpr l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l45 lab=nr}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 420 770 0 1 {name=l47 lab=hr}
C {lab_pin.sym} 420 800 0 1 {name=l48 lab=vdda}
T {replica branch: 10 uA} 340 845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M3r l=6u w=13.714u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=nr}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=nr}
C {lab_pin.sym} 820 830 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=vss}
T {copy of the mirror diode at its current density: nr follows nd at every corner} 740 845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Mnr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1220 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l56 lab=vss}
T {pulls nr low in power-down} 1140 845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M5r l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=q5}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=nr}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=f5}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=vss}
T {one eighth of M5: sets the output current so that n1 sits at nd (no systematic offset)} -60 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=Mf5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l61 lab=f5}
C {lab_pin.sym} 2380 1000 0 0 {name=l62 lab=pdn}
C {lab_pin.sym} 2420 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l64 lab=vss}
T {footer: second off device under M5r while pr is pulled up in power-down} 2340 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M5c l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l65 lab=pr}
C {lab_pin.sym} 1980 1000 0 0 {name=l66 lab=pr}
C {lab_pin.sym} 2020 1030 0 1 {name=l67 lab=q5}
C {lab_pin.sym} 2020 1000 0 1 {name=l68 lab=vss}
T {drops the M5r drain toward the output level, as M5 sees near the comparator threshold} 1940 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Mh4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l69 lab=h4}
C {lab_pin.sym} 380 1000 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 420 970 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=vdda}
T {replica of the output headers} 340 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mh5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l73 lab=h5}
C {lab_pin.sym} 780 1000 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 820 970 0 1 {name=l75 lab=h4}
C {lab_pin.sym} 820 1000 0 1 {name=l76 lab=vdda}
T {always on, matches the reset header} 740 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M6r l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l77 lab=pr}
C {lab_pin.sym} 1180 1000 0 0 {name=l78 lab=pr}
C {lab_pin.sym} 1220 970 0 1 {name=l79 lab=h5}
C {lab_pin.sym} 1220 1000 0 1 {name=l80 lab=vdda}
T {one eighth of M6} 1140 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Mpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l81 lab=pr}
C {lab_pin.sym} 1580 1000 0 0 {name=l82 lab=pdn}
C {lab_pin.sym} 1620 970 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1620 1000 0 1 {name=l84 lab=vdda}
T {holds the output source gate at vdda in power-down} 1540 1045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mh2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l85 lab=h2}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 20 1170 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=vdda}
T {output header: off in power-down} -60 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mh3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l89 lab=h3}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=hg}
C {lab_pin.sym} 420 1170 0 1 {name=l91 lab=h2}
C {lab_pin.sym} 420 1200 0 1 {name=l92 lab=vdda}
T {turns the output source off during reset so that it does not fight the reset switch} 340 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mhd l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l93 lab=hd}
C {lab_pin.sym} -20 1600 0 0 {name=l94 lab=hd}
C {lab_pin.sym} 20 1570 0 1 {name=l95 lab=h2}
C {lab_pin.sym} 20 1600 0 1 {name=l96 lab=vdda}
T {twice Mh3 as a diode: holds hg at the header threshold in reset (Mh3 passes 0.3 uA)} -60 1645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Mbd l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l97 lab=hd}
C {lab_pin.sym} 380 1600 0 0 {name=l98 lab=nr}
C {lab_pin.sym} 420 1630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l100 lab=vss}
T {diode bias, 0.6 uA from the mirror density} 340 1645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Msu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l101 lab=hg}
C {lab_pin.sym} 780 1600 0 0 {name=l102 lab=rstn}
C {lab_pin.sym} 820 1570 0 1 {name=l103 lab=hd}
C {lab_pin.sym} 820 1600 0 1 {name=l104 lab=vdda}
T {connects hg to the threshold level while rst is high} 740 1645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=Msd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l105 lab=hg}
C {lab_pin.sym} 1180 1600 0 0 {name=l106 lab=rstn}
C {lab_pin.sym} 1220 1630 0 1 {name=l107 lab=sd}
C {lab_pin.sym} 1220 1600 0 1 {name=l108 lab=vss}
T {starts the hg discharge at reset release} 1140 1645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mid l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l109 lab=sd}
C {lab_pin.sym} 1580 1600 0 0 {name=l110 lab=nr}
C {lab_pin.sym} 1620 1630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l112 lab=vss}
T {discharge current 1.25 uA: the output current rises over about 30 ns} 1540 1645 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=Chg model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 1 {name=l113 lab=hg}
C {lab_pin.sym} 2000 1630 0 1 {name=l114 lab=vdda}
T {sets the hg slope with Mid, 0.22 pF} 1940 1645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M6 l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l115 lab=out}
C {lab_pin.sym} 780 1200 0 0 {name=l116 lab=pr}
C {lab_pin.sym} 820 1170 0 1 {name=l117 lab=h3}
C {lab_pin.sym} 820 1200 0 1 {name=l118 lab=vdda}
T {output source: 8 x M6r} 740 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l119 lab=out}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=n1}
C {lab_pin.sym} 1220 1230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l122 lab=vss}
T {output sink: gm near 1 mS for the second pole with the array and comparator load} 1140 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=Cc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l123 lab=n1}
C {lab_pin.sym} 0 1430 0 1 {name=l124 lab=cz}
T {Miller capacitor 0.60 pF: loop margin at least 60 deg and unity gain at least 49 MHz at the corners and crossings} -60 1445 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=Rz w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l125 lab=cz}
C {lab_pin.sym} 400 1430 0 1 {name=l126 lab=out}
T {zero resistor 5.2 kOhm: left-half-plane zero near the second pole} 340 1445 0 0 0.18 0.18 {}
