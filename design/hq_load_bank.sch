v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=PIN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=CONNECT}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=L0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=L1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=L2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=L3}
T {switched groups} -400 -160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 -80 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -100 0 0 {name=l1 lab=CONNECT}
C {lab_pin.sym} -60 -60 0 0 {name=l2 lab=L0}
C {lab_pin.sym} 60 -80 0 1 {name=l3 lab=G0}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=C1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=l4 lab=PIN}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=B0}
T {1 pf, 1 unit} 45 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=B0}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=G0}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l9 lab=VSS}
T {rc near 0.1 ns} 45 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 160 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l10 lab=B0}
C {lab_pin.sym} 160 190 0 0 {name=l11 lab=VSS}
T {bottom plate to substrate} 205 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 320 -80 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -100 0 0 {name=l12 lab=CONNECT}
C {lab_pin.sym} 260 -60 0 0 {name=l13 lab=L1}
C {lab_pin.sym} 380 -80 0 1 {name=l14 lab=G1}
C {sg13g2_pr/cap_cmim.sym} 320 40 0 0 {name=C2 model=cap_cmim w=25.77e-6 l=25.77e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l15 lab=PIN}
C {lab_pin.sym} 320 70 0 0 {name=l16 lab=B1}
T {2 pf, 2 units} 365 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l17 lab=B1}
C {lab_pin.sym} 300 160 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 340 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l20 lab=VSS}
T {rc near 0.1 ns} 365 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 160 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l21 lab=B1}
C {lab_pin.sym} 480 190 0 0 {name=l22 lab=VSS}
T {bottom plate to substrate} 525 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 640 -80 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=CONNECT}
C {lab_pin.sym} 580 -60 0 0 {name=l24 lab=L2}
C {lab_pin.sym} 700 -80 0 1 {name=l25 lab=G2}
C {sg13g2_pr/cap_cmim.sym} 640 40 0 0 {name=C3 model=cap_cmim w=25.77e-6 l=25.77e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 640 10 0 0 {name=l26 lab=PIN}
C {lab_pin.sym} 640 70 0 0 {name=l27 lab=B2}
T {4 pf, 4 units} 685 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l28 lab=B2}
C {lab_pin.sym} 620 160 0 0 {name=l29 lab=G2}
C {lab_pin.sym} 660 190 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 660 160 0 1 {name=l31 lab=VSS}
T {rc near 0.1 ns} 685 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 160 0 0 {name=C7 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 800 190 0 0 {name=l33 lab=VSS}
T {bottom plate to substrate} 845 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 960 -80 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 -100 0 0 {name=l34 lab=CONNECT}
C {lab_pin.sym} 900 -60 0 0 {name=l35 lab=L3}
C {lab_pin.sym} 1020 -80 0 1 {name=l36 lab=G3}
C {sg13g2_pr/cap_cmim.sym} 960 40 0 0 {name=C4 model=cap_cmim w=25.77e-6 l=25.77e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 960 10 0 0 {name=l37 lab=PIN}
C {lab_pin.sym} 960 70 0 0 {name=l38 lab=B3}
T {8 pf, 8 units} 1005 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l39 lab=B3}
C {lab_pin.sym} 940 160 0 0 {name=l40 lab=G3}
C {lab_pin.sym} 980 190 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 980 160 0 1 {name=l42 lab=VSS}
T {rc near 0.1 ns} 1005 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 160 0 0 {name=C8 model=cparasitic C=32f spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l43 lab=B3}
C {lab_pin.sym} 1120 190 0 0 {name=l44 lab=VSS}
T {bottom plate to substrate} 1165 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 40 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 10 0 0 {name=l45 lab=PIN}
C {lab_pin.sym} 1300 70 0 0 {name=l46 lab=VSS}
T {top plate bus, 150 um} 1345 30 0 0 0.2 0.2 {}
