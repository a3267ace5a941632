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
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -420 -160 0 1 {name=l2 lab=EN}
C {lab_pin.sym} -380 -190 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -160 0 0 {name=l4 lab=VDD}
T {minimum, static control} -370 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -420 -40 0 1 {name=l6 lab=EN}
C {lab_pin.sym} -380 -10 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -40 0 0 {name=l8 lab=VSS}
T {minimum, static control} -370 -4 0 0 0.15 0.15 {}
T {tail} -170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -160 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l9 lab=SWT}
C {lab_pin.sym} -170 -160 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} -130 -190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -130 -160 0 0 {name=l12 lab=VDD}
T {same drop as the preamplifier's bias switch} -120 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -40 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -10 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} -170 -40 0 1 {name=l14 lab=IB}
C {lab_pin.sym} -130 -70 0 0 {name=l15 lab=SWT}
C {lab_pin.sym} -130 -40 0 0 {name=l16 lab=VDD}
T {twice the bias diode, 20 ua} -120 -4 0 0 0.15 0.15 {}
T {input pair} 80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M5 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 80 -40 0 1 {name=l18 lab=INP}
C {lab_pin.sym} 120 -70 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 120 -40 0 0 {name=l20 lab=VDD}
T {small gate, light load on the preamplifier} 130 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M6 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l21 lab=DP}
C {lab_pin.sym} 280 -40 0 1 {name=l22 lab=INN}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 320 -40 0 0 {name=l24 lab=VDD}
T {matched to M5} 330 -4 0 0 0.15 0.15 {}
T {cascodes} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 80 120 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 120 90 0 0 {name=l27 lab=DN}
C {lab_pin.sym} 120 120 0 0 {name=l28 lab=VDD}
T {gate on vss: the latch's kickback stops here} 130 156 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 280 120 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 320 120 0 0 {name=l32 lab=VDD}
T {matched to M7} 330 156 0 0 0.15 0.15 {}
T {loads} 80 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 290 0 0 {name=R1 w=0.5u l=27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 260 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 120 320 0 0 {name=l34 lab=VSS}
T {14 kohm, 0.14 v output level, kickback settles in 0.4 ns} 150 326 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 290 0 0 {name=R2 w=0.5u l=27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 260 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 320 320 0 0 {name=l36 lab=VSS}
T {matched to R1} 350 326 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 120 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 550 90 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 550 150 0 0 {name=l38 lab=VSS}
T {route to latch, 20 um} 580 156 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 650 120 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 650 90 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 650 150 0 0 {name=l40 lab=VSS}
T {route to latch, 20 um} 680 156 0 0 0.15 0.15 {}
