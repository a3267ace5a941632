hoist-quartz phase generator

.include ../../build/netlist/hq_phase_gen.spice
.param vdd=1.2

vdd vdd 0 {vdd}

* polarity forced every 15.6 ns and the mode lines, each through a kit buffer
vlevel levelsrc 0 pulse(0 {vdd} 15.6n 50p 50p 15.55n 31.2n)
vrun runsrc 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
vstep stepsrc 0 pwl(0 {vdd} 70n {vdd} 70.05n 0)
vpark parksrc 0 pwl(0 0 100n 0 100.05n {vdd} 140n {vdd} 140.05n 0)
vhold holdsrc 0 pwl(0 0 140n 0 140.05n {vdd} 170n {vdd} 170.05n 0)
xblevel level levelsrc vdd 0 sg13g2_buf_1
vhigh high 0 {vdd}
rlow low 0 1k
xbrun run runsrc vdd 0 sg13g2_buf_1
xbstep step_en stepsrc vdd 0 sg13g2_buf_1
xbpark park parksrc vdd 0 sg13g2_buf_1
xbhold hold holdsrc vdd 0 sg13g2_buf_1

xdut vdd 0 pol run hold park step_en pu_p pdf_p pds_p c1_p c2_p c3_p d1_p d2_p d3_p
+ pu_n pdf_n pds_n c1_n c2_n c3_n d1_n d2_n d3_n latch_en low low low high level
+ low low low low low low low s0 s1 s2 s3 s4 s5 s6 hq_phase_gen

* gate driver inputs
c1 pu_p 0 10f
c2 pdf_p 0 10f
c3 pds_p 0 10f
c4 c1_p 0 10f
c5 c2_p 0 10f
c6 c3_p 0 10f
c7 d1_p 0 10f
c8 d2_p 0 10f
c9 d3_p 0 10f
c10 pu_n 0 10f
c11 pdf_n 0 10f
c12 pds_n 0 10f
c13 c1_n 0 10f
c14 c2_n 0 10f
c15 c3_n 0 10f
c16 d1_n 0 10f
c17 d2_n 0 10f
c18 d3_n 0 10f
c19 latch_en 0 10f

.options method=gear reltol=1e-4
.tran 20p 190n

* rising polarity at 46.8 ns: leg P charges, leg N discharges
.meas tran pol_r when v(pol)='vdd/2' rise=1 td=40n
.meas tran pdsp_off when v(pds_p)='vdd/2' fall=1 td=40n
.meas tran c1p_on when v(c1_p)='vdd/2' rise=1 td=40n
.meas tran c1p_off when v(c1_p)='vdd/2' fall=1 td=40n
.meas tran c2p_on when v(c2_p)='vdd/2' rise=1 td=40n
.meas tran c2p_off when v(c2_p)='vdd/2' fall=1 td=40n
.meas tran c3p_on when v(c3_p)='vdd/2' rise=1 td=40n
.meas tran c3p_off when v(c3_p)='vdd/2' fall=1 td=40n
.meas tran pup_on when v(pu_p)='vdd/2' rise=1 td=40n
.meas tran pun_off when v(pu_n)='vdd/2' fall=1 td=40n
.meas tran d3n_on when v(d3_n)='vdd/2' rise=1 td=40n
.meas tran d3n_off when v(d3_n)='vdd/2' fall=1 td=40n
.meas tran d2n_on when v(d2_n)='vdd/2' rise=1 td=40n
.meas tran d2n_off when v(d2_n)='vdd/2' fall=1 td=40n
.meas tran d1n_on when v(d1_n)='vdd/2' rise=1 td=40n
.meas tran d1n_off when v(d1_n)='vdd/2' fall=1 td=40n
.meas tran pdfn_on when v(pdf_n)='vdd/2' rise=1 td=40n
.meas tran pdfn_off when v(pdf_n)='vdd/2' fall=1 td=40n
.meas tran pdsn_on when v(pds_n)='vdd/2' rise=1 td=40n

* falling polarity at 62.4 ns: leg N charges, leg P discharges
.meas tran pol_f when v(pol)='vdd/2' fall=1 td=55n
.meas tran pdsn_off when v(pds_n)='vdd/2' fall=1 td=55n
.meas tran c1n_on when v(c1_n)='vdd/2' rise=1 td=55n
.meas tran c1n_off when v(c1_n)='vdd/2' fall=1 td=55n
.meas tran c2n_on when v(c2_n)='vdd/2' rise=1 td=55n
.meas tran c2n_off when v(c2_n)='vdd/2' fall=1 td=55n
.meas tran c3n_on when v(c3_n)='vdd/2' rise=1 td=55n
.meas tran c3n_off when v(c3_n)='vdd/2' fall=1 td=55n
.meas tran pun_on when v(pu_n)='vdd/2' rise=1 td=55n
.meas tran pup_off when v(pu_p)='vdd/2' fall=1 td=55n
.meas tran d3p_on when v(d3_p)='vdd/2' rise=1 td=55n
.meas tran d3p_off when v(d3_p)='vdd/2' fall=1 td=55n
.meas tran d2p_on when v(d2_p)='vdd/2' rise=1 td=55n
.meas tran d2p_off when v(d2_p)='vdd/2' fall=1 td=55n
.meas tran d1p_on when v(d1_p)='vdd/2' rise=1 td=55n
.meas tran d1p_off when v(d1_p)='vdd/2' fall=1 td=55n
.meas tran pdfp_on when v(pdf_p)='vdd/2' rise=1 td=55n
.meas tran pdfp_off when v(pdf_p)='vdd/2' fall=1 td=55n
.meas tran pdsp_on when v(pds_p)='vdd/2' rise=1 td=55n

