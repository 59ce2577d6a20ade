v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
bias.sch -- constant-gm beta multiplier with start-up
------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {About 10 uA per branch at tt, 6.5 uA at ss_cold and 18 uA at ff_hot. The current follows T/R,
so the gm of every block it feeds tracks 1/R of the filter's own resistors.} -40 -300 0 0 0.2 0.2 {}

C {iopin.sym} 0 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=pd}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=pdn}
C {opin.sym} 0 -80 0 0 {name=p5 lab=ib_ota1}
C {opin.sym} 0 -60 0 0 {name=p6 lab=ib_ota2}
C {opin.sym} 0 -40 0 0 {name=p7 lab=ib_rep}

T {core} 200 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=vddb}
C {lab_pin.sym} 180 60 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 220 60 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 90 0 1 {name=l4 lab=ng}
T {L = 1 um for output resistance and low leakage} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=ng}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 220 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vssb}
T {unit diode, 2.5 uA/sq} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MP4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=vddb}
C {lab_pin.sym} 480 60 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 520 60 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 520 90 0 1 {name=l12 lab=pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 520 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 230 0 1 {name=l16 lab=nr}
T {K = 4} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=RB w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 520 350 0 0 {name=l18 lab=vssb}
T {sets 10 uA at tt} 540 310 0 0 0.2 0.2 {}

T {mirrors} 800 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MP5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vddb}
C {lab_pin.sym} 780 60 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 820 60 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 820 90 0 1 {name=l22 lab=ib_ota1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=MP6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=vddb}
C {lab_pin.sym} 980 60 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 1020 60 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1020 90 0 1 {name=l26 lab=ib_ota2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l27 lab=ib_rep}
C {lab_pin.sym} 1180 200 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 1220 200 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=vssb}
T {1:1 copies} 800 130 0 0 0.2 0.2 {}

T {start-up} 200 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPS l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 180 500 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 220 500 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 220 530 0 1 {name=l34 lab=su}
T {weak pull-up, under 0.5 uA} 240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MN8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l35 lab=su}
C {lab_pin.sym} 180 640 0 0 {name=l36 lab=ng}
C {lab_pin.sym} 220 640 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 220 670 0 1 {name=l38 lab=vssb}
T {running core pulls su low} 240 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MN9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l39 lab=pg}
C {lab_pin.sym} 480 500 0 0 {name=l40 lab=su}
C {lab_pin.sym} 520 500 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 520 530 0 1 {name=l42 lab=vssb}
T {kicks the PMOS gates low} 540 490 0 0 0.2 0.2 {}

T {power-down} 800 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 780 500 0 0 {name=l44 lab=pdn}
C {lab_pin.sym} 820 500 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 820 530 0 1 {name=l46 lab=pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l47 lab=ng}
C {lab_pin.sym} 980 640 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 1020 640 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 670 0 1 {name=l50 lab=vssb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l51 lab=su}
C {lab_pin.sym} 1180 640 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 1220 640 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 670 0 1 {name=l54 lab=vssb}
T {holds su low so the start-up cannot fight the clamps} 1000 700 0 0 0.2 0.2 {}
T {The clamps and the start-up return to vssb, not vss. Returned to vss they let the
off K = 4 device and its resistor leak around the footer, 0.13 uA at ff_hot.} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 1380 500 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 1420 500 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1420 530 0 1 {name=l58 lab=vddb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MNF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l59 lab=vssb}
C {lab_pin.sym} 1380 640 0 0 {name=l60 lab=pdn}
C {lab_pin.sym} 1420 640 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1420 670 0 1 {name=l62 lab=vss}
T {header and footer in series with every branch, so an off branch is a stack of two} 1400 720 0 0 0.2 0.2 {}
