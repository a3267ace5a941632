v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDB}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VSN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=S0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=S1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=S2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=S3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=S4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=S5}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=S6}
T {ports} -420 -460 0 0 0.2 0.2 {}
T {segments} -60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=0.5u l=3.384u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=VSN}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=segment_0}
T {2400 ohm segment} 25 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=segment_0}
C {lab_pin.sym} -40 0 0 0 {name=l4 lab=S0}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 0 0 0 1 {name=l6 lab=VSS}
T {under 20 percent of segment} 25 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=R2 w=0.5u l=1.588u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=VSN}
C {lab_pin.sym} 320 -270 0 1 {name=l8 lab=segment_1}
T {1200 ohm segment} 345 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=segment_1}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {scaled with segment} 345 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 -300 0 0 {name=R3 w=0.5u l=33.74u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -330 0 1 {name=l13 lab=VSN}
C {lab_pin.sym} 640 -270 0 1 {name=l14 lab=segment_2}
T {600 ohm segment} 665 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l15 lab=segment_2}
C {lab_pin.sym} 600 0 0 0 {name=l16 lab=S2}
C {lab_pin.sym} 640 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l18 lab=VSS}
T {scaled with segment} 665 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 -300 0 0 {name=R4 w=0.5u l=16.18u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -330 0 1 {name=l19 lab=VSN}
C {lab_pin.sym} 960 -270 0 1 {name=l20 lab=segment_3}
T {300 ohm segment} 985 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l21 lab=segment_3}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=S3}
C {lab_pin.sym} 960 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l24 lab=VSS}
T {scaled with segment} 985 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 350 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 320 0 1 {name=l25 lab=VDDB}
C {lab_pin.sym} 1100 350 0 0 {name=l26 lab=S4}
C {lab_pin.sym} 1140 380 0 1 {name=l27 lab=select_4}
C {lab_pin.sym} 1140 350 0 1 {name=l28 lab=VDDB}
T {light input load} 1165 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 490 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 460 0 1 {name=l29 lab=select_4}
C {lab_pin.sym} 1100 490 0 0 {name=l30 lab=S4}
C {lab_pin.sym} 1140 520 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 490 0 1 {name=l32 lab=VSS}
T {light input load} 1165 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 350 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 320 0 1 {name=l33 lab=VDDB}
C {lab_pin.sym} 1260 350 0 0 {name=l34 lab=select_4}
C {lab_pin.sym} 1300 380 0 1 {name=l35 lab=switch_4}
C {lab_pin.sym} 1300 350 0 1 {name=l36 lab=VDDB}
T {drives wide switch} 1325 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 490 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 460 0 1 {name=l37 lab=switch_4}
C {lab_pin.sym} 1260 490 0 0 {name=l38 lab=select_4}
C {lab_pin.sym} 1300 520 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1300 490 0 1 {name=l40 lab=VSS}
T {drives wide switch} 1325 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1280 -300 0 0 {name=R5 w=1u l=15.64u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 1 {name=l41 lab=VSN}
C {lab_pin.sym} 1280 -270 0 1 {name=l42 lab=segment_4}
T {150 ohm segment} 1305 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M9 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l43 lab=segment_4}
C {lab_pin.sym} 1240 0 0 0 {name=l44 lab=switch_4}
C {lab_pin.sym} 1280 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l46 lab=VSS}
T {scaled with segment} 1305 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 350 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 320 0 1 {name=l47 lab=VDDB}
C {lab_pin.sym} 1420 350 0 0 {name=l48 lab=S5}
C {lab_pin.sym} 1460 380 0 1 {name=l49 lab=select_5}
C {lab_pin.sym} 1460 350 0 1 {name=l50 lab=VDDB}
T {light input load} 1485 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 490 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 460 0 1 {name=l51 lab=select_5}
C {lab_pin.sym} 1420 490 0 0 {name=l52 lab=S5}
C {lab_pin.sym} 1460 520 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1460 490 0 1 {name=l54 lab=VSS}
T {light input load} 1485 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l55 lab=VDDB}
C {lab_pin.sym} 1580 350 0 0 {name=l56 lab=select_5}
C {lab_pin.sym} 1620 380 0 1 {name=l57 lab=switch_5}
C {lab_pin.sym} 1620 350 0 1 {name=l58 lab=VDDB}
T {drives wide switch} 1645 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 490 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 460 0 1 {name=l59 lab=switch_5}
C {lab_pin.sym} 1580 490 0 0 {name=l60 lab=select_5}
C {lab_pin.sym} 1620 520 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 490 0 1 {name=l62 lab=VSS}
T {drives wide switch} 1645 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 -300 0 0 {name=R6 w=2u l=15.03u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l63 lab=VSN}
C {lab_pin.sym} 1600 -270 0 1 {name=l64 lab=segment_5}
T {75 ohm segment} 1625 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=M14 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l65 lab=segment_5}
C {lab_pin.sym} 1560 0 0 0 {name=l66 lab=switch_5}
C {lab_pin.sym} 1600 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1600 0 0 1 {name=l68 lab=VSS}
T {scaled with segment} 1625 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 350 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 320 0 1 {name=l69 lab=VDDB}
C {lab_pin.sym} 1740 350 0 0 {name=l70 lab=S6}
C {lab_pin.sym} 1780 380 0 1 {name=l71 lab=select_6}
C {lab_pin.sym} 1780 350 0 1 {name=l72 lab=VDDB}
T {light input load} 1805 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 490 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 460 0 1 {name=l73 lab=select_6}
C {lab_pin.sym} 1740 490 0 0 {name=l74 lab=S6}
C {lab_pin.sym} 1780 520 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1780 490 0 1 {name=l76 lab=VSS}
T {light input load} 1805 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 350 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 320 0 1 {name=l77 lab=VDDB}
C {lab_pin.sym} 1900 350 0 0 {name=l78 lab=select_6}
C {lab_pin.sym} 1940 380 0 1 {name=l79 lab=switch_6}
C {lab_pin.sym} 1940 350 0 1 {name=l80 lab=VDDB}
T {drives wide switch} 1965 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 490 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 460 0 1 {name=l81 lab=switch_6}
C {lab_pin.sym} 1900 490 0 0 {name=l82 lab=select_6}
C {lab_pin.sym} 1940 520 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1940 490 0 1 {name=l84 lab=VSS}
T {drives wide switch} 1965 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1920 -300 0 0 {name=R7 w=4u l=14.63u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -330 0 1 {name=l85 lab=VSN}
C {lab_pin.sym} 1920 -270 0 1 {name=l86 lab=segment_6}
T {37.5 ohm segment} 1945 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M19 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l87 lab=segment_6}
C {lab_pin.sym} 1880 0 0 0 {name=l88 lab=switch_6}
C {lab_pin.sym} 1920 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l90 lab=VSS}
T {7 ohm of the 34 ohm segment} 1945 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -300 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 1 {name=l91 lab=VSN}
C {lab_pin.sym} 2400 -270 0 1 {name=l92 lab=VSS}
T {sense bus across the bank, 150 um} 2425 -305 0 0 0.2 0.2 {}
