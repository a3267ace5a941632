* hq_analog: the drawn core, the buffers and the other analog blocks

.subckt hq_analog VDDB VDD VSS XP XN IBIAS CLK ARM FORCE LEVEL RUN HOLD PARK STEP_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PRE_EN PIERCE_EN SLICER_EN CONNECT SHORT L0 L1 L2 L3
+ CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 POL CLK_OUT DEC

* core
xcore VDDB VDDB VDDB VDD VSS XPC XNC B1 B2 B3 CLKC IB_PRE IBIAS PRE_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 S0 S1 S2 S3 S4 S5 S6
+ PU_P PDF_P PDS_P C1_P C2_P C3_P D1_P D2_P D3_P
+ PU_N PDF_N PDS_N C1_N C2_N C3_N D1_N D2_N D3_N
+ DEC hq_core

* buffers, 137 pf each
xcb1 B1 VSS cap_cmim w=302.5u l=302.5u m=1
xcb2 B2 VSS cap_cmim w=302.5u l=302.5u m=1
xcb3 B3 VSS cap_cmim w=302.5u l=302.5u m=1

* comparator clock gate, open while sensing and armed, and through the offset calibration
xcalor GATE LATCH_EN CAL VDD VSS sg13g2_or2_1
xgate CLKC CLK GATE VDD VSS sg13g2_lgcp_1

* phase generator with the drive flip-flop
xphase VDD VSS POL RUN HOLD PARK STEP_EN
+ PU_P PDF_P PDS_P C1_P C2_P C3_P D1_P D2_P D3_P
+ PU_N PDF_N PDS_N C1_N C2_N C3_N D1_N D2_N D3_N LATCH_EN DEC CLKC ARM FORCE LEVEL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 S0 S1 S2 S3 S4 S5 S6 hq_phase_gen

* bias
xbias VDD VSS IBIAS IB_PRE IB_PIERCE IB_SLICER hq_bias

* pierce core and load banks
xpierce VDD VSS XP XN IB_PIERCE PIERCE_EN CONNECT SHORT hq_pierce
xloadp VDD VSS XP CONNECT L0 L1 L2 L3 hq_load_bank
xloadn VDD VSS XN CONNECT L0 L1 L2 L3 hq_load_bank

* slicer
xslicer VDD VSS XP XN IB_SLICER SLICER_EN CLK_OUT hq_slicer

* wire loads
* the pads reach the core through a wide strap, about 2 ohm and 100 um
xrxp XP XPC VSS rsil w=20u l=5u m=1 b=0
xrxn XN XNC VSS rsil w=20u l=5u m=1 b=0
xcxp XPC VSS cparasitic C=30f
xcxn XNC VSS cparasitic C=30f
* buffers sit beside the core, about 200 um of strap each
xcb1w B1 VSS cparasitic C=40f
xcb2w B2 VSS cparasitic C=40f
xcb3w B3 VSS cparasitic C=40f
* phase generator to the legs, about 100 um per control line
xcpup PU_P VSS cparasitic C=15f
xcpun PU_N VSS cparasitic C=15f
xcpdfp PDF_P VSS cparasitic C=15f
xcpdfn PDF_N VSS cparasitic C=15f
xcpdsp PDS_P VSS cparasitic C=15f
xcpdsn PDS_N VSS cparasitic C=15f
xcc1p C1_P VSS cparasitic C=15f
xcc2p C2_P VSS cparasitic C=15f
xcc3p C3_P VSS cparasitic C=15f
xcd1p D1_P VSS cparasitic C=15f
xcd2p D2_P VSS cparasitic C=15f
xcd3p D3_P VSS cparasitic C=15f
xcc1n C1_N VSS cparasitic C=15f
xcc2n C2_N VSS cparasitic C=15f
xcc3n C3_N VSS cparasitic C=15f
xcd1n D1_N VSS cparasitic C=15f
xcd2n D2_N VSS cparasitic C=15f
xcd3n D3_N VSS cparasitic C=15f
* comparator clock, about 150 um
xcclk CLKC VSS cparasitic C=20f
* trim code from the sequencer, about 150 um each
xctrim0 TRIM0 VSS cparasitic C=20f
xctrim1 TRIM1 VSS cparasitic C=20f
xctrim2 TRIM2 VSS cparasitic C=20f
xctrim3 TRIM3 VSS cparasitic C=20f
xctrim4 TRIM4 VSS cparasitic C=20f
xctrim5 TRIM5 VSS cparasitic C=20f
xctrim6 TRIM6 VSS cparasitic C=20f
* decision to the drive flip-flop and code to the bank, about 100 um each
xcdec DEC VSS cparasitic C=15f
xcs0 S0 VSS cparasitic C=15f
xcs1 S1 VSS cparasitic C=15f
xcs2 S2 VSS cparasitic C=15f
xcs3 S3 VSS cparasitic C=15f
xcs4 S4 VSS cparasitic C=15f
xcs5 S5 VSS cparasitic C=15f
xcs6 S6 VSS cparasitic C=15f
.ends hq_analog
