v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=IB}
C {ipin.sym} -300 -500 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -300 -460 0 0 {name=p9 lab=TRIM2}
C {ipin.sym} -300 -440 0 0 {name=p10 lab=TRIM3}
C {ipin.sym} -300 -420 0 0 {name=p11 lab=TRIM4}
C {ipin.sym} -300 -400 0 0 {name=p12 lab=TRIM5}
C {ipin.sym} -300 -380 0 0 {name=p13 lab=TRIM6}
T {always-on bias from the ibias line} -420 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -240 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l1 lab=BIASP}
C {lab_pin.sym} -420 -240 0 1 {name=l2 lab=BIASP}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -240 0 0 {name=l4 lab=VDD}
T {5 ua diode, 2 um / 1 um, half the preamplifier's 4 um at 10 ua} -370 -204 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -120 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -150 0 0 {name=l5 lab=BIASP}
C {lab_pin.sym} -420 -120 0 1 {name=l6 lab=IB}
C {lab_pin.sym} -380 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -120 0 0 {name=l8 lab=VSS}
T {half the ibias diode, one 2 um finger like its own} -370 -84 0 0 0.15 0.15 {}
T {unit current} -170 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -120 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -90 0 0 {name=l13 lab=REF}
C {lab_pin.sym} -170 -120 0 1 {name=l14 lab=BIASP}
C {lab_pin.sym} -130 -150 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -130 -120 0 0 {name=l16 lab=VDD}
T {about 0.6 ua; on while en is low, because its gate line takes microseconds to charge} -120 -84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=M5 l=4u w=31u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l17 lab=REF}
C {lab_pin.sym} -170 0 0 1 {name=l18 lab=REF}
C {lab_pin.sym} -130 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -130 0 0 0 {name=l20 lab=VSS}
T {31 units: 0.14 mv input-referred per code at ss_cold, where the pair's gm is highest} -120 36 0 0 0.15 0.15 {}
T {fixed 42 units on outn, so code 42.5 is the zero} 80 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M6 l=4u w=42u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l21 lab=SF}
C {lab_pin.sym} 80 0 0 1 {name=l22 lab=REF}
C {lab_pin.sym} 120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l24 lab=VSS}
T {unit 1 um / 4 um, one finger each} 130 36 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 80 -120 0 1 {name=l26 lab=VON}
C {lab_pin.sym} 120 -90 0 0 {name=l27 lab=SF}
C {lab_pin.sym} 120 -120 0 0 {name=l28 lab=VSS}
T {always on at the switches' gate level, same load as a bit switch} 130 -84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 280 -120 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 320 -90 0 0 {name=l31 lab=SF}
C {lab_pin.sym} 320 -120 0 0 {name=l32 lab=VSS}
T {always off, balances M7 on outp} 330 -84 0 0 0.15 0.15 {}
T {bit sources} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l40 lab=S0}
C {lab_pin.sym} 80 220 0 1 {name=l41 lab=REF}
C {lab_pin.sym} 120 250 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 120 220 0 0 {name=l43 lab=VSS}
T {1 unit} 130 256 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 220 0 0 {name=M11 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 190 0 0 {name=l44 lab=S1}
C {lab_pin.sym} 230 220 0 1 {name=l45 lab=REF}
C {lab_pin.sym} 270 250 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 270 220 0 0 {name=l47 lab=VSS}
T {2 units} 280 256 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=M12 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l48 lab=S2}
C {lab_pin.sym} 380 220 0 1 {name=l49 lab=REF}
C {lab_pin.sym} 420 250 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 420 220 0 0 {name=l51 lab=VSS}
T {4 units} 430 256 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 220 0 0 {name=M13 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 190 0 0 {name=l52 lab=S3}
C {lab_pin.sym} 530 220 0 1 {name=l53 lab=REF}
C {lab_pin.sym} 570 250 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 570 220 0 0 {name=l55 lab=VSS}
T {8 units} 580 256 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=M14 l=4u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l56 lab=S4}
C {lab_pin.sym} 680 220 0 1 {name=l57 lab=REF}
C {lab_pin.sym} 720 250 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 720 220 0 0 {name=l59 lab=VSS}
T {16 units} 730 256 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 220 0 0 {name=M15 l=4u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 190 0 0 {name=l60 lab=S5}
C {lab_pin.sym} 830 220 0 1 {name=l61 lab=REF}
C {lab_pin.sym} 870 250 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 870 220 0 0 {name=l63 lab=VSS}
T {32 units} 880 256 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M16 l=4u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l64 lab=S6}
C {lab_pin.sym} 980 220 0 1 {name=l65 lab=REF}
C {lab_pin.sym} 1020 250 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l67 lab=VSS}
T {64 units} 1030 256 0 0 0.15 0.15 {}
T {steering: a set bit sinks from outn and raises the trip level} 80 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 80 -440 0 1 {name=l71 lab=GN0}
C {lab_pin.sym} 120 -410 0 0 {name=l72 lab=S0}
C {lab_pin.sym} 120 -440 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -320 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -350 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 80 -320 0 1 {name=l75 lab=GP0}
C {lab_pin.sym} 120 -290 0 0 {name=l76 lab=S0}
C {lab_pin.sym} 120 -320 0 0 {name=l77 lab=VSS}
T {minimum, 1.5 ua at most, saturated at the von gate level} 130 -284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -440 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -470 0 0 {name=l78 lab=OUTN}
C {lab_pin.sym} 230 -440 0 1 {name=l79 lab=GN1}
C {lab_pin.sym} 270 -410 0 0 {name=l80 lab=S1}
C {lab_pin.sym} 270 -440 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -320 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -350 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 230 -320 0 1 {name=l83 lab=GP1}
C {lab_pin.sym} 270 -290 0 0 {name=l84 lab=S1}
C {lab_pin.sym} 270 -320 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l86 lab=OUTN}
C {lab_pin.sym} 380 -440 0 1 {name=l87 lab=GN2}
C {lab_pin.sym} 420 -410 0 0 {name=l88 lab=S2}
C {lab_pin.sym} 420 -440 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 380 -320 0 1 {name=l91 lab=GP2}
C {lab_pin.sym} 420 -290 0 0 {name=l92 lab=S2}
C {lab_pin.sym} 420 -320 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -440 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -470 0 0 {name=l94 lab=OUTN}
C {lab_pin.sym} 530 -440 0 1 {name=l95 lab=GN3}
C {lab_pin.sym} 570 -410 0 0 {name=l96 lab=S3}
C {lab_pin.sym} 570 -440 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -320 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -350 0 0 {name=l98 lab=OUTP}
C {lab_pin.sym} 530 -320 0 1 {name=l99 lab=GP3}
C {lab_pin.sym} 570 -290 0 0 {name=l100 lab=S3}
C {lab_pin.sym} 570 -320 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 0 {name=l102 lab=OUTN}
C {lab_pin.sym} 680 -440 0 1 {name=l103 lab=GN4}
C {lab_pin.sym} 720 -410 0 0 {name=l104 lab=S4}
C {lab_pin.sym} 720 -440 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -350 0 0 {name=l106 lab=OUTP}
C {lab_pin.sym} 680 -320 0 1 {name=l107 lab=GP4}
C {lab_pin.sym} 720 -290 0 0 {name=l108 lab=S4}
C {lab_pin.sym} 720 -320 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -440 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -470 0 0 {name=l110 lab=OUTN}
C {lab_pin.sym} 830 -440 0 1 {name=l111 lab=GN5}
C {lab_pin.sym} 870 -410 0 0 {name=l112 lab=S5}
C {lab_pin.sym} 870 -440 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -320 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -350 0 0 {name=l114 lab=OUTP}
C {lab_pin.sym} 830 -320 0 1 {name=l115 lab=GP5}
C {lab_pin.sym} 870 -290 0 0 {name=l116 lab=S5}
C {lab_pin.sym} 870 -320 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -440 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 0 {name=l118 lab=OUTN}
C {lab_pin.sym} 980 -440 0 1 {name=l119 lab=GN6}
C {lab_pin.sym} 1020 -410 0 0 {name=l120 lab=S6}
C {lab_pin.sym} 1020 -440 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 0 {name=l122 lab=OUTP}
C {lab_pin.sym} 980 -320 0 1 {name=l123 lab=GP6}
C {lab_pin.sym} 1020 -290 0 0 {name=l124 lab=S6}
C {lab_pin.sym} 1020 -320 0 0 {name=l125 lab=VSS}
T {complements} 80 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -680 0 0 {name=x0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 -680 0 1 {name=l130 lab=TRIM0}
C {lab_pin.sym} 140 -680 0 0 {name=l131 lab=TRIMB0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 -680 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 -680 0 1 {name=l132 lab=TRIM1}
C {lab_pin.sym} 290 -680 0 0 {name=l133 lab=TRIMB1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -680 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -680 0 1 {name=l134 lab=TRIM2}
C {lab_pin.sym} 440 -680 0 0 {name=l135 lab=TRIMB2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 550 -680 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 -680 0 1 {name=l136 lab=TRIM3}
C {lab_pin.sym} 590 -680 0 0 {name=l137 lab=TRIMB3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -680 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 -680 0 1 {name=l138 lab=TRIM4}
C {lab_pin.sym} 740 -680 0 0 {name=l139 lab=TRIMB4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 -680 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 -680 0 1 {name=l140 lab=TRIM5}
C {lab_pin.sym} 890 -680 0 0 {name=l141 lab=TRIMB5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -680 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -680 0 1 {name=l142 lab=TRIM6}
C {lab_pin.sym} 1040 -680 0 0 {name=l143 lab=TRIMB6}
T {switch gate level} -420 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -920 0 0 {name=M40 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -890 0 0 {name=l150 lab=VON}
C {lab_pin.sym} -420 -920 0 1 {name=l151 lab=BIASP}
C {lab_pin.sym} -380 -950 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} -380 -920 0 0 {name=l153 lab=VDD}
T {5 ua, a copy of the diode} -370 -884 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -800 0 0 {name=M41 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l154 lab=VON}
C {lab_pin.sym} -420 -800 0 1 {name=l155 lab=VON}
C {lab_pin.sym} -380 -770 0 0 {name=l156 lab=VS}
C {lab_pin.sym} -380 -800 0 0 {name=l157 lab=VSS}
T {bit 6 switch at its current density} -370 -764 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -380 -690 0 0 {name=R1 w=0.5u l=28.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -720 0 0 {name=l158 lab=VS}
C {lab_pin.sym} -380 -660 0 0 {name=l159 lab=VMID}
T {30 kohm in two halves: 0.15 v across the sinks} -350 -654 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -380 -600 0 0 {name=R2 w=0.5u l=28.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -630 0 0 {name=l160 lab=VMID}
C {lab_pin.sym} -380 -570 0 0 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -800 0 0 {name=M42 l=4u w=3.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -830 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} -270 -800 0 1 {name=l163 lab=VON}
C {lab_pin.sym} -230 -770 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} -230 -800 0 0 {name=l165 lab=VSS}
T {holds von while the gates switch} -220 -764 0 0 0.15 0.15 {}
T {a saturated switch keeps the source wiring off the outputs} -420 -1030 0 0 0.15 0.15 {}
T {gate drivers on von} 80 -1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -920 0 0 {name=x10 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 -920 0 1 {name=l170 lab=TRIM0}
C {lab_pin.sym} 140 -920 0 0 {name=l171 lab=GP0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 -920 0 0 {name=x11 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 -920 0 1 {name=l172 lab=TRIM1}
C {lab_pin.sym} 290 -920 0 0 {name=l173 lab=GP1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -920 0 0 {name=x12 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -920 0 1 {name=l174 lab=TRIM2}
C {lab_pin.sym} 440 -920 0 0 {name=l175 lab=GP2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 550 -920 0 0 {name=x13 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 -920 0 1 {name=l176 lab=TRIM3}
C {lab_pin.sym} 590 -920 0 0 {name=l177 lab=GP3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -920 0 0 {name=x14 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 -920 0 1 {name=l178 lab=TRIM4}
C {lab_pin.sym} 740 -920 0 0 {name=l179 lab=GP4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 -920 0 0 {name=x15 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 -920 0 1 {name=l180 lab=TRIM5}
C {lab_pin.sym} 890 -920 0 0 {name=l181 lab=GP5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -920 0 0 {name=x16 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -920 0 1 {name=l182 lab=TRIM6}
C {lab_pin.sym} 1040 -920 0 0 {name=l183 lab=GP6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -840 0 0 {name=x20 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 -840 0 1 {name=l190 lab=TRIMB0}
C {lab_pin.sym} 140 -840 0 0 {name=l191 lab=GN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 -840 0 0 {name=x21 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 -840 0 1 {name=l192 lab=TRIMB1}
C {lab_pin.sym} 290 -840 0 0 {name=l193 lab=GN1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -840 0 0 {name=x22 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -840 0 1 {name=l194 lab=TRIMB2}
C {lab_pin.sym} 440 -840 0 0 {name=l195 lab=GN2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 550 -840 0 0 {name=x23 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 -840 0 1 {name=l196 lab=TRIMB3}
C {lab_pin.sym} 590 -840 0 0 {name=l197 lab=GN3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -840 0 0 {name=x24 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 -840 0 1 {name=l198 lab=TRIMB4}
C {lab_pin.sym} 740 -840 0 0 {name=l199 lab=GN4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 -840 0 0 {name=x25 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 -840 0 1 {name=l200 lab=TRIMB5}
C {lab_pin.sym} 890 -840 0 0 {name=l201 lab=GN5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -840 0 0 {name=x26 VDD=VON VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -840 0 1 {name=l202 lab=TRIMB6}
C {lab_pin.sym} 1040 -840 0 0 {name=l203 lab=GN6}
