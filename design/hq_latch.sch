v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=CLK}
C {opin.sym} -600 -300 0 0 {name=p6 lab=OUTP}
C {opin.sym} -600 -280 0 0 {name=p7 lab=OUTN}
T {reset pulse} -620 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -160 0 0 {name=M20 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l1 lab=CLKM}
C {lab_pin.sym} -620 -160 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} -580 -190 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -580 -160 0 0 {name=l4 lab=VDD}
T {l sets 0.37 ns for two at ss_hot} -570 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -40 0 0 {name=M21 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 0 {name=l5 lab=CLKM}
C {lab_pin.sym} -620 -40 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} -580 -10 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -580 -40 0 0 {name=l8 lab=VSS}
T {l sets 0.37 ns for two at ss_hot} -570 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -160 0 0 {name=M22 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 0 {name=l9 lab=CLKD}
C {lab_pin.sym} -470 -160 0 1 {name=l10 lab=CLKM}
C {lab_pin.sym} -430 -190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -430 -160 0 0 {name=l12 lab=VDD}
T {l sets 0.37 ns for two at ss_hot} -420 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -40 0 0 {name=M23 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -70 0 0 {name=l13 lab=CLKD}
C {lab_pin.sym} -470 -40 0 1 {name=l14 lab=CLKM}
C {lab_pin.sym} -430 -10 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -430 -40 0 0 {name=l16 lab=VSS}
T {l sets 0.37 ns for two at ss_hot} -420 -4 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -250 -100 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -310 -120 0 1 {name=l17 lab=CLK}
C {lab_pin.sym} -310 -80 0 1 {name=l18 lab=CLKD}
C {lab_pin.sym} -190 -100 0 0 {name=l19 lab=RST}
T {drives tail and resets} -220 -64 0 0 0.15 0.15 {}
T {reset ends with the rising clock edge and starts with the falling clkd, 0.2 to 0.4 ns after clk;} -620 40 0 0 0.15 0.15 {}
T {the drawn chain leaves 0.65 ns of reset at ss_hot, twice what the nodes need} -620 55 0 0 0.15 0.15 {}
T {strongarm} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l20 lab=TAIL}
C {lab_pin.sym} -20 -160 0 1 {name=l21 lab=RST}
C {lab_pin.sym} 20 -190 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -160 0 0 {name=l23 lab=VDD}
T {fast evaluation current} 30 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M31 l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l24 lab=XN}
C {lab_pin.sym} -20 -40 0 1 {name=l25 lab=INP}
C {lab_pin.sym} 20 -70 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 20 -40 0 0 {name=l27 lab=VDD}
T {offset over preamp gain} 30 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M32 l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l28 lab=XP}
C {lab_pin.sym} 180 -40 0 1 {name=l29 lab=INN}
C {lab_pin.sym} 220 -70 0 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 220 -40 0 0 {name=l31 lab=VDD}
T {matched to M31} 230 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l32 lab=LN}
C {lab_pin.sym} -20 80 0 1 {name=l33 lab=LP}
C {lab_pin.sym} 20 50 0 0 {name=l34 lab=XN}
C {lab_pin.sym} 20 80 0 0 {name=l35 lab=VDD}
T {regeneration, minimum l} 30 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=l36 lab=LP}
C {lab_pin.sym} 180 80 0 1 {name=l37 lab=LN}
C {lab_pin.sym} 220 50 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 220 80 0 0 {name=l39 lab=VDD}
T {regeneration, minimum l} 230 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l40 lab=LN}
C {lab_pin.sym} -20 200 0 1 {name=l41 lab=LP}
C {lab_pin.sym} 20 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l43 lab=VSS}
T {regeneration, minimum l} 30 236 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l44 lab=LP}
C {lab_pin.sym} 180 200 0 1 {name=l45 lab=LN}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l47 lab=VSS}
T {regeneration, minimum l} 230 236 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l48 lab=XN}
C {lab_pin.sym} 380 -40 0 1 {name=l49 lab=RST}
C {lab_pin.sym} 420 -10 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 420 -40 0 0 {name=l51 lab=VSS}
T {drains tail through the pair} 430 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -40 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -70 0 0 {name=l52 lab=XP}
C {lab_pin.sym} 530 -40 0 1 {name=l53 lab=RST}
C {lab_pin.sym} 570 -10 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 570 -40 0 0 {name=l55 lab=VSS}
T {drains tail through the pair} 580 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l56 lab=LN}
C {lab_pin.sym} 380 200 0 1 {name=l57 lab=RST}
C {lab_pin.sym} 420 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l59 lab=VSS}
T {matched to the xn reset} 430 236 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 170 0 0 {name=l60 lab=LP}
C {lab_pin.sym} 530 200 0 1 {name=l61 lab=RST}
C {lab_pin.sym} 570 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 570 200 0 0 {name=l63 lab=VSS}
T {matched to the xn reset} 580 236 0 0 0.15 0.15 {}
T {set-reset latch} 680 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 0 {name=l64 lab=SETN}
C {lab_pin.sym} 680 -40 0 1 {name=l65 lab=LP}
C {lab_pin.sym} 720 -70 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 720 -40 0 0 {name=l67 lab=VDD}
T {strong pull-up, high threshold} 730 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 0 {name=l68 lab=SETN}
C {lab_pin.sym} 680 80 0 1 {name=l69 lab=LP}
C {lab_pin.sym} 720 110 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 720 80 0 0 {name=l71 lab=VSS}
T {weak, ignores common-mode rise} 730 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -40 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -10 0 0 {name=l72 lab=RESETN}
C {lab_pin.sym} 830 -40 0 1 {name=l73 lab=LN}
C {lab_pin.sym} 870 -70 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 870 -40 0 0 {name=l75 lab=VDD}
T {strong pull-up, high threshold} 880 -4 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 80 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 50 0 0 {name=l76 lab=RESETN}
C {lab_pin.sym} 830 80 0 1 {name=l77 lab=LN}
C {lab_pin.sym} 870 110 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 870 80 0 0 {name=l79 lab=VSS}
T {weak, ignores common-mode rise} 880 116 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1050 -40 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 990 -60 0 1 {name=l80 lab=SETN}
C {lab_pin.sym} 990 -20 0 1 {name=l81 lab=OUTN}
C {lab_pin.sym} 1110 -40 0 0 {name=l82 lab=OUTP}
T {drives 10 ff and a buffer} 1080 -4 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1050 120 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 990 100 0 1 {name=l83 lab=RESETN}
C {lab_pin.sym} 990 140 0 1 {name=l84 lab=OUTP}
C {lab_pin.sym} 1110 120 0 0 {name=l85 lab=OUTN}
T {drives 10 ff and a buffer} 1080 156 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 -160 0 0 {name=C1 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 400 -190 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 400 -130 0 0 {name=l87 lab=VSS}
T {reset line as extracted} 430 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l88 lab=LP}
C {lab_pin.sym} 700 230 0 0 {name=l89 lab=VSS}
T {to set-reset latch, 8 um} 730 236 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l90 lab=LN}
C {lab_pin.sym} 800 230 0 0 {name=l91 lab=VSS}
T {to set-reset latch, 8 um} 830 236 0 0 0.15 0.15 {}
