v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IB_PRE}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IB_PIERCE}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IB_SLICER}
T {nmos mirror} -400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long l, 5 uA per finger} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=IB_PRE}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {10 uA} 305 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=IB_PIERCE}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {5 uA} 565 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=IB_SLICER}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {5 uA} 825 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {gate line filter} 1085 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=IBIAS}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=VSS}
T {gate line, 100 um} 1345 -10 0 0 0.2 0.2 {}
