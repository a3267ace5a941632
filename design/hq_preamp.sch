v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=EN}
T {enable} -420 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -420 -160 0 1 {name=l2 lab=EN}
C {lab_pin.sym} -380 -190 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -160 0 0 {name=l4 lab=VDD}
T {minimum, static control} -370 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -40 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -420 -40 0 1 {name=l6 lab=EN}
C {lab_pin.sym} -380 -10 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -40 0 0 {name=l8 lab=VSS}
T {minimum, static control} -370 -4 0 0 0.15 0.15 {}
T {bias mirror} -170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -160 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l9 lab=SWB}
C {lab_pin.sym} -170 -160 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} -130 -190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -130 -160 0 0 {name=l12 lab=VDD}
T {10 mv drop at 10 ua} -120 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -40 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -10 0 0 {name=l13 lab=IB}
C {lab_pin.sym} -170 -40 0 1 {name=l14 lab=IB}
C {lab_pin.sym} -130 -70 0 0 {name=l15 lab=SWB}
C {lab_pin.sym} -130 -40 0 0 {name=l16 lab=VDD}
T {0.6 v source-gate at 10 ua} -120 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -160 0 0 {name=M14 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -130 0 0 {name=l17 lab=SWT}
C {lab_pin.sym} 30 -160 0 1 {name=l18 lab=ENB}
C {lab_pin.sym} 70 -190 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 70 -160 0 0 {name=l20 lab=VDD}
T {scaled with M12 for the drop} 80 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -40 0 0 {name=M15 l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -10 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 30 -40 0 1 {name=l22 lab=IB}
C {lab_pin.sym} 70 -70 0 0 {name=l23 lab=SWT}
C {lab_pin.sym} 70 -40 0 0 {name=l24 lab=VDD}
T {3.5 x M13, 35 ua tail} 80 -4 0 0 0.15 0.15 {}
T {input pair} 230 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 80 0 0 {name=M1 l=0.5u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 110 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 230 80 0 1 {name=l26 lab=INP}
C {lab_pin.sym} 270 50 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 270 80 0 0 {name=l28 lab=VDD}
T {area for offset, well on vdd for headroom} 280 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 80 0 0 {name=M2 l=0.5u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 110 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 430 80 0 1 {name=l30 lab=INN}
C {lab_pin.sym} 470 50 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 470 80 0 0 {name=l32 lab=VDD}
T {matched to M1} 480 116 0 0 0.15 0.15 {}
T {loads} 230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 250 0 0 {name=R1 w=0.5u l=34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 220 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 270 280 0 0 {name=l34 lab=VSS}
T {19 kohm, 0.31 v output level, headroom at ff} 300 286 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 470 250 0 0 {name=R2 w=0.5u l=34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 470 220 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 470 280 0 0 {name=l36 lab=VSS}
T {matched to R1} 500 286 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 650 80 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 650 50 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 650 110 0 0 {name=l38 lab=VSS}
T {route to latch, 20 um} 680 116 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 80 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 50 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 750 110 0 0 {name=l40 lab=VSS}
T {route to latch, 20 um} 780 116 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 650 -120 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 650 -150 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 650 -90 0 0 {name=l42 lab=VSS}
T {bias route, 80 um} 680 -84 0 0 0.15 0.15 {}
