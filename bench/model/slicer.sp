hoist-quartz model characterisation: slicer threshold, hysteresis and current
.include header.spice
.include cells.spice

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

.control
tran 50p 400n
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
.endc
.end
