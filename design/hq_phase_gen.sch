v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -560 0 0 {name=p3 lab=POL}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=RUN}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=HOLD}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=PARK}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=STEP_EN}
C {opin.sym} -600 -460 0 0 {name=p8 lab=PU_P}
C {opin.sym} -600 -440 0 0 {name=p9 lab=PDF_P}
C {opin.sym} -600 -420 0 0 {name=p10 lab=PDS_P}
C {opin.sym} -600 -400 0 0 {name=p11 lab=C1_P}
C {opin.sym} -600 -380 0 0 {name=p12 lab=C2_P}
C {opin.sym} -600 -360 0 0 {name=p13 lab=C3_P}
C {opin.sym} -600 -340 0 0 {name=p14 lab=D1_P}
C {opin.sym} -600 -320 0 0 {name=p15 lab=D2_P}
C {opin.sym} -600 -300 0 0 {name=p16 lab=D3_P}
C {opin.sym} -600 -280 0 0 {name=p17 lab=PU_N}
C {opin.sym} -600 -260 0 0 {name=p18 lab=PDF_N}
C {opin.sym} -600 -240 0 0 {name=p19 lab=PDS_N}
C {opin.sym} -600 -220 0 0 {name=p20 lab=C1_N}
C {opin.sym} -600 -200 0 0 {name=p21 lab=C2_N}
C {opin.sym} -600 -180 0 0 {name=p22 lab=C3_N}
C {opin.sym} -600 -160 0 0 {name=p23 lab=D1_N}
C {opin.sym} -600 -140 0 0 {name=p24 lab=D2_N}
C {opin.sym} -600 -120 0 0 {name=p25 lab=D3_N}
C {opin.sym} -600 -100 0 0 {name=p26 lab=LATCH_EN}
C {ipin.sym} -600 -80 0 0 {name=p27 lab=DEC}
C {ipin.sym} -600 -60 0 0 {name=p28 lab=CLKC}
C {ipin.sym} -600 -40 0 0 {name=p29 lab=ARM}
C {ipin.sym} -600 -20 0 0 {name=p30 lab=FORCE}
C {ipin.sym} -600 0 0 0 {name=p31 lab=LEVEL}
C {ipin.sym} -600 20 0 0 {name=p32 lab=CODE0}
C {ipin.sym} -600 40 0 0 {name=p33 lab=CODE1}
C {ipin.sym} -600 60 0 0 {name=p34 lab=CODE2}
C {ipin.sym} -600 80 0 0 {name=p35 lab=CODE3}
C {ipin.sym} -600 100 0 0 {name=p36 lab=CODE4}
C {ipin.sym} -600 120 0 0 {name=p37 lab=CODE5}
C {ipin.sym} -600 140 0 0 {name=p38 lab=CODE6}
C {opin.sym} -600 160 0 0 {name=p39 lab=S0}
C {opin.sym} -600 180 0 0 {name=p40 lab=S1}
C {opin.sym} -600 200 0 0 {name=p41 lab=S2}
C {opin.sym} -600 220 0 0 {name=p42 lab=S3}
C {opin.sym} -600 240 0 0 {name=p43 lab=S4}
C {opin.sym} -600 260 0 0 {name=p44 lab=S5}
C {opin.sym} -600 280 0 0 {name=p45 lab=S6}
T {delay line} -20 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -560 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -560 0 1 {name=l1 lab=POL}
C {lab_pin.sym} 40 -560 0 0 {name=l2 lab=D0N}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 120 -560 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 -560 0 1 {name=l3 lab=D0N}
C {lab_pin.sym} 160 -560 0 0 {name=l4 lab=D0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M1 l=1.65u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l5 lab=X1}
C {lab_pin.sym} -20 -440 0 1 {name=l6 lab=D0}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -440 0 0 {name=l8 lab=VDD}
T {long l for 0.7 ns per step} 30 -404 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=M2 l=1.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l9 lab=X1}
C {lab_pin.sym} -20 -320 0 1 {name=l10 lab=D0}
C {lab_pin.sym} 20 -290 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -320 0 0 {name=l12 lab=VSS}
T {long l for 0.7 ns per step} 30 -284 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 110 -380 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 70 -380 0 1 {name=l13 lab=X1}
C {lab_pin.sym} 150 -380 0 0 {name=l14 lab=D1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 220 -380 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 180 -380 0 1 {name=l15 lab=D1}
C {lab_pin.sym} 260 -380 0 0 {name=l16 lab=D1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -440 0 0 {name=M3 l=1.65u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -410 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 300 -440 0 1 {name=l18 lab=D1}
C {lab_pin.sym} 340 -470 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 340 -440 0 0 {name=l20 lab=VDD}
T {long l for 0.7 ns per step} 350 -404 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -320 0 0 {name=M4 l=1.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -350 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 300 -320 0 1 {name=l22 lab=D1}
C {lab_pin.sym} 340 -290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -320 0 0 {name=l24 lab=VSS}
T {long l for 0.7 ns per step} 350 -284 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 430 -380 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 390 -380 0 1 {name=l25 lab=X2}
C {lab_pin.sym} 470 -380 0 0 {name=l26 lab=D2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 540 -380 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 500 -380 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 580 -380 0 0 {name=l28 lab=D2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -440 0 0 {name=M5 l=1.65u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -410 0 0 {name=l29 lab=X3}
C {lab_pin.sym} 620 -440 0 1 {name=l30 lab=D2}
C {lab_pin.sym} 660 -470 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 660 -440 0 0 {name=l32 lab=VDD}
T {long l for 0.7 ns per step} 670 -404 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -320 0 0 {name=M6 l=1.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -350 0 0 {name=l33 lab=X3}
C {lab_pin.sym} 620 -320 0 1 {name=l34 lab=D2}
C {lab_pin.sym} 660 -290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 660 -320 0 0 {name=l36 lab=VSS}
T {long l for 0.7 ns per step} 670 -284 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 -380 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 710 -380 0 1 {name=l37 lab=X3}
C {lab_pin.sym} 790 -380 0 0 {name=l38 lab=D3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 860 -380 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 820 -380 0 1 {name=l39 lab=D3}
C {lab_pin.sym} 900 -380 0 0 {name=l40 lab=D3N}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -440 0 0 {name=M7 l=1.65u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -410 0 0 {name=l41 lab=X4}
C {lab_pin.sym} 940 -440 0 1 {name=l42 lab=D3}
C {lab_pin.sym} 980 -470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 980 -440 0 0 {name=l44 lab=VDD}
T {long l for 0.7 ns per step} 990 -404 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -320 0 0 {name=M8 l=1.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l45 lab=X4}
C {lab_pin.sym} 940 -320 0 1 {name=l46 lab=D3}
C {lab_pin.sym} 980 -290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 -320 0 0 {name=l48 lab=VSS}
T {long l for 0.7 ns per step} 990 -284 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1070 -380 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1030 -380 0 1 {name=l49 lab=X4}
C {lab_pin.sym} 1110 -380 0 0 {name=l50 lab=D4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1180 -380 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 -380 0 1 {name=l51 lab=D4}
C {lab_pin.sym} 1220 -380 0 0 {name=l52 lab=D4N}
T {each slow tap is restored by a kit inverter before it drives the next stage,} -20 -250 0 0 0.15 0.15 {}
T {so the step delay does not depend on the edge rate} -20 -235 0 0 0.15 0.15 {}
T {late copies} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M9 l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l53 lab=D0LN}
C {lab_pin.sym} -20 -120 0 1 {name=l54 lab=D0}
C {lab_pin.sym} 20 -150 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l56 lab=VDD}
T {gap above 80 ps at ff} 30 -84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M10 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l57 lab=D0LN}
C {lab_pin.sym} -20 0 0 1 {name=l58 lab=D0}
C {lab_pin.sym} 20 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l60 lab=VSS}
T {gap above 80 ps at ff} 30 36 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 110 -60 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 70 -60 0 1 {name=l61 lab=D0LN}
C {lab_pin.sym} 150 -60 0 0 {name=l62 lab=D0L}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -120 0 0 {name=M11 l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -90 0 0 {name=l63 lab=D1LN}
C {lab_pin.sym} 300 -120 0 1 {name=l64 lab=D1}
C {lab_pin.sym} 340 -150 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 340 -120 0 0 {name=l66 lab=VDD}
T {gap above 80 ps at ff} 350 -84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M12 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l67 lab=D1LN}
C {lab_pin.sym} 300 0 0 1 {name=l68 lab=D1}
C {lab_pin.sym} 340 30 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l70 lab=VSS}
T {gap above 80 ps at ff} 350 36 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 430 -60 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 390 -60 0 1 {name=l71 lab=D1LN}
C {lab_pin.sym} 470 -60 0 0 {name=l72 lab=D1L}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=M13 l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -90 0 0 {name=l73 lab=D2LN}
C {lab_pin.sym} 620 -120 0 1 {name=l74 lab=D2}
C {lab_pin.sym} 660 -150 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 660 -120 0 0 {name=l76 lab=VDD}
T {gap above 80 ps at ff} 670 -84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M14 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l77 lab=D2LN}
C {lab_pin.sym} 620 0 0 1 {name=l78 lab=D2}
C {lab_pin.sym} 660 30 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l80 lab=VSS}
T {gap above 80 ps at ff} 670 36 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 -60 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 710 -60 0 1 {name=l81 lab=D2LN}
C {lab_pin.sym} 790 -60 0 0 {name=l82 lab=D2L}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -120 0 0 {name=M15 l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -90 0 0 {name=l83 lab=D3LN}
C {lab_pin.sym} 940 -120 0 1 {name=l84 lab=D3}
C {lab_pin.sym} 980 -150 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 980 -120 0 0 {name=l86 lab=VDD}
T {gap above 80 ps at ff} 990 -84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M16 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l87 lab=D3LN}
C {lab_pin.sym} 940 0 0 1 {name=l88 lab=D3}
C {lab_pin.sym} 980 30 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l90 lab=VSS}
T {gap above 80 ps at ff} 990 36 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1070 -60 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1030 -60 0 1 {name=l91 lab=D3LN}
C {lab_pin.sym} 1110 -60 0 0 {name=l92 lab=D3L}
T {every switch turns on from a late copy and off from an early tap,} -20 60 0 0 0.15 0.15 {}
T {which sets the gap between consecutive switches of one pin} -20 75 0 0 0.15 0.15 {}
T {mode decode} -20 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 220 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 220 0 1 {name=l93 lab=HOLD}
C {lab_pin.sym} 40 220 0 0 {name=l94 lab=HOLDN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 320 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 320 0 1 {name=l95 lab=PARK}
C {lab_pin.sym} 40 320 0 0 {name=l96 lab=PARKN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 220 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 200 0 1 {name=l97 lab=RUN}
C {lab_pin.sym} 140 240 0 1 {name=l98 lab=HOLDN}
C {lab_pin.sym} 260 220 0 0 {name=l99 lab=RN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 220 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 220 0 1 {name=l100 lab=RN}
C {lab_pin.sym} 420 220 0 0 {name=l101 lab=R}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 380 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 340 0 1 {name=l102 lab=RUN}
C {lab_pin.sym} 140 380 0 1 {name=l103 lab=STEP_EN}
C {lab_pin.sym} 140 420 0 1 {name=l104 lab=HOLDN}
C {lab_pin.sym} 260 380 0 0 {name=l105 lab=GSN}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 450 380 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 390 320 0 1 {name=l106 lab=PARKN}
C {lab_pin.sym} 390 360 0 1 {name=l107 lab=RUN}
C {lab_pin.sym} 390 400 0 1 {name=l108 lab=HOLD}
C {lab_pin.sym} 390 440 0 1 {name=l109 lab=D0}
C {lab_pin.sym} 510 380 0 0 {name=l110 lab=PARK0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 700 380 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 320 0 1 {name=l111 lab=PARKN}
C {lab_pin.sym} 640 360 0 1 {name=l112 lab=RUN}
C {lab_pin.sym} 640 400 0 1 {name=l113 lab=HOLD}
C {lab_pin.sym} 640 440 0 1 {name=l114 lab=D0N}
C {lab_pin.sym} 760 380 0 0 {name=l115 lab=PARK1}
T {charge and discharge steps} 1480 -650 0 0 0.2 0.2 {}
T {double-strength nor3: a nor3_1 into the leg driver and wire (about 25 fF) gave runt steps of 0.7 V} 1480 -630 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1500 -560 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -600 0 1 {name=l116 lab=D0LN}
C {lab_pin.sym} 1440 -560 0 1 {name=l117 lab=D1}
C {lab_pin.sym} 1440 -520 0 1 {name=l118 lab=GSN}
C {lab_pin.sym} 1560 -560 0 0 {name=l119 lab=C1_P}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1750 -560 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 -600 0 1 {name=l120 lab=D2LN}
C {lab_pin.sym} 1690 -560 0 1 {name=l121 lab=D3}
C {lab_pin.sym} 1690 -520 0 1 {name=l122 lab=GSN}
C {lab_pin.sym} 1810 -560 0 0 {name=l123 lab=C3_P}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1500 -430 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -470 0 1 {name=l124 lab=D2LN}
C {lab_pin.sym} 1440 -430 0 1 {name=l125 lab=D3}
C {lab_pin.sym} 1440 -390 0 1 {name=l126 lab=GSN}
C {lab_pin.sym} 1560 -430 0 0 {name=l127 lab=D1_N}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1750 -430 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 -470 0 1 {name=l128 lab=D0LN}
C {lab_pin.sym} 1690 -430 0 1 {name=l129 lab=D1}
C {lab_pin.sym} 1690 -390 0 1 {name=l130 lab=GSN}
C {lab_pin.sym} 1810 -430 0 0 {name=l131 lab=D3_N}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1500 -300 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -340 0 1 {name=l132 lab=D0L}
C {lab_pin.sym} 1440 -300 0 1 {name=l133 lab=D1N}
C {lab_pin.sym} 1440 -260 0 1 {name=l134 lab=GSN}
C {lab_pin.sym} 1560 -300 0 0 {name=l135 lab=C1_N}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1750 -300 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 -340 0 1 {name=l136 lab=D2L}
C {lab_pin.sym} 1690 -300 0 1 {name=l137 lab=D3N}
C {lab_pin.sym} 1690 -260 0 1 {name=l138 lab=GSN}
C {lab_pin.sym} 1810 -300 0 0 {name=l139 lab=C3_N}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1500 -170 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -210 0 1 {name=l140 lab=D2L}
C {lab_pin.sym} 1440 -170 0 1 {name=l141 lab=D3N}
C {lab_pin.sym} 1440 -130 0 1 {name=l142 lab=GSN}
C {lab_pin.sym} 1560 -170 0 0 {name=l143 lab=D1_P}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1750 -170 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 -210 0 1 {name=l144 lab=D0L}
C {lab_pin.sym} 1690 -170 0 1 {name=l145 lab=D1N}
C {lab_pin.sym} 1690 -130 0 1 {name=l146 lab=GSN}
C {lab_pin.sym} 1810 -170 0 0 {name=l147 lab=D3_P}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1500 -40 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -80 0 1 {name=l148 lab=D1LN}
C {lab_pin.sym} 1440 -40 0 1 {name=l149 lab=D2}
C {lab_pin.sym} 1440 0 0 1 {name=l150 lab=GSN}
C {lab_pin.sym} 1560 -40 0 0 {name=l151 lab=STEP2A}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1750 -40 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 -80 0 1 {name=l152 lab=D1L}
C {lab_pin.sym} 1690 -40 0 1 {name=l153 lab=D2N}
C {lab_pin.sym} 1690 0 0 1 {name=l154 lab=GSN}
C {lab_pin.sym} 1810 -40 0 0 {name=l155 lab=STEP2B}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 2050 -560 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1990 -580 0 1 {name=l156 lab=STEP2A}
C {lab_pin.sym} 1990 -540 0 1 {name=l157 lab=PARK0}
C {lab_pin.sym} 2110 -560 0 0 {name=l158 lab=C2_P}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 2050 -430 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1990 -450 0 1 {name=l159 lab=STEP2A}
C {lab_pin.sym} 1990 -410 0 1 {name=l160 lab=PARK0}
C {lab_pin.sym} 2110 -430 0 0 {name=l161 lab=D2_N}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 2050 -300 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1990 -320 0 1 {name=l162 lab=STEP2B}
C {lab_pin.sym} 1990 -280 0 1 {name=l163 lab=PARK1}
C {lab_pin.sym} 2110 -300 0 0 {name=l164 lab=C2_N}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 2050 -170 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1990 -190 0 1 {name=l165 lab=STEP2B}
C {lab_pin.sym} 1990 -150 0 1 {name=l166 lab=PARK1}
C {lab_pin.sym} 2110 -170 0 0 {name=l167 lab=D2_P}
T {rails; the pull-up gates are double-strength nor3 for a fast rail step} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1500 120 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 80 0 1 {name=l168 lab=D0N}
C {lab_pin.sym} 1440 120 0 1 {name=l169 lab=D3LN}
C {lab_pin.sym} 1440 160 0 1 {name=l170 lab=RN}
C {lab_pin.sym} 1560 120 0 0 {name=l171 lab=PU_P}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1750 120 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 80 0 1 {name=l172 lab=D0}
C {lab_pin.sym} 1690 120 0 1 {name=l173 lab=D3L}
C {lab_pin.sym} 1690 160 0 1 {name=l174 lab=RN}
C {lab_pin.sym} 1810 120 0 0 {name=l175 lab=PU_N}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 250 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 210 0 1 {name=l176 lab=D3LN}
C {lab_pin.sym} 1440 250 0 1 {name=l177 lab=D4}
C {lab_pin.sym} 1440 290 0 1 {name=l178 lab=R}
C {lab_pin.sym} 1560 250 0 0 {name=l179 lab=FLOORP}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1750 250 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 230 0 1 {name=l180 lab=FLOORP}
C {lab_pin.sym} 1690 270 0 1 {name=l181 lab=HOLDN}
C {lab_pin.sym} 1810 250 0 0 {name=l182 lab=PDF_P}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 380 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 340 0 1 {name=l183 lab=D3L}
C {lab_pin.sym} 1440 380 0 1 {name=l184 lab=D4N}
C {lab_pin.sym} 1440 420 0 1 {name=l185 lab=R}
C {lab_pin.sym} 1560 380 0 0 {name=l186 lab=FLOORN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1750 380 0 0 {name=x49 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 360 0 1 {name=l187 lab=FLOORN}
C {lab_pin.sym} 1690 400 0 1 {name=l188 lab=HOLDN}
C {lab_pin.sym} 1810 380 0 0 {name=l189 lab=PDF_N}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1500 510 0 0 {name=x50 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 490 0 1 {name=l190 lab=D0}
C {lab_pin.sym} 1440 530 0 1 {name=l191 lab=RN}
C {lab_pin.sym} 1560 510 0 0 {name=l192 lab=BLOCKP}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1750 510 0 0 {name=x51 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 490 0 1 {name=l193 lab=D4}
C {lab_pin.sym} 1690 530 0 1 {name=l194 lab=BLOCKP}
C {lab_pin.sym} 1810 510 0 0 {name=l195 lab=PDS_P}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1500 640 0 0 {name=x52 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 620 0 1 {name=l196 lab=D0N}
C {lab_pin.sym} 1440 660 0 1 {name=l197 lab=RN}
C {lab_pin.sym} 1560 640 0 0 {name=l198 lab=BLOCKN}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1750 640 0 0 {name=x53 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 620 0 1 {name=l199 lab=D4N}
C {lab_pin.sym} 1690 660 0 1 {name=l200 lab=BLOCKN}
C {lab_pin.sym} 1810 640 0 0 {name=l201 lab=PDS_N}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2050 575 0 0 {name=x54 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1990 555 0 1 {name=l202 lab=PDS_P}
C {lab_pin.sym} 1990 595 0 1 {name=l203 lab=PDS_N}
C {lab_pin.sym} 2110 575 0 0 {name=l204 lab=SENSE}
T {pds closes through a single strong nor2 while pdf opens through two gates,} 1480 720 0 0 0.15 0.15 {}
T {so the two overlap briefly and never leave a gap} 1480 735 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -560 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -590 0 0 {name=l205 lab=D0}
C {lab_pin.sym} 2400 -530 0 0 {name=l206 lab=VSS}
T {fan-out along the gate row, 30 um} 2430 -524 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -560 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2500 -590 0 0 {name=l207 lab=D0N}
C {lab_pin.sym} 2500 -530 0 0 {name=l208 lab=VSS}
T {fan-out along the gate row, 30 um} 2530 -524 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -560 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2600 -590 0 0 {name=l209 lab=D1}
C {lab_pin.sym} 2600 -530 0 0 {name=l210 lab=VSS}
T {fan-out along the gate row, 30 um} 2630 -524 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -560 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2700 -590 0 0 {name=l211 lab=D1N}
C {lab_pin.sym} 2700 -530 0 0 {name=l212 lab=VSS}
T {fan-out along the gate row, 30 um} 2730 -524 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -560 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2800 -590 0 0 {name=l213 lab=D2}
C {lab_pin.sym} 2800 -530 0 0 {name=l214 lab=VSS}
T {fan-out along the gate row, 30 um} 2830 -524 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -410 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -440 0 0 {name=l215 lab=D2N}
C {lab_pin.sym} 2400 -380 0 0 {name=l216 lab=VSS}
T {fan-out along the gate row, 30 um} 2430 -374 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -410 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2500 -440 0 0 {name=l217 lab=D3}
C {lab_pin.sym} 2500 -380 0 0 {name=l218 lab=VSS}
T {fan-out along the gate row, 30 um} 2530 -374 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -410 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2600 -440 0 0 {name=l219 lab=D3N}
C {lab_pin.sym} 2600 -380 0 0 {name=l220 lab=VSS}
T {fan-out along the gate row, 30 um} 2630 -374 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -410 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2700 -440 0 0 {name=l221 lab=D4}
C {lab_pin.sym} 2700 -380 0 0 {name=l222 lab=VSS}
T {fan-out along the gate row, 30 um} 2730 -374 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -410 0 0 {name=C10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2800 -440 0 0 {name=l223 lab=D4N}
C {lab_pin.sym} 2800 -380 0 0 {name=l224 lab=VSS}
T {fan-out along the gate row, 30 um} 2830 -374 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -260 0 0 {name=C11 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -290 0 0 {name=l225 lab=D0L}
C {lab_pin.sym} 2400 -230 0 0 {name=l226 lab=VSS}
T {fan-out along the gate row, 30 um} 2430 -224 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -260 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2500 -290 0 0 {name=l227 lab=D0LN}
C {lab_pin.sym} 2500 -230 0 0 {name=l228 lab=VSS}
T {fan-out along the gate row, 30 um} 2530 -224 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -260 0 0 {name=C13 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2600 -290 0 0 {name=l229 lab=D1L}
C {lab_pin.sym} 2600 -230 0 0 {name=l230 lab=VSS}
T {fan-out along the gate row, 30 um} 2630 -224 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -260 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2700 -290 0 0 {name=l231 lab=D1LN}
C {lab_pin.sym} 2700 -230 0 0 {name=l232 lab=VSS}
T {fan-out along the gate row, 30 um} 2730 -224 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -260 0 0 {name=C15 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2800 -290 0 0 {name=l233 lab=D2L}
C {lab_pin.sym} 2800 -230 0 0 {name=l234 lab=VSS}
T {fan-out along the gate row, 30 um} 2830 -224 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -110 0 0 {name=C16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -140 0 0 {name=l235 lab=D2LN}
C {lab_pin.sym} 2400 -80 0 0 {name=l236 lab=VSS}
T {fan-out along the gate row, 30 um} 2430 -74 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -110 0 0 {name=C17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2500 -140 0 0 {name=l237 lab=D3L}
C {lab_pin.sym} 2500 -80 0 0 {name=l238 lab=VSS}
T {fan-out along the gate row, 30 um} 2530 -74 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -110 0 0 {name=C18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2600 -140 0 0 {name=l239 lab=D3LN}
C {lab_pin.sym} 2600 -80 0 0 {name=l240 lab=VSS}
T {fan-out along the gate row, 30 um} 2630 -74 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -110 0 0 {name=C19 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2700 -140 0 0 {name=l241 lab=GSN}
C {lab_pin.sym} 2700 -80 0 0 {name=l242 lab=VSS}
T {fan-out along the gate row, 30 um} 2730 -74 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -110 0 0 {name=C20 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2800 -140 0 0 {name=l243 lab=RN}
C {lab_pin.sym} 2800 -80 0 0 {name=l244 lab=VSS}
T {fan-out along the gate row, 30 um} 2830 -74 0 0 0.15 0.15 {}
T {drive flip-flop} -20 920 0 0 0.2 0.2 {}
T {force sets pol to the sequencer's level, which wins over a racing toggle} -20 940 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1000 0 0 {name=xf1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1000 0 1 {name=l301 lab=LEVEL}
C {lab_pin.sym} 40 1000 0 0 {name=l302 lab=LEVELB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 1000 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 980 0 1 {name=l303 lab=FORCE}
C {lab_pin.sym} 140 1020 0 1 {name=l304 lab=LEVEL}
C {lab_pin.sym} 260 1000 0 0 {name=l305 lab=SETB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 1120 0 0 {name=xf3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 1100 0 1 {name=l306 lab=FORCE}
C {lab_pin.sym} 140 1140 0 1 {name=l307 lab=LEVELB}
C {lab_pin.sym} 260 1120 0 0 {name=l308 lab=CLRB}
C {sg13g2_stdcells/sg13g2_sdfbbp_1.sym} 500 1060 0 0 {name=xf4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 410 1010 0 1 {name=l309 lab=TOGGLE}
C {lab_pin.sym} 410 1030 0 1 {name=l310 lab=POLB}
C {lab_pin.sym} 410 1050 0 1 {name=l311 lab=CLRB}
C {lab_pin.sym} 410 1070 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} 410 1090 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 410 1110 0 1 {name=l314 lab=SETB}
C {lab_pin.sym} 590 1010 0 0 {name=l315 lab=POL}
C {lab_pin.sym} 590 1030 0 0 {name=l316 lab=POLB}
T {a decision toggles pol only while armed} -20 1190 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 1260 0 0 {name=xf5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 1240 0 1 {name=l317 lab=ARMED}
C {lab_pin.sym} 140 1280 0 1 {name=l318 lab=DEC}
C {lab_pin.sym} 260 1260 0 0 {name=l319 lab=TOGGLE}
T {arming} -20 1370 0 0 0.2 0.2 {}
T {armed is set only by a fresh evaluation that finds vsn above the reference, never by the first one} -20 1390 0 0 0.15 0.15 {}
T {after sense rises, so blanking residue and the decision held while the clock was stopped are ignored} -20 1405 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 1450 0 0 {name=xf6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 1430 0 1 {name=l320 lab=SENSE}
C {lab_pin.sym} 140 1470 0 1 {name=l321 lab=ARM}
C {lab_pin.sym} 260 1450 0 0 {name=l322 lab=LATCH_EN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1550 0 0 {name=xf7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1550 0 1 {name=l323 lab=CLKC}
C {lab_pin.sym} 40 1550 0 0 {name=l324 lab=SAMPLE}
T {samples the decision 1 ns into each evaluation} 60 1560 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1650 0 0 {name=xf8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1650 0 1 {name=l325 lab=DEC}
C {lab_pin.sym} 40 1650 0 0 {name=l326 lab=DECB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 1450 0 0 {name=xf9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 410 1430 0 1 {name=l327 lab=SAMPLE}
C {lab_pin.sym} 410 1450 0 1 {name=l328 lab=VDD}
C {lab_pin.sym} 410 1470 0 1 {name=l329 lab=LATCH_EN}
C {lab_pin.sym} 590 1430 0 0 {name=l330 lab=SEEN}
C {lab_pin.sym} 590 1450 0 0 {name=l331 lab=SEENB}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 500 1650 0 0 {name=xf10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 420 1610 0 1 {name=l332 lab=SEEN}
C {lab_pin.sym} 420 1650 0 1 {name=l333 lab=DECB}
C {lab_pin.sym} 420 1690 0 1 {name=l334 lab=ARMED}
C {lab_pin.sym} 580 1650 0 0 {name=l335 lab=ARM_NEXT}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1650 0 0 {name=xf11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 710 1630 0 1 {name=l336 lab=SAMPLE}
C {lab_pin.sym} 710 1650 0 1 {name=l337 lab=ARM_NEXT}
C {lab_pin.sym} 710 1670 0 1 {name=l338 lab=LATCH_EN}
C {lab_pin.sym} 890 1630 0 0 {name=l339 lab=ARMED}
C {lab_pin.sym} 890 1650 0 0 {name=l340 lab=ARMEDB}
T {code latch} 1080 920 0 0 0.2 0.2 {}
T {open only while sense is low, so the bank never switches inside a sensing window} 1080 940 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1000 0 0 {name=xf12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1020 0 1 {name=l341 lab=CODE0}
C {lab_pin.sym} 1110 980 0 1 {name=l342 lab=SENSEB}
C {lab_pin.sym} 1290 980 0 0 {name=l343 lab=S0}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1130 0 0 {name=xf13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1150 0 1 {name=l344 lab=CODE1}
C {lab_pin.sym} 1110 1110 0 1 {name=l345 lab=SENSEB}
C {lab_pin.sym} 1290 1110 0 0 {name=l346 lab=S1}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1260 0 0 {name=xf14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1280 0 1 {name=l347 lab=CODE2}
C {lab_pin.sym} 1110 1240 0 1 {name=l348 lab=SENSEB}
C {lab_pin.sym} 1290 1240 0 0 {name=l349 lab=S2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1390 0 0 {name=xf15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1410 0 1 {name=l350 lab=CODE3}
C {lab_pin.sym} 1110 1370 0 1 {name=l351 lab=SENSEB}
C {lab_pin.sym} 1290 1370 0 0 {name=l352 lab=S3}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1520 0 0 {name=xf16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1540 0 1 {name=l353 lab=CODE4}
C {lab_pin.sym} 1110 1500 0 1 {name=l354 lab=SENSEB}
C {lab_pin.sym} 1290 1500 0 0 {name=l355 lab=S4}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1650 0 0 {name=xf17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1670 0 1 {name=l356 lab=CODE5}
C {lab_pin.sym} 1110 1630 0 1 {name=l357 lab=SENSEB}
C {lab_pin.sym} 1290 1630 0 0 {name=l358 lab=S5}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1780 0 0 {name=xf18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 1800 0 1 {name=l359 lab=CODE6}
C {lab_pin.sym} 1110 1760 0 1 {name=l360 lab=SENSEB}
C {lab_pin.sym} 1290 1760 0 0 {name=l361 lab=S6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1950 0 0 {name=xf19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 1950 0 1 {name=l362 lab=SENSE}
C {lab_pin.sym} 1040 1950 0 0 {name=l363 lab=SENSEB}
T {d0 drives the first step, its late copy and the rail gates} 100 -600 0 0 0.15 0.15 {}
T {b2 step gates doubled: the or2 after the nor3 is the longest path to the middle of the transition} 1480 -690 0 0 0.15 0.15 {}
