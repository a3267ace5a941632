* hoist_quartz for testbenches: hq_analog with the sequencer rtl in d_cosim
* the deck defines the model hq_sequencer_cosim (icarus, the bench's own wrapper of hq_sequencer)

.include ../../design/hq_core.spice
.include ../../design/hq_analog.spice

.subckt hoist_quartz VDDB VDD VSS XP XN EN CLK IBIAS STEP_EN LOAD3 LOAD2 LOAD1 LOAD0
+ NCYC8 NCYC7 NCYC6 NCYC5 NCYC4 NCYC3 NCYC2 NCYC1 NCYC0 CLK_OUT READY PROBE

* analog to logic
aintoseq [CLK EN POL NCYC8 NCYC7 NCYC6 NCYC5 NCYC4 NCYC3 NCYC2 NCYC1 NCYC0 CLK_OUT DEC]
+ [dclk den dpol dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dclkout ddec] hq_to_logic
.model hq_to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* sequencer
aseq [dclk den dpol dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dclkout ddec]
+ [darm dforce dlevel drun dhold dpark dc6 dc5 dc4 dc3 dc2 dc1 dc0 dpre dpie dsli dcon dsho dready
+ dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 dprobe]
+ hq_sequencer_cosim

* logic to analog, 50 ps edges into kit buffers
afromseq [darm dforce dlevel drun dhold dpark dc6 dc5 dc4 dc3 dc2 dc1 dc0 dpre dpie dsli dcon dsho dready
+ dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 dprobe]
+ [aarm aforce alevel arun ahold apark ac6 ac5 ac4 ac3 ac2 ac1 ac0 apre apie asli acon asho aready
+ acal at6 at5 at4 at3 at2 at1 at0 PROBE] hq_from_logic
.model hq_from_logic dac_bridge out_low=0 out_high=1.2 out_undef=0 input_load=1f t_rise=50p t_fall=50p
xbarm ARM aarm VDD VSS sg13g2_buf_1
xbforce FORCE aforce VDD VSS sg13g2_buf_1
xblevel LEVEL alevel VDD VSS sg13g2_buf_1
xbrun RUN arun VDD VSS sg13g2_buf_1
xbhold HOLD ahold VDD VSS sg13g2_buf_1
xbpark PARK apark VDD VSS sg13g2_buf_1
xbc6 CODE6 ac6 VDD VSS sg13g2_buf_1
xbc5 CODE5 ac5 VDD VSS sg13g2_buf_1
xbc4 CODE4 ac4 VDD VSS sg13g2_buf_1
xbc3 CODE3 ac3 VDD VSS sg13g2_buf_1
xbc2 CODE2 ac2 VDD VSS sg13g2_buf_1
xbc1 CODE1 ac1 VDD VSS sg13g2_buf_1
xbc0 CODE0 ac0 VDD VSS sg13g2_buf_1
xbpre PRE_EN apre VDD VSS sg13g2_buf_1
xbpie PIERCE_EN apie VDD VSS sg13g2_buf_1
xbsli SLICER_EN asli VDD VSS sg13g2_buf_1
xbcon CONNECT acon VDD VSS sg13g2_buf_1
xbsho SHORT asho VDD VSS sg13g2_buf_1
xbready READY aready VDD VSS sg13g2_buf_1
xbcal CAL acal VDD VSS sg13g2_buf_1
xbt6 TRIM6 at6 VDD VSS sg13g2_buf_1
xbt5 TRIM5 at5 VDD VSS sg13g2_buf_1
xbt4 TRIM4 at4 VDD VSS sg13g2_buf_1
xbt3 TRIM3 at3 VDD VSS sg13g2_buf_1
xbt2 TRIM2 at2 VDD VSS sg13g2_buf_1
xbt1 TRIM1 at1 VDD VSS sg13g2_buf_1
xbt0 TRIM0 at0 VDD VSS sg13g2_buf_1

* analog
xana VDDB VDD VSS XP XN IBIAS CLK ARM FORCE LEVEL RUN HOLD PARK STEP_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PRE_EN PIERCE_EN SLICER_EN CONNECT SHORT LOAD0 LOAD1 LOAD2 LOAD3
+ CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 POL CLK_OUT DEC hq_analog
.ends hoist_quartz
