hoist-quartz bridge and buffers over 64 drive cycles, four-step and direct charging
.include ../../build/netlist/hq_bridge_leg.spice
.include ../../build/netlist/hq_sense_bank.spice
.include ../../build/netlist/hq_phase_gen.spice
.model bridge_code_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bridge_code.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.param vdd=1.2 vddb=1.2

* supplies: pull-ups, common gates and stepwise gates metered apart for each run
vdd vdd 0 {vdd}
vddps vddps 0 {vddb}
vddbs vddbs 0 {vddb}
vddss vddss 0 {vddb}
vddpd vddpd 0 {vddb}
vddbd vddbd 0 {vddb}
vddsd vddsd 0 {vddb}

* toggles at the series resonance, from the bench through a kit inverter into the drive
* flip-flop's force inputs
vlevel levelsrc 0 pulse({vdd} 0 5n 50p 50p 15.59n 31.29n)
xlevel level levelsrc vdd 0 sg13g2_inv_1

* sense code, stepped on each rising pol
apolin [level] [dpol] bridge_to_logic
.model bridge_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acode [dpol] [dc6 dc5 dc4 dc3 dc2 dc1 dc0] bridge_code_cosim
acodeout [dc6 dc5 dc4 dc3 dc2 dc1 dc0] [ac6 ac5 ac4 ac3 ac2 ac1 ac0] bridge_from_logic
.model bridge_from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p
xbc6 code6 ac6 vdd 0 sg13g2_buf_1
xbc5 code5 ac5 vdd 0 sg13g2_buf_1
xbc4 code4 ac4 vdd 0 sg13g2_buf_1
xbc3 code3 ac3 vdd 0 sg13g2_buf_1
xbc2 code2 ac2 vdd 0 sg13g2_buf_1
xbc1 code1 ac1 vdd 0 sg13g2_buf_1
xbc0 code0 ac0 vdd 0 sg13g2_buf_1

* static inputs
rrun vdd run 1k
rhold hold 0 1k
rpark park 0 1k
rstep vdd step_on 1k
rforce vdd force 1k
rlow low 0 1k

* four-step run
xphs vdd 0 pol run hold park step_on
+ pup_s pdfp_s pdsp_s c1p_s c2p_s c3p_s d1p_s d2p_s d3p_s
+ pun_s pdfn_s pdsn_s c1n_s c2n_s c3n_s d1n_s d2n_s d3n_s latch_s low low low force level
+ code0 code1 code2 code3 code4 code5 code6 s0 s1 s2 s3 s4 s5 s6 hq_phase_gen
xlegps vddbs vddps vddss 0 xps vsns b1s b2s b3s pup_s pdfp_s pdsp_s c1p_s c2p_s c3p_s d1p_s d2p_s d3p_s hq_bridge_leg
xlegns vddbs vddps vddss 0 xns vsns b1s b2s b3s pun_s pdfn_s pdsn_s c1n_s c2n_s c3n_s d1n_s d2n_s d3n_s hq_bridge_leg
xbanks vddbs 0 vsns s0 s1 s2 s3 s4 s5 s6 hq_sense_bank
cvsns vsns 0 45f
xcb1s b1s 0 cap_cmim w=302.5u l=302.5u m=1
xcb2s b2s 0 cap_cmim w=302.5u l=302.5u m=1
xcb3s b3s 0 cap_cmim w=302.5u l=302.5u m=1
lms xps ms1 6.2m
cms ms1 ms2 4f
rms ms2 ms3 50
vims ms3 xns 0
c0s xps xns 1.5p
cpps xps 0 2p
cpns xns 0 2p
csens latch_s 0 5f

* direct run, steps skipped: the common switches share the four-step run's timing, and the
* stepwise inputs are held low, as the phase generator holds them with step_en low
xlegpd vddbd vddpd vddsd 0 xpd vsnd b1d b2d b3d pup_s pdfp_s pdsp_s 0 0 0 0 0 0 hq_bridge_leg
xlegnd vddbd vddpd vddsd 0 xnd vsnd b1d b2d b3d pun_s pdfn_s pdsn_s 0 0 0 0 0 0 hq_bridge_leg
xbankd vddbd 0 vsnd s0 s1 s2 s3 s4 s5 s6 hq_sense_bank
cvsnd vsnd 0 45f
xcb1d b1d 0 cap_cmim w=302.5u l=302.5u m=1
xcb2d b2d 0 cap_cmim w=302.5u l=302.5u m=1
xcb3d b3d 0 cap_cmim w=302.5u l=302.5u m=1
lmd xpd md1 6.2m
cmd md1 md2 4f
rmd md2 md3 50
vimd md3 xnd 0
c0d xpd xnd 1.5p
cppd xpd 0 2p
cpnd xnd 0 2p

.ic v(b1s)=0 v(b2s)=0 v(b3s)=0 v(b1d)=0 v(b2d)=0 v(b3d)=0

* gear integration, trapezoidal stopped on a step edge of the pin at cycle 47
.options method=gear

.control
save time v(pol) v(b1s) v(b2s) v(b3s) v(xps) v(xns) i(vims) v(xpd) v(xnd) i(vimd)
+ i(vddps) i(vddbs) i(vddss) i(vddpd) i(vddbd) i(vddsd) v(vddps)
tran 100p 2.04u
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata bridge.dat v(pol) v(b1s) v(b2s) v(b3s) v(xps) v(xns) i(vims) v(xpd) v(xnd) i(vimd)
+ i(vddps) i(vddbs) i(vddss) i(vddpd) i(vddbd) i(vddsd) v(vddps)
.endc
.end
