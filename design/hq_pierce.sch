v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=XP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=XN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=CONNECT}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=SHORT}
T {bias mirror and enable} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {1/17 of the core current} 45 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -420 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -420 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 340 -420 0 1 {name=l6 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 280 -300 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 320 -300 0 1 {name=l10 lab=VDD}
T {static gate line pass} 345 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 540 -300 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 580 -270 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 580 -300 0 1 {name=l14 lab=VDD}
T {holds the source off} 605 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=M4 l=1u w=68u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 800 -300 0 0 {name=l16 lab=PG}
C {lab_pin.sym} 840 -270 0 1 {name=l17 lab=TOP}
C {lab_pin.sym} 840 -300 0 1 {name=l18 lab=VDD}
T {long l for output resistance} 865 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -300 0 0 {name=M9 l=10u w=360u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 -300 0 0 {name=l20 lab=TOP}
C {lab_pin.sym} 1100 -270 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1100 -300 0 1 {name=l22 lab=VSS}
T {43 pf, 8.6 ms at 32 mhz} 1125 -310 0 0 0.2 0.2 {}
T {amplifier and feedback} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M10 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l23 lab=TOP}
C {lab_pin.sym} -20 -120 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 20 -90 0 1 {name=l25 lab=DRAIN}
C {lab_pin.sym} 20 -120 0 1 {name=l26 lab=TOP}
T {weak inversion for gm/id} 45 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l27 lab=DRAIN}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l30 lab=VSS}
T {weak inversion for gm/id} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l31 lab=GATE}
C {lab_pin.sym} 300 30 0 0 {name=l32 lab=DRAIN}
T {50 kohm, 37 squares, for a quick dc loop} 345 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} 560 30 0 0 {name=l34 lab=VSS}
T {gate net, 60 um} 605 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 0 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l35 lab=DRAIN}
C {lab_pin.sym} 820 30 0 0 {name=l36 lab=VSS}
T {drain net, 60 um} 865 -10 0 0 0.2 0.2 {}
T {pin switches} -400 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=XP}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=CONNECT}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=GATE}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=VSS}
T {nmos only, pins sit low} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 280 300 0 0 {name=l42 lab=CONNECT}
C {lab_pin.sym} 320 330 0 1 {name=l43 lab=DRAIN}
C {lab_pin.sym} 320 300 0 1 {name=l44 lab=VSS}
T {nmos only, pins sit low} 345 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l45 lab=DRAIN}
C {lab_pin.sym} 540 300 0 0 {name=l46 lab=SHORT}
C {lab_pin.sym} 580 330 0 1 {name=l47 lab=GATE}
C {lab_pin.sym} 580 300 0 1 {name=l48 lab=VSS}
T {sets both nodes to trip} 605 290 0 0 0.2 0.2 {}
T {The core trip point is the gate voltage of M5 at the mirrored current, 0.2 to 0.4 V
over the corners, so the switches are NMOS only. They are off while CONNECT is low
because a pin at VSS gives them no gate drive and a pin at VDD reverses them.} -400 420 0 0 0.2 0.2 {}
