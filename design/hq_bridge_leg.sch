v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDB}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=VDDS}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=PIN}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSN}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=B1}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=B2}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=B3}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=PU}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=PDF}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=PDS}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=C1}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=C2}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=C3}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=D1}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=D2}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=D3}
T {ports} -420 -660 0 0 0.2 0.2 {}
T {pull-up} -60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -590 0 0 {name=M1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -620 0 1 {name=l1 lab=VDDB}
C {lab_pin.sym} 300 -590 0 0 {name=l2 lab=PU}
C {lab_pin.sym} 340 -560 0 1 {name=l3 lab=pu_gate}
C {lab_pin.sym} 340 -590 0 1 {name=l4 lab=VDDB}
T {one stage, input near 10 ff} 365 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -450 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -480 0 1 {name=l5 lab=pu_gate}
C {lab_pin.sym} 300 -450 0 0 {name=l6 lab=PU}
C {lab_pin.sym} 340 -420 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 -450 0 1 {name=l8 lab=VSS}
T {one stage, input near 10 ff} 365 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -520 0 0 {name=M3 l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -550 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 540 -520 0 0 {name=l10 lab=pu_gate}
C {lab_pin.sym} 580 -490 0 1 {name=l11 lab=PIN}
C {lab_pin.sym} 580 -520 0 1 {name=l12 lab=VDDP}
T {35 ohm at vgs = -vdd} 605 -510 0 0 0.2 0.2 {}
T {fast pull-down} 740 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -590 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -620 0 1 {name=l13 lab=VDDB}
C {lab_pin.sym} 780 -590 0 0 {name=l14 lab=PDF}
C {lab_pin.sym} 820 -560 0 1 {name=l15 lab=pdf_1}
C {lab_pin.sym} 820 -590 0 1 {name=l16 lab=VDDB}
T {weak, holds the pin 0.6 ns into sensing} 845 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -450 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l17 lab=pdf_1}
C {lab_pin.sym} 780 -450 0 0 {name=l18 lab=PDF}
C {lab_pin.sym} 820 -420 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -450 0 1 {name=l20 lab=VSS}
T {first of two stages} 845 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -590 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -620 0 1 {name=l21 lab=VDDB}
C {lab_pin.sym} 940 -590 0 0 {name=l22 lab=pdf_1}
C {lab_pin.sym} 980 -560 0 1 {name=l23 lab=pdf_gate}
C {lab_pin.sym} 980 -590 0 1 {name=l24 lab=VDDB}
T {drives pull-down gate} 1005 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -450 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 1 {name=l25 lab=pdf_gate}
C {lab_pin.sym} 940 -450 0 0 {name=l26 lab=pdf_1}
C {lab_pin.sym} 980 -420 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 980 -450 0 1 {name=l28 lab=VSS}
T {slow release, channel charge to vss} 1005 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -520 0 0 {name=M8 l=0.13u w=21u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -550 0 1 {name=l29 lab=PIN}
C {lab_pin.sym} 1180 -520 0 0 {name=l30 lab=pdf_gate}
C {lab_pin.sym} 1220 -490 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -520 0 1 {name=l32 lab=VSS}
T {35 ohm at vgs = vdd} 1245 -510 0 0 0.2 0.2 {}
T {sense pull-down} 1380 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -590 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -620 0 1 {name=l33 lab=VDDB}
C {lab_pin.sym} 1420 -590 0 0 {name=l34 lab=PDS}
C {lab_pin.sym} 1460 -560 0 1 {name=l35 lab=pds_1}
C {lab_pin.sym} 1460 -590 0 1 {name=l36 lab=VDDB}
T {input load under 10 ff} 1485 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -450 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -480 0 1 {name=l37 lab=pds_1}
C {lab_pin.sym} 1420 -450 0 0 {name=l38 lab=PDS}
C {lab_pin.sym} 1460 -420 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1460 -450 0 1 {name=l40 lab=VSS}
T {first of two stages} 1485 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -590 0 0 {name=M11 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -620 0 1 {name=l41 lab=VDDB}
C {lab_pin.sym} 1580 -590 0 0 {name=l42 lab=pds_1}
C {lab_pin.sym} 1620 -560 0 1 {name=l43 lab=pds_gate}
C {lab_pin.sym} 1620 -590 0 1 {name=l44 lab=VDDB}
T {switch fully on while the pin is held} 1645 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -450 0 0 {name=M12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 1 {name=l45 lab=pds_gate}
C {lab_pin.sym} 1580 -450 0 0 {name=l46 lab=pds_1}
C {lab_pin.sym} 1620 -420 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 -450 0 1 {name=l48 lab=VSS}
T {wide nmos, quick release} 1645 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -520 0 0 {name=M13 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -550 0 1 {name=l49 lab=PIN}
C {lab_pin.sym} 1820 -520 0 0 {name=l50 lab=pds_gate}
C {lab_pin.sym} 1860 -490 0 1 {name=l51 lab=VSN}
C {lab_pin.sym} 1860 -520 0 1 {name=l52 lab=VSS}
T {channel charge against 3 ohm of the code} 1885 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -520 0 0 {name=C1 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 2000 -550 0 1 {name=l53 lab=pds_gate}
C {lab_pin.sym} 2000 -490 0 1 {name=l54 lab=VSS}
T {gate bus along the switch, 40 um} 2025 -525 0 0 0.2 0.2 {}
T {the stepwise gates rise to about twice vdd above vss on the upper buffers.} -60 -220 0 0 0.2 0.2 {}
T {only the cascode and the bootstrap devices see more than vdd across them.} -60 -195 0 0 0.2 0.2 {}
T {c1 switch, B1 to pin} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l55 lab=VDDS}
C {lab_pin.sym} -20 50 0 0 {name=l56 lab=C1}
C {lab_pin.sym} 20 80 0 1 {name=l57 lab=c1_off}
C {lab_pin.sym} 20 50 0 1 {name=l58 lab=VDDS}
T {first of two stages} 45 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l59 lab=c1_off}
C {lab_pin.sym} -20 190 0 0 {name=l60 lab=C1}
C {lab_pin.sym} 20 220 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l62 lab=VSS}
T {first of two stages} 45 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l63 lab=VDDS}
C {lab_pin.sym} -20 360 0 0 {name=l64 lab=c1_off}
C {lab_pin.sym} 20 390 0 1 {name=l65 lab=c1_on}
C {lab_pin.sym} 20 360 0 1 {name=l66 lab=VDDS}
T {drives switch gate} 45 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=c1_on}
C {lab_pin.sym} -20 500 0 0 {name=l68 lab=c1_off}
C {lab_pin.sym} 20 530 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l70 lab=VSS}
T {discharges gate at turn-off} 45 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 50 0 0 {name=M18 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 20 0 1 {name=l71 lab=B1}
C {lab_pin.sym} 220 50 0 0 {name=l72 lab=c1_on}
C {lab_pin.sym} 260 80 0 1 {name=l73 lab=PIN}
C {lab_pin.sym} 260 50 0 1 {name=l74 lab=VSS}
T {plain nmos, B1 stays low enough} 285 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 350 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l111 lab=c1_on}
C {lab_pin.sym} 720 380 0 1 {name=l112 lab=VSS}
T {gate wire, 15 um} 745 345 0 0 0.2 0.2 {}
T {d1 switch, pin to B1} -60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l113 lab=VDDS}
C {lab_pin.sym} -20 750 0 0 {name=l114 lab=D1}
C {lab_pin.sym} 20 780 0 1 {name=l115 lab=d1_off}
C {lab_pin.sym} 20 750 0 1 {name=l116 lab=VDDS}
T {first of two stages} 45 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 890 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l117 lab=d1_off}
C {lab_pin.sym} -20 890 0 0 {name=l118 lab=D1}
C {lab_pin.sym} 20 920 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 890 0 1 {name=l120 lab=VSS}
T {first of two stages} 45 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=VDDS}
C {lab_pin.sym} -20 1060 0 0 {name=l122 lab=d1_off}
C {lab_pin.sym} 20 1090 0 1 {name=l123 lab=d1_on}
C {lab_pin.sym} 20 1060 0 1 {name=l124 lab=VDDS}
T {drives switch gate} 45 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l125 lab=d1_on}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=d1_off}
C {lab_pin.sym} 20 1230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l128 lab=VSS}
T {discharges gate at turn-off} 45 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 750 0 0 {name=M31 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 720 0 1 {name=l129 lab=PIN}
C {lab_pin.sym} 220 750 0 0 {name=l130 lab=d1_on}
C {lab_pin.sym} 260 780 0 1 {name=l131 lab=B1}
C {lab_pin.sym} 260 750 0 1 {name=l132 lab=VSS}
T {plain nmos, B1 stays low enough} 285 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1050 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=l169 lab=d1_on}
C {lab_pin.sym} 720 1080 0 1 {name=l170 lab=VSS}
T {gate wire, 15 um} 745 1045 0 0 0.2 0.2 {}
T {c2 switch, B2 to pin} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=M40 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l171 lab=VDDS}
C {lab_pin.sym} 1280 50 0 0 {name=l172 lab=C2}
C {lab_pin.sym} 1320 80 0 1 {name=l173 lab=c2_off}
C {lab_pin.sym} 1320 50 0 1 {name=l174 lab=VDDS}
T {drives link kick, input under 10 ff} 1345 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 190 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 160 0 1 {name=l175 lab=c2_off}
C {lab_pin.sym} 1280 190 0 0 {name=l176 lab=C2}
C {lab_pin.sym} 1320 220 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1320 190 0 1 {name=l178 lab=VSS}
T {drives link kick, input under 10 ff} 1345 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l179 lab=VDDS}
C {lab_pin.sym} 1280 360 0 0 {name=l180 lab=c2_off}
C {lab_pin.sym} 1320 390 0 1 {name=l181 lab=c2_on}
C {lab_pin.sym} 1320 360 0 1 {name=l182 lab=VDDS}
T {precharges gate through cascode} 1345 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l183 lab=c2_on}
C {lab_pin.sym} 1280 500 0 0 {name=l184 lab=c2_off}
C {lab_pin.sym} 1320 530 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1320 500 0 1 {name=l186 lab=VSS}
T {discharges gate at turn-off} 1345 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 50 0 0 {name=M44 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 20 0 1 {name=l187 lab=B2}
C {lab_pin.sym} 1520 50 0 0 {name=l188 lab=c2_gate}
C {lab_pin.sym} 1560 80 0 1 {name=l189 lab=PIN}
C {lab_pin.sym} 1560 50 0 1 {name=l190 lab=VSS}
T {26 ohm at vgs near vdd} 1585 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 50 0 0 {name=C8 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 20 0 1 {name=l191 lab=c2_top}
C {lab_pin.sym} 1780 80 0 1 {name=l192 lab=c2_bottom}
T {eight times gate and wiring} 1805 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 50 0 0 {name=C9 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l193 lab=c2_off}
C {lab_pin.sym} 2020 80 0 1 {name=l194 lab=c2_link}
T {three times link node load} 2045 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 200 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l195 lab=c2_top}
C {lab_pin.sym} 1520 200 0 0 {name=l196 lab=c2_gate}
C {lab_pin.sym} 1560 230 0 1 {name=l197 lab=VDDS}
C {lab_pin.sym} 1560 200 0 1 {name=l198 lab=c2_top}
T {recharge within 25 ns} 1585 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 350 0 0 {name=M46 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 320 0 1 {name=l199 lab=c2_top}
C {lab_pin.sym} 1520 350 0 0 {name=l200 lab=c2_link}
C {lab_pin.sym} 1560 380 0 1 {name=l201 lab=c2_gate}
C {lab_pin.sym} 1560 350 0 1 {name=l202 lab=c2_top}
T {moves gate charge, widened for the short windows at ss_cold} 1585 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 350 0 0 {name=M47 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 320 0 1 {name=l203 lab=c2_top}
C {lab_pin.sym} 1760 350 0 0 {name=l204 lab=c2_gate}
C {lab_pin.sym} 1800 380 0 1 {name=l205 lab=c2_link}
C {lab_pin.sym} 1800 350 0 1 {name=l206 lab=c2_top}
T {weak, must not undo the kick} 1825 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 500 0 0 {name=M48 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 470 0 1 {name=l207 lab=c2_bottom}
C {lab_pin.sym} 1520 500 0 0 {name=l208 lab=c2_gate}
C {lab_pin.sym} 1560 530 0 1 {name=l209 lab=PIN}
C {lab_pin.sym} 1560 500 0 1 {name=l210 lab=VSS}
T {bottom plate follows lower side} 1585 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 360 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 330 0 1 {name=l211 lab=VDDS}
C {lab_pin.sym} 2240 360 0 0 {name=l212 lab=c2_on}
C {lab_pin.sym} 2280 390 0 1 {name=l213 lab=c2_reset}
C {lab_pin.sym} 2280 360 0 1 {name=l214 lab=VDDS}
T {holds bottom until gate is up} 2305 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 500 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 470 0 1 {name=l215 lab=c2_reset}
C {lab_pin.sym} 2240 500 0 0 {name=l216 lab=c2_on}
C {lab_pin.sym} 2280 530 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2280 500 0 1 {name=l218 lab=VSS}
T {holds bottom until gate is up} 2305 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 500 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l219 lab=c2_bottom}
C {lab_pin.sym} 1760 500 0 0 {name=l220 lab=c2_reset}
C {lab_pin.sym} 1800 530 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1800 500 0 1 {name=l222 lab=VSS}
T {bottom plate reset} 1825 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M52 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 1 {name=l223 lab=c2_gate}
C {lab_pin.sym} 2000 200 0 0 {name=l224 lab=VDDS}
C {lab_pin.sym} 2040 230 0 1 {name=l225 lab=c2_on}
C {lab_pin.sym} 2040 200 0 1 {name=l226 lab=VSS}
T {cascode, gate swings to 2 vdd} 2065 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 350 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l227 lab=c2_gate}
C {lab_pin.sym} 2020 380 0 1 {name=l228 lab=VSS}
T {gate wire, 15 um} 2045 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 500 0 0 {name=M92 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 470 0 1 {name=l413 lab=c2_bottom}
C {lab_pin.sym} 2000 500 0 0 {name=l414 lab=c2_on}
C {lab_pin.sym} 2040 530 0 1 {name=l415 lab=PIN}
C {lab_pin.sym} 2040 500 0 1 {name=l416 lab=VSS}
T {bottom plate to lower side before gate is up} 2065 510 0 0 0.2 0.2 {}
T {d2 switch, pin to B2} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 750 0 0 {name=M53 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 720 0 1 {name=l229 lab=VDDS}
C {lab_pin.sym} 1280 750 0 0 {name=l230 lab=D2}
C {lab_pin.sym} 1320 780 0 1 {name=l231 lab=d2_off}
C {lab_pin.sym} 1320 750 0 1 {name=l232 lab=VDDS}
T {drives link kick, input under 10 ff} 1345 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 890 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 860 0 1 {name=l233 lab=d2_off}
C {lab_pin.sym} 1280 890 0 0 {name=l234 lab=D2}
C {lab_pin.sym} 1320 920 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1320 890 0 1 {name=l236 lab=VSS}
T {drives link kick, input under 10 ff} 1345 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1060 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 1 {name=l237 lab=VDDS}
C {lab_pin.sym} 1280 1060 0 0 {name=l238 lab=d2_off}
C {lab_pin.sym} 1320 1090 0 1 {name=l239 lab=d2_on}
C {lab_pin.sym} 1320 1060 0 1 {name=l240 lab=VDDS}
T {precharges gate through cascode} 1345 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l241 lab=d2_on}
C {lab_pin.sym} 1280 1200 0 0 {name=l242 lab=d2_off}
C {lab_pin.sym} 1320 1230 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=l244 lab=VSS}
T {discharges gate at turn-off} 1345 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 750 0 0 {name=M57 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 720 0 1 {name=l245 lab=PIN}
C {lab_pin.sym} 1520 750 0 0 {name=l246 lab=d2_gate}
C {lab_pin.sym} 1560 780 0 1 {name=l247 lab=B2}
C {lab_pin.sym} 1560 750 0 1 {name=l248 lab=VSS}
T {26 ohm at vgs near vdd} 1585 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 750 0 0 {name=C11 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 720 0 1 {name=l249 lab=d2_top}
C {lab_pin.sym} 1780 780 0 1 {name=l250 lab=d2_bottom}
T {eight times gate and wiring} 1805 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 750 0 0 {name=C12 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l251 lab=d2_off}
C {lab_pin.sym} 2020 780 0 1 {name=l252 lab=d2_link}
T {three times link node load} 2045 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 900 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 870 0 1 {name=l253 lab=d2_top}
C {lab_pin.sym} 1520 900 0 0 {name=l254 lab=d2_gate}
C {lab_pin.sym} 1560 930 0 1 {name=l255 lab=VDDS}
C {lab_pin.sym} 1560 900 0 1 {name=l256 lab=d2_top}
T {recharge within 25 ns} 1585 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1050 0 0 {name=M59 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1020 0 1 {name=l257 lab=d2_top}
C {lab_pin.sym} 1520 1050 0 0 {name=l258 lab=d2_link}
C {lab_pin.sym} 1560 1080 0 1 {name=l259 lab=d2_gate}
C {lab_pin.sym} 1560 1050 0 1 {name=l260 lab=d2_top}
T {moves gate charge, widened for the short windows at ss_cold} 1585 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1050 0 0 {name=M60 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1020 0 1 {name=l261 lab=d2_top}
C {lab_pin.sym} 1760 1050 0 0 {name=l262 lab=d2_gate}
C {lab_pin.sym} 1800 1080 0 1 {name=l263 lab=d2_link}
C {lab_pin.sym} 1800 1050 0 1 {name=l264 lab=d2_top}
T {weak, must not undo the kick} 1825 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=M61 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 1 {name=l265 lab=d2_bottom}
C {lab_pin.sym} 1520 1200 0 0 {name=l266 lab=d2_gate}
C {lab_pin.sym} 1560 1230 0 1 {name=l267 lab=B2}
C {lab_pin.sym} 1560 1200 0 1 {name=l268 lab=VSS}
T {bottom plate follows lower side} 1585 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1060 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1030 0 1 {name=l269 lab=VDDS}
C {lab_pin.sym} 2240 1060 0 0 {name=l270 lab=d2_on}
C {lab_pin.sym} 2280 1090 0 1 {name=l271 lab=d2_reset}
C {lab_pin.sym} 2280 1060 0 1 {name=l272 lab=VDDS}
T {holds bottom until gate is up} 2305 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1200 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1170 0 1 {name=l273 lab=d2_reset}
C {lab_pin.sym} 2240 1200 0 0 {name=l274 lab=d2_on}
C {lab_pin.sym} 2280 1230 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2280 1200 0 1 {name=l276 lab=VSS}
T {holds bottom until gate is up} 2305 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1200 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l277 lab=d2_bottom}
C {lab_pin.sym} 1760 1200 0 0 {name=l278 lab=d2_reset}
C {lab_pin.sym} 1800 1230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1800 1200 0 1 {name=l280 lab=VSS}
T {bottom plate reset} 1825 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 900 0 0 {name=M65 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 870 0 1 {name=l281 lab=d2_gate}
C {lab_pin.sym} 2000 900 0 0 {name=l282 lab=VDDS}
C {lab_pin.sym} 2040 930 0 1 {name=l283 lab=d2_on}
C {lab_pin.sym} 2040 900 0 1 {name=l284 lab=VSS}
T {cascode, gate swings to 2 vdd} 2065 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 1050 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 1020 0 1 {name=l285 lab=d2_gate}
C {lab_pin.sym} 2020 1080 0 1 {name=l286 lab=VSS}
T {gate wire, 15 um} 2045 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=M93 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 1 {name=l417 lab=d2_bottom}
C {lab_pin.sym} 2000 1200 0 0 {name=l418 lab=d2_on}
C {lab_pin.sym} 2040 1230 0 1 {name=l419 lab=B2}
C {lab_pin.sym} 2040 1200 0 1 {name=l420 lab=VSS}
T {bottom plate to lower side before gate is up} 2065 1210 0 0 0.2 0.2 {}
T {c3 switch, B3 to pin} 2540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 50 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 20 0 1 {name=l287 lab=VDDS}
C {lab_pin.sym} 2580 50 0 0 {name=l288 lab=C3}
C {lab_pin.sym} 2620 80 0 1 {name=l289 lab=c3_off}
C {lab_pin.sym} 2620 50 0 1 {name=l290 lab=VDDS}
T {drives link kick, input under 10 ff} 2645 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 190 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 160 0 1 {name=l291 lab=c3_off}
C {lab_pin.sym} 2580 190 0 0 {name=l292 lab=C3}
C {lab_pin.sym} 2620 220 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 2620 190 0 1 {name=l294 lab=VSS}
T {drives link kick, input under 10 ff} 2645 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 360 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l295 lab=VDDS}
C {lab_pin.sym} 2580 360 0 0 {name=l296 lab=c3_off}
C {lab_pin.sym} 2620 390 0 1 {name=l297 lab=c3_on}
C {lab_pin.sym} 2620 360 0 1 {name=l298 lab=VDDS}
T {precharges gate through cascode} 2645 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l299 lab=c3_on}
C {lab_pin.sym} 2580 500 0 0 {name=l300 lab=c3_off}
C {lab_pin.sym} 2620 530 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 2620 500 0 1 {name=l302 lab=VSS}
T {discharges gate at turn-off} 2645 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 50 0 0 {name=M70 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 20 0 1 {name=l303 lab=B3}
C {lab_pin.sym} 2820 50 0 0 {name=l304 lab=c3_gate}
C {lab_pin.sym} 2860 80 0 1 {name=l305 lab=PIN}
C {lab_pin.sym} 2860 50 0 1 {name=l306 lab=VSS}
T {26 ohm at vgs near vdd} 2885 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3080 50 0 0 {name=C14 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3080 20 0 1 {name=l307 lab=c3_top}
C {lab_pin.sym} 3080 80 0 1 {name=l308 lab=c3_bottom}
T {ten times gate and wiring, vgs 0.93 vdd at ss_cold} 3105 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3320 50 0 0 {name=C15 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3320 20 0 1 {name=l309 lab=c3_off}
C {lab_pin.sym} 3320 80 0 1 {name=l310 lab=c3_link}
T {three times link node load} 3345 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 200 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 170 0 1 {name=l311 lab=c3_top}
C {lab_pin.sym} 2820 200 0 0 {name=l312 lab=c3_gate}
C {lab_pin.sym} 2860 230 0 1 {name=l313 lab=VDDS}
C {lab_pin.sym} 2860 200 0 1 {name=l314 lab=c3_top}
T {recharge within 25 ns} 2885 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 350 0 0 {name=M72 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 320 0 1 {name=l315 lab=c3_top}
C {lab_pin.sym} 2820 350 0 0 {name=l316 lab=c3_link}
C {lab_pin.sym} 2860 380 0 1 {name=l317 lab=c3_gate}
C {lab_pin.sym} 2860 350 0 1 {name=l318 lab=c3_top}
T {moves gate charge, widened for the short windows at ss_cold} 2885 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 350 0 0 {name=M73 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 320 0 1 {name=l319 lab=c3_top}
C {lab_pin.sym} 3060 350 0 0 {name=l320 lab=c3_gate}
C {lab_pin.sym} 3100 380 0 1 {name=l321 lab=c3_link}
C {lab_pin.sym} 3100 350 0 1 {name=l322 lab=c3_top}
T {weak, must not undo the kick} 3125 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 500 0 0 {name=M74 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 470 0 1 {name=l323 lab=c3_bottom}
C {lab_pin.sym} 2820 500 0 0 {name=l324 lab=c3_gate}
C {lab_pin.sym} 2860 530 0 1 {name=l325 lab=PIN}
C {lab_pin.sym} 2860 500 0 1 {name=l326 lab=VSS}
T {bottom plate follows lower side} 2885 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 360 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 330 0 1 {name=l327 lab=VDDS}
C {lab_pin.sym} 3540 360 0 0 {name=l328 lab=c3_on}
C {lab_pin.sym} 3580 390 0 1 {name=l329 lab=c3_reset}
C {lab_pin.sym} 3580 360 0 1 {name=l330 lab=VDDS}
T {holds bottom until gate is up} 3605 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 500 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 470 0 1 {name=l331 lab=c3_reset}
C {lab_pin.sym} 3540 500 0 0 {name=l332 lab=c3_on}
C {lab_pin.sym} 3580 530 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 3580 500 0 1 {name=l334 lab=VSS}
T {holds bottom until gate is up} 3605 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 500 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 470 0 1 {name=l335 lab=c3_bottom}
C {lab_pin.sym} 3060 500 0 0 {name=l336 lab=c3_reset}
C {lab_pin.sym} 3100 530 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 3100 500 0 1 {name=l338 lab=VSS}
T {bottom plate reset} 3125 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 200 0 0 {name=M78 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 170 0 1 {name=l339 lab=c3_gate}
C {lab_pin.sym} 3300 200 0 0 {name=l340 lab=VDDS}
C {lab_pin.sym} 3340 230 0 1 {name=l341 lab=c3_on}
C {lab_pin.sym} 3340 200 0 1 {name=l342 lab=VSS}
T {cascode, gate swings to 2 vdd} 3365 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3320 350 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3320 320 0 1 {name=l343 lab=c3_gate}
C {lab_pin.sym} 3320 380 0 1 {name=l344 lab=VSS}
T {gate wire, 15 um} 3345 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 500 0 0 {name=M94 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 470 0 1 {name=l421 lab=c3_bottom}
C {lab_pin.sym} 3300 500 0 0 {name=l422 lab=c3_on}
C {lab_pin.sym} 3340 530 0 1 {name=l423 lab=PIN}
C {lab_pin.sym} 3340 500 0 1 {name=l424 lab=VSS}
T {bottom plate to lower side before gate is up} 3365 510 0 0 0.2 0.2 {}
T {d3 switch, pin to B3} 2540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 750 0 0 {name=M79 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 720 0 1 {name=l345 lab=VDDS}
C {lab_pin.sym} 2580 750 0 0 {name=l346 lab=D3}
C {lab_pin.sym} 2620 780 0 1 {name=l347 lab=d3_off}
C {lab_pin.sym} 2620 750 0 1 {name=l348 lab=VDDS}
T {drives link kick, input under 10 ff} 2645 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 890 0 0 {name=M80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 860 0 1 {name=l349 lab=d3_off}
C {lab_pin.sym} 2580 890 0 0 {name=l350 lab=D3}
C {lab_pin.sym} 2620 920 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2620 890 0 1 {name=l352 lab=VSS}
T {drives link kick, input under 10 ff} 2645 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1060 0 0 {name=M81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 1 {name=l353 lab=VDDS}
C {lab_pin.sym} 2580 1060 0 0 {name=l354 lab=d3_off}
C {lab_pin.sym} 2620 1090 0 1 {name=l355 lab=d3_on}
C {lab_pin.sym} 2620 1060 0 1 {name=l356 lab=VDDS}
T {precharges gate through cascode} 2645 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=M82 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l357 lab=d3_on}
C {lab_pin.sym} 2580 1200 0 0 {name=l358 lab=d3_off}
C {lab_pin.sym} 2620 1230 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 2620 1200 0 1 {name=l360 lab=VSS}
T {discharges gate at turn-off} 2645 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 750 0 0 {name=M83 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 720 0 1 {name=l361 lab=PIN}
C {lab_pin.sym} 2820 750 0 0 {name=l362 lab=d3_gate}
C {lab_pin.sym} 2860 780 0 1 {name=l363 lab=B3}
C {lab_pin.sym} 2860 750 0 1 {name=l364 lab=VSS}
T {26 ohm at vgs near vdd} 2885 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3080 750 0 0 {name=C17 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3080 720 0 1 {name=l365 lab=d3_top}
C {lab_pin.sym} 3080 780 0 1 {name=l366 lab=d3_bottom}
T {ten times gate and wiring, vgs 0.93 vdd at ss_cold} 3105 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3320 750 0 0 {name=C18 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3320 720 0 1 {name=l367 lab=d3_off}
C {lab_pin.sym} 3320 780 0 1 {name=l368 lab=d3_link}
T {three times link node load} 3345 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 900 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 870 0 1 {name=l369 lab=d3_top}
C {lab_pin.sym} 2820 900 0 0 {name=l370 lab=d3_gate}
C {lab_pin.sym} 2860 930 0 1 {name=l371 lab=VDDS}
C {lab_pin.sym} 2860 900 0 1 {name=l372 lab=d3_top}
T {recharge within 25 ns} 2885 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1050 0 0 {name=M85 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1020 0 1 {name=l373 lab=d3_top}
C {lab_pin.sym} 2820 1050 0 0 {name=l374 lab=d3_link}
C {lab_pin.sym} 2860 1080 0 1 {name=l375 lab=d3_gate}
C {lab_pin.sym} 2860 1050 0 1 {name=l376 lab=d3_top}
T {moves gate charge, widened for the short windows at ss_cold} 2885 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1050 0 0 {name=M86 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1020 0 1 {name=l377 lab=d3_top}
C {lab_pin.sym} 3060 1050 0 0 {name=l378 lab=d3_gate}
C {lab_pin.sym} 3100 1080 0 1 {name=l379 lab=d3_link}
C {lab_pin.sym} 3100 1050 0 1 {name=l380 lab=d3_top}
T {weak, must not undo the kick} 3125 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1200 0 0 {name=M87 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1170 0 1 {name=l381 lab=d3_bottom}
C {lab_pin.sym} 2820 1200 0 0 {name=l382 lab=d3_gate}
C {lab_pin.sym} 2860 1230 0 1 {name=l383 lab=B3}
C {lab_pin.sym} 2860 1200 0 1 {name=l384 lab=VSS}
T {bottom plate follows lower side} 2885 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 1060 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1030 0 1 {name=l385 lab=VDDS}
C {lab_pin.sym} 3540 1060 0 0 {name=l386 lab=d3_on}
C {lab_pin.sym} 3580 1090 0 1 {name=l387 lab=d3_reset}
C {lab_pin.sym} 3580 1060 0 1 {name=l388 lab=VDDS}
T {holds bottom until gate is up} 3605 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1200 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1170 0 1 {name=l389 lab=d3_reset}
C {lab_pin.sym} 3540 1200 0 0 {name=l390 lab=d3_on}
C {lab_pin.sym} 3580 1230 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 3580 1200 0 1 {name=l392 lab=VSS}
T {holds bottom until gate is up} 3605 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1200 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1170 0 1 {name=l393 lab=d3_bottom}
C {lab_pin.sym} 3060 1200 0 0 {name=l394 lab=d3_reset}
C {lab_pin.sym} 3100 1230 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 3100 1200 0 1 {name=l396 lab=VSS}
T {bottom plate reset} 3125 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 900 0 0 {name=M91 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 870 0 1 {name=l397 lab=d3_gate}
C {lab_pin.sym} 3300 900 0 0 {name=l398 lab=VDDS}
C {lab_pin.sym} 3340 930 0 1 {name=l399 lab=d3_on}
C {lab_pin.sym} 3340 900 0 1 {name=l400 lab=VSS}
T {cascode, gate swings to 2 vdd} 3365 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3320 1050 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3320 1020 0 1 {name=l401 lab=d3_gate}
C {lab_pin.sym} 3320 1080 0 1 {name=l402 lab=VSS}
T {gate wire, 15 um} 3345 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 1200 0 0 {name=M95 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1170 0 1 {name=l425 lab=d3_bottom}
C {lab_pin.sym} 3300 1200 0 0 {name=l426 lab=d3_on}
C {lab_pin.sym} 3340 1230 0 1 {name=l427 lab=B3}
C {lab_pin.sym} 3340 1200 0 1 {name=l428 lab=VSS}
T {bottom plate to lower side before gate is up} 3365 1210 0 0 0.2 0.2 {}
T {wire loads} 4000 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -520 0 0 {name=C20 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4000 -550 0 1 {name=l403 lab=PIN}
C {lab_pin.sym} 4000 -490 0 1 {name=l404 lab=VSS}
T {pin bus to every switch, 200 um} 4025 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -520 0 0 {name=C21 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4200 -550 0 1 {name=l405 lab=B1}
C {lab_pin.sym} 4200 -490 0 1 {name=l406 lab=VSS}
T {buffer bus, 100 um} 4225 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -360 0 0 {name=C22 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4200 -390 0 1 {name=l407 lab=B2}
C {lab_pin.sym} 4200 -330 0 1 {name=l408 lab=VSS}
T {buffer bus, 100 um} 4225 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -200 0 0 {name=C23 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4200 -230 0 1 {name=l409 lab=B3}
C {lab_pin.sym} 4200 -170 0 1 {name=l410 lab=VSS}
T {buffer bus, 100 um} 4225 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -360 0 0 {name=C24 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 4000 -390 0 1 {name=l411 lab=VSN}
C {lab_pin.sym} 4000 -330 0 1 {name=l412 lab=VSS}
T {sense node to bank, 50 um} 4025 -365 0 0 0.2 0.2 {}
