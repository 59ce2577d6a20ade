v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
ota.sch -- FFZC two-stage fully differential OTA
------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}

C {iopin.sym} 0 -240 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -160 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -140 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -120 0 0 {name=p7 lab=vcm}
C {ipin.sym} 0 -100 0 0 {name=p8 lab=ibias}
C {ipin.sym} 0 -80 0 0 {name=p9 lab=pd}
C {ipin.sym} 0 -60 0 0 {name=p10 lab=pdn}

T {bias} 140 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MB l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 220 90 0 1 {name=l2 lab=nbs}
C {lab_pin.sym} 180 60 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 220 60 0 1 {name=l4 lab=vss}
T {bias diode, 10 uA at 4 uA/um} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MBF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l5 lab=nbs}
C {lab_pin.sym} 220 210 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 180 0 0 {name=l7 lab=pdn}
C {lab_pin.sym} 220 180 0 1 {name=l8 lab=vss}
T {footer, matches the mirrors' footers} 300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MBPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 220 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vss}
T {bias gate low in power-down} 300 290 0 0 0.2 0.2 {}

T {first stage} 840 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MT l=0.25u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 920 90 0 1 {name=l14 lab=tf}
C {lab_pin.sym} 880 60 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 920 60 0 1 {name=l16 lab=vss}
T {tail, 24 x bias, 0.14 V across it at ss_cold} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MTF l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l17 lab=tf}
C {lab_pin.sym} 920 210 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 880 180 0 0 {name=l19 lab=pdn}
C {lab_pin.sym} 920 180 0 1 {name=l20 lab=vss}
T {footer, 15 mV drop} 1000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M1A l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l21 lab=o1a}
C {lab_pin.sym} 920 330 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 880 300 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 920 300 0 1 {name=l24 lab=vss}
T {input pair: 0.5 uA/sq, gm/Id 21, flicker sets the area} 1000 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M1B l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l25 lab=o1b}
C {lab_pin.sym} 920 450 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 880 420 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 920 420 0 1 {name=l28 lab=vss}
T {input pair} 1000 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=MLA l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l29 lab=o1a}
C {lab_pin.sym} 920 510 0 1 {name=l30 lab=hp}
C {lab_pin.sym} 880 540 0 0 {name=l31 lab=gl}
C {lab_pin.sym} 920 540 0 1 {name=l32 lab=vdda}
T {load, long for low flicker and gm} 1000 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MLB l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l33 lab=o1b}
C {lab_pin.sym} 920 630 0 1 {name=l34 lab=hp}
C {lab_pin.sym} 880 660 0 0 {name=l35 lab=gl}
C {lab_pin.sym} 920 660 0 1 {name=l36 lab=vdda}
T {load} 1000 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MXA l=1u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l37 lab=o1a}
C {lab_pin.sym} 920 750 0 1 {name=l38 lab=hp}
C {lab_pin.sym} 880 780 0 0 {name=l39 lab=o1b}
C {lab_pin.sym} 920 780 0 1 {name=l40 lab=vdda}
T {cross-coupled, cancels about half of the output conductance} 1000 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MXB l=1u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l41 lab=o1b}
C {lab_pin.sym} 920 870 0 1 {name=l42 lab=hp}
C {lab_pin.sym} 880 900 0 0 {name=l43 lab=o1a}
C {lab_pin.sym} 920 900 0 1 {name=l44 lab=vdda}
T {cross-coupled} 1000 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1020 0 0 {name=RCA w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 990 0 0 {name=l45 lab=o1a}
C {lab_pin.sym} 920 1050 0 0 {name=l46 lab=gl}
T {local common mode, 100 kOhm} 1000 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1140 0 0 {name=RCB w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1110 0 0 {name=l47 lab=o1b}
C {lab_pin.sym} 920 1170 0 0 {name=l48 lab=gl}
T {local common mode, 100 kOhm} 1000 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1260 0 0 {name=CCA model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l49 lab=o1a}
C {lab_pin.sym} 920 1290 0 0 {name=l50 lab=vdda}
T {0.75 pF, sets the feed-forward zero below the crossover} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1380 0 0 {name=CCB model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l51 lab=o1b}
C {lab_pin.sym} 920 1410 0 0 {name=l52 lab=vdda}
T {0.75 pF} 1000 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l53 lab=o1a}
C {lab_pin.sym} 920 1470 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 880 1500 0 0 {name=l55 lab=pdn}
C {lab_pin.sym} 920 1500 0 1 {name=l56 lab=vdda}
T {turns the second stage off in power-down} 1000 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1620 0 0 {name=MPUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1650 0 1 {name=l57 lab=o1b}
C {lab_pin.sym} 920 1590 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 880 1620 0 0 {name=l59 lab=pdn}
C {lab_pin.sym} 920 1620 0 1 {name=l60 lab=vdda}
T {pull-up} 1000 1610 0 0 0.2 0.2 {}

T {second stage} 1540 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=MH l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l61 lab=hp}
C {lab_pin.sym} 1620 30 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 1580 60 0 0 {name=l63 lab=pd}
C {lab_pin.sym} 1620 60 0 1 {name=l64 lab=vdda}
T {header of the PMOS mirror group, 25 mV drop} 1700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 180 0 0 {name=M2A l=1u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l65 lab=dp}
C {lab_pin.sym} 1620 150 0 1 {name=l66 lab=hp}
C {lab_pin.sym} 1580 180 0 0 {name=l67 lab=o1a}
C {lab_pin.sym} 1620 180 0 1 {name=l68 lab=vdda}
T {common source, 2.3 x load, 0.23 mA} 1700 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M2B l=1u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 1620 270 0 1 {name=l70 lab=hp}
C {lab_pin.sym} 1580 300 0 0 {name=l71 lab=o1b}
C {lab_pin.sym} 1620 300 0 1 {name=l72 lab=vdda}
T {common source} 1700 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 420 0 0 {name=ROP w=3e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 390 0 0 {name=l73 lab=dp}
C {lab_pin.sym} 1620 450 0 0 {name=l74 lab=outp}
T {110 Ohm, isolates the load and splits the node for the loop probe} 1700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 540 0 0 {name=RON w=3e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 510 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 1620 570 0 0 {name=l76 lab=outn}
T {110 Ohm} 1700 530 0 0 0.2 0.2 {}

T {feed-forward} 2240 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2320 60 0 0 {name=CFA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 2320 90 0 0 {name=l78 lab=fa}
T {1 pF coupling, bottom plate on the gate side} 2400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2320 180 0 0 {name=CFB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 150 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 2320 210 0 0 {name=l80 lab=fb}
T {1 pF coupling} 2400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 300 0 0 {name=RFA w=0.5e-6 l=583.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 270 0 0 {name=l81 lab=fa}
C {lab_pin.sym} 2320 330 0 0 {name=l82 lab=nf}
T {300 kOhm, corner near 0.4 MHz} 2400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 420 0 0 {name=RFB w=0.5e-6 l=583.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 390 0 0 {name=l83 lab=fb}
C {lab_pin.sym} 2320 450 0 0 {name=l84 lab=nf}
T {300 kOhm} 2400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 540 0 0 {name=MFA l=0.25u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l85 lab=dn}
C {lab_pin.sym} 2320 570 0 1 {name=l86 lab=fts}
C {lab_pin.sym} 2280 540 0 0 {name=l87 lab=fa}
C {lab_pin.sym} 2320 540 0 1 {name=l88 lab=vss}
T {feed-forward pair, 3.2 mS, carries the second-stage current} 2400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 660 0 0 {name=MFB l=0.25u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 1 {name=l89 lab=dp}
C {lab_pin.sym} 2320 690 0 1 {name=l90 lab=fts}
C {lab_pin.sym} 2280 660 0 0 {name=l91 lab=fb}
C {lab_pin.sym} 2320 660 0 1 {name=l92 lab=vss}
T {feed-forward pair} 2400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=MFT l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l93 lab=fts}
C {lab_pin.sym} 2320 810 0 1 {name=l94 lab=ftf}
C {lab_pin.sym} 2280 780 0 0 {name=l95 lab=nt}
C {lab_pin.sym} 2320 780 0 1 {name=l96 lab=vss}
T {tail, 40 x MTD, short for a fast CM path} 2400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MFTF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l97 lab=ftf}
C {lab_pin.sym} 2320 930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2280 900 0 0 {name=l99 lab=pdn}
C {lab_pin.sym} 2320 900 0 1 {name=l100 lab=vss}
T {footer} 2400 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1020 0 0 {name=MPR l=1u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1050 0 1 {name=l101 lab=nt}
C {lab_pin.sym} 2320 990 0 1 {name=l102 lab=hp}
C {lab_pin.sym} 2280 1020 0 0 {name=l103 lab=gl}
C {lab_pin.sym} 2320 1020 0 1 {name=l104 lab=vdda}
T {copy of the load current, so the tail follows the first stage} 2400 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1140 0 0 {name=MTD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1110 0 1 {name=l105 lab=nt}
C {lab_pin.sym} 2320 1170 0 1 {name=l106 lab=ntf}
C {lab_pin.sym} 2280 1140 0 0 {name=l107 lab=nt}
C {lab_pin.sym} 2320 1140 0 1 {name=l108 lab=vss}
T {tail diode} 2400 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1260 0 0 {name=MTDF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1230 0 1 {name=l109 lab=ntf}
C {lab_pin.sym} 2320 1290 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2280 1260 0 0 {name=l111 lab=pdn}
C {lab_pin.sym} 2320 1260 0 1 {name=l112 lab=vss}
T {footer} 2400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1380 0 0 {name=MTPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1350 0 1 {name=l113 lab=nt}
C {lab_pin.sym} 2320 1410 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2280 1380 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 2320 1380 0 1 {name=l116 lab=vss}
T {tail gate low in power-down} 2400 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1500 0 0 {name=MPS l=1u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1530 0 1 {name=l117 lab=nf}
C {lab_pin.sym} 2320 1470 0 1 {name=l118 lab=hp}
C {lab_pin.sym} 2280 1500 0 0 {name=l119 lab=gl}
C {lab_pin.sym} 2320 1500 0 1 {name=l120 lab=vdda}
T {level-shift current, 4.5 uA} 2400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1620 0 0 {name=MFD l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1590 0 1 {name=l121 lab=nf}
C {lab_pin.sym} 2320 1650 0 1 {name=l122 lab=ls}
C {lab_pin.sym} 2280 1620 0 0 {name=l123 lab=nf}
C {lab_pin.sym} 2320 1620 0 1 {name=l124 lab=vss}
T {replica of the pair at its current density} 2400 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 1740 0 0 {name=RLS w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 1710 0 0 {name=l125 lab=ls}
C {lab_pin.sym} 2320 1770 0 0 {name=l126 lab=lsf}
T {37 kOhm, 0.19 V across the tail at tt. The shift grows with the bias current, and at ff_hot a longer
resistor left the feed-forward pair in triode at the output's low peak.} 2400 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1860 0 0 {name=MLSF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 1 {name=l127 lab=lsf}
C {lab_pin.sym} 2320 1890 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2280 1860 0 0 {name=l129 lab=pdn}
C {lab_pin.sym} 2320 1860 0 1 {name=l130 lab=vss}
T {footer} 2400 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1980 0 0 {name=MFPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1950 0 1 {name=l131 lab=nf}
C {lab_pin.sym} 2320 2010 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2280 1980 0 0 {name=l133 lab=pd}
C {lab_pin.sym} 2320 1980 0 1 {name=l134 lab=vss}
T {pair gates low in power-down} 2400 1970 0 0 0.2 0.2 {}

T {common-mode feedback} 2940 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3020 60 0 0 {name=RSA w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 30 0 0 {name=l135 lab=outp}
C {lab_pin.sym} 3020 90 0 0 {name=l136 lab=cms}
T {sense, 100 kOhm} 3100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 180 0 0 {name=RSB w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 150 0 0 {name=l137 lab=outn}
C {lab_pin.sym} 3020 210 0 0 {name=l138 lab=cms}
T {sense, 100 kOhm} 3100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3020 300 0 0 {name=CSA model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 3020 330 0 0 {name=l140 lab=cms}
T {50 fF bypass} 3100 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3020 420 0 0 {name=CSB model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3020 390 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 3020 450 0 0 {name=l142 lab=cms}
T {50 fF bypass} 3100 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 540 0 0 {name=MCT l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 1 {name=l143 lab=ctail}
C {lab_pin.sym} 3020 570 0 1 {name=l144 lab=ctf}
C {lab_pin.sym} 2980 540 0 0 {name=l145 lab=ibias}
C {lab_pin.sym} 3020 540 0 1 {name=l146 lab=vss}
T {tail, 4 x bias, so the CMFB outruns the first stage's swing in CM current} 3100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 660 0 0 {name=MCTF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l147 lab=ctf}
C {lab_pin.sym} 3020 690 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2980 660 0 0 {name=l149 lab=pdn}
C {lab_pin.sym} 3020 660 0 1 {name=l150 lab=vss}
T {footer} 3100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 780 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 750 0 1 {name=l151 lab=pa}
C {lab_pin.sym} 3020 810 0 1 {name=l152 lab=ctail}
C {lab_pin.sym} 2980 780 0 0 {name=l153 lab=cms}
C {lab_pin.sym} 3020 780 0 1 {name=l154 lab=vss}
T {sense pair} 3100 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l155 lab=pb}
C {lab_pin.sym} 3020 930 0 1 {name=l156 lab=ctail}
C {lab_pin.sym} 2980 900 0 0 {name=l157 lab=vcm}
C {lab_pin.sym} 3020 900 0 1 {name=l158 lab=vss}
T {reference side, 2 x the sense side. The sinks and the feed-forward share need only a quarter of
the tail from the sense side, so a 1:1 pair held the outputs 30 to 94 mV below vcm. A 1:3 pair
centred them but cost 10 dB of IM3 at ss_cold.} 3100 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1020 0 0 {name=MPA l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1050 0 1 {name=l159 lab=pa}
C {lab_pin.sym} 3020 990 0 1 {name=l160 lab=vdda}
C {lab_pin.sym} 2980 1020 0 0 {name=l161 lab=pa}
C {lab_pin.sym} 3020 1020 0 1 {name=l162 lab=vdda}
T {diode load} 3100 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1140 0 0 {name=MPB l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l163 lab=pb}
C {lab_pin.sym} 3020 1110 0 1 {name=l164 lab=vdda}
C {lab_pin.sym} 2980 1140 0 0 {name=l165 lab=pb}
C {lab_pin.sym} 3020 1140 0 1 {name=l166 lab=vdda}
T {diode load, balances the pair} 3100 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1260 0 0 {name=MPM l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 1 {name=l167 lab=ncm}
C {lab_pin.sym} 3020 1230 0 1 {name=l168 lab=vdda}
C {lab_pin.sym} 2980 1260 0 0 {name=l169 lab=pa}
C {lab_pin.sym} 3020 1260 0 1 {name=l170 lab=vdda}
T {fast path to the sinks} 3100 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1380 0 0 {name=MPM2 l=0.25u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 1 {name=l171 lab=nt}
C {lab_pin.sym} 3020 1350 0 1 {name=l172 lab=vdda}
C {lab_pin.sym} 2980 1380 0 0 {name=l173 lab=pa}
C {lab_pin.sym} 3020 1380 0 1 {name=l174 lab=vdda}
T {CMFB share of the feed-forward tail} 3100 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l175 lab=ncm}
C {lab_pin.sym} 3020 1530 0 1 {name=l176 lab=ndf}
C {lab_pin.sym} 2980 1500 0 0 {name=l177 lab=ncm}
C {lab_pin.sym} 3020 1500 0 1 {name=l178 lab=vss}
T {sink diode} 3100 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1620 0 0 {name=MNDF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1590 0 1 {name=l179 lab=ndf}
C {lab_pin.sym} 3020 1650 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 2980 1620 0 0 {name=l181 lab=pdn}
C {lab_pin.sym} 3020 1620 0 1 {name=l182 lab=vss}
T {footer} 3100 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1740 0 0 {name=MNPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1710 0 1 {name=l183 lab=ncm}
C {lab_pin.sym} 3020 1770 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2980 1740 0 0 {name=l185 lab=pd}
C {lab_pin.sym} 3020 1740 0 1 {name=l186 lab=vss}
T {sink gates low in power-down} 3100 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1860 0 0 {name=MCSA l=0.13u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1830 0 1 {name=l187 lab=dp}
C {lab_pin.sym} 3020 1890 0 1 {name=l188 lab=csf}
C {lab_pin.sym} 2980 1860 0 0 {name=l189 lab=ncm}
C {lab_pin.sym} 3020 1860 0 1 {name=l190 lab=vss}
T {controlled sink, about 70 uA at tt} 3100 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1980 0 0 {name=MCSB l=0.13u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1950 0 1 {name=l191 lab=dn}
C {lab_pin.sym} 3020 2010 0 1 {name=l192 lab=csf}
C {lab_pin.sym} 2980 1980 0 0 {name=l193 lab=ncm}
C {lab_pin.sym} 3020 1980 0 1 {name=l194 lab=vss}
T {controlled sink} 3100 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2100 0 0 {name=MCSF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 1 {name=l195 lab=csf}
C {lab_pin.sym} 3020 2130 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2980 2100 0 0 {name=l197 lab=pdn}
C {lab_pin.sym} 3020 2100 0 1 {name=l198 lab=vss}
T {footer} 3100 2090 0 0 0.2 0.2 {}