* step slots and switch widths
.meas tran step1_ns param='(c2p_on-c1p_on)*1e9'
.meas tran step2_ns param='(c3p_on-c2p_on)*1e9'
.meas tran step3_ns param='(pup_on-c3p_on)*1e9'
.meas tran width_min_ns param='min(min(min(c1p_off-c1p_on,c2p_off-c2p_on),min(c3p_off-c3p_on,d3n_off-d3n_on)),min(min(d2n_off-d2n_on,d1n_off-d1n_on),min(c1n_off-c1n_on,d1p_off-d1p_on)))*1e9'

* gaps between consecutive switches of one pin
.meas tran gap_p_rise_ps param='min(min(c1p_on-pdsp_off,c2p_on-c1p_off),min(c3p_on-c2p_off,pup_on-c3p_off))*1e12'
.meas tran gap_n_fall_ps param='min(min(d3n_on-pun_off,d2n_on-d3n_off),min(d1n_on-d2n_off,pdfn_on-d1n_off))*1e12'
.meas tran gap_n_rise_ps param='min(min(c1n_on-pdsn_off,c2n_on-c1n_off),min(c3n_on-c2n_off,pun_on-c3n_off))*1e12'
.meas tran gap_p_fall_ps param='min(min(d3p_on-pup_off,d2p_on-d3p_off),min(d1p_on-d2p_off,pdfp_on-d1p_off))*1e12'
.meas tran min_overlap_ps param='min(min(gap_p_rise_ps,gap_n_fall_ps),min(gap_n_rise_ps,gap_p_fall_ps))'

* pds closes before pdf opens, by 100 ps at most
.meas tran floor_overlap_min_ps param='min(pdfn_off-pdsn_on,pdfp_off-pdsp_on)*1e12'
.meas tran floor_overlap_max_ps param='max(pdfn_off-pdsn_on,pdfp_off-pdsp_on)*1e12'

* polarity edge to both pins at the rails
.meas tran rails_ns param='max(max(pup_on,pdfn_on)-pol_r,max(pun_on,pdfp_on)-pol_f)*1e9'

* without steps: no step switch, same rail timing after the edge at 78 ns
.meas tran nostep_steps_max_v max par('max(max(max(v(c1_p),v(c2_p)),max(v(c3_p),v(d1_p))),max(max(v(d2_p),v(d3_p)),max(max(v(c1_n),v(c2_n)),max(max(v(c3_n),v(d1_n)),max(v(d2_n),v(d3_n))))))') from=72n to=100n
.meas tran pol_r2 when v(pol)='vdd/2' rise=1 td=72n
.meas tran pup_on2 when v(pu_p)='vdd/2' rise=1 td=72n
.meas tran pdfn_on2 when v(pdf_n)='vdd/2' rise=1 td=72n
.meas tran nostep_rails_ns param='(max(pup_on2,pdfn_on2)-pol_r2)*1e9'

* park: the high pin on D2, the low pin on C2
.meas tran park_on_min_v min par('min(v(d2_p),v(c2_n))') from=112n to=124n
.meas tran park_on2_min_v min par('min(v(d2_n),v(c2_p))') from=127n to=139n
.meas tran park_rest_max_v max par('max(max(max(v(pu_p),v(pdf_p)),max(v(pds_p),v(c1_p))),max(max(v(c3_p),v(d1_p)),max(v(d3_p),max(max(v(pu_n),v(pdf_n)),max(v(pds_n),max(max(v(c1_n),v(c3_n)),max(v(d1_n),v(d3_n))))))))') from=102n to=139n

* hold: both pins on PDF, nothing else
.meas tran hold_on_min_v min par('min(v(pdf_p),v(pdf_n))') from=142n to=169n
.meas tran hold_rest_max_v max par('max(max(max(v(pu_p),v(pds_p)),max(v(c1_p),v(c2_p))),max(max(v(c3_p),v(d1_p)),max(max(v(d2_p),v(d3_p)),max(max(v(pu_n),v(pds_n)),max(max(v(c1_n),v(c2_n)),max(max(v(c3_n),v(d1_n)),max(v(d2_n),v(d3_n))))))))') from=142n to=169n

* open: every output low
.meas tran open_max_v max par('max(max(max(max(v(pu_p),v(pdf_p)),max(v(pds_p),v(c1_p))),max(max(v(c2_p),v(c3_p)),max(v(d1_p),max(v(d2_p),v(d3_p))))),max(max(max(v(pu_n),v(pdf_n)),max(v(pds_n),v(c1_n))),max(max(v(c2_n),v(c3_n)),max(v(d1_n),max(v(d2_n),v(d3_n))))))') from=172n to=190n

* sense: low through the steps, high while pds holds a pin
.meas tran sense_steps_max_v max v(xdut.sense) from=47.6n to=49.5n
.meas tran sense_floor_min_v min v(xdut.sense) from=51n to=62n

.meas tran supply_ua avg par('-i(vdd)*1e6') from=31.2n to=93.6n

.end
