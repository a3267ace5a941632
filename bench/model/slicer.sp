hoist-quartz model characterisation: slicer threshold, hysteresis, current and smallest swing
.include header.spice
.include cells.spice
.param freq=31.97meg

vslicer vdd_slicer 0 {vdd}
vrest vdd 0 {vdd}

iref vdd ibias 10u
rref vdd ibias 10meg
xbias vdd 0 ibias ib_pre ib_pierce ib_slicer hq_bias
vpre ib_pre_load 0 {vdd / 2}
rpre ib_pre_load ib_pre 10k

* common mode from a shorted core, a slow differential triangle of 20 mV about it
xcore vdd 0 trip_p trip_n ib_pierce vdd vdd vdd hq_pierce
vramp ramp 0 pwl(0 -20m 100n 20m 200n -20m 300n 20m 400n -20m)
binp inp 0 v=v(trip_p) + v(ramp) / 2
binn inn 0 v=v(trip_p) - v(ramp) / 2

xslicer vdd_slicer 0 inp inn ib_slicer vdd out hq_slicer
xbuffer clock out vdd 0 sg13g2_buf_1
cwire out 0 20f

* the slicer testbench's pins in antiphase, at smaller amplitudes than its 80 mV
.subckt swing inp inn out vdd amplitude=48m
iref vdd ibias 10u
rref vdd ibias 10meg
xbias vdd 0 ibias ib_pre ib_pierce ib_slicer hq_bias
vpre ib_pre_load 0 {vdd / 2}
rpre ib_pre_load ib_pre 10k
xcore vdd 0 trip_p trip_n ib_pierce vdd vdd vdd hq_pierce
rbiasp trip_p inp 100k
rbiasn trip_n inn 100k
vsinep sourcep 0 sin(0 {amplitude} {freq} 0 0 0)
vsinen sourcen 0 sin(0 {amplitude} {freq} 0 0 180)
rsourcep sourcep couplep 50
rsourcen sourcen couplen 50
ccouplep couplep inp 10p
ccouplen couplen inn 10p
cpadp inp 0 2p
cpadn inn 0 2p
xslicer vdd 0 inp inn ib_slicer vdd out hq_slicer
xbuffer clock out vdd 0 sg13g2_buf_1
cwire out 0 20f
.ends swing
vswing vswing 0 {vdd}
xs48 p48 n48 out48 vswing swing amplitude=48m
xs36 p36 n36 out36 vswing swing amplitude=36m
xs24 p24 n24 out24 vswing swing amplitude=24m
xs18 p18 n18 out18 vswing swing amplitude=18m
xs12 p12 n12 out12 vswing swing amplitude=12m
xs8 p8 n8 out8 vswing swing amplitude=8m

.control
tran 50p 650n
meas tran slicer_a avg i(vslicer) from=200n to=400n
let half = v(vdd)[0] / 2
meas tran up when v(out)=$&half rise=1 td=200n
meas tran down when v(out)=$&half fall=1 td=200n
meas tran v_up find v(ramp) at=$&up
meas tran v_down find v(ramp) at=$&down
let i_slicer = -slicer_a
let slicer_threshold = (v_up + v_down) / 2
let slicer_hysteresis = v_up - v_down
print i_slicer slicer_threshold slicer_hysteresis
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata slicer_swing.dat v(p48) v(n48) v(out48) v(p36) v(n36) v(out36) v(p24) v(n24) v(out24)
+ v(p18) v(n18) v(out18) v(p12) v(n12) v(out12) v(p8) v(n8) v(out8)
.endc
.end
