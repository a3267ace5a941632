* hq_core: two bridge legs, sense bank and comparator (the drawn core)

.subckt hq_core VDDB VDDP VDDS VDD VSS XP XN B1 B2 B3 CLKC IB_PRE IBIAS PRE_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ S0 S1 S2 S3 S4 S5 S6
+ PU_P PDF_P PDS_P C1_P C2_P C3_P D1_P D2_P D3_P
+ PU_N PDF_N PDS_N C1_N C2_N C3_N D1_N D2_N D3_N
+ DEC

* legs
xlegp VDDB VDDP VDDS VSS XP VSN B1 B2 B3 PU_P PDF_P PDS_P C1_P C2_P C3_P D1_P D2_P D3_P hq_bridge_leg
xlegn VDDB VDDP VDDS VSS XN VSN B1 B2 B3 PU_N PDF_N PDS_N C1_N C2_N C3_N D1_N D2_N D3_N hq_bridge_leg

* sense bank
xbank VDDB VSS VSN S0 S1 S2 S3 S4 S5 S6 hq_sense_bank

* reference is a separate vss line from the bank's ground point, so the bank current drops nothing on it.
* its 4 pf matches what the pin adds to vsn, so the latch kickback that the preamplifier passes back
* to its inputs is common mode; with the wire alone the reference moved 3 mV with each clock
xrref REF VSS VSS rppd w=1u l=1u m=1 b=0
xcrefd REF VSS cap_cmim w=52u l=52u m=1

* comparator, decision when vsn falls below the reference plus the trim dac's trip level
xpre VDD VSS REF VSN PREP PREN IB_PRE PRE_EN hq_preamp
xtrim VDD VSS PREP PREN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 hq_trim_dac

* the cascoded second stage keeps the latch's kickback off the preamplifier outputs
xstage VDD VSS PREP PREN LATP LATN IB_PRE PRE_EN hq_second_stage
xlatch VDD VSS LATP LATN CLKC DEC DECB hq_latch

* wire loads
* vsn runs from both legs to the bank and the preamp, about 150 um
xcvsn VSN VSS cparasitic C=25f
xcref REF VSS cparasitic C=25f
* preamp to trim dac and second stage, about 30 um each
xcprep PREP VSS cparasitic C=5f
xcpren PREN VSS cparasitic C=5f
.ends hq_core
