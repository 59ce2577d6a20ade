v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
por.sch -- power-on reset with a supply threshold
------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=vss}
C {opin.sym} 0 -120 0 0 {name=p3 lab=por_n}
T {reference} -40 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPR l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vddd}
T {reference diode, 32 um^2 in moderate inversion for matching} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MPL l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 80 260 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 120 290 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 120 260 0 1 {name=l8 lab=vddd}
T {1:1 mirror of MPR} 260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MNA l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 80 420 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 120 450 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 420 0 1 {name=l12 lab=vss}
T {reference diode, long for matching} 260 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MNB l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 80 580 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 120 610 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 120 580 0 1 {name=l16 lab=vss}
T {K = 8 against MNA sets I0 = n Ut ln(8) / R} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MR1 l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 80 740 0 0 {name=l18 lab=vddd}
C {lab_pin.sym} 120 770 0 1 {name=l19 lab=chain1}
C {lab_pin.sym} 120 740 0 1 {name=l20 lab=vss}
T {triode chain of 4 x 24 um, R falls as vddd rises} 260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MR2 l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l21 lab=chain1}
C {lab_pin.sym} 80 900 0 0 {name=l22 lab=vddd}
C {lab_pin.sym} 120 930 0 1 {name=l23 lab=chain2}
C {lab_pin.sym} 120 900 0 1 {name=l24 lab=vss}
T {triode chain segment} 260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MR3 l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l25 lab=chain2}
C {lab_pin.sym} 80 1060 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 120 1090 0 1 {name=l27 lab=chain3}
C {lab_pin.sym} 120 1060 0 1 {name=l28 lab=vss}
T {triode chain segment} 260 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1220 0 0 {name=MR4 l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l29 lab=chain3}
C {lab_pin.sym} 80 1220 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 120 1250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 1220 0 1 {name=l32 lab=vss}
T {triode chain segment} 260 1210 0 0 0.2 0.2 {}
T {start-up} 1060 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MSL l=280u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l33 lab=vddd}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l35 lab=start_src}
C {lab_pin.sym} 1220 100 0 1 {name=l36 lab=vddd}
T {pull-up for a dead reference, a few nA} 1360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MSB l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=vddd}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=start_src}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vddd}
T {pull-up equal to the PMOS side current} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=MSW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l41 lab=start_src}
C {lab_pin.sym} 1180 420 0 0 {name=l42 lab=por_n}
C {lab_pin.sym} 1220 450 0 1 {name=l43 lab=start}
C {lab_pin.sym} 1220 420 0 1 {name=l44 lab=vddd}
T {start-up off once por_n is released} 1360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MSUN l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l45 lab=start}
C {lab_pin.sym} 1180 580 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1220 610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 580 0 1 {name=l48 lab=vss}
T {4 I0 pulls start low once the NMOS side conducts} 1360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MSU l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 1180 740 0 0 {name=l50 lab=start}
C {lab_pin.sym} 1220 770 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 740 0 1 {name=l52 lab=vss}
T {start-up kick into pbias} 1360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MR1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l53 lab=vddd}
C {lab_pin.sym} 1180 900 0 0 {name=l54 lab=start}
C {lab_pin.sym} 1220 930 0 1 {name=l55 lab=running}
C {lab_pin.sym} 1220 900 0 1 {name=l56 lab=vddd}
T {running flag} 1360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1060 0 0 {name=MR1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l57 lab=running}
C {lab_pin.sym} 1180 1060 0 0 {name=l58 lab=start}
C {lab_pin.sym} 1220 1090 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 1060 0 1 {name=l60 lab=vss}
T {running flag} 1360 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MR2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 1 {name=l61 lab=vddd}
C {lab_pin.sym} 1180 1220 0 0 {name=l62 lab=running}
C {lab_pin.sym} 1220 1250 0 1 {name=l63 lab=running_n}
C {lab_pin.sym} 1220 1220 0 1 {name=l64 lab=vddd}
T {running flag, inverted} 1360 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1380 0 0 {name=MR2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=l65 lab=running_n}
C {lab_pin.sym} 1180 1380 0 0 {name=l66 lab=running}
C {lab_pin.sym} 1220 1410 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 1380 0 1 {name=l68 lab=vss}
T {running flag, inverted} 1360 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1540 0 0 {name=CSU model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 1200 1570 0 0 {name=l70 lab=start}
T {37 fF lifts start on a fast supply ramp} 1360 1530 0 0 0.2 0.2 {}
T {detector} 2160 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=MSS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l71 lab=vddd}
C {lab_pin.sym} 2280 100 0 0 {name=l72 lab=running_n}
C {lab_pin.sym} 2320 130 0 1 {name=l73 lab=sense_top}
C {lab_pin.sym} 2320 100 0 1 {name=l74 lab=vddd}
T {sensor off until the reference runs} 2460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MPD1 l=57.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l75 lab=sense_top}
C {lab_pin.sym} 2280 260 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2320 290 0 1 {name=l77 lab=sense1}
C {lab_pin.sym} 2320 260 0 1 {name=l78 lab=vddd}
T {supply sensor at Vsg = vddd, 0.3/240 um in all balances 0.6 I0 near 1.02 V} 2460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 420 0 0 {name=MPD2 l=57.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l79 lab=sense1}
C {lab_pin.sym} 2280 420 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2320 450 0 1 {name=l81 lab=sense2}
C {lab_pin.sym} 2320 420 0 1 {name=l82 lab=vddd}
T {sensor segment, keeps most gate area off sense} 2460 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 580 0 0 {name=MPD3 l=57.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 550 0 1 {name=l83 lab=sense2}
C {lab_pin.sym} 2280 580 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2320 610 0 1 {name=l85 lab=sense3}
C {lab_pin.sym} 2320 580 0 1 {name=l86 lab=vddd}
T {sensor segment} 2460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 740 0 0 {name=MPD4 l=57.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 710 0 1 {name=l87 lab=sense3}
C {lab_pin.sym} 2280 740 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2320 770 0 1 {name=l89 lab=sense4}
C {lab_pin.sym} 2320 740 0 1 {name=l90 lab=vddd}
T {sensor segment} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MPD5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l91 lab=sense4}
C {lab_pin.sym} 2280 900 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 2320 930 0 1 {name=l93 lab=sense}
C {lab_pin.sym} 2320 900 0 1 {name=l94 lab=vddd}
T {short last segment keeps the load on sense small} 2460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1060 0 0 {name=MPX l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l95 lab=vddd}
C {lab_pin.sym} 2280 1060 0 0 {name=l96 lab=pbias}
C {lab_pin.sym} 2320 1090 0 1 {name=l97 lab=sink_ref}
C {lab_pin.sym} 2320 1060 0 1 {name=l98 lab=vddd}
T {I0 copy for the sink, matched to MPR} 2460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1220 0 0 {name=MNX l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1190 0 1 {name=l99 lab=sink_ref}
C {lab_pin.sym} 2280 1220 0 0 {name=l100 lab=sink_ref}
C {lab_pin.sym} 2320 1250 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2320 1220 0 1 {name=l102 lab=vss}
T {sink diode, 80 um^2 in moderate inversion} 2460 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1380 0 0 {name=MNS l=40u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1350 0 1 {name=l103 lab=sense}
C {lab_pin.sym} 2280 1380 0 0 {name=l104 lab=sink_ref}
C {lab_pin.sym} 2320 1410 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2320 1380 0 1 {name=l106 lab=vss}
T {threshold sink, 0.6 I0} 2460 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1540 0 0 {name=MNH l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1510 0 1 {name=l107 lab=sense}
C {lab_pin.sym} 2280 1540 0 0 {name=l108 lab=sink_ref}
C {lab_pin.sym} 2320 1570 0 1 {name=l109 lab=hyst}
C {lab_pin.sym} 2320 1540 0 1 {name=l110 lab=vss}
T {hysteresis sink, 0.05 I0 while the supply is low} 2460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1700 0 0 {name=MNHS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 1 {name=l111 lab=hyst}
C {lab_pin.sym} 2280 1700 0 0 {name=l112 lab=low}
C {lab_pin.sym} 2320 1730 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2320 1700 0 1 {name=l114 lab=vss}
T {hysteresis switch} 2460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1860 0 0 {name=MDR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 1 {name=l115 lab=sense}
C {lab_pin.sym} 2280 1860 0 0 {name=l116 lab=running_n}
C {lab_pin.sym} 2320 1890 0 1 {name=l117 lab=clamp}
C {lab_pin.sym} 2320 1860 0 1 {name=l118 lab=vss}
T {holds sense low until the reference runs} 2460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2020 0 0 {name=MDR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1990 0 1 {name=l119 lab=clamp}
C {lab_pin.sym} 2280 2020 0 0 {name=l120 lab=running_n}
C {lab_pin.sym} 2320 2050 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2320 2020 0 1 {name=l122 lab=vss}
T {stacked against leakage at 125 C} 2460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2180 0 0 {name=MI1P l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2150 0 1 {name=l123 lab=vddd}
C {lab_pin.sym} 2280 2180 0 0 {name=l124 lab=sense}
C {lab_pin.sym} 2320 2210 0 1 {name=l125 lab=low}
C {lab_pin.sym} 2320 2180 0 1 {name=l126 lab=vddd}
T {long, sense sits about 0.3 V under vddd when high} 2460 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2340 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2310 0 1 {name=l127 lab=low}
C {lab_pin.sym} 2280 2340 0 0 {name=l128 lab=sense}
C {lab_pin.sym} 2320 2370 0 1 {name=l129 lab=low_stack}
C {lab_pin.sym} 2320 2340 0 1 {name=l130 lab=vss}
T {stacked, low defaults high at very low supply} 2460 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2500 0 0 {name=MI1N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2470 0 1 {name=l131 lab=low_stack}
C {lab_pin.sym} 2280 2500 0 0 {name=l132 lab=sense}
C {lab_pin.sym} 2320 2530 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2320 2500 0 1 {name=l134 lab=vss}
T {stacked pull-down} 2460 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2660 0 0 {name=CPS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 2630 0 0 {name=l135 lab=sense}
C {lab_pin.sym} 2300 2690 0 0 {name=l136 lab=vss}
T {estimated wire load} 2460 2650 0 0 0.2 0.2 {}
T {delay} 3260 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=MPCS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l137 lab=vddd}
C {lab_pin.sym} 3380 100 0 0 {name=l138 lab=low}
C {lab_pin.sym} 3420 130 0 1 {name=l139 lab=charge_src}
C {lab_pin.sym} 3420 100 0 1 {name=l140 lab=vddd}
T {charges only while the supply is above threshold} 3560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 260 0 0 {name=MPC l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l141 lab=charge_src}
C {lab_pin.sym} 3380 260 0 0 {name=l142 lab=pbias}
C {lab_pin.sym} 3420 290 0 1 {name=l143 lab=delay}
C {lab_pin.sym} 3420 260 0 1 {name=l144 lab=vddd}
T {2 I0 into the delay capacitor} 3560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 420 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 390 0 1 {name=l145 lab=delay}
C {lab_pin.sym} 3380 420 0 0 {name=l146 lab=low}
C {lab_pin.sym} 3420 450 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3420 420 0 1 {name=l148 lab=vss}
T {clears the delay below threshold} 3560 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 580 0 0 {name=MNDR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 550 0 1 {name=l149 lab=delay}
C {lab_pin.sym} 3380 580 0 0 {name=l150 lab=running_n}
C {lab_pin.sym} 3420 610 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3420 580 0 1 {name=l152 lab=vss}
T {clears the delay until the reference runs} 3560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 740 0 0 {name=MLAT l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 710 0 1 {name=l153 lab=vddd}
C {lab_pin.sym} 3380 740 0 0 {name=l154 lab=trig}
C {lab_pin.sym} 3420 770 0 1 {name=l155 lab=delay}
C {lab_pin.sym} 3420 740 0 1 {name=l156 lab=vddd}
T {pulls delay to vddd after release, no Schmitt current} 3560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 900 0 0 {name=CD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 870 0 0 {name=l157 lab=delay}
C {lab_pin.sym} 3400 930 0 0 {name=l158 lab=vss}
T {96 fF, about 1 us to the Schmitt threshold} 3560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 1060 0 0 {name=CPD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 1030 0 0 {name=l159 lab=delay}
C {lab_pin.sym} 3400 1090 0 0 {name=l160 lab=vss}
T {estimated wire load} 3560 1050 0 0 0.2 0.2 {}
T {Schmitt trigger and output} 4360 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=MST1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l161 lab=trig_n}
C {lab_pin.sym} 4480 100 0 0 {name=l162 lab=delay}
C {lab_pin.sym} 4520 130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4520 100 0 1 {name=l164 lab=vss}
T {Schmitt input, long against crowbar current} 4660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 260 0 0 {name=MST2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 230 0 1 {name=l165 lab=trig}
C {lab_pin.sym} 4480 260 0 0 {name=l166 lab=delay}
C {lab_pin.sym} 4520 290 0 1 {name=l167 lab=trig_n}
C {lab_pin.sym} 4520 260 0 1 {name=l168 lab=vss}
T {Schmitt input} 4660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 420 0 0 {name=MST3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 390 0 1 {name=l169 lab=trig_n}
C {lab_pin.sym} 4480 420 0 0 {name=l170 lab=trig}
C {lab_pin.sym} 4520 450 0 1 {name=l171 lab=vddd}
C {lab_pin.sym} 4520 420 0 1 {name=l172 lab=vss}
T {Schmitt feedback} 4660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 580 0 0 {name=MST4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 550 0 1 {name=l173 lab=vddd}
C {lab_pin.sym} 4480 580 0 0 {name=l174 lab=delay}
C {lab_pin.sym} 4520 610 0 1 {name=l175 lab=trig_p}
C {lab_pin.sym} 4520 580 0 1 {name=l176 lab=vddd}
T {Schmitt input} 4660 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 740 0 0 {name=MST5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 710 0 1 {name=l177 lab=trig_p}
C {lab_pin.sym} 4480 740 0 0 {name=l178 lab=delay}
C {lab_pin.sym} 4520 770 0 1 {name=l179 lab=trig}
C {lab_pin.sym} 4520 740 0 1 {name=l180 lab=vddd}
T {Schmitt input} 4660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 900 0 0 {name=MST6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 870 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 4480 900 0 0 {name=l182 lab=trig}
C {lab_pin.sym} 4520 930 0 1 {name=l183 lab=trig_p}
C {lab_pin.sym} 4520 900 0 1 {name=l184 lab=vddd}
T {Schmitt feedback} 4660 890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4500 1060 0 0 {name=XO1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 4460 1060 0 0 {name=l185 lab=trig}
C {lab_pin.sym} 4540 1060 0 1 {name=l186 lab=por_n}
T {kit inverter drives the logic} 4660 1050 0 0 0.2 0.2 {}
