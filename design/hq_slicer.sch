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
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=EN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=OUT}
T {input stage} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=DIODE}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=DIODE}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {mirror load} 45 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=DIODE}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=STAGE1}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDD}
T {mirror load} 345 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l9 lab=DIODE}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 -180 0 1 {name=l12 lab=VSS}
T {core density at 5 uA} 45 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=STAGE1}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=VSS}
T {core density at 5 uA} 345 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -60 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -90 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 130 -60 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 170 -30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 170 -60 0 1 {name=l20 lab=VSS}
T {few mV drop} 195 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -420 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 520 -420 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 600 -420 0 1 {name=l22 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -210 0 1 {name=l23 lab=STAGE1}
C {lab_pin.sym} 540 -180 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 580 -150 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 580 -180 0 1 {name=l26 lab=VSS}
T {holds out low when off} 605 -190 0 0 0.2 0.2 {}
T {The input devices carry no tail source. They copy the core's own NMOS at the same
gate voltage, so the input stage runs at a fixed fraction of the core current and
needs only one gate-source voltage of headroom at every corner.} -400 40 0 0 0.2 0.2 {}
T {output stages} -400 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=IB}
C {lab_pin.sym} 20 300 0 1 {name=l30 lab=VDD}
T {bias diode} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 320 330 0 1 {name=l33 lab=STARVE}
C {lab_pin.sym} 320 300 0 1 {name=l34 lab=VDD}
T {limits crowbar current} 345 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l35 lab=STARVE}
C {lab_pin.sym} 540 300 0 0 {name=l36 lab=STAGE1}
C {lab_pin.sym} 580 330 0 1 {name=l37 lab=STAGE2}
C {lab_pin.sym} 580 300 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 420 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l39 lab=STAGE2}
C {lab_pin.sym} 540 420 0 0 {name=l40 lab=STAGE1}
C {lab_pin.sym} 580 450 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 580 420 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 800 300 0 0 {name=l44 lab=STAGE2}
C {lab_pin.sym} 840 330 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 840 300 0 1 {name=l46 lab=VDD}
T {drives buf_1 and wire} 865 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 420 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 800 420 0 0 {name=l48 lab=STAGE2}
C {lab_pin.sym} 840 450 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 840 420 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 360 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 330 0 0 {name=l51 lab=STAGE1}
C {lab_pin.sym} 1080 390 0 0 {name=l52 lab=VSS}
T {stage net, 20 um} 1125 350 0 0 0.2 0.2 {}
